# Model bench and model sweep

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # knees (V) and weights of the law in numbers
    variable design_knees {0.06667 0.23333 0.36667 0.5 0.63333 0.76667}
    variable design_weights {3.113 2.421 4.306 7.657 13.62 24.22}
    variable names {I_U R_U FLOOR V_1 V_2 V_3 V_4 V_5 V_6 W_1 W_2 W_3 W_4 W_5 W_6}

    # Fit each segment clear of its soft knees, from 40 mV above the knee where it starts to
    # 25 mV below the next. The floor is read 32 to 52 mV below the first knee.
    variable after 0.04
    variable before 0.025
    variable floor_window {0.015 0.035}
    variable top 0.9

    # sweeps of the decks (source volts) and of the model
    variable core_sweep {0.0 0.915 0.005}
    variable law_sweep {0.05 0.915 0.005}
    variable model_sweep {0.095 0.905 0.001}
}

proc model::fail {message} {
    return -code error -errorcode {MODEL} $message
}

# pairs with low <= x <= high
proc model::window {pairs low high} {
    set inside {}
    foreach pair $pairs {
        set x [lindex $pair 0]
        if {$x >= $low && $x <= $high} {
            lappend inside $pair
        }
    }
    if {[llength $inside] < 4} {
        fail "only [llength $inside] points between $low and $high V"
    }
    return $inside
}

# floor and one least-squares line a segment, each fitted clear of its knees
proc model::segments {pairs knees {top 0.9}} {
    variable after
    variable before
    variable floor_window

    # average the floor
    set sum 0.0
    set inside [window $pairs {*}$floor_window]
    foreach pair $inside {
        set sum [expr {$sum + [lindex $pair 1]}]
    }
    set floor [expr {$sum / [llength $inside]}]

    # fit each segment
    set lines {}
    set count [llength $knees]
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {[lindex $knees $k] + $after}]
        set high [expr {$k + 1 < $count ? [lindex $knees $k+1] - $before : $top}]
        lappend lines [measure::line [window $pairs $low $high]]
    }
    return [dict create floor $floor lines $lines]
}

# knee of each segment: where its line meets the floor or the line below
proc model::knees {floor lines} {
    set knees {}
    set slope 0.0
    set intercept $floor
    set number 0
    foreach line $lines {
        incr number
        lassign $line next_slope next_intercept
        if {$next_slope <= $slope} {
            fail "segment $number is no steeper than the one below it"
        }
        set knee [expr {($intercept - $next_intercept) / ($next_slope - $slope)}]
        if {[llength $knees] && $knee <= [lindex $knees end]} {
            fail "knee $number at [format %.4f $knee] V does not lie above knee [expr {$number - 1}]"
        }
        lappend knees $knee
        set slope $next_slope
        set intercept $next_intercept
    }
    return $knees
}

# weight of each segment: its rise in slope over the rectifiers' transconductance
proc model::weights {lines transconductance} {
    if {$transconductance <= 0} {
        fail "the transconductance must be positive"
    }
    set weights {}
    set slope 0.0
    foreach line $lines {
        set next [lindex $line 0]
        lappend weights [expr {($next - $slope) / $transconductance}]
        set slope $next
    }
    return $weights
}

# transconductance of the rectifier inputs, the mean of the replicas' slopes
proc model::transconductance {xs columns {low 0.1} {high 0.9}} {
    if {![llength $columns]} {
        fail "no replica current"
    }
    set slopes {}
    foreach ys $columns {
        set slope [lindex [measure::line [window [measure::sorted $xs $ys] $low $high]] 0]
        if {$slope == 0} {
            fail "a replica current does not move with VCTRL"
        }
        lappend slopes $slope
    }
    set first [lindex $slopes 0]
    set sum 0.0
    foreach slope $slopes {
        if {$slope * $first < 0} {
            fail "the replica currents move in opposite directions"
        }
        set sum [expr {$sum + abs($slope)}]
    }
    return [expr {$sum / [llength $slopes]}]
}

# worst |W_k / W_k,design - 1| in percent
proc model::weight_error {weights design} {
    if {[llength $weights] != [llength $design] || ![llength $design]} {
        fail "[llength $weights] weights against [llength $design] design weights"
    }
    set worst 0.0
    foreach weight $weights reference $design {
        if {$reference <= 0} {
            fail "design weight $reference is not positive"
        }
        set error [expr {100.0 * abs($weight / $reference - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# worst |V_k - V_k,design| in mV
proc model::knee_error {knees design} {
    if {[llength $knees] != [llength $design] || ![llength $design]} {
        fail "[llength $knees] knees against [llength $design] design knees"
    }
    set worst 0.0
    foreach knee $knees reference $design {
        if {![string is double -strict $knee] || ![string is double -strict $reference]} {
            fail "knee '$knee' or design knee '$reference' is not a number"
        }
        set error [expr {1e3 * abs($knee - $reference)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# worst dB difference of the model from the circuit at the circuit's points in the range
proc model::deviation {circuit model {low 0.1} {high 0.9}} {
    set circuit [measure::sorted {*}$circuit]
    set model [measure::sorted {*}$model]
    if {[lindex $model 0 0] > $low || [lindex $model end 0] < $high} {
        fail "the model sweep does not cover $low to $high V"
    }
    set worst 0.0
    set where {}
    foreach pair [window $circuit $low $high] {
        lassign $pair x y
        set estimate [measure::at $model $x]
        if {$y <= 0 || $estimate <= 0} {
            fail "IOUT is not positive at VCTRL = $x V"
        }
        set difference [expr {20.0 * log10($estimate / $y)}]
        if {abs($difference) > abs($worst) || $where eq {}} {
            set worst $difference
            set where $x
        }
    }
    return [list [expr {abs($worst)}] $where $worst]
}

# figure printed once as "name = number" in an ngspice log
proc model::echoed {text name} {
    set values [regexp -all -line -inline "^$name = (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        fail "[expr {[llength $values] / 2}] values of $name in the simulator output, expected one"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        fail "$name = '$value' is not a number"
    }
    return [expr {double($value)}]
}

# parameters, sweep lines and count printed by the model sweep in Icarus
proc model::parse_sweep {text} {
    set parameters [dict create]
    set points [dict create]
    set count 0
    set done {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            parameter {
                if {[llength $words] != 4 || [lindex $words 2] ne "=" || ![string is double -strict [lindex $words 3]]} {
                    fail "line $number of the model output is garbled: $line"
                }
                dict set parameters [lindex $words 1] [expr {double([lindex $words 3])}]
            }
            sweep {
                lassign $words - rng bp vctrl iout
                if {[llength $words] != 5 || ![regexp {^[01]{2}$} $rng] || ![regexp {^[01]{2}$} $bp]
                    || ![string is double -strict $vctrl] || ![string is double -strict $iout]
                    || [string match -nocase *nan* $iout] || [string match -nocase *inf* $iout]} {
                    fail "line $number of the model output is garbled: $line"
                }
                dict lappend points $rng$bp [list [expr {double($vctrl)}] [expr {double($iout)}]]
                incr count
            }
            done {
                if {[llength $words] != 2 || ![string is integer -strict [lindex $words 1]]} {
                    fail "line $number of the model output is garbled: $line"
                }
                set done [lindex $words 1]
            }
        }
    }
    if {$done eq {}} {
        fail "the model sweep did not finish"
    }
    if {$done != $count || !$count} {
        fail "the model sweep printed $count points and counted $done"
    }
    return [dict create parameters $parameters points $points]
}

# the model's parameters as a root module of defparams, which Icarus checks by name
proc model::defparams {parameters} {
    variable names
    set lines [list "// Parameters of the model, written by scripts/model.tcl" "module model_parameters;"]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            fail "no value for the model parameter $name"
        }
        lappend lines [format "    defparam model_sweep.model.%s = %.9e;" $name [dict get $parameters $name]]
    }
    lappend lines "endmodule"
    return [join $lines \n]\n
}

# run the model in Icarus and return its law for each code
proc model::icarus {folder parameters low high step {all 0}} {
    variable root
    set source [file join $folder model_parameters.sv]
    set stream [open $source w]
    puts -nonewline $stream [defparams $parameters]
    close $stream
    set program [file join $folder model_sweep.vvp]
    if {[catch {exec iverilog -g2012 -o $program [file join $root rtl cfg.sv] [file join $root rtl cuneslope_model.sv] \
            [file join $root rtl model_sweep.sv] $source 2>@1} message]} {
        fail "iverilog failed: $message"
    }
    set arguments [list +low=$low +high=$high +step=$step]
    if {$all} {
        lappend arguments +codes
    }
    if {[catch {exec vvp -n $program {*}$arguments 2>@1} output]} {
        fail "vvp failed: $output"
    }
    set result [parse_sweep $output]

    # check that every parameter arrived as written
    dict for {name value} $parameters {
        if {![dict exists $result parameters $name]} {
            fail "the model did not report $name"
        }
        set echoed [dict get $result parameters $name]
        if {abs($echoed - $value) > 1e-6 * abs($value)} {
            fail "the model ran with $name = $echoed instead of $value"
        }
    }
    return [dict get $result points]
}

# circuit file without its includes, whose cells come from the netlist of the run
proc model::circuit {name} {
    variable root
    set stream [open [file join $root circuits $name.spice] r]
    set lines [split [read $stream] \n]
    close $stream
    return [join [lsearch -all -inline -not -regexp $lines {^\s*\.include}] \n]
}

proc model::write {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# run one deck and return its output
proc model::spice {folder deck} {
    set log [file join $folder [file rootname $deck].log]
    set status [catch {exec ngspice -b [file join $folder $deck] >& $log} message]
    set stream [open $log r]
    set output [read $stream]
    close $stream
    if {$status} {
        fail "ngspice failed on $deck: $message (see $log)"
    }
    check_log $output "$deck (see $log)"
    return $output
}

# errors that ngspice reports without failing
proc model::check_log {text name} {
    foreach line [split $text \n] {
        foreach pattern {{^\s*Error\M} {simulation\(s\) aborted} {[Tt]imestep too small}} {
            if {[regexp -- $pattern $line]} {
                fail "ngspice failed on $name: [string trim $line]"
            }
        }
    }
}

# rows of a wrdata table, which must hold the whole sweep
proc model::table {path names sweep} {
    lassign $sweep start stop step
    set expected [expr {int(round(($stop - $start) / $step)) + 1}]
    set data [measure::table $path $names]
    set rows [llength [dict get $data [lindex $names 0]]]
    if {$rows != $expected} {
        measure::fail "$path holds $rows points of the $expected in the sweep"
    }
    return $data
}

# common head of the decks
proc model::head {title} {
    global env
    return [join [list "cuneslope model: $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $env(SIGNOFF_NETLIST)" \
        [circuit vtoi] [circuit iref] [circuit wells] {}] \n]
}

# bench sources of the blocks
proc model::sources {} {
    return {
Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 0.1
Rctrl vctrl_source VCTRL 1k
Vref vref_source 0 0.4
Rref vref_source VREF 1k
Ibias 0 IBIAS 10u
Rbias 0 IBIAS 10meg
Cbias 0 IBIAS 1p
Vbp0 bp0_source 0 0
Rbp0 bp0_source BP0 1k
Vbp1 bp1_source 0 0
Rbp1 bp1_source BP1 1k
}
}

proc model::decks {folder} {
    variable root
    variable core_sweep
    variable law_sweep

    # unit current of the reference
    set text [head "unit current of the reference"]
    append text [sources] {
xbias VDD 0 IBIAS VBN VBP VCN VCP bias
xiref VDD 0 VREF R R VPU VNU VBP VCP VCN iref

.control
save @n.xiref.xm2.nsg13_lv_pmos[ids]
op
let unit = abs(@n.xiref.xm2.nsg13_lv_pmos[ids])
echo unit_current = $&unit
.endc
.end
}
    write [file join $folder reference.sp] $text

    # core and summer driven by the converter's replicas
    # Each replica reaches its rectifier through a 0 V source that reads its current. The
    # summer's output is held one outmirror diode Vsg (0.45 V) below VDD, where the diode would
    # hold it; the regulated cascode makes its current independent of that voltage.
    set text [head "core and summer driven by the converter"]
    append text [sources] {
xbias VDD 0 IBIAS VBN VBP VCN VCP bias
xiref VDD 0 VREF R R VPU VNU VBP VCP VCN iref
xvtoi VDD 0 VCTRL VREF VX VX REP1 REP2 REP3 REP4 REP5 REP6 BP0 BP1 VBP VCP VCN VPU vtoi
Vin1 REP1 IN1 0
Vin2 REP2 IN2 0
Vin3 REP3 IN3 0
Vin4 REP4 IN4 0
Vin5 REP5 IN5 0
Vin6 REP6 IN6 0
xcore VDD 0 IN1 IN2 IN3 IN4 IN5 IN6 S VBP VBN VCP VCN VPU VNU T1 T1 G4 G4 T6 T6 G6 G6 C1 C2 C3 C4 C5 C6 core
xwells 0 IN1 IN2 IN3 IN4 IN5 IN6 C1 C2 C3 C4 C5 C6 wells
xsummer VDD 0 S D B B VBP VBN VCP VCN summer
Vd VDD D 0.45

.control
save v(VCTRL) i(Vd) i(Vin1) i(Vin2) i(Vin3) i(Vin4) i(Vin5) i(Vin6)
}
    append text "dc Vctrl $core_sweep" {
let vctrl = v(VCTRL)
let is = i(Vd)
let in1 = i(Vin1)
let in2 = i(Vin2)
let in3 = i(Vin3)
let in4 = i(Vin4)
let in5 = i(Vin5)
let in6 = i(Vin6)
set wr_singlescale
set wr_vecnames
wrdata core.dat vctrl is in1 in2 in3 in4 in5 in6
.endc
.end
}
    write [file join $folder core.sp] $text

    # whole circuit, as in the law bench
    set text [head "whole circuit"]
    append text [circuit lawgen] \n [circuit cuneslope] \n
    append text ".include [file join $root benches env.inc]" {
Vdd VDD 0 {vdd}
Vctrl vctrl_source 0 0.1
Rctrl vctrl_source VCTRL 1k
xdut VDD 0 VCTRL VREF IBIAS IOUT RNG0 RNG1 BP0 BP1 cuneslope

.control
save v(VCTRL) i(Vcopy)
}
    append text "dc Vctrl $law_sweep" {
let vctrl = v(VCTRL)
let iout = i(Vcopy)
set wr_singlescale
set wr_vecnames
wrdata law.dat vctrl iout
.endc
.end
}
    write [file join $folder law.sp] $text
}

proc model::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

# block simulations, the model in Icarus and the whole circuit at one corner
proc model::bench {} {
    global env
    variable design_knees
    variable design_weights
    variable core_sweep
    variable law_sweep
    variable model_sweep
    variable top
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq {}} {
            fail "$name is not set: run the bench through signoff"
        }
    }
    set folder $env(SIGNOFF_DIR)
    cd $folder
    decks $folder

    # read I_U from the reference
    puts "model: reference at $env(SIGNOFF_CORNER)"
    set unit [echoed [spice $folder reference.sp] unit_current]

    # fit floor, knees and weights of the core and summer
    puts "model: core and summer driven by the converter"
    spice $folder core.sp
    set data [table [file join $folder core.dat] {vctrl is in1 in2 in3 in4 in5 in6} $core_sweep]
    set xs [dict get $data vctrl]
    set columns [lmap k {1 2 3 4 5 6} {dict get $data in$k}]
    set transconductance [transconductance $xs $columns]
    set fit [segments [measure::sorted $xs [dict get $data is]] $design_knees $top]
    set floor [dict get $fit floor]
    set knees [knees $floor [dict get $fit lines]]
    set weights [weights [dict get $fit lines] $transconductance]

    # keep the parameters for the model sweep
    set parameters [dict create I_U $unit R_U [expr {1.0 / (4.0 * $transconductance)}] FLOOR $floor]
    foreach knee $knees weight $weights k {1 2 3 4 5 6} {
        dict set parameters V_$k $knee
        dict set parameters W_$k $weight
    }
    set text "corner = $env(SIGNOFF_CORNER)\n"
    dict for {name value} $parameters {
        append text [format "%s = %.9e\n" $name $value]
    }
    write [file join $folder model.params] $text

    # run the model in Icarus
    puts "model: law of the model in Icarus"
    set law [dict get [icarus $folder $parameters {*}$model_sweep] 0000]
    set model [list [lmap pair $law {lindex $pair 0}] [lmap pair $law {lindex $pair 1}]]

    # compare with the whole circuit
    puts "model: whole circuit"
    spice $folder law.sp
    set data [table [file join $folder law.dat] {vctrl iout} $law_sweep]
    lassign [deviation [list [dict get $data vctrl] [dict get $data iout]] $model] worst where

    print i_u_ua [expr {$unit * 1e6}]
    print r_u_kohm [expr {[dict get $parameters R_U] * 1e-3}]
    print floor_ua [expr {$floor * 1e6}]
    foreach knee $knees k {1 2 3 4 5 6} {
        print v_$k $knee
    }
    foreach weight $weights k {1 2 3 4 5 6} {
        print w_$k $weight
    }
    print knee_err_mv [knee_error $knees $design_knees]
    print w_err_pct [weight_error $weights $design_weights]
    print law_err_at_v $where
    print law_err_db $worst
}

# dB-linearity of the model at every code, from a parameter file of the model bench
proc model::sweep {path} {
    variable names
    if {![file readable $path]} {
        fail "no parameter file $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    set parameters [dict create]
    set corner {}
    foreach line [split [string trim $text] \n] {
        if {[regexp {^corner = (\S+)$} $line -> corner]} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "$path: garbled line '$line'"
        }
        dict set parameters $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $parameters $name]} {
            fail "$path has no $name"
        }
    }
    if {$corner eq {}} {
        fail "$path names no corner"
    }
    set folder [file dirname $path]
    set points [icarus $folder $parameters 0.1 0.9 0.001 1]
    set rows {}
    foreach rng {00 01 10 11} {
        foreach bp {00 01 10 11} {
            if {![dict exists $points $rng$bp]} {
                fail "the model sweep has no code RNG $rng BP $bp"
            }
            set law [dict get $points $rng$bp]
            set result [measure::law [lmap pair $law {lindex $pair 0}] [lmap pair $law {lindex $pair 1}]]
            lappend rows [list $rng $bp $result]
        }
    }
    return [dict create corner $corner parameters $parameters rows $rows]
}

# record of the model sweep in Markdown
proc model::report {result revision {limit 0.8}} {
    variable names
    set corner [dict get $result corner]
    set lines [list "# Model sweep" "" \
        "Generated by `make model-sweep` (scripts/model.tcl). Do not edit by hand." "" \
        "Every figure on this page comes from the real-number model of the law (rtl/cuneslope_model.sv) in Icarus, not from transistors. The model's parameters come from the block simulations of the model bench at the $corner corner, with the core extracted from its drawn layout (`signoff sim signoff/cuneslope.toml model --corner $corner` at revision $revision). The model swept VCTRL from 0.1 to 0.9 V in 1 mV steps at each range and breakpoint code, and each law was fitted as the law bench fits it, by a least-squares line of 20 log10(IOUT) against VCTRL." "" \
        "The limit is the specification's linearity row of $limit dB, which the specification applies at RNG = BP = 00. A range code scales the whole law, so it leaves the linearity unchanged." "" \
        "| RNG | BP | linearity (dB) | span (dB) | IOUT at 0.1 V (uA) | IOUT at 0.9 V (uA) | monotonic | at most $limit dB |" \
        "|---|---|---|---|---|---|---|---|"]
    set missed 0
    foreach row [dict get $result rows] {
        lassign $row rng bp law
        set error [dict get $law lin_err_db]
        if {$error <= $limit && [dict get $law monotonic]} {
            set status met
        } else {
            set status missed
            incr missed
        }
        lappend lines [format "| %s | %s | %.3f | %.2f | %.3f | %.2f | %s | %s |" $rng $bp $error \
            [dict get $law span_db] [dict get $law iout_low_ua] [dict get $law iout_high_ua] \
            [expr {[dict get $law monotonic] ? "yes" : "no"}] $status]
    }
    lappend lines "" "[expr {16 - $missed}] of 16 codes meet the row." "" "## Parameters" "" \
        "| parameter | value |" "|---|---|"
    set parameters [dict get $result parameters]
    foreach name $names {
        set value [dict get $parameters $name]
        switch -glob -- $name {
            I_U - FLOOR {set text [format "%.4f uA" [expr {$value * 1e6}]]}
            R_U {set text [format "%.3f kOhm" [expr {$value * 1e-3}]]}
            V_* {set text [format "%.2f mV" [expr {$value * 1e3}]]}
            default {set text [format "%.4f" $value]}
        }
        lappend lines "| $name | $text |"
    }
    return [list [join $lines \n]\n $missed]
}

proc model::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        {} {
            bench
        }
        sweep {
            # sweep PARAMETER_FILE REVISION: the record goes to standard output
            if {[llength $arguments] != 2} {
                fail "usage: model.tcl sweep PARAMETER_FILE REVISION"
            }
            lassign [report [sweep [lindex $arguments 0]] [lindex $arguments 1]] text missed
            puts -nonewline $text
            puts stderr "model sweep: [expr {16 - $missed}] of 16 codes within the linearity row"
        }
        default {
            fail "usage: model.tcl \[sweep PARAMETER_FILE REVISION\]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model::main $argv} message]} {
        puts stderr "model.tcl: $message"
        exit 1
    }
}
