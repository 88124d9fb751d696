# Model script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model.tcl]
set cases [file join $root tests cases model]
file mkdir $cases

namespace eval modeltest {
    variable knees {0.08333 0.23333 0.36667 0.5 0.63333 0.76667}
    variable weights {3.113 2.421 4.306 7.657 13.62 24.22}
    variable floor 1.806e-6
    variable conductance [expr {1.0 / (4 * 66.7e3)}]
}

proc modeltest::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc modeltest::all_near {values expected tolerance} {
    foreach value $values reference $expected {
        if {![near $value $reference $tolerance]} {
            return 0
        }
    }
    return 1
}

# sharp piecewise-linear law in A
proc modeltest::law {vctrl {knees {}} {weights {}} {scale 1.0}} {
    variable conductance
    variable floor
    if {![llength $knees]} {set knees $::modeltest::knees}
    if {![llength $weights]} {set weights $::modeltest::weights}
    set current $floor
    foreach knee $knees weight $weights {
        if {$vctrl > $knee} {
            set current [expr {$current + $weight * $conductance * ($vctrl - $knee)}]
        }
    }
    return [expr {$scale * $current}]
}

proc modeltest::pairs {args} {
    set pairs {}
    for {set step 4} {$step <= 183} {incr step} {
        set vctrl [expr {$step * 0.005}]
        lappend pairs [list $vctrl [law $vctrl {*}$args]]
    }
    return $pairs
}

proc modeltest::extract {pairs {conductance {}}} {
    if {$conductance eq {}} {set conductance $::modeltest::conductance}
    set fit [model::segments $pairs $::modeltest::knees]
    set knees [model::knees [dict get $fit floor] [dict get $fit lines]]
    set weights [model::weights [dict get $fit lines] $conductance]
    return [list [dict get $fit floor] $knees $weights]
}

proc modeltest::fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return [string match $pattern $message]
}

proc modeltest::run {args} {
    set status [catch {exec tclsh [file join $::root scripts model.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

proc modeltest::parameter_file {name {skip {}} {extra {}}} {
    set path [file join $::cases $name]
    set stream [open $path w]
    puts $stream "corner = tt"
    dict for {key value} [design_parameters] {
        if {$key ne $skip} {
            puts $stream [format "%s = %.9e" $key $value]
        }
    }
    if {$extra ne {}} {
        puts $stream $extra
    }
    close $stream
    return $path
}

proc modeltest::design_parameters {} {
    set parameters [dict create I_U 2e-6 R_U 66.7e3 FLOOR $::modeltest::floor]
    foreach knee $::modeltest::knees weight $::modeltest::weights k {1 2 3 4 5 6} {
        dict set parameters V_$k $knee
        dict set parameters W_$k $weight
    }
    return $parameters
}

# knees and weights
test model-extract-known {a sharp law gives back its floor, knees and weights} -body {
    lassign [modeltest::extract [modeltest::pairs]] floor knees weights
    list [modeltest::near $floor 1.806e-6 1e-12] [modeltest::all_near $knees $modeltest::knees 1e-6] \
        [modeltest::all_near $weights $modeltest::weights 1e-6]
} -result {1 1 1}

test model-extract-scale {twice the current doubles every weight, twice the transconductance halves it} -body {
    lassign [modeltest::extract [modeltest::pairs {} {} 2.0]] floor knees weights
    lassign [modeltest::extract [modeltest::pairs] [expr {2 * $modeltest::conductance}]] - - halved
    list [modeltest::near $floor 3.612e-6 1e-12] [modeltest::all_near $knees $modeltest::knees 1e-6] \
        [modeltest::all_near $weights [lmap w $modeltest::weights {expr {2 * $w}}] 1e-6] \
        [modeltest::all_near $halved [lmap w $modeltest::weights {expr {$w / 2}}] 1e-6]
} -result {1 1 1 1}

test model-extract-shift {knees moved 3 mV down are found 3 mV down} -body {
    set moved [lmap knee $modeltest::knees {expr {$knee - 0.003}}]
    lassign [modeltest::extract [modeltest::pairs $moved]] floor knees weights
    list [modeltest::all_near $knees $moved 1e-6] [modeltest::all_near $weights $modeltest::weights 1e-6]
} -result {1 1}

test model-extract-order {unequal weights come back in their own order} -body {
    set swapped {3.113 4.306 2.421 7.657 13.62 21.0}
    lassign [modeltest::extract [modeltest::pairs {} $swapped]] floor knees weights
    modeltest::all_near $weights $swapped 1e-6
} -result 1

test model-extract-flat {a segment that does not steepen fails} -body {
    modeltest::fails {modeltest::extract [modeltest::pairs {} {3.113 2.421 0.0 7.657 13.62 24.22}]} "*segment 3 is no steeper*"
} -result 1

test model-extract-no-floor {a sweep that starts above the floor window fails} -body {
    set pairs [lrange [modeltest::pairs] 16 end]
    modeltest::fails {modeltest::extract $pairs} "*points between 0.015 and 0.035*"
} -result 1

test model-weights-conductance {a transconductance of zero fails} -body {
    modeltest::fails {model::weights {{1e-5 0}} 0} "*must be positive*"
} -result 1

# replica transconductance
proc modeltest::replicas {slopes} {
    set xs {}
    set columns [lmap slope $slopes {list}]
    for {set step 0} {$step <= 180} {incr step} {
        set vctrl [expr {0.02 + $step * 0.005}]
        lappend xs $vctrl
        set index 0
        foreach slope $slopes {
            lset columns $index [concat [lindex $columns $index] [expr {$slope * ($vctrl - 0.4)}]]
            incr index
        }
    }
    return [list $xs $columns]
}

test model-conductance-known {the mean magnitude of the replica slopes} -body {
    lassign [modeltest::replicas {-3.70e-6 -3.75e-6 -3.80e-6 -3.75e-6 -3.72e-6 -3.78e-6}] xs columns
    set first [model::transconductance $xs $columns]
    lassign [modeltest::replicas {3.70e-6 3.75e-6 3.80e-6 3.75e-6 3.72e-6 3.78e-6}] xs columns
    set second [model::transconductance $xs $columns]
    list [modeltest::near $first 3.75e-6 1e-12] [modeltest::near $second 3.75e-6 1e-12]
} -result {1 1}

test model-conductance-sign {replicas that move apart fail} -body {
    lassign [modeltest::replicas {-3.75e-6 3.75e-6}] xs columns
    modeltest::fails {model::transconductance $xs $columns} "*opposite directions*"
} -result 1

test model-conductance-flat {a replica that does not move fails, and so does none} -body {
    lassign [modeltest::replicas {-3.75e-6 0.0}] xs columns
    list [modeltest::fails {model::transconductance $xs $columns} "*does not move*"] \
        [modeltest::fails {model::transconductance $xs {}} "*no replica*"]
} -result {1 1}

# weights against the design
test model-weight-error-known {one eighth short on W_4 is 12.5%} -body {
    set weights $modeltest::weights
    lset weights 3 [expr {[lindex $weights 3] * 7 / 8.0}]
    modeltest::near [model::weight_error $weights $modeltest::weights] 12.5 1e-9
} -result 1

test model-weight-error-worst {the larger error is reported, in either order, high or low} -body {
    set first [model::weight_error {1.03 2.0 2.98} {1.0 2.0 3.0}]
    set second [model::weight_error {1.01 2.0 2.91} {1.0 2.0 3.0}]
    list [modeltest::near $first 3.0 1e-9] [modeltest::near $second 3.0 1e-9]
} -result {1 1}

test model-weight-error-count {unequal counts fail} -body {
    modeltest::fails {model::weight_error {1 2} {1 2 3}} "*2 weights against 3*"
} -result 1

# knees against the design
test model-knee-error-known {knee 3 moved 15.9 mV up is 15.9 mV off, the design knees 0 mV} -body {
    set knees $modeltest::knees
    lset knees 2 [expr {[lindex $knees 2] + 0.0159}]
    list [modeltest::near [model::knee_error $knees $modeltest::knees] 15.9 1e-9] \
        [modeltest::near [model::knee_error $modeltest::knees $modeltest::knees] 0.0 1e-12]
} -result {1 1}

test model-knee-error-worst {the larger error is reported, in either order, high or low} -body {
    set first [model::knee_error {0.087 0.23333 0.36167} {0.08333 0.23333 0.36667}]
    set second [model::knee_error {0.08033 0.23333 0.37367} {0.08333 0.23333 0.36667}]
    list [modeltest::near $first 5.0 1e-9] [modeltest::near $second 7.0 1e-9]
} -result {1 1}

test model-knee-error-count {a missing, short or garbled knee list fails} -body {
    list [modeltest::fails {model::knee_error {} $modeltest::knees} "*0 knees against 6*"] \
        [modeltest::fails {model::knee_error [lrange $modeltest::knees 0 4] $modeltest::knees} "*5 knees against 6*"] \
        [modeltest::fails {model::knee_error {} {}} "*0 knees against 0*"] \
        [modeltest::fails {model::knee_error {0.08 0.23 x 0.5 0.63 0.77} $modeltest::knees} "*not a number*"]
} -result {1 1 1 1}

# model against circuit
proc modeltest::columns {pairs} {
    list [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]
}

proc modeltest::bumped {pairs bumps} {
    lmap pair $pairs {
        lassign $pair x y
        foreach {at decibels} $bumps {
            if {abs($x - $at) < 1e-9} {
                set y [expr {$y * pow(10, $decibels / 20.0)}]
            }
        }
        list $x $y
    }
}

test model-deviation-known {a model 0.1 dB high everywhere is 0.1 dB off} -body {
    set circuit [modeltest::pairs]
    set model [lmap pair $circuit {list [lindex $pair 0] [expr {[lindex $pair 1] * pow(10, 0.005)}]}]
    lassign [model::deviation [modeltest::columns $circuit] [modeltest::columns $model]] worst where signed
    list [modeltest::near $worst 0.1 1e-9] [modeltest::near $signed 0.1 1e-9]
} -result {1 1}

test model-deviation-worst {the larger deviation is reported, in either order and sign} -body {
    set circuit [modeltest::pairs]
    set first [model::deviation [modeltest::columns $circuit] [modeltest::columns [modeltest::bumped $circuit {0.2 0.3 0.7 -0.2}]]]
    set second [model::deviation [modeltest::columns $circuit] [modeltest::columns [modeltest::bumped $circuit {0.2 0.2 0.7 -0.3}]]]
    list [modeltest::near [lindex $first 0] 0.3 1e-9] [modeltest::near [lindex $first 1] 0.2 1e-9] \
        [modeltest::near [lindex $second 0] 0.3 1e-9] [modeltest::near [lindex $second 1] 0.7 1e-9] \
        [modeltest::near [lindex $second 2] -0.3 1e-9]
} -result {1 1 1 1 1}

test model-deviation-between {the model is read between its points at the circuit's points} -body {
    set circuit {}
    for {set step 0} {$step <= 80} {incr step} {
        set x [expr {0.1 + $step * 0.01 + 0.0025}]
        lappend circuit [list $x [expr {1e-6 * (1 + $x)}]]
    }
    set model {}
    for {set step 0} {$step <= 100} {incr step} {
        set x [expr {0.05 + $step * 0.009}]
        lappend model [list $x [expr {1e-6 * (1 + $x)}]]
    }
    modeltest::near [lindex [model::deviation [modeltest::columns $circuit] [modeltest::columns $model]] 0] 0.0 1e-9
} -result 1

test model-deviation-short {a model sweep short of 0.9 V fails} -body {
    set circuit [modeltest::pairs]
    set model [lrange $circuit 0 150]
    modeltest::fails {model::deviation [modeltest::columns $circuit] [modeltest::columns $model]} "*does not cover*"
} -result 1

test model-deviation-negative {a current that is not positive fails} -body {
    set circuit [modeltest::pairs]
    lset circuit 60 1 0.0
    modeltest::fails {model::deviation [modeltest::columns $circuit] [modeltest::columns [modeltest::pairs]]} "*not positive*"
} -result 1

# simulator output
test model-echoed-known {an echoed figure is read} -body {
    modeltest::near [model::echoed "Note: something\nunit_current = 1.9941e-06\nNote: done\n" unit_current] 1.9941e-6 1e-15
} -result 1

test model-echoed-bad {a missing, repeated or non-numeric figure fails} -body {
    list [modeltest::fails {model::echoed "Note: done\n" unit_current} "*0 values*"] \
        [modeltest::fails {model::echoed "unit_current = 1e-6\nunit_current = 2e-6\n" unit_current} "*2 values*"] \
        [modeltest::fails {model::echoed "unit_current = nan\n" unit_current} "*not a number*"]
} -result {1 1 1}

test model-log-errors {an error line in the ngspice log fails, a clean log passes} -body {
    list [modeltest::fails {model::check_log "Circuit: x\nError: no such vector is\n" core.sp} "*no such vector*"] \
        [modeltest::fails {model::check_log "doAnalyses: TRAN:  Timestep too small\n" core.sp} "*Timestep too small*"] \
        [model::check_log "Note: Starting dynamic gmin stepping\nNo. of Data Rows : 180\n" core.sp]
} -result {1 1 {}}

proc modeltest::write_dat {name header rows} {
    set path [file join $::cases $name]
    set stream [open $path w]
    puts $stream [join $header " "]
    foreach row $rows {
        puts $stream [join [lmap value $row {format %.10e $value}] " "]
    }
    close $stream
    return $path
}

test model-table-count {a table must hold the whole sweep} -body {
    set rows {}
    for {set step 0} {$step <= 10} {incr step} {
        lappend rows [list $step [expr {0.1 + 0.01 * $step}] 1e-6]
    }
    set path [modeltest::write_dat short.dat {v-sweep vctrl iout} $rows]
    list [dict size [model::table $path {vctrl iout} {0.1 0.2 0.01}]] \
        [modeltest::fails {model::table $path {vctrl iout} {0.1 0.3 0.01}} "*11 points of the 21*"]
} -result {2 1}

# model output in Icarus
proc modeltest::sweep_text {} {
    return "parameter I_U = 2.000000000e-06\nsweep 00 00 0.100000 2.000504160e-06\nsweep 00 00 0.101000 2.012e-06\nsweep 01 11 0.100000 4.2e-06\ndone 3\nmodel_sweep.sv:63: \$finish called at 3000 (1ps)\n"
}

test model-parse-known {sweep lines are read by code} -body {
    set result [model::parse_sweep [modeltest::sweep_text]]
    lassign [lindex [dict get $result points 0111] 0] vctrl iout
    list [modeltest::near [dict get $result parameters I_U] 2e-6 1e-15] [llength [dict get $result points 0000]] \
        [llength [dict get $result points 0111]] [modeltest::near $vctrl 0.1 1e-12] [modeltest::near $iout 4.2e-6 1e-15]
} -result {1 2 1 1 1}

test model-parse-bad {an unfinished, miscounted or garbled output fails} -body {
    set text [modeltest::sweep_text]
    list [modeltest::fails {model::parse_sweep [string map {"done 3" ""} $text]} "*did not finish*"] \
        [modeltest::fails {model::parse_sweep [string map {"done 3" "done 4"} $text]} "*printed 3 points*"] \
        [modeltest::fails {model::parse_sweep [string map {"sweep 01 11" "sweep 01 1x"} $text]} "*garbled*"] \
        [modeltest::fails {model::parse_sweep [string map {4.2e-06 nan} $text]} "*garbled*"] \
        [modeltest::fails {model::parse_sweep "done 0\n"} "*printed 0 points*"]
} -result {1 1 1 1 1}

test model-defparams {every parameter is written, a missing one fails} -body {
    set text [model::defparams [modeltest::design_parameters]]
    set parameters [modeltest::design_parameters]
    dict unset parameters W_6
    list [regexp -all {defparam model_sweep\.model\.\w+ = } $text] [regexp {W_4 = 7\.657000000e\+00;} $text] \
        [modeltest::fails {model::defparams $parameters} "*no value for the model parameter W_6*"]
} -result {15 1 1}

proc modeltest::icarus {name args} {
    set folder [file join $::cases $name]
    file mkdir $folder
    model::icarus $folder {*}$args
}

test model-icarus-design {the model at the design values follows the law in numbers} -body {
    set points [modeltest::icarus design [modeltest::design_parameters] 0.1 0.9 0.001]
    set law [dict get $points 0000]
    set worst 0.0
    foreach pair $law {
        lassign $pair x y
        set worst [expr {max($worst, abs($y / [modeltest::law $x] - 1))}]
    }
    list [llength $law] [expr {$worst < 1e-6}] [modeltest::near [lindex $law 0 1] 2.0005e-6 1e-10] \
        [modeltest::near [lindex $law 400 1] 11.239e-6 1e-9] [modeltest::near [lindex $law end 1] 63.189e-6 1e-9]
} -result {801 1 1 1 1}

test model-icarus-codes {range codes scale the law, breakpoint codes move it down by I_U R_U / 32 a step} -body {
    set points [modeltest::icarus codes [modeltest::design_parameters] 0.1 0.9 0.0005 1]
    set unity [dict get $points 0000]
    set scales {}
    foreach code {0100 1000 1100} {
        set ratios [lmap pair [dict get $points $code] reference $unity {expr {[lindex $pair 1] / [lindex $reference 1]}}]
        lappend scales [format %.6f [tcl::mathfunc::min {*}$ratios]] [format %.6f [tcl::mathfunc::max {*}$ratios]]
    }
    set shift [expr {3 * 2e-6 * 66.7e3 / 32}]
    set shifted [dict get $points 0011]
    set worst 0.0
    foreach pair $shifted {
        lassign $pair x y
        if {$x <= 0.88} {
            set worst [expr {max($worst, abs($y / [modeltest::law [expr {$x + $shift}]] - 1))}]
        }
    }
    list $scales [expr {$worst < 1e-6}] [dict size $points]
} -result {{2.000000 2.000000 0.500000 0.500000 0.250000 0.250000} 1 16}

test model-icarus-unreported {a parameter that the model does not report back fails} -body {
    set parameters [modeltest::design_parameters]
    dict set parameters W_7 1.0
    modeltest::fails {modeltest::icarus unreported $parameters 0.1 0.9 0.01} "*did not report W_7*"
} -result 1

test model-icarus-misspelt {a misspelt parameter name fails in Icarus} -body {
    set parameters [modeltest::design_parameters]
    set names $model::names
    set model::names [lreplace $names 3 3 V_I]
    dict set parameters V_I 0.08
    set result [modeltest::fails {modeltest::icarus misspelt $parameters 0.1 0.9 0.01} "*iverilog failed*"]
    set model::names $names
    set result
} -result 1

# sweep of every code from a parameter file
test model-sweep-design {the design law is 0.24 dB from its line at BP 00 and 0.33 dB at BP 11, at every range} -body {
    set result [model::sweep [modeltest::parameter_file design.params]]
    set figures {}
    foreach row [dict get $result rows] {
        lassign $row rng bp law
        dict set figures $rng$bp [format %.2f [dict get $law lin_err_db]]
    }
    list [dict get $result corner] [dict size $figures] [dict get $figures 0000] [dict get $figures 1000] \
        [dict get $figures 0011] [dict get $figures 1111]
} -result {tt 16 0.24 0.24 0.33 0.33}

test model-sweep-bad-file {a missing, incomplete or garbled parameter file fails} -body {
    list [modeltest::fails {model::sweep [file join $::cases no_such.params]} "*no parameter file*"] \
        [modeltest::fails {model::sweep [modeltest::parameter_file short.params W_3]} "*has no W_3*"] \
        [modeltest::fails {model::sweep [modeltest::parameter_file garbled.params {} "W_9 = 1.0x"]} "*garbled*"]
} -result {1 1 1}

test model-report {the record counts the codes that meet the row, and BP 11 alone misses 0.3 dB} -body {
    set result [model::sweep [modeltest::parameter_file report.params]]
    lassign [model::report $result abc1234] text missed
    lassign [model::report $result abc1234 0.3] strict tight
    list $missed [regexp {16 of 16 codes meet the row} $text] [regexp {revision abc1234} $text] \
        [regexp -all {\| missed \|} $strict] $tight
} -result {0 1 1 4 4}

# command line
test model-command-env {the bench outside signoff fails} -body {
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER tclsh [file join $::root scripts model.tcl] 2>@1} output]
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test model-command-usage {an unknown command fails} -body {
    lindex [modeltest::run nonsense] 0
} -result 1
