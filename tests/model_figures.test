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

# Closed-loop gain after settling of an OTA whose gain falls with the swing
proc stage_gain {residue_mv a0 swing_mv beta settling} {
    set gain [expr {$a0 / (1.0 + ($residue_mv / $swing_mv) ** 2)}]
    return [expr {$settling / (1.0 + 1.0 / ($gain * $beta))}]
}

test pair-gain-known {a pair's gain and mean residue} -body {
    lassign [modelcheck::pair_gain {{62.5 249.5} {-62.5 -249.3}} {{62.5 0 250.0 0} {-62.5 0 -250.2 0}}] residue gain
    list [format %.6f $gain] [format %.2f $residue]
} -result {0.997201 250.10}

test pair-gain-order {the pair's order does not change its gain} -body {
    lassign [modelcheck::pair_gain {{-62.5 -249.3} {62.5 249.5}} {{-62.5 0 -250.2 0} {62.5 0 250.0 0}}] - gain
    format %.6f $gain
} -result 0.997201

test pair-gain-swapped {residues swapped against their inputs fail} -body {
    modelcheck::pair_gain {{62.5 -249.5} {-62.5 249.5}} {{62.5 0 250.0 0} {-62.5 0 -250.0 0}}
} -returnCodes error -match glob -result {pair gain -0.998*}

test pair-gain-input {a model conversion at another input fails} -body {
    modelcheck::pair_gain {{62.5 249.5} {-62.5 -249.5}} {{60.0 0 240.0 0} {-62.5 0 -250.0 0}}
} -returnCodes error -result {model input 60.0 mV against 62.5 mV}

test pair-gain-close {points too close for a gain fail} -body {
    modelcheck::pair_gain {{1.0 4.0} {-1.0 -4.0}} {{1.0 0 4.0 0} {-1.0 0 -4.0 0}}
} -returnCodes error -match glob -result {gain points only*}

test ota-fit-known {A0 and the halving swing come back from two gains} -body {
    set low [list 250.0 [stage_gain 250.0 5000.0 600.0 0.25 0.999]]
    set high [list 500.0 [stage_gain 500.0 5000.0 600.0 0.25 0.999]]
    set fit [modelcheck::ota_fit $low $high 0.999 0.25]
    list [format %.3f [dict get $fit a0]] [format %.3f [dict get $fit swing_mv]]
} -result {5000.000 600.000}

test ota-fit-flat {a gain that does not fall with the swing gives no halving swing} -body {
    set low [list 250.0 [stage_gain 250.0 5000.0 1e30 0.25 1.0]]
    set high [list 500.0 [stage_gain 500.0 5000.0 1e30 0.25 1.0]]
    set fit [modelcheck::ota_fit $low $high 1.0 0.25]
    list [format %.3f [dict get $fit a0]] [dict get $fit swing_mv]
} -result {5000.000 1e+30}

test ota-fit-order {the pairs in the wrong order fail} -body {
    modelcheck::ota_fit {500.0 0.99} {250.0 0.995} 1.0 0.25
} -returnCodes error -match glob -result {the second pair must lie at the larger residue}

test ota-fit-above-one {a gain above what settling allows fails} -body {
    modelcheck::ota_fit {250.0 0.9995} {500.0 0.999} 0.999 0.25
} -returnCodes error -match glob -result {closed-loop gain*}

test vref-gain-known {the reference gain interpolates to the target} -body {
    format %.6f [modelcheck::vref_gain 0.3 {1.0 1.001} {0.0 3.0}]
} -result 1.000100

test vref-gain-sign {a target of the other sign moves the gain the other way} -body {
    format %.6f [modelcheck::vref_gain -0.3 {1.0 1.001} {0.0 3.0}]
} -result 0.999900

test vref-gain-flat {a model that does not move fails} -body {
    modelcheck::vref_gain 0.3 {1.0 1.001} {1.0 1.0}
} -returnCodes error -match glob -result {the reference gain does not move*}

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
