# Range decoder through the stock OpenROAD flow

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc flow::fail {message} {
    return -code error -errorcode {FLOW} $message
}

proc flow::slurp {path} {
    if {![file readable $path]} {
        fail "missing $path"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# run a tool with its output in a log, failing on a non-zero exit or a missing tool
proc flow::run {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] failed: $message (log $log)"
    }
    return [slurp $log]
}

# read numbers printed once each as 'name = value'
proc flow::figures {text names} {
    set result [dict create]
    foreach name $names {
        set matches [regexp -all -line -inline "^$name = (.*)$" $text]
        if {[llength $matches] != 2} {
            fail "expected one line '$name = VALUE', found [expr {[llength $matches] / 2}]"
        }
        set value [string trim [lindex $matches 1]]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            fail "$name is not a number: '$value'"
        }
        dict set result $name $value
    }
    return $result
}

# read 'NAME: value' lines of the flow's print- targets
proc flow::variables {text names} {
    set result [dict create]
    foreach name $names {
        if {![regexp -line "^$name: (.*)$" $text -> value] || [string trim $value] eq ""} {
            fail "the flow printed no value of $name"
        }
        dict set result $name [string trim $value]
    }
    return $result
}

# count the markers of a KLayout report database
proc flow::markers {path} {
    set text [slurp $path]
    if {![regexp {</report-database>\s*$} $text]} {
        fail "$path is not a whole report database"
    }
    set items ""
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items\s*/>} $text]} {
        fail "$path has no item list"
    }
    set rules [lsort -unique [lmap {match rule} [regexp -all -inline {<category>'?([^<']*)'?</category>} $items] {set rule}]]
    return [list [regexp -all {<item>} $text] $rules]
}

# read one integer metric of the flow's JSON logs
proc flow::metric {path key} {
    set matches [regexp -all -inline "\"$key\"\\s*:\\s*(-?\\d+)\\s*\[,\}\]" [slurp $path]]
    if {[llength $matches] != 2} {
        fail "expected one metric $key in $path, found [expr {[llength $matches] / 2}]"
    }
    return [lindex $matches 1]
}

# accept the kit DRC's exit only with a marker count that agrees
proc flow::drc_status {code count} {
    if {!($code eq "0" && $count == 0) && !($code eq "1" && $count > 0)} {
        fail "kit DRC exited with $code and left $count markers"
    }
}

# sum the violations and take the worse slack of each corner
proc flow::summary {values route drc} {
    foreach name [dict keys $values slack_*] {
        if {abs([dict get $values $name]) > 1e3} {
            fail "$name is [dict get $values $name]: the decoder's paths are not constrained"
        }
    }
    if {[dict get $values signal_nets] == 0} {
        fail "the final database holds no signal net"
    }
    if {$route != [dict get $values route_markers]} {
        fail "the router counted $route violations and left [dict get $values route_markers] markers"
    }
    set unrouted [dict get $values unrouted_nets]
    set antenna [dict get $values antenna_nets]
    set result [dict create route_violations $route drc_markers $drc unrouted_nets $unrouted \
        antenna_nets $antenna violations [expr {$route + $drc + $unrouted + $antenna}]]
    foreach corner {slow fast} {
        set setup [dict get $values slack_${corner}_setup_ns]
        set hold [dict get $values slack_${corner}_hold_ns]
        dict set result slack_${corner}_setup_ns [format %.4f $setup]
        dict set result slack_${corner}_hold_ns [format %.4f $hold]
        dict set result slack_${corner}_ns [format %.4f [expr {min($setup, $hold)}]]
    }
    return $result
}

proc flow::main {} {
    variable root
    if {![info exists ::env(FLOW_HOME)] || ![file readable $::env(FLOW_HOME)/Makefile]} {
        fail "no flow at \$FLOW_HOME"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "no kit at \$PDK_ROOT"
    }

    # The flow runs in its own folder, so that nothing is written into $FLOW_HOME.
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    cd $work
    set make [list make -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work]

    # place and route
    puts "flow: synthesis to final layout of rtl/cfg.sv"
    run $work/flow.log {*}$make finish
    set names {RESULTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES}
    set paths [variables [run $work/variables.log {*}$make {*}[lmap name $names {set name print-$name}]] $names]
    set results [dict get $paths RESULTS_DIR]

    # check the layout with the kit's deck
    # Density rules are left out: they judge a whole chip after fill, not a block of 60 um.
    puts "flow: kit DRC of 6_final.gds"
    set deck [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech drc run_drc.py]
    set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    set status [catch {exec $python $deck --path=$results/6_final.gds --topcell=cfg --run_dir=$work/drc \
        --no_density --mp=1 --density_thr=1 >& $work/drc.log} message options]
    lassign [markers $work/drc/6_final_cfg_full.lyrdb] drc rules
    drc_status [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] $drc
    foreach rule $rules {
        puts "flow: DRC rule $rule broken"
    }

    # read timing and routing on the final database
    puts "flow: timing and checks of 6_final.odb"
    set ::env(RESULTS_DIR) $results
    set ::env(SDC_FILE) $root/flow/cfg.sdc
    set ::env(SLOW_LIB_FILES) [dict get $paths SLOW_LIB_FILES]
    set ::env(FAST_LIB_FILES) [dict get $paths FAST_LIB_FILES]
    set text [run $work/report.log openroad -exit -no_init -no_splash $root/flow/report.tcl]
    set values [figures $text {slack_slow_setup_ns slack_slow_hold_ns slack_fast_setup_ns slack_fast_hold_ns
        route_markers signal_nets unrouted_nets antenna_nets}]
    set route [metric [dict get $paths LOG_DIR]/5_2_route.json detailedroute__route__drc_errors]
    dict for {name value} [summary $values $route $drc] {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main} message]} {
        puts stderr "flow.tcl: $message"
        exit 1
    }
}
