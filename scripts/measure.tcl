# Bench measurements

namespace eval measure {
    variable tolerance 1e-9
}

proc measure::fail {message} {
    return -code error -errorcode {MEASURE} $message
}

# read columns of a wrdata table with a header line
proc measure::table {path names} {
    if {![file readable $path]} {
        fail "no data file $path"
    }
    set stream [open $path r]
    set lines [split [string trim [read $stream]] \n]
    close $stream
    if {[llength $lines] < 2} {
        fail "$path holds no data"
    }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns {}
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            fail "$path has no column $name (it has: $header)"
        }
        lappend columns $index
    }
    set result [dict create]
    foreach name $names {
        dict set result $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $header]} {
            fail "$path line $number: [llength $words] fields, expected [llength $header]"
        }
        foreach name $names index $columns {
            set word [lindex $words $index]
            if {![string is double -strict $word] || [string match -nocase *nan* $word] || [string match -nocase *inf* $word]} {
                fail "$path line $number: '$word' in column $name is not a number"
            }
            dict lappend result $name [expr {double($word)}]
        }
    }
    return $result
}

# sort pairs by x and refuse repeated x
proc measure::sorted {xs ys} {
    if {[llength $xs] != [llength $ys]} {
        fail "columns of unequal length"
    }
    set pairs {}
    foreach x $xs y $ys {
        lappend pairs [list $x $y]
    }
    set pairs [lsort -real -index 0 $pairs]
    set last {}
    foreach pair $pairs {
        if {$last ne {} && [lindex $pair 0] - $last <= 0} {
            fail "VCTRL repeats at [lindex $pair 0] V"
        }
        set last [lindex $pair 0]
    }
    return $pairs
}

# linear interpolation at x in sorted pairs
proc measure::at {pairs x} {
    set previous {}
    foreach pair $pairs {
        lassign $pair px py
        if {$px >= $x} {
            if {$previous eq {}} {
                if {$px - $x > $::measure::tolerance} {
                    fail "no data at $x"
                }
                return $py
            }
            lassign $previous qx qy
            return [expr {$qy + ($py - $qy) * ($x - $qx) / ($px - $qx)}]
        }
        set previous $pair
    }
    if {$x - [lindex $previous 0] > $::measure::tolerance} {
        fail "no data at $x"
    }
    return [lindex $previous 1]
}

# least-squares line through pairs: slope and intercept
proc measure::line {pairs} {
    set n [llength $pairs]
    if {$n < 2} {
        fail "too few points for a line"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach pair $pairs {
        lassign $pair x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        fail "all points at one VCTRL"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# dB-linearity of the law from 0.1 to 0.9 V
proc measure::law {xs ys {low 0.1} {high 0.9}} {
    variable tolerance
    set pairs [sorted $xs $ys]
    if {[lindex $pairs 0 0] > $low + $tolerance || [lindex $pairs end 0] < $high - $tolerance} {
        fail "the sweep does not cover $low to $high V"
    }

    # points inside the range
    set inside {}
    foreach pair $pairs {
        lassign $pair x y
        if {$x >= $low - $tolerance && $x <= $high + $tolerance} {
            if {$y <= 0} {
                fail "IOUT is not positive at VCTRL = $x V"
            }
            lappend inside $pair
        }
    }
    if {[llength $inside] < 10} {
        fail "only [llength $inside] points between $low and $high V"
    }

    # fit 20 log10(IOUT) by least squares, with IOUT interpolated at both ends of the range
    # The bench drives VCTRL through a resistor, so no sweep point falls on an end, and a
    # deviation that peaks there must still count.
    set bottom [at $pairs $low]
    set top [at $pairs $high]
    if {$bottom <= 0 || $top <= 0} {
        fail "IOUT is not positive at the ends of the range"
    }
    set decibels [list [list $low [expr {20.0 * log10($bottom)}]]]
    foreach pair $inside {
        lassign $pair x y
        if {$x > $low + $tolerance && $x < $high - $tolerance} {
            lappend decibels [list $x [expr {20.0 * log10($y)}]]
        }
    }
    lappend decibels [list $high [expr {20.0 * log10($top)}]]
    lassign [line $decibels] slope intercept
    set worst 0.0
    foreach pair $decibels {
        lassign $pair x y
        set error [expr {abs($y - $intercept - $slope * $x)}]
        if {$error > $worst} {
            set worst $error
        }
    }

    # check every step
    set monotonic 1
    set smallest Inf
    set previous {}
    foreach pair $inside {
        set y [lindex $pair 1]
        if {$previous ne {}} {
            set step [expr {$y - $previous}]
            if {$step <= 0} {
                set monotonic 0
            }
            if {$step < $smallest} {
                set smallest $step
            }
        }
        set previous $y
    }

    set result [dict create \
        lin_err_db $worst \
        monotonic $monotonic \
        span_db [expr {20.0 * log10($top / $bottom)}] \
        slope_db_per_v $slope \
        iout_low_ua [expr {$bottom * 1e6}] \
        iout_high_ua [expr {$top * 1e6}] \
        min_step_na [expr {$smallest * 1e9}]]
    if {0.5 >= $low && 0.5 <= $high} {
        dict set result iout_mid_ua [expr {[at $pairs 0.5] * 1e6}]
    }

    # find the first knee where the sweep starts below it
    if {[lindex $pairs 0 0] <= $low - 0.03} {
        set floor [lindex $pairs 0 1]
        set first {}
        foreach pair $inside {
            if {[lindex $pair 0] <= $low + 0.1 + $tolerance} {
                lappend first $pair
            }
        }
        lassign [line $first] rise offset
        if {$rise > 0} {
            dict set result v1_v [expr {($floor - $offset) / $rise}]
        } else {
            puts "note: IOUT does not rise above $low V, so the first knee is not reported"
        }
    }
    return $result
}

# index of the turning point of an up and down ramp
proc measure::turning {xs} {
    set peak 0
    set index 0
    foreach x $xs {
        if {$x > [lindex $xs $peak]} {
            set peak $index
        }
        incr index
    }
    if {$peak == 0 || $peak == [llength $xs] - 1} {
        fail "the ramp has no turning point"
    }
    return $peak
}

# law fitted to each half of an up and down ramp
proc measure::ramp {times xs ys} {
    set peak [turning $xs]
    set up [law [lrange $xs 0 $peak] [lrange $ys 0 $peak]]
    set down [law [lrange $xs $peak end] [lrange $ys $peak end]]
    set rising [dict get $up lin_err_db]
    set falling [dict get $down lin_err_db]
    return [dict create \
        lin_err_db [expr {max($rising, $falling)}] \
        lin_err_up_db $rising \
        lin_err_down_db $falling \
        span_up_db [dict get $up span_db] \
        span_down_db [dict get $down span_db]]
}

# first x at which y reaches level, walking up through sorted pairs
proc measure::crossing {pairs level} {
    set previous {}
    foreach pair $pairs {
        lassign $pair x y
        if {$y >= $level} {
            if {$previous eq {}} {
                fail "the data starts above [format %.4g $level]"
            }
            lassign $previous px py
            return [expr {$px + ($x - $px) * ($level - $py) / ($y - $py)}]
        }
        set previous $pair
    }
    fail "the data never reaches [format %.4g $level]"
}

# lag of the rising half behind the falling half just above each knee
proc measure::lags {xs ys knees {above 0.03}} {
    if {![llength $knees]} {
        fail "no knee given"
    }
    set peak [turning $xs]
    set up [sorted [lrange $xs 0 $peak] [lrange $ys 0 $peak]]
    set down [sorted [lrange $xs $peak end] [lrange $ys $peak end]]
    set result {}
    foreach knee $knees {
        if {![string is double -strict $knee]} {
            fail "knee '$knee' is not a number"
        }
        set level [at $down [expr {$knee + $above}]]
        set reached [crossing $up $level]
        lappend result [expr {1e3 * ($reached - $knee - $above)}]
    }
    return $result
}

# time-weighted mean of y over a window
proc measure::mean {times ys start stop} {
    set area 0.0
    set length 0.0
    set previous {}
    foreach t $times y $ys {
        if {$previous ne {}} {
            lassign $previous pt py
            set left [expr {max($pt, $start)}]
            set right [expr {min($t, $stop)}]
            if {$right > $left && $t > $pt} {
                set a [expr {$py + ($y - $py) * ($left - $pt) / ($t - $pt)}]
                set b [expr {$py + ($y - $py) * ($right - $pt) / ($t - $pt)}]
                set area [expr {$area + 0.5 * ($a + $b) * ($right - $left)}]
                set length [expr {$length + $right - $left}]
            }
        }
        set previous [list $t $y]
    }
    if {$length <= 0} {
        fail "no data between $start and $stop s"
    }
    return [expr {$area / $length}]
}

# time after start until y stays within a band around its final value
proc measure::settle {times ys start {relative 0.01} {absolute 0} {window 200e-9}} {
    if {[llength $times] != [llength $ys] || [llength $times] < 10} {
        fail "too few samples"
    }
    set end [lindex $times end]
    if {$end - $window <= $start} {
        fail "the record ends before the final window"
    }
    set final [mean $times $ys [expr {$end - $window}] $end]
    set band [expr {$absolute > 0 ? $absolute : $relative * abs($final)}]
    if {$band <= 0} {
        fail "the final value is zero"
    }
    set left 0
    set last {}
    set index 0
    foreach t $times y $ys {
        if {$t >= $start && abs($y - $final) > $band} {
            set last $index
            set left 1
        }
        incr index
    }
    if {!$left} {
        fail "the signal never left its band after $start s, so no step was seen"
    }
    if {$last == [llength $times] - 1} {
        fail "the signal had not settled by the end of the record"
    }

    # interpolate the last crossing into the band
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set e0 [expr {abs([lindex $ys $last] - $final) - $band}]
    set e1 [expr {abs([lindex $ys [expr {$last + 1}]] - $final) - $band}]
    set crossing [expr {$e0 - $e1 > 0 ? $t0 + ($t1 - $t0) * $e0 / ($e0 - $e1) : $t1}]
    return [dict create time [expr {max(0.0, $crossing - $start)}] final $final]
}

# peak-to-peak of y in a window, and its mean
proc measure::ripple {times ys start stop} {
    set inside {}
    foreach t $times y $ys {
        if {$t >= $start && $t <= $stop} {
            lappend inside $y
        }
    }
    if {[lindex $times end] < $stop || [lindex $times 0] > $start} {
        fail "the record does not cover $start to $stop s"
    }
    if {[llength $inside] < 10} {
        fail "only [llength $inside] samples between $start and $stop s"
    }
    set sorted [lsort -real $inside]
    return [dict create pp [expr {[lindex $sorted end] - [lindex $sorted 0]}] mean [mean $times $ys $start $stop]]
}

# phase margin of a loop gain given as real and imaginary parts
proc measure::margin {frequencies reals imaginaries} {
    set count [llength $frequencies]
    if {$count < 3 || [llength $reals] != $count || [llength $imaginaries] != $count} {
        fail "too few or unequal loop-gain columns"
    }
    set phases {}
    set gains {}
    set previous {}
    foreach re $reals im $imaginaries {
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {$previous ne {}} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
            }
        }
        lappend phases $phase
        lappend gains [expr {hypot($re, $im)}]
        set previous $phase
    }
    if {[lindex $gains 0] <= 1} {
        fail "the loop gain is [format %.3g [lindex $gains 0]] at the lowest frequency, below 1"
    }
    if {abs([lindex $phases 0]) > 90} {
        fail "the loop gain has phase [format %.1f [lindex $phases 0]] deg at the lowest frequency: the feedback is positive"
    }
    for {set index 1} {$index < $count} {incr index} {
        set g1 [lindex $gains $index]
        if {$g1 <= 1} {
            set g0 [lindex $gains [expr {$index - 1}]]
            set f0 [lindex $frequencies [expr {$index - 1}]]
            set f1 [lindex $frequencies $index]
            if {$f0 <= 0 || $f1 <= $f0} {
                fail "frequencies must rise and be positive"
            }
            set share [expr {log($g0) / (log($g0) - log($g1))}]
            set frequency [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
            set p0 [lindex $phases [expr {$index - 1}]]
            set phase [expr {$p0 + $share * ([lindex $phases $index] - $p0)}]
            return [dict create pm [expr {180.0 + $phase}] ugf $frequency]
        }
    }
    fail "the loop gain never falls to 1 within the sweep"
}

# command line
proc measure::print {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc measure::main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        law {
            lassign $arguments path
            set data [table $path {vctrl iout}]
            dict for {name value} [law [dict get $data vctrl] [dict get $data iout]] {
                print $name $value
            }
        }
        ramp {
            # ramp FILE [KNEE ...]
            set knees [lassign $arguments path]
            set data [table $path {time vctrl iout}]
            dict for {name value} [ramp [dict get $data time] [dict get $data vctrl] [dict get $data iout]] {
                print $name $value
            }
            if {[llength $knees]} {
                set worst 0.0
                set number 0
                foreach lag [lags [dict get $data vctrl] [dict get $data iout] $knees] {
                    incr number
                    print lag_mv_$number $lag
                    set worst [expr {max($worst, $lag)}]
                }
                print lag_mv $worst
            }
        }
        settle {
            # settle FILE NAME START [COLUMN ABSOLUTE ...]
            set arguments [lassign $arguments path name start]
            set columns [list time iout]
            foreach {column absolute} $arguments {
                lappend columns $column
            }
            set data [table $path $columns]
            set times [dict get $data time]
            switch -glob -- $name {
                *_ns {set scale 1e9}
                *_us {set scale 1e6}
                default {fail "the figure $name needs a unit, _ns or _us"}
            }
            set result [settle $times [dict get $data iout] $start]
            print $name [expr {[dict get $result time] * $scale}]
            print iout_final_ua [expr {[dict get $result final] * 1e6}]
            foreach {column absolute} $arguments {
                set result [settle $times [dict get $data $column] $start 0 $absolute]
                print ${column}_t_ns [expr {[dict get $result time] * 1e9}]
                print ${column}_final [dict get $result final]
            }
        }
        ripple {
            # ripple FILE START STOP [COLUMN ...], where COLUMN% is read in percent of its mean
            set arguments [lassign $arguments path start stop]
            set columns [lmap column $arguments {string trimright $column %}]
            set data [table $path [list time iout {*}$columns]]
            set times [dict get $data time]
            set result [ripple $times [dict get $data iout] $start $stop]
            print iout_pp_pct [expr {100.0 * [dict get $result pp] / abs([dict get $result mean])}]
            print iout_mean_ua [expr {[dict get $result mean] * 1e6}]
            foreach argument $arguments column $columns {
                set result [ripple $times [dict get $data $column] $start $stop]
                if {[string index $argument end] ne "%"} {
                    print ${column}_pp_mv [expr {1e3 * [dict get $result pp]}]
                } elseif {[dict get $result mean] == 0} {
                    fail "column $column has a zero mean"
                } else {
                    print ${column}_pp_pct [expr {100.0 * [dict get $result pp] / abs([dict get $result mean])}]
                }
            }
        }
        margin {
            # margin FILE ... : the worst phase margin of several loop gains
            if {![llength $arguments]} {
                fail "no loop-gain file"
            }
            set worst {}
            foreach path $arguments {
                set data [table $path {frequency re im}]
                set result [margin [dict get $data frequency] [dict get $data re] [dict get $data im]]
                set name [file rootname [file tail $path]]
                print ${name}_pm_deg [dict get $result pm]
                print ${name}_ugf_mhz [expr {[dict get $result ugf] * 1e-6}]
                if {$worst eq {} || [dict get $result pm] < $worst} {
                    set worst [dict get $result pm]
                }
            }
            print pm_deg $worst
        }
        default {
            fail "usage: measure.tcl law|ramp|settle|ripple|margin FILE ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
