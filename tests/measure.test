# Measurement script tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]
file mkdir $cases

# write a table as ngspice's wrdata does
proc write_table {name header rows} {
    set path [file join $::cases $name]
    set stream [open $path w]
    puts $stream [join $header " "]
    foreach row $rows {
        puts $stream [join [lmap value $row {format %.10e $value}] " "]
    }
    close $stream
    return $path
}

# run the command line as a bench's post does
proc run_measure {args} {
    set status [catch {exec tclsh [file join $::root scripts measure.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# the plan's ideal law, in A
proc ideal {vctrl {scale 1.0}} {
    set unit 2e-6
    set r [expr {pow(10, 0.25)}]
    set weights [list [expr {$r - 1}]]
    for {set k 2} {$k <= 6} {incr k} {
        lappend weights [expr {pow($r - 1, 2) * pow($r, $k - 2)}]
    }
    set current [expr {$unit * (1 - [lindex $weights 0] / 8.0)}]
    foreach n {-19 -10 -2 6 14 22} weight $weights {
        set knee [expr {0.4 + $n / 60.0}]
        if {$vctrl > $knee} {
            set current [expr {$current + $weight * $unit * 3.0 * ($vctrl - $knee) / 0.4}]
        }
    }
    return [expr {$scale * $current}]
}

proc law_rows {{scale 1.0} {reverse 0}} {
    set rows {}
    for {set step 10} {$step <= 180} {incr step} {
        set vctrl [expr {$step * 0.005}]
        set source [expr {$reverse ? 1.0 - $vctrl : $vctrl}]
        lappend rows [list $vctrl $vctrl [ideal $source $scale]]
    }
    return $rows
}

# law fit
test law-ideal {ideal law gives 0.241 dB, 30 dB, monotonic} -body {
    set path [write_table law_ideal.dat {v-sweep vctrl iout} [law_rows]]
    lassign [run_measure law $path] status output
    list $status [near [figure $output lin_err_db] 0.241 0.002] [near [figure $output span_db] 30.0 0.02] \
        [figure $output monotonic] [near [figure $output iout_mid_ua] 11.25 0.01] \
        [near [figure $output v1_v] 0.08333 0.0005] [near [figure $output iout_low_ua] 2.0 0.001]
} -result {0 1 1 1 1 1 1}

test law-doubled {IOUT doubled doubles midscale and keeps the fit} -body {
    set path [write_table law_doubled.dat {v-sweep vctrl iout} [law_rows 2.0]]
    lassign [run_measure law $path] status output
    list $status [near [figure $output lin_err_db] 0.241 0.002] [near [figure $output iout_mid_ua] 22.5 0.02] \
        [near [figure $output span_db] 30.0 0.02]
} -result {0 1 1 1}

test law-reversed {VCTRL reversed gives a falling law} -body {
    set path [write_table law_reversed.dat {v-sweep vctrl iout} [law_rows 1.0 1]]
    lassign [run_measure law $path] status output
    list $status [figure $output monotonic] [near [figure $output span_db] -30.0 0.05]
} -result {0 0 1}

test law-descending {a sweep run downwards gives the same law} -body {
    set path [write_table law_descending.dat {v-sweep vctrl iout} [lreverse [law_rows]]]
    lassign [run_measure law $path] status output
    list $status [near [figure $output lin_err_db] 0.241 0.002] [figure $output monotonic]
} -result {0 1 1}

test law-flat-step {one flat step is not monotonic} -body {
    set rows [law_rows]
    lset rows 50 2 [lindex $rows 49 2]
    set path [write_table law_flat.dat {v-sweep vctrl iout} $rows]
    lassign [run_measure law $path] status output
    list $status [figure $output monotonic] [figure $output min_step_na]
} -result {0 0 0}

# A sweep whose points straddle both ends of the range, 2.5 mV off each, flat but for the outer
# point at either end. IOUT interpolated at an end is then the mean of its two neighbours.
proc end_rows {low high} {
    set rows {}
    for {set step 0} {$step <= 161} {incr step} {
        set vctrl [expr {0.0975 + 0.005 * $step}]
        set current 1e-6
        if {$step == 0} {
            set current [expr {$low * 1e-6}]
        } elseif {$step == 161} {
            set current [expr {$high * 1e-6}]
        }
        lappend rows [list $vctrl $vctrl $current]
    }
    return $rows
}

# the fitted VCTRL values of end_rows: both ends and the 160 points between them
proc end_points {} {
    set xs [list 0.1]
    for {set step 1} {$step <= 160} {incr step} {
        lappend xs [expr {0.0975 + 0.005 * $step}]
    }
    lappend xs 0.9
}

# residual at one raised point of an otherwise flat least-squares fit: y (1 - 1/n - (x - mean)^2 / Sxx)
proc lone_residual {y x xs} {
    set n [llength $xs]
    set mean [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set sxx 0.0
    foreach value $xs {
        set sxx [expr {$sxx + ($value - $mean) ** 2}]
    }
    expr {abs($y) * (1.0 - 1.0 / $n - ($x - $mean) ** 2 / $sxx)}
}

test law-ends-both {a dip at both ends counts, though no sweep point lies on an end} -body {
    set path [write_table law_ends_both.dat {v-sweep vctrl iout} [end_rows 0.8 0.8]]
    lassign [run_measure law $path] status output
    # 160 flat points and two ends at 0.9 of them: the line sits 2/162 of the dip below flat
    set dip [expr {-20.0 * log10(0.9)}]
    list $status [near [figure $output lin_err_db] [expr {$dip * 160.0 / 162.0}] 1e-5] \
        [near [figure $output iout_low_ua] 0.9 1e-9] [near [figure $output iout_high_ua] 0.9 1e-9]
} -result {0 1 1 1}

test law-ends-low {a dip at the low end alone is read at 0.1 V} -body {
    set path [write_table law_ends_low.dat {v-sweep vctrl iout} [end_rows 0.8 1.0]]
    lassign [run_measure law $path] status output
    set expected [lone_residual [expr {20.0 * log10(0.9)}] 0.1 [end_points]]
    list $status [near [figure $output lin_err_db] $expected 1e-5] [expr {$expected > 0.85}] \
        [near [figure $output span_db] [expr {-20.0 * log10(0.9)}] 1e-6]
} -result {0 1 1 1}

test law-ends-high {a dip at the high end alone is read at 0.9 V} -body {
    set path [write_table law_ends_high.dat {v-sweep vctrl iout} [end_rows 1.0 0.8]]
    lassign [run_measure law $path] status output
    set expected [lone_residual [expr {20.0 * log10(0.9)}] 0.9 [end_points]]
    list $status [near [figure $output lin_err_db] $expected 1e-5] \
        [near [figure $output span_db] [expr {20.0 * log10(0.9)}] 1e-6]
} -result {0 1 1}

test law-ends-worse {the deeper of two end dips sets the figure, in either order} -body {
    set deep [run_measure law [write_table law_ends_deep_low.dat {v-sweep vctrl iout} [end_rows 0.6 0.8]]]
    set swapped [run_measure law [write_table law_ends_deep_high.dat {v-sweep vctrl iout} [end_rows 0.8 0.6]]]
    set shallow [run_measure law [write_table law_ends_shallow.dat {v-sweep vctrl iout} [end_rows 0.8 0.8]]]
    set a [figure [lindex $deep 1] lin_err_db]
    set b [figure [lindex $swapped 1] lin_err_db]
    set c [figure [lindex $shallow 1] lin_err_db]
    # the deeper end reads 0.8 of flat, 1.94 dB, and the shallower one cannot lift the line much
    list [lindex $deep 0] [lindex $swapped 0] [near $a $b 1e-6] [expr {$a > 1.8 && $a < 1.94}] [expr {$a > 1.9 * $c}]
} -result {0 0 1 1 1}

test law-missing {a missing file fails} -body {
    lindex [run_measure law [file join $::cases no_such_law.dat]] 0
} -result 1

test law-garbled {a garbled number fails} -body {
    set rows [law_rows]
    set path [write_table law_garbled.dat {v-sweep vctrl iout} $rows]
    set stream [open $path a]
    puts $stream "0.95 0.95 nan"
    close $stream
    lassign [run_measure law $path] status output
    list $status [string match "*not a number*" $output]
} -result {1 1}

test law-column {a missing column fails} -body {
    set path [write_table law_column.dat {v-sweep vctrl} [lmap row [law_rows] {lrange $row 0 1}]]
    lassign [run_measure law $path] status output
    list $status [string match "*no column iout*" $output]
} -result {1 1}

test law-short {a sweep that stops short of 0.9 V fails} -body {
    set path [write_table law_short.dat {v-sweep vctrl iout} [lrange [law_rows] 0 100]]
    lindex [run_measure law $path] 0
} -result 1

test law-negative {a current that is not positive fails} -body {
    set rows [law_rows]
    lset rows 40 2 -1e-6
    set path [write_table law_negative.dat {v-sweep vctrl iout} $rows]
    lindex [run_measure law $path] 0
} -result 1

# ramp, each half fitted
proc ramp_rows {bent} {
    set rows {}
    set time 0.0
    set up {}
    for {set step 20} {$step <= 180} {incr step} {
        lappend up [expr {$step * 0.005}]
    }
    set path [concat $up [lrange [lreverse $up] 1 end]]
    set index 0
    foreach vctrl $path {
        set current [ideal $vctrl]
        set falling [expr {$index > [llength $up] - 1}]
        if {($bent eq "up" && !$falling) || ($bent eq "down" && $falling)} {
            # bend one half by 1 dB at midscale
            set current [expr {$current * pow(10, (0.05 - pow($vctrl - 0.5, 2) / 0.16 * 0.05) * 20 / 20.0)}]
        }
        lappend rows [list [expr {$index * 1e-7}] $vctrl $current]
        incr index
    }
    return $rows
}

test ramp-worst-half {the worse half is reported, in either order} -body {
    set path [write_table ramp_up_bent.dat {time vctrl iout} [ramp_rows up]]
    lassign [run_measure ramp $path] status first
    set path [write_table ramp_down_bent.dat {time vctrl iout} [ramp_rows down]]
    lassign [run_measure ramp $path] status second
    list [near [figure $first lin_err_db] [figure $second lin_err_db] 1e-6] \
        [expr {[figure $first lin_err_up_db] > [figure $first lin_err_down_db] + 0.5}] \
        [expr {[figure $second lin_err_down_db] > [figure $second lin_err_up_db] + 0.5}] \
        [near [figure $first lin_err_down_db] 0.241 0.002]
} -result {1 1 1 1}

test ramp-no-turn {a ramp with no turning point fails} -body {
    set rows [lrange [ramp_rows none] 0 160]
    set path [write_table ramp_one_way.dat {time vctrl iout} $rows]
    lindex [run_measure ramp $path] 0
} -result 1

# rising half shifted by lag volts behind the falling half
proc lag_rows {lag} {
    set up {}
    for {set step 90} {$step <= 915} {incr step} {
        lappend up [expr {$step * 0.001}]
    }
    set rows {}
    set index 0
    foreach vctrl [concat $up [lrange [lreverse $up] 1 end]] {
        set current [expr {$index < [llength $up] ? [ideal [expr {$vctrl - $lag}]] : [ideal $vctrl]}]
        lappend rows [list [expr {$index * 1e-8}] $vctrl $current]
        incr index
    }
    return $rows
}

set knees {0.08333 0.23333 0.36667 0.5 0.63333 0.76667}

test ramp-lag-known {a rising half 10 mV late lags 10 mV at every knee, 20 mV twice that} -body {
    set path [write_table ramp_lag10.dat {time vctrl iout} [lag_rows 0.010]]
    lassign [run_measure ramp $path {*}$knees] status first
    set path [write_table ramp_lag20.dat {time vctrl iout} [lag_rows 0.020]]
    lassign [run_measure ramp $path {*}$knees] status second
    list $status [near [figure $first lag_mv_1] 10.0 0.05] [near [figure $first lag_mv_4] 10.0 0.05] \
        [near [figure $first lag_mv_6] 10.0 0.05] [near [figure $second lag_mv] 20.0 0.05]
} -result {0 1 1 1 1}

test ramp-lag-sign {a rising half ahead of the falling one gives a negative lag} -body {
    set path [write_table ramp_ahead.dat {time vctrl iout} [lag_rows -0.008]]
    lassign [run_measure ramp $path 0.5 0.63333] status output
    list $status [near [figure $output lag_mv_1] -8.0 0.05] [near [figure $output lag_mv] 0.0 1e-9]
} -result {0 1 1}

test ramp-lag-worst {the larger lag is reported, in either order of the knees} -body {
    set rows [lag_rows 0.0]
    set shifted {}
    foreach row $rows {
        lassign $row time vctrl current
        if {$time < 8.26e-6 && $vctrl > 0.6} {
            set current [ideal [expr {$vctrl - 0.012}]]
        }
        lappend shifted [list $time $vctrl $current]
    }
    set path [write_table ramp_lag_one.dat {time vctrl iout} $shifted]
    lassign [run_measure ramp $path 0.36667 0.63333] status first
    lassign [run_measure ramp $path 0.63333 0.36667] status second
    list [near [figure $first lag_mv] 12.0 0.05] [near [figure $second lag_mv] 12.0 0.05] \
        [near [figure $first lag_mv_1] 0.0 0.05] [near [figure $second lag_mv_2] 0.0 0.05]
} -result {1 1 1 1}

test ramp-lag-garbled {a knee that is not a number, or one past the record, fails} -body {
    set path [write_table ramp_lag_bad.dat {time vctrl iout} [lag_rows 0.010]]
    list [lindex [run_measure ramp $path 0.5x] 0] [lindex [run_measure ramp $path 0.95] 0]
} -result {1 1}

# settling
proc step_rows {tau {sign 1} {final 63e-6}} {
    set rows {}
    for {set index 0} {$index <= 3000} {incr index} {
        set time [expr {$index * 1e-9}]
        if {$time < 1e-6} {
            set value [expr {$sign > 0 ? 2e-6 : $final}]
        } elseif {$sign > 0} {
            set value [expr {$final - ($final - 2e-6) * exp(-($time - 1e-6) / $tau)}]
        } else {
            set value [expr {2e-6 + ($final - 2e-6) * exp(-($time - 1e-6) / $tau)}]
        }
        lappend rows [list $time $value [expr {0.5 * $value / $final}]]
    }
    return $rows
}

test settle-known {a 50 ns exponential settles to 1% in 50 ns x ln(100 x 61/63)} -body {
    set path [write_table settle_50ns.dat {time iout seg} [step_rows 50e-9]]
    lassign [run_measure settle $path t_settle_ns 1e-6] status output
    list $status [near [figure $output t_settle_ns] [expr {50 * log(100 * 61.0 / 63.0)}] 1.0]
} -result {0 1}

test settle-slower {twice the time constant gives twice the time} -body {
    set path [write_table settle_100ns.dat {time iout seg} [step_rows 100e-9]]
    lassign [run_measure settle $path t_settle_ns 1e-6] status output
    list $status [near [figure $output t_settle_ns] [expr {100 * log(100 * 61.0 / 63.0)}] 2.0]
} -result {0 1}

test settle-falling {a falling step settles to its own final value} -body {
    set path [write_table settle_falling.dat {time iout seg} [step_rows 50e-9 -1 63e-6]]
    lassign [run_measure settle $path t_settle_ns 1e-6] status output
    list $status [near [figure $output t_settle_ns] [expr {50 * log(100 * 61.0 / 2.0)}] 2.0] \
        [near [figure $output iout_final_ua] 2.0 0.01]
} -result {0 1 1}

test settle-column {an extra column settles to its absolute band} -body {
    set path [write_table settle_column.dat {time iout seg} [step_rows 50e-9]]
    lassign [run_measure settle $path t_settle_ns 1e-6 seg 1e-3] status output
    list $status [near [figure $output seg_t_ns] [expr {50 * log((0.5 - 0.5 * 2 / 63.0) / 1e-3)}] 1.0]
} -result {0 1}

test settle-never {a record that ends unsettled fails} -body {
    set path [write_table settle_slow.dat {time iout seg} [step_rows 2e-6]]
    lassign [run_measure settle $path t_settle_ns 1e-6] status output
    list $status [string match "*not settled*" $output]
} -result {1 1}

test settle-no-step {a flat record fails} -body {
    set rows [lmap row [step_rows 50e-9] {list [lindex $row 0] 5e-6 0.2}]
    set path [write_table settle_flat.dat {time iout seg} $rows]
    lassign [run_measure settle $path t_settle_ns 1e-6] status output
    list $status [string match "*no step*" $output]
} -result {1 1}

# supply ripple
proc ripple_rows {amplitude} {
    set rows {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 1e-9}]
        set phase [expr {fmod($time, 100e-9) < 50e-9 ? 1 : -1}]
        set bias [expr {$time < 2e-6 ? 0 : $phase}]
        lappend rows [list $time [expr {11.25e-6 * (1 + $amplitude * $bias)}] [expr {0.5 + 0.002 * $bias}]]
    }
    return $rows
}

test ripple-known {a square of +-1% gives 2% peak-to-peak} -body {
    set path [write_table ripple_2pct.dat {time iout vsg} [ripple_rows 0.01]]
    lassign [run_measure ripple $path 2e-6 3e-6 vsg] status output
    list $status [near [figure $output iout_pp_pct] 2.0 0.01] [near [figure $output vsg_pp_mv] 4.0 0.01] \
        [near [figure $output iout_mean_ua] 11.25 0.02]
} -result {0 1 1 1}

test ripple-percent {a column marked % is read in percent of its mean, the others in mV} -body {
    set rows {}
    foreach row [ripple_rows 0.01] {
        lassign $row time iout vsg
        set phase [expr {$time < 2e-6 ? 0 : (fmod($time, 100e-9) < 50e-9 ? 1 : -1)}]
        lappend rows [list $time $iout $vsg [expr {20e-6 * (1 - 0.05 * $phase)}]]
    }
    set path [write_table ripple_current.dat {time iout vsg imrc} $rows]
    lassign [run_measure ripple $path 2e-6 3e-6 vsg imrc%] status output
    list $status [near [figure $output imrc_pp_pct] 10.0 0.01] [near [figure $output vsg_pp_mv] 4.0 0.01] \
        [regexp {imrc_pp_mv} $output]
} -result {0 1 1 0}

test ripple-percent-zero {a current column with a zero mean fails} -body {
    set rows [lmap row [ripple_rows 0.01] {list {*}$row 0.0}]
    set path [write_table ripple_zero.dat {time iout vsg imrc} $rows]
    lindex [run_measure ripple $path 2e-6 3e-6 imrc%] 0
} -result 1

test ripple-window {the window before the ripple starts sees none} -body {
    set path [write_table ripple_quiet.dat {time iout vsg} [ripple_rows 0.01]]
    lassign [run_measure ripple $path 0.5e-6 1.5e-6] status output
    list $status [near [figure $output iout_pp_pct] 0.0 1e-6]
} -result {0 1}

test ripple-short {a window past the record fails} -body {
    set path [write_table ripple_cut.dat {time iout vsg} [ripple_rows 0.01]]
    lindex [run_measure ripple $path 3e-6 5e-6] 0
} -result 1

# phase margin
proc loop_gain {f gain poles} {
    set re $gain
    set im 0.0
    foreach pole $poles {
        # divide by (1 + j f / pole)
        set a 1.0
        set b [expr {$f / $pole}]
        set d [expr {$a * $a + $b * $b}]
        lassign [list [expr {($re * $a + $im * $b) / $d}] [expr {($im * $a - $re * $b) / $d}]] re im
    }
    return [list $re $im]
}

proc loop_rows {gain poles {sign 1}} {
    set rows {}
    for {set index 0} {$index <= 200} {incr index} {
        set f [expr {pow(10, 1 + $index * 0.04)}]
        lassign [loop_gain $f $gain $poles] re im
        lappend rows [list $f [expr {$sign * $re}] [expr {$sign * $im}]]
    }
    return $rows
}

# phase margin of the same loop found by bisection on the formula
proc expected_margin {gain poles} {
    set low 10.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [loop_gain $middle $gain $poles] re im
        if {hypot($re, $im) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set phase 0.0
    foreach pole $poles {
        set phase [expr {$phase - atan($low / $pole) * 180 / acos(-1)}]
    }
    return [expr {180 + $phase}]
}

test margin-known {a two-pole loop gives its known margin} -body {
    set path [write_table loop_two_pole.dat {frequency re im} [loop_rows 1000 {1e3 2e6}]]
    lassign [run_measure margin $path] status output
    list $status [near [figure $output pm_deg] [expected_margin 1000 {1e3 2e6}] 0.5]
} -result {0 1}

test margin-worst {the lower margin is reported, in either order} -body {
    set wide [write_table loop_wide.dat {frequency re im} [loop_rows 1000 {1e3 4e6}]]
    set narrow [write_table loop_narrow.dat {frequency re im} [loop_rows 1000 {1e3 5e5}]]
    lassign [run_measure margin $wide $narrow] status first
    lassign [run_measure margin $narrow $wide] status second
    set low [expected_margin 1000 {1e3 5e5}]
    list [near [figure $first pm_deg] $low 0.5] [near [figure $second pm_deg] $low 0.5] \
        [expr {[figure $first loop_wide_pm_deg] > [figure $first loop_narrow_pm_deg] + 10}]
} -result {1 1 1}

test margin-positive {a loop gain of the wrong sign fails} -body {
    set path [write_table loop_positive.dat {frequency re im} [loop_rows 1000 {1e3 2e6} -1]]
    lassign [run_measure margin $path] status output
    list $status [string match "*positive*" $output]
} -result {1 1}

test margin-weak {a loop gain below 1 fails} -body {
    set path [write_table loop_weak.dat {frequency re im} [loop_rows 0.5 {1e3 2e6}]]
    lindex [run_measure margin $path] 0
} -result 1

test margin-no-crossing {a sweep that ends above unity fails} -body {
    set path [write_table loop_high.dat {frequency re im} [loop_rows 1e9 {1e9 2e9}]]
    lassign [run_measure margin $path] status output
    list $status [string match "*never falls*" $output]
} -result {1 1}

test usage {an unknown command fails} -body {
    lindex [run_measure nonsense] 0
} -result 1

test settle-unit {a figure in us is scaled, one without a unit fails} -body {
    set path [write_table settle_unit.dat {time iout seg} [step_rows 50e-9]]
    lassign [run_measure settle $path t_start_us 1e-6] status output
    set first [list $status [near [figure $output t_start_us] [expr {0.05 * log(100 * 61.0 / 63.0)}] 0.001]]
    lappend first [lindex [run_measure settle $path t_start 1e-6] 0]
} -result {0 1 1}
