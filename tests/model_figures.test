# Model against transistor figure tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model_figures.tcl]

# Conversion record of an ideal stage with a residue error added, at a 500 mV reference
proc record {n x k {error 0.0}} {
    set code [expr {$k + 3}]
    set bits [lmap weight {4 2 1} {expr {($code & $weight) ? 1.8 : 0.0}}]
    lassign $bits d2 d1 d0
    dict create n $n x_mv $x res_mv [expr {4.0 * $x - $k * 500.0 + $error}] vref_mv 500.0 \
        d2 $d2 d1 $d1 d0 $d0 vdd 1.8 vcmi 0.7 cm 0.9
}

proc model_record {x k {error 0.0}} {
    list $x $k [expr {4.0 * $x - $k * 500.0 + $error}] 0
}

test gain-offset-known {gain and offset from two points and zero} -body {
    set fit [modelcheck::gain_offset {{62.5 249.5} {-62.5 -249.5} {0.0 0.3}} \
        {{62.5 0 250.0 0} {-62.5 0 -250.0 0} {0.0 0 0.1 0}}]
    list [format %.6f [dict get $fit gain]] [format %.6f [dict get $fit offset_mv]]
} -result {0.998000 0.200200}

test gain-offset-order {the point order does not change the gain} -body {
    set fit [modelcheck::gain_offset {{-62.5 -249.5} {62.5 249.5} {0.0 0.3}} \
        {{-62.5 0 -250.0 0} {62.5 0 250.0 0} {0.0 0 0.1 0}}]
    format %.6f [dict get $fit gain]
} -result 0.998000

test gain-offset-swapped {residues swapped against their inputs give a negative gain} -body {
    set fit [modelcheck::gain_offset {{62.5 -249.5} {-62.5 249.5} {0.0 0.3}} \
        {{62.5 0 250.0 0} {-62.5 0 -250.0 0} {0.0 0 0.1 0}}]
    expr {[dict get $fit gain] < 0}
} -result 1

test gain-offset-code {a model conversion on another code fails} -body {
    modelcheck::gain_offset {{62.5 249.5} {-62.5 -249.5} {0.0 0.3}} \
        {{62.5 1 -250.0 0} {-62.5 0 -250.0 0} {0.0 0 0.1 0}}
} -returnCodes error -match glob -result {*took code 1*}

test gain-offset-input {a model conversion at another input fails} -body {
    modelcheck::gain_offset {{62.5 249.5} {-62.5 -249.5} {0.0 0.3}} \
        {{60.0 0 240.0 0} {-62.5 0 -250.0 0} {0.0 0 0.1 0}}
} -returnCodes error -match glob -result {model input 60.0 mV against 62.5 mV}

test gain-offset-close {points too close for a gain fail} -body {
    modelcheck::gain_offset {{1.0 4.0} {-1.0 -4.0} {0.0 0.3}} \
        {{1.0 0 4.0 0} {-1.0 0 -4.0 0} {0.0 0 0.1 0}}
} -returnCodes error -match glob -result {gain points only*}

test effective-a0-known {the OTA gain that gives a closed-loop gain} -body {
    format %.1f [modelcheck::effective_a0 0.999 1.0 0.2]
} -result 4995.0

test effective-a0-settling {settling takes its share first} -body {
    format %.1f [modelcheck::effective_a0 [expr {0.999 * 0.9995}] 0.9995 0.2]
} -result 4995.0

test effective-a0-above-one {a gain above what settling allows fails} -body {
    modelcheck::effective_a0 0.9999 0.999 0.2
} -returnCodes error -match glob -result {closed-loop gain*}

test ramp-inputs {inputs from the judged conversions} -body {
    modelcheck::ramp_inputs [list [record 0 -500 -3] [record 1 -500 -3] [record 2 10.0 0]] 2
} -result {{10.0 500.0 none}}

test ramp-inputs-none {no judged conversion fails} -body {
    modelcheck::ramp_inputs [list [record 0 -500 -3]] 2
} -returnCodes error -match glob -result {no conversion*}

test agreement-equal {equal errors agree exactly} -body {
    set records [list [record 2 10.0 0 0.4] [record 3 100.0 1 -0.2]]
    set model [list [model_record 10.0 0 0.4] [model_record 100.0 1 -0.2]]
    format %.6f [dict get [modelcheck::agreement $records 2 $model] residue_delta_mv]
} -result 0.000000

test agreement-worst {the largest difference wins in either order} -body {
    set records [list [record 2 10.0 0 0.4] [record 3 100.0 1 -0.2]]
    set first [list [model_record 10.0 0 0.1] [model_record 100.0 1 -0.1]]
    set second [list [model_record 10.0 0 0.3] [model_record 100.0 1 0.1]]
    list [format %.3f [dict get [modelcheck::agreement $records 2 $first] residue_delta_mv]] \
        [format %.3f [dict get [modelcheck::agreement $records 2 $second] residue_delta_mv]]
} -result {0.300 0.300}

test agreement-sign {an error of the other sign shows twice its size} -body {
    set records [list [record 2 10.0 0 0.4]]
    format %.3f [dict get [modelcheck::agreement $records 2 [list [model_record 10.0 0 -0.4]]] residue_delta_mv]
} -result 0.800

test agreement-codes {a neighbour code next to a threshold still compares by error} -body {
    set records [list [record 2 62.0 0 0.2]]
    set figures [modelcheck::agreement $records 2 [list [model_record 62.0 1 0.2]]]
    list [format %.3f [dict get $figures residue_delta_mv]] [dict get $figures codes_differ]
} -result {0.000 1}

test agreement-count {unequal conversion counts fail} -body {
    modelcheck::agreement [list [record 2 10.0 0]] 2 {}
} -returnCodes error -match glob -result {1 transistor conversions against 0*}

test agreement-input {a model input that differs fails} -body {
    modelcheck::agreement [list [record 2 10.0 0]] 2 [list [model_record 12.0 0]]
} -returnCodes error -match glob -result {conversion 2: model input*}

cleanupTests
