# Script tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -verbose {start error} -singleproc 1

# run every test file in this process
set passed 0
set failed 0
foreach path [lsort [glob -directory $here *.test]] {
    puts "running [file tail $path]"
    source $path
    incr passed $::tcltest::numTests(Passed)
    incr failed $::tcltest::numTests(Failed)
    foreach name {Total Passed Failed Skipped} {
        set ::tcltest::numTests($name) 0
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
