# MDAC step figure tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts step_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases mdac_step]

# The conversions of the bench: settle, full scale, six threshold pairs, zero, gain points
proc plan {} {
    set conversions {{0 0 0} {1 500 3} {1 -500 -3} {1 60 0} {1 65 1} {1 -190 -2} {1 310 2}
        {1 -310 -2} {1 125 1} {1 -500 -3} {1 500 3} {1 -60 0}}
    foreach eighths {-5 -3 -1 1 3 5} {
        set x [expr {$eighths * 62.5}]
        set low [expr {($eighths - 1) / 2}]
        lappend conversions [list 2 $x $low] [list 3 $x [expr {$low + 1}]]
    }
    lappend conversions {4 0 0} {5 100 0} {6 -100 0}
    return $conversions
}

# Records of an ideal stage, with residue offsets added by conversion number
proc records {{offsets {}} {gain 4.0}} {
    set records {}
    set n 0
    foreach conversion [plan] {
        lassign $conversion role x k
        set res [expr {$gain * $x - $k * 500.0}]
        if {[dict exists $offsets $n]} {
            set res [expr {$res + [dict get $offsets $n]}]
        }
        lappend records [dict create n $n role $role x_mv $x k $k res_mv $res vref_mv 500.0]
        incr n
    }
    return $records
}

# Figures rounded for comparison
proc summary {figures} {
    set values {}
    foreach name {residue_err_mv step_err_max_mv offset_mv gain_err_pct} {
        lappend values [format %.3f [dict get $figures $name]]
    }
    return $values
}

test ideal-stage {an ideal stage has no error of any kind} -body {
    summary [steps::figures [records]]
} -result {0.000 0.000 0.000 0.000}

test plan-codes {each threshold pair uses the codes on either side of it} -body {
    set pairs {}
    foreach conversion [plan] {
        lassign $conversion role x k
        if {$role == 2} {
            lappend pairs $k
        }
    }
    set pairs
} -result {-3 -2 -1 0 1 2}

test step-sign {a high code 0.4 mV low gives a step 0.4 mV too large} -body {
    set figures [steps::figures [records {17 -0.4}]]
    lmap step [dict get $figures step_errors_mv] {format %.3f $step}
} -result {0.000 0.000 0.400 0.000 0.000 0.000}

test step-worst-either-order {the largest step error wins in either order and sign} -body {
    set first [steps::figures [records {13 0.3 21 -0.7}]]
    set second [steps::figures [records {13 -0.7 21 0.3}]]
    list [format %.3f [dict get $first step_err_max_mv]] [format %.3f [dict get $second step_err_max_mv]]
} -result {0.700 0.700}

test offset-sign {a residue 2 mV high everywhere is an offset of +2 mV and no step error} -body {
    set offsets {}
    for {set n 0} {$n < 27} {incr n} {
        dict set offsets $n 2.0
    }
    summary [steps::figures [records $offsets]]
} -result {2.000 0.000 2.000 0.000}

test gain-of-eight {a stage with twice the gain reads +100 %} -body {
    format %.3f [dict get [steps::figures [records {} 8.0]] gain_err_pct]
} -result {100.000}

test residue-worst-either-order {the largest full-scale error wins in either order} -body {
    set first [steps::figures [records {2 0.9 10 -1.3}]]
    set second [steps::figures [records {2 -1.3 10 0.9}]]
    list [format %.3f [dict get $first residue_err_mv]] [format %.3f [dict get $second residue_err_mv]]
} -result {1.300 1.300}

test swapped-pair {a pair with its upper code first fails} -body {
    set records [records]
    set low [lindex $records 12]
    set high [lindex $records 13]
    lset records 12 $high
    lset records 13 $low
    steps::figures $records
} -returnCodes error -match glob -result {*does not follow its lower code*}

test pair-code-gap {a pair two codes apart fails} -body {
    set records [records]
    lset records 13 [dict merge [lindex $records 13] {k 0}]
    steps::figures $records
} -returnCodes error -match glob -result {*not one code above*}

test missing-zero {a record without its zero-input conversion fails} -body {
    steps::figures [lrange [records] 0 23]
} -returnCodes error -match glob -result {*one zero-input conversion, found 0*}

test truncated-file {a record cut off inside a line fails} -body {
    steps::figures [stage::read_records [file join $cases truncated.txt] $steps::record_fields]
} -returnCodes error -match glob -result {*expected 6 fields, found 4*}

test garbled-file {a record with text in a number field fails} -body {
    steps::figures [stage::read_records [file join $cases garbled.txt] $steps::record_fields]
} -returnCodes error -match glob -result {*res_mv is not a number*}

test missing-file {no record file fails} -body {
    stage::read_records [file join $cases absent.txt] $steps::record_fields
} -returnCodes error -match glob -result {no record file*}

cleanupTests
