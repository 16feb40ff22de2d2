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
