# Logic bench tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic.tcl]
set cases [file join $root tests cases]
set work [file join $cases logic]
file mkdir $work

proc write_case {name text} {
    set path [file join $::work $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# a decoder with the given enables for codes 00 to 11 and the given complement
proc decoder {name patterns {complement "~en"}} {
    lassign $patterns zero one two three
    write_case $name "module cfg (input logic \[1:0\] rng, output logic \[3:0\] en, output logic \[3:0\] en_b);
    always_comb begin
        case (rng)
            2'b00: en = 4'b$zero;
            2'b01: en = 4'b$one;
            2'b10: en = 4'b$two;
            default: en = 4'b$three;
        endcase
    end
    assign en_b = $complement;
endmodule
"
}

# A straight line stands in for the law, with output legs of LEGS quarter units on the enables
# that the decoder drives and a knee shift of STEP volts a breakpoint code, so that every figure
# of the bench has a known answer.
proc line_model {name {legs {1 1 2 4}} {step "0.4 / 3 / 32"} {codes "bp"} {enables "en"}} {
    lassign $legs zero one two three
    write_case $name "module cuneslope_model (input real vctrl, input logic \[3:0\] en, input logic \[1:0\] bp, output real iout);
    real gain;
    logic \[3:0\] legs;
    logic \[1:0\] code;
    always @* begin
        legs = $enables;
        gain = ($zero * legs\[0\] + $one * legs\[1\] + $two * legs\[2\] + $three * legs\[3\]) / 4.0;
        code = $codes;
        iout = gain * 1e-6 * (1.0 + 10.0 * (vctrl + code * ($step)));
    end
endmodule
"
}

set good_legs {0111 1111 0011 0001}
set good_decoder [decoder cfg_good.sv $good_legs]
set good_model [line_model model_good.sv]

proc bench {decoder model} {
    logic::bench $::work test $decoder $model
}

proc reset {decoder} {
    logic::reset $::work test $decoder
}

puts "logic.test: printed counts"

test count-known {a count is read once} -body {
    logic::count "checks = 84\nfailures = 3\n" failures
} -result 3

test count-missing {a missing count fails} -body {
    logic::count "checks = 84\n" failures
} -returnCodes error -result {expected one line 'failures = N', found 0}

test count-twice {a count printed twice fails} -body {
    logic::count "failures = 0\nfailures = 0\n" failures
} -returnCodes error -result {expected one line 'failures = N', found 2}

test count-garbled {a count that is no whole number fails} -body {
    list [catch {logic::count "failures = x\n" failures}] [catch {logic::count "failures = -1\n" failures}] \
        [catch {logic::count "failures = 1.5\n" failures}] [catch {logic::count "failures = \n" failures}]
} -result {1 1 1 1}

test complaints {only failure and unknown lines are passed on} -body {
    logic::complaints "cfg_tb: decoder\nFAIL rng 01\nchecks = 3\nUNKNOWN rng 00\n"
} -result {{FAIL rng 01} {UNKNOWN rng 00}}

test run-exit {a tool that exits non-zero fails} -body {
    logic::run [file join $work exit.log] sh -c "echo partial; exit 2"
} -returnCodes error -match glob -result {sh failed*}

test run-missing-tool {a missing tool fails} -body {
    logic::run [file join $work absent.log] no_such_tool_for_logic
} -returnCodes error -match glob -result {no_such_tool_for_logic failed*}

puts "logic.test: decoder checks in Icarus"

test bench-good {the designed decoder and a true model pass} -body {
    bench $good_decoder $good_model
} -result 0

test bench-swapped-codes {codes 01 and 10 swapped fail their enables and gains, and every ratio of both} -body {
    bench [decoder cfg_swapped.sv {0111 0011 1111 0001}] $good_model
} -result 28

test bench-wrong-leg {a gain of x1/4 on the wrong unit leg fails once} -body {
    bench [decoder cfg_leg.sv {0111 1111 0011 0010}] $good_model
} -result 1

test bench-wrong-legs {x1/4 on the two-unit leg fails its enables, its gain and its ratios} -body {
    bench [decoder cfg_legs.sv {0111 1111 0011 0100}] $good_model
} -result 14

test bench-wrong-gain {an x2 enable set at code 00 fails its enables, its gain and every ratio against it} -body {
    bench [decoder cfg_gain.sv {1111 1111 0011 0001}] $good_model
} -result 38

test bench-no-complement {complements equal to the enables fail on every leg} -body {
    bench [decoder cfg_same.sv $good_legs en] $good_model
} -result 16

test bench-floating {a floating complement fails at every code} -body {
    bench [decoder cfg_floating.sv $good_legs "{1'bz, ~en\[2:0\]}"] $good_model
} -result 4

test bench-compile-error {a decoder that does not compile fails} -body {
    bench [write_case cfg_broken.sv "module cfg (input logic \[1:0\] rng\n"] $good_model
} -returnCodes error -match glob -result {iverilog failed*}

test bench-missing-model {a missing model fails} -body {
    bench $good_decoder [file join $work absent_model.sv]
} -returnCodes error -match glob -result {iverilog failed*}

puts "logic.test: model checks in Icarus"

test bench-half-leg {an EN3 leg of half its units fails x2 at every level and breakpoint code} -body {
    bench $good_decoder [line_model model_half.sv {1 1 2 2}]
} -result 12

test bench-reversed-enables {enables read in reverse order fail every ratio} -body {
    bench $good_decoder [line_model model_reversed.sv {1 1 2 4} "0.4 / 3 / 32" bp "{en\[0\], en\[1\], en\[2\], en\[3\]}"]
} -result 36

test bench-step-twice {a knee step of dV/16 fails every shift} -body {
    bench $good_decoder [line_model model_step.sv {1 1 2 4} "0.4 / 3 / 16"]
} -result 12

test bench-shift-up {knees moved up instead of down fail every shift} -body {
    bench $good_decoder [line_model model_up.sv {1 1 2 4} "-0.4 / 3 / 32"]
} -result 12

test bench-breakpoint-codes {breakpoint codes 01 and 10 swapped fail both shifts} -body {
    bench $good_decoder [line_model model_codes.sv {1 1 2 4} "0.4 / 3 / 32" "{bp\[0\], bp\[1\]}"]
} -result 8

puts "logic.test: reset run in Icarus"

test reset-good {the designed decoder leaves no unknown output} -body {
    reset $good_decoder
} -result 0

test reset-floating {a floating complement counts at every settled code} -body {
    reset [decoder cfg_floating.sv $good_legs "{1'bz, ~en\[2:0\]}"]
} -result 16

test reset-unknown-code {unknown enables of one code count on every bit and start} -body {
    reset [decoder cfg_unknown.sv {0111 1111 0011 xxxx}]
} -result 32

puts "logic.test: whole bench"

test main-usage {a wrong argument fails} -body {
    logic::main {--modle x.sv}
} -returnCodes error -result {usage: logic.tcl ?--model FILE?}

test main-missing-model {a missing model file fails} -body {
    logic::main [list --model [file join $work absent_model.sv]]
} -returnCodes error -match glob -result {missing *absent_model.sv}

test main-good {RTL and gates of the decoder pass with a true model} -body {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join $work main]
    try {
        set output [exec tclsh [file join $root scripts logic.tcl] --model $good_model 2>@1]
    } finally {
        unset -nocomplain ::env(SIGNOFF_DIR)
        array set ::env $saved
    }
    list [logic::count $output checks_rtl] [logic::count $output checks_gates] \
        [logic::count $output failures_rtl] [logic::count $output failures_gates] \
        [logic::count $output failures] [logic::count $output unknown_outputs]
} -result {84 84 0 0 0 0}
