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
} -returnCodes error -result {comparator 4 never decided both ways}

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
