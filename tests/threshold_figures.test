# Threshold figure tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts threshold_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases thresholds]

# Ramp records whose comparators switch at the ideal threshold plus offsets_mv
# The 1 mV grid sits 0.5 mV off each true threshold, so the midpoint finds it exactly.
proc ramp {offsets_mv {vref_mv 500.0} {vdd 1.8}} {
    set records {}
    set n 0
    foreach eighth {-5 -3 -1 1 3 5} offset $offsets_mv {
        set center [expr {$eighth * $vref_mv / 8.0 + $offset}]
        for {set step -10} {$step < 10} {incr step} {
            set x [expr {$center + $step + 0.5}]
            set record [dict create n $n x_mv $x vref_mv $vref_mv vdd $vdd]
            foreach other_eighth {-5 -3 -1 1 3 5} other_offset $offsets_mv j {1 2 3 4 5 6} {
                set threshold [expr {$other_eighth * $vref_mv / 8.0 + $other_offset}]
                dict set record c$j [expr {$x > $threshold ? $vdd : 0.0}]
            }
            lappend records $record
            incr n
        }
    }
    return $records
}

# Records as the bench writes them, for comparators that switch at the given thresholds:
# two settling conversions, the decision-time steps 20 mV either side of each ideal
# threshold, then twelve bisection runs over +-700 mV, each trying every comparator once
proc bisection {thresholds_mv {vref_mv 500.0} {vdd 1.8}} {
    set inputs {0.0 0.0}
    foreach eighth {-5 -3 -1 1 3 5} {
        set center [expr {$eighth * $vref_mv / 8.0}]
        lappend inputs [expr {$center - 20.0}] [expr {$center + 20.0}] [expr {$center - 20.0}]
    }
    set low {}
    set high {}
    foreach threshold $thresholds_mv {
        lappend low -700.0
        lappend high 700.0
    }
    for {set step 0} {$step < 12} {incr step} {
        foreach threshold $thresholds_mv j {0 1 2 3 4 5} {
            set middle [expr {([lindex $low $j] + [lindex $high $j]) / 2.0}]
            lappend inputs $middle
            if {$middle > $threshold} {
                lset high $j $middle
            } else {
                lset low $j $middle
            }
        }
    }

    set records {}
    set n 0
    foreach x $inputs {
        set record [dict create n $n x_mv $x vref_mv $vref_mv vdd $vdd]
        foreach threshold $thresholds_mv j {1 2 3 4 5 6} {
            dict set record c$j [expr {$x > $threshold ? $vdd : 0.0}]
        }
        lappend records $record
        incr n
    }
    return $records
}

# Ideal thresholds of a 500 mV reference plus offsets_mv
proc shifted {offsets_mv} {
    set thresholds {}
    foreach eighth {-5 -3 -1 1 3 5} offset $offsets_mv {
        lappend thresholds [expr {$eighth * 62.5 + $offset}]
    }
    return $thresholds
}

# Figures rounded for comparison
proc errors {figures} {
    set values {}
    foreach j {1 2 3 4 5 6} {
        lappend values [format %.3f [dict get $figures thr_err${j}_mv]]
    }
    lappend values [format %.3f [dict get $figures thr_err_max_mv]]
    return $values
}

test ideal-ramp {comparators at their ideal thresholds have no error} -body {
    errors [thresholds::figures [ramp {0 0 0 0 0 0}] 0]
} -result {0.000 0.000 0.000 0.000 0.000 0.000 0.000}

test known-offsets {each offset comes back with its sign, the largest as the maximum} -body {
    errors [thresholds::figures [ramp {3.0 -2.0 0.0 1.5 -4.5 6.0}] 0]
} -result {3.000 -2.000 0.000 1.500 -4.500 6.000 6.000}

test worst-negative-last {a negative error larger than a positive one wins} -body {
    dict get [thresholds::figures [ramp {2.0 0 0 0 0 -7.0}] 0] thr_err_max_mv
} -result 7.0

test worst-negative-first {the same errors in the other order give the same maximum} -body {
    dict get [thresholds::figures [ramp {-7.0 0 0 0 0 2.0}] 0] thr_err_max_mv
} -result 7.0

test reference-scales {ideal thresholds follow the measured reference} -body {
    set figures [thresholds::figures [ramp {0 0 0 0 0 0} 480.0] 0]
    lassign [lindex [dict get $figures details] 5] j found ideal bracket
    list [format %.3f $found] [format %.3f $ideal] [format %.3f $bracket]
} -result {300.000 300.000 1.000}

test reference-half {a ramp made against half the reference misses by the difference} -body {
    set records {}
    foreach record [ramp {0 0 0 0 0 0} 250.0] {
        lappend records [dict replace $record vref_mv 500.0]
    }
    errors [thresholds::figures $records 0]
} -result {156.250 93.750 31.250 -31.250 -93.750 -156.250 156.250}

test inverted-output {an output of the opposite sense has no threshold} -body {
    set records {}
    foreach record [ramp {0 0 0 0 0 0}] {
        dict set record c6 [expr {1.8 - [dict get $record c6]}]
        lappend records $record
    }
    thresholds::figures $records 0
} -returnCodes error -match glob -result {comparator 6 decided 1 at*}

test first-judged {records before the first judged are left out} -body {
    set records [linsert [ramp {0 0 0 0 0 0}] 0 \
        [dict create n -1 x_mv 320.0 vref_mv 500.0 vdd 1.8 c1 1.8 c2 1.8 c3 1.8 c4 1.8 c5 1.8 c6 0.0]]
    list [catch {thresholds::figures $records 0}] \
        [dict get [thresholds::figures $records 1] thr_err_max_mv]
} -result {1 0.0}

test never-switched {a comparator that never decides 1 fails} -body {
    set records {}
    foreach record [ramp {0 0 0 0 0 0}] {
        dict set record c4 0.0
        lappend records $record
    }
    thresholds::figures $records 0
} -returnCodes error -result {comparator 4 decided 0 up to 322.00 mV, at the end of its bracket}

test bisection-offsets {bisection records give each offset within half the last bracket} -body {
    set figures [thresholds::figures [bisection [shifted {3.0 -2.0 0.0 1.5 -4.5 6.0}]] 2]
    set misses {}
    foreach j {1 2 3 4 5 6} offset {3.0 -2.0 0.0 1.5 -4.5 6.0} {
        lappend misses [expr {abs([dict get $figures thr_err${j}_mv] - $offset) <= 0.171}]
    }
    lappend misses [expr {abs([dict get $figures thr_err_max_mv] - 6.0) <= 0.171}]
} -result {1 1 1 1 1 1 1}

test bisection-bracket {twelve runs over +-700 mV leave a bracket of 0.34 mV} -body {
    set figures [thresholds::figures [bisection [shifted {0.2 0 0 0 0 0}]] 2]
    set brackets {}
    foreach detail [dict get $figures details] {
        lappend brackets [format %.3f [lindex $detail 3]]
    }
    set brackets
} -result {0.342 0.342 0.342 0.342 0.342 0.342}

test bisection-worst-order {a negative worst gives the same maximum first or last} -body {
    set first [dict get [thresholds::figures [bisection [shifted {-7.0 0 0 0 0 2.0}]] 2] thr_err_max_mv]
    set last [dict get [thresholds::figures [bisection [shifted {2.0 0 0 0 0 -7.0}]] 2] thr_err_max_mv]
    list [expr {abs($first - 7.0) <= 0.171}] [expr {abs($last - 7.0) <= 0.171}]
} -result {1 1}

test swapped-taps {a comparator on the taps of +5/8 gives a figure, not a failure} -body {
    set thresholds [shifted {0 0 0 0 0 0}]
    lset thresholds 0 312.5
    set figures [thresholds::figures [bisection $thresholds] 2]
    list [expr {abs([dict get $figures thr_err1_mv] - 625.0) <= 0.171}] \
        [expr {abs([dict get $figures thr_err_max_mv] - 625.0) <= 0.171}] \
        [expr {abs([dict get $figures thr_err6_mv]) <= 0.171}]
} -result {1 1 1}

test bracket-low-end {a threshold below the bracket fails plainly} -body {
    set thresholds [shifted {0 0 0 0 0 0}]
    lset thresholds 2 -750.0
    thresholds::figures [bisection $thresholds] 2
} -returnCodes error -result {comparator 3 decided 1 down to -699.66 mV, at the end of its bracket}

test bracket-high-end {a threshold above the bracket fails plainly} -body {
    set thresholds [shifted {0 0 0 0 0 0}]
    lset thresholds 5 900.0
    thresholds::figures [bisection $thresholds] 2
} -returnCodes error -result {comparator 6 decided 0 up to 699.66 mV, at the end of its bracket}

test undecided-output {an output at half supply fails} -body {
    set records [ramp {0 0 0 0 0 0}]
    lset records 3 [dict replace [lindex $records 3] c1 0.9]
    thresholds::figures $records 0
} -returnCodes error -match glob -result {undecided logic level*}

test no-records-judged {records that end before the first judged fail} -body {
    thresholds::figures [ramp {0 0 0 0 0 0}] 500
} -returnCodes error -match glob -result {no records*}

test read-file {a record file reads back its values} -body {
    set records [thresholds::read_records [file join $cases three.txt]]
    list [llength $records] [dict get [lindex $records 1] x_mv] [dict get [lindex $records 2] c6]
} -result {3 -330.0 1.8}

test read-missing {a missing record file fails} -body {
    thresholds::read_records [file join $cases absent.txt]
} -returnCodes error -match glob -result {no record file*}

test read-garbled {a field that is no number fails} -body {
    thresholds::read_records [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*c3 is not a number*}

test read-truncated {a short line fails} -body {
    thresholds::read_records [file join $cases truncated.txt]
} -returnCodes error -match glob -result {*expected 10 fields, found 6}

cleanupTests
