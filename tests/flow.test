# Flow report tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]
set cases [file join $root tests cases]
file mkdir $cases

proc write_case {name text} {
    set path [file join $::cases $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# a KLayout report database with the given items, each {rule}
proc report_database {name rules {ending "</report-database>\n"}} {
    set text "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n <categories>\n"
    foreach rule [lsort -unique $rules] {
        append text "  <category>\n   <name>$rule</name>\n  </category>\n"
    }
    append text " </categories>\n <items>\n"
    foreach rule $rules {
        append text "  <item>\n   <tags/>\n   <category>'$rule'</category>\n   <cell>cfg</cell>\n"
        append text "   <values>\n    <value>polygon: (0,0;0,1;1,1;1,0)</value>\n   </values>\n  </item>\n"
    }
    append text " </items>\n$ending"
    return [write_case $name $text]
}

proc report_values {args} {
    set values [dict create slack_slow_setup_ns 5.4 slack_slow_hold_ns 4.3 slack_fast_setup_ns 5.7 \
        slack_fast_hold_ns 4.1 route_markers 0 signal_nets 20 unrouted_nets 0 antenna_nets 0]
    foreach {name value} $args {
        dict set values $name $value
    }
    return $values
}

puts "flow.test: report lines"

test figures-known {each figure is read once} -body {
    flow::figures "slack_slow_ns = -0.25\nother = 1\nnets = 20\n" {slack_slow_ns nets}
} -result {slack_slow_ns -0.25 nets 20}

test figures-exponent {a figure in exponent form is read} -body {
    flow::figures "slack = 5.4e-01\n" slack
} -result {slack 5.4e-01}

test figures-missing {a missing figure fails} -body {
    flow::figures "slack_fast_ns = 1.0\n" {slack_slow_ns}
} -returnCodes error -match glob -result {expected one line 'slack_slow_ns = VALUE', found 0}

test figures-twice {a figure printed twice fails} -body {
    flow::figures "nets = 2\nnets = 3\n" nets
} -returnCodes error -match glob -result {*found 2}

test figures-garbled {a figure that is no number fails} -body {
    flow::figures "slack = 5.4 ns\n" slack
} -returnCodes error -match glob -result {slack is not a number*}

test figures-infinite {an infinite or undefined slack fails} -body {
    list [catch {flow::figures "slack = INF\n" slack}] [catch {flow::figures "slack = nan\n" slack}] \
        [catch {flow::figures "slack = \n" slack}]
} -result {1 1 1}

test variables-known {the flow's print lines are read} -body {
    flow::variables "RESULTS_DIR: /a/b \nLOG_DIR: /c\n" {RESULTS_DIR LOG_DIR}
} -result {RESULTS_DIR /a/b LOG_DIR /c}

test variables-empty {an empty variable fails} -body {
    flow::variables "RESULTS_DIR: \n" RESULTS_DIR
} -returnCodes error -result {the flow printed no value of RESULTS_DIR}

puts "flow.test: DRC report database"

test markers-none {a clean database counts zero} -body {
    flow::markers [report_database clean.lyrdb {}]
} -result {0 {}}

test markers-known {every item is counted once, with its rules} -body {
    flow::markers [report_database broken.lyrdb {M1.b M2.a M1.b}]
} -result {3 {M1.b M2.a}}

test markers-empty-tag {an empty item list in short form counts zero} -body {
    flow::markers [write_case short.lyrdb "<report-database>\n <items/>\n</report-database>\n"]
} -result {0 {}}

test markers-truncated {a database cut short fails} -body {
    flow::markers [report_database cut.lyrdb {M1.b} ""]
} -returnCodes error -match glob -result {*is not a whole report database}

test markers-no-items {a database without an item list fails} -body {
    flow::markers [write_case noitems.lyrdb "<report-database>\n</report-database>\n"]
} -returnCodes error -match glob -result {*has no item list}

test markers-missing {a missing database fails} -body {
    flow::markers [file join $cases absent.lyrdb]
} -returnCodes error -match glob -result {missing *absent.lyrdb}

test drc-status {the kit DRC's exit must agree with its markers} -body {
    list [catch {flow::drc_status 0 0}] [catch {flow::drc_status 1 3}] [catch {flow::drc_status 1 0}] \
        [catch {flow::drc_status 0 2}] [catch {flow::drc_status 2 0}] [catch {flow::drc_status ENOENT 0}]
} -result {0 0 1 1 1 1}

puts "flow.test: router metrics"

test metric-known {the final count is read, not an iteration's} -body {
    set path [write_case route.json "\{\n  \"detailedroute__route__drc_errors__iter:0\": 12,\n  \"detailedroute__route__drc_errors\": 3,\n  \"x\": 1\n\}\n"]
    flow::metric $path detailedroute__route__drc_errors
} -result 3

test metric-last {a metric at the end of the object is read} -body {
    flow::metric [write_case last.json "\{\"detailedroute__route__drc_errors\": 0\}"] detailedroute__route__drc_errors
} -result 0

test metric-missing {a missing metric fails} -body {
    flow::metric [write_case none.json "\{\"x\": 1\}\n"] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {expected one metric*found 0}

test metric-garbled {a metric that is no integer fails} -body {
    flow::metric [write_case text.json "\{\"detailedroute__route__drc_errors\": \"none\"\}\n"] detailedroute__route__drc_errors
} -returnCodes error -match glob -result {expected one metric*}

puts "flow.test: summary"

test summary-clean {a clean run gives zero violations and both slacks} -body {
    set result [flow::summary [report_values] 0 0]
    list [dict get $result violations] [dict get $result slack_slow_ns] [dict get $result slack_fast_ns]
} -result {0 4.3000 4.1000}

test summary-sum {every kind of violation adds up} -body {
    dict get [flow::summary [report_values route_markers 2 unrouted_nets 1 antenna_nets 4] 2 8] violations
} -result 15

test summary-worst-setup {the worse of setup and hold is taken, setup first} -body {
    dict get [flow::summary [report_values slack_slow_setup_ns -0.2 slack_slow_hold_ns 0.3] 0 0] slack_slow_ns
} -result -0.2000

test summary-worst-hold {the worse of setup and hold is taken, hold first} -body {
    dict get [flow::summary [report_values slack_fast_setup_ns 0.3 slack_fast_hold_ns -0.2] 0 0] slack_fast_ns
} -result -0.2000

test summary-corners {the slow and fast figures are not swapped} -body {
    set result [flow::summary [report_values slack_slow_hold_ns 1.0 slack_fast_hold_ns 2.0 \
        slack_slow_setup_ns 3.0 slack_fast_setup_ns 4.0] 0 0]
    list [dict get $result slack_slow_ns] [dict get $result slack_fast_ns]
} -result {1.0000 2.0000}

test summary-unconstrained {an infinite slack from unconstrained paths fails} -body {
    flow::summary [report_values slack_fast_setup_ns 1e+30] 0 0
} -returnCodes error -match glob -result {slack_fast_setup_ns is 1e+30*}

test summary-disagree {the router's count and its markers must agree} -body {
    flow::summary [report_values route_markers 0] 2 0
} -returnCodes error -match glob -result {the router counted 2 violations*}

test summary-no-nets {a database without signal nets fails} -body {
    flow::summary [report_values signal_nets 0] 0 0
} -returnCodes error -result {the final database holds no signal net}

puts "flow.test: runner"

test run-exit {a tool that exits non-zero fails} -body {
    flow::run [file join $cases exit.log] sh -c "echo partial; exit 3"
} -returnCodes error -match glob -result {sh failed*}

test run-missing-tool {a missing tool fails} -body {
    flow::run [file join $cases absent.log] no_such_tool_for_flow
} -returnCodes error -match glob -result {no_such_tool_for_flow failed*}

test main-no-flow {a missing flow fails} -body {
    set saved [array get ::env FLOW_HOME]
    set ::env(FLOW_HOME) [file join $cases noflow]
    try {
        flow::main
    } finally {
        unset ::env(FLOW_HOME)
        array set ::env $saved
    }
} -returnCodes error -result {no flow at $FLOW_HOME}
