# Logic bench of the range decoder

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc logic::fail {message} {
    return -code error -errorcode {LOGIC} $message
}

# run a tool with its output in a log, failing on a non-zero exit or a missing tool
proc logic::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed: $message (log $log)"
    }
    set stream [open $log r]
    set text [read $stream]
    close $stream
    return $text
}

# read a count that a testbench printed once
proc logic::count {text name} {
    set matches [regexp -all -line -inline "^$name = (.*)$" $text]
    if {[llength $matches] != 2} {
        fail "expected one line '$name = N', found [expr {[llength $matches] / 2}]"
    }
    set value [string trim [lindex $matches 1]]
    if {![string is digit -strict $value]} {
        fail "$name is not a count: '$value'"
    }
    return [scan $value %d]
}

# pick the lines of failed checks
proc logic::complaints {text} {
    regexp -all -line -inline {^(?:FAIL|UNKNOWN) .*$} $text
}

# compile and run one testbench on one view of the decoder
proc logic::simulate {work name top sources} {
    run $work/$name.compile.log iverilog -g2012 -o $work/$name.vvp -s $top {*}$sources
    return [run $work/$name.log vvp -n $work/$name.vvp]
}

# count failed checks of the self-checking bench
proc logic::bench {work view decoder model} {
    set text [simulate $work bench_$view cfg_tb [list rtl/cfg_tb.sv {*}$decoder $model]]
    set checks [count $text checks]
    if {$checks == 0} {
        fail "the $view bench made no check"
    }
    puts "checks_$view = $checks"
    foreach line [complaints $text] {
        puts "$view: $line"
    }
    return [count $text failures]
}

# count unknown outputs of the power-up run
proc logic::reset {work view decoder} {
    set text [simulate $work reset_$view cfg_reset_tb [list rtl/cfg_reset_tb.sv {*}$decoder]]
    if {[count $text settled] == 0} {
        fail "the $view reset run settled no code"
    }
    foreach line [complaints $text] {
        puts "$view: $line"
    }
    return [count $text unknown_outputs]
}

proc logic::main {arguments} {
    variable root
    set model rtl/cuneslope_model.sv
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--model"} {
        set model [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        fail "usage: logic.tcl ?--model FILE?"
    }
    cd $root
    foreach path [list rtl/cfg.sv rtl/cfg_tb.sv rtl/cfg_reset_tb.sv $model] {
        if {![file readable $path]} {
            fail "missing $path"
        }
    }
    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic"}]
    file mkdir $work
    set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v]

    # map the decoder to the kit's cells as its gate netlist is made
    puts "logic: mapping rtl/cfg.sv to gates"
    set ::env(CFG_SPICE) $work/cfg.spice
    set ::env(CFG_VERILOG) $work/cfg_gates.v
    run $work/synth.log yosys -q -c scripts/synth_cfg.tcl
    if {![file readable $work/cfg_gates.v]} {
        fail "yosys wrote no $work/cfg_gates.v"
    }

    # run both benches on the RTL and on the gates
    set failures 0
    set unknown 0
    foreach {view decoder} [list rtl rtl/cfg.sv gates [list $work/cfg_gates.v $cells]] {
        puts "logic: $view bench"
        set count [bench $work $view $decoder $model]
        puts "failures_$view = $count"
        incr failures $count
        puts "logic: $view reset run"
        set count [reset $work $view $decoder]
        puts "unknown_outputs_$view = $count"
        incr unknown $count
    }
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic.tcl: $message"
        exit 1
    }
}
