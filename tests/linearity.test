# DNL and INL tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts linearity.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases linearity]
set folder [makeDirectory linearity_run]

# Quantiser of the given bits on integer inputs, its transition c at c times the code width
# plus a shift in points from the dict
proc quantiser {bits width {shifts {}}} {
    set codes [expr {1 << $bits}]
    set edges {}
    for {set c 1} {$c < $codes} {incr c} {
        set edge [expr {$c * $width}]
        if {[dict exists $shifts $c]} {
            incr edge [dict get $shifts $c]
        }
        lappend edges $edge
    }
    set inputs {}
    set outputs {}
    set code 0
    for {set x 0} {$x < $codes * $width} {incr x} {
        while {$code < $codes - 1 && $x >= [lindex $edges $code]} {
            incr code
        }
        lappend inputs $x
        lappend outputs $code
    }
    return [list $inputs $outputs]
}

# Codes whose figure in a list is not zero, with the figure to three places
proc nonzero {figures name} {
    set result {}
    set code [dict get $figures first_code]
    foreach value [dict get $figures $name] {
        if {abs($value) > 1e-9} {
            lappend result $code [format %.3f $value]
        }
        incr code
    }
    return $result
}

proc summary {figures} {
    list [format %.3f [dict get $figures dnl_lsb]] [format %.3f [dict get $figures inl_lsb]] \
        [dict get $figures monotonic]
}

test ideal-quantiser {an ideal 6-bit quantiser has no DNL or INL and 63 transitions} -body {
    set figures [linearity::figures {*}[quantiser 6 100]]
    list {*}[summary $figures] [dict get $figures first_code] [dict get $figures last_code] \
        [dict get $figures width]
} -result {0.000 0.000 1 1 63 100.0}

test wide-then-narrow {a code 0.5 LSB wide and its narrow neighbour give known DNL and INL} -body {
    set figures [linearity::figures {*}[quantiser 6 100 {21 50}]]
    list [nonzero $figures dnl] [nonzero $figures inl] {*}[summary $figures]
} -result {{20 0.500 21 -0.500} {21 0.500} 0.500 0.500 1}

test narrow-then-wide {a code 0.5 LSB narrow and its wide neighbour give known DNL and INL} -body {
    set figures [linearity::figures {*}[quantiser 6 100 {21 -50}]]
    list [nonzero $figures dnl] [nonzero $figures inl] {*}[summary $figures]
} -result {{20 -0.500 21 0.500} {21 -0.500} 0.500 0.500 1}

test worst-either-order {the largest DNL and INL win in either order and sign} -body {
    set first [linearity::figures {*}[quantiser 6 100 {10 30 40 -70}]]
    set second [linearity::figures {*}[quantiser 6 100 {10 -70 40 30}]]
    list [summary $first] [summary $second]
} -result {{0.700 0.700 1} {0.700 0.700 1}}

test bench-density {an 8-bit quantiser at 64 points a code reads 0.5 LSB to 1e-3} -body {
    set figures [linearity::figures {*}[quantiser 8 64 {100 32}]]
    list [nonzero $figures dnl] [nonzero $figures inl]
} -result {{99 0.500 100 -0.500} {100 0.500}}

test end-point-width {a gain error leaves no DNL because the width follows the end points} -body {
    lassign [quantiser 6 100] inputs codes
    set figures [linearity::figures [lmap x $inputs {expr {2.5 * $x}}] $codes]
    list [dict get $figures width] {*}[summary $figures]
} -result {250.0 0.000 0.000 1}

test missing-code {a code that never appears has DNL -1} -body {
    set figures [linearity::figures {*}[quantiser 6 100 {30 100}]]
    list [nonzero $figures dnl] [dict get $figures missing_codes]
} -result {{29 1.000 30 -1.000} 1}

test swapped-codes {two codes in swapped order are non-monotonic and are not sorted away} -body {
    lassign [quantiser 6 100] inputs codes
    set codes [lmap code $codes {expr {$code == 30 ? 31 : $code == 31 ? 30 : $code}}]
    set figures [linearity::figures $inputs $codes]
    list [dict get $figures monotonic] [dict get $figures falls] [nonzero $figures dnl]
} -result {0 1 {30 -1.000 31 1.000}}

test inputs-not-rising {an input column that does not rise fails} -body {
    lassign [quantiser 6 100] inputs codes
    lset inputs 500 [lindex $inputs 498]
    linearity::figures $inputs $codes
} -returnCodes error -match glob -result {inputs do not rise at*}

test flat-ramp {a ramp with a single code fails} -body {
    linearity::figures {0 1 2 3} {5 5 5 5}
} -returnCodes error -match glob -result {*crosses 0 code transitions*}

test file-ramp {a 4-bit ramp from a file reads without DNL} -body {
    summary [linearity::figures {*}[linearity::read_ramp [file join $cases ramp.txt]]]
} -result {0.000 0.000 1}

test file-truncated {a truncated code file fails} -body {
    linearity::read_ramp [file join $cases truncated.txt]
} -returnCodes error -match glob -result {*truncated*no end marker*}

test file-empty {an empty code file fails} -body {
    linearity::read_ramp [file join $cases empty.txt]
} -returnCodes error -match glob -result {*empty.txt has no conversion count}

test file-garbled {a code file with a garbled number fails} -body {
    linearity::read_ramp [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:32: garbled conversion*}

test file-missing {a missing code file fails} -body {
    linearity::read_ramp [file join $cases absent.txt]
} -returnCodes error -match glob -result {no model output file*}

test ramp-density {the model ramp has 64 points a code and covers the range with a margin} -body {
    lassign [linearity::ramp 500.0] start step points
    set stop [expr {$start + ($points - 1) * $step}]
    list [expr {1000.0 / 1024 / $step}] [expr {$start < -500.0 && $stop > 500.0}] $points
} -result {64.0 1 66560}

# Model figures of a parameter dict, reported as they run
proc model_figures {name changes} {
    set start [clock milliseconds]
    set figures [linearity::model_figures $::folder [dict merge [model::ideal_params] $changes] \
        $name]
    puts "linearity $name: DNL [format %.3f [dict get $figures dnl_lsb]] LSB,\
        INL [format %.3f [dict get $figures inl_lsb]] LSB,\
        [expr {[clock milliseconds] - $start}] ms"
    return $figures
}

test model-ideal {the ideal model has no DNL or INL over 1023 transitions} -body {
    set figures [model_figures ideal {}]
    list {*}[summary $figures] [dict get $figures first_code] [dict get $figures last_code] \
        [dict get $figures width]
} -result {0.000 0.000 1 1 1023 0.9765625}

test model-threshold-offset {a threshold 40 mV off stays inside the redundancy} -body {
    summary [model_figures threshold_offset {thr4_mv 102.5}]
} -result {0.000 0.000 1}

test model-feedback-unit {a feedback half-unit 3 % small gives about 1 LSB of DNL} -body {
    set figures [model_figures feedback_unit {cf_p_ff 334.9}]
    list [format %.2f [dict get $figures dnl_lsb]] [dict get $figures monotonic]
} -result {0.97 0}

test model-unswapped-taps {a negative threshold at its positive place gives missing codes} -body {
    set figures [model_figures unswapped_taps {thr2_mv 187.5}]
    list [expr {[dict get $figures dnl_lsb] >= 1.0}] [expr {[dict get $figures missing_codes] > 0}]
} -result {1 1}

cleanupTests
