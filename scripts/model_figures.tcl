# Figures of the model against the transistors
source [file join [file dirname [file normalize [info script]]] stage_figures.tcl]

namespace eval modelcheck {}

# Residue r and closed-loop gain of a pair of transistor conversions at +-r, against the
# model's residues for the same inputs at infinite gain and no settling error, r being the
# mean magnitude of the model's pair. Records are {x_mv k res_mv ...}, points {x_mv res_mv}.
proc modelcheck::pair_gain {points model_records} {
    if {[llength $points] != 2 || [llength $model_records] != 2} {
        error "a gain takes a pair of conversions, not [llength $points] and [llength $model_records]"
    }
    foreach point $points record $model_records {
        lassign $point x res
        lassign $record model_x k model_res
        if {abs($model_x - $x) > 1e-3} {
            error "model input $model_x mV against $x mV"
        }
        lappend transistor $res
        lappend model $model_res
    }
    lassign $transistor high low
    lassign $model model_high model_low
    if {abs($model_high - $model_low) < 100.0} {
        error "gain points only [expr {$model_high - $model_low}] mV apart"
    }
    set gain [expr {($high - $low) / ($model_high - $model_low)}]
    if {$gain < 0.5 || $gain > 1.5} {
        error "pair gain $gain is no stage's: residues swapped or missing"
    }
    return [list [expr {(abs($model_high) + abs($model_low)) / 2.0}] $gain]
}

# OTA gain A0 and the residue v_swing at which it halves, A = A0 / (1 + (v / v_swing)^2),
# from two closed-loop gains {residue_mv gain} after settling is taken out. A gain that
# does not fall with the swing gives a v_swing of 1e30.
proc modelcheck::ota_fit {low high settling beta} {
    lassign $low low_mv low_gain
    lassign $high high_mv high_gain
    if {$high_mv <= $low_mv} {
        error "the second pair must lie at the larger residue"
    }
    foreach gain [list $low_gain $high_gain] {
        if {$gain / $settling >= 1.0} {
            error "closed-loop gain [expr {$gain / $settling}] is not below one, so no finite OTA gain gives it"
        }
    }
    set low_inverse [expr {$beta * ($settling / $low_gain - 1.0)}]
    set high_inverse [expr {$beta * ($settling / $high_gain - 1.0)}]
    set slope [expr {max(0.0, ($high_inverse - $low_inverse) / ($high_mv ** 2 - $low_mv ** 2))}]
    set inverse_a0 [expr {$low_inverse - $slope * $low_mv ** 2}]
    if {$inverse_a0 <= 0.0} {
        error "the gain falls too fast with the swing for a positive A0"
    }
    set swing [expr {$slope > 0.0 ? sqrt($inverse_a0 / $slope) : 1e30}]
    return [dict create a0 [expr {1.0 / $inverse_a0}] swing_mv $swing]
}

# Reference gain that makes the model's difference of two conversions that of the
# transistors, from the model's differences at two trial gains. The model is linear in it.
proc modelcheck::vref_gain {target trial_gains model_differences} {
    lassign $trial_gains first second
    lassign $model_differences at_first at_second
    set change [expr {$at_second - $at_first}]
    if {abs($change) < 1e-9} {
        error "the reference gain does not move the model's residues"
    }
    return [expr {$first + ($second - $first) * ($target - $at_first) / $change}]
}

# Model inputs for the judged conversions of a transistor run: sampled input, reference
# and no forced code
proc modelcheck::ramp_inputs {records first_judged} {
    set inputs {}
    foreach record $records {
        if {[dict get $record n] >= $first_judged} {
            lappend inputs [list [dict get $record x_mv] [dict get $record vref_mv] none]
        }
    }
    if {[llength $inputs] == 0} {
        error "no conversion from number $first_judged on"
    }
    return $inputs
}

# Largest difference of residue errors, transistors against the model at the same inputs.
# Each error is taken against the ideal residue of its own code, so a code that differs
# next to a threshold still compares.
proc modelcheck::agreement {records first_judged model_records} {
    set judged {}
    foreach record $records {
        if {[dict get $record n] >= $first_judged} {
            lappend judged $record
        }
    }
    if {[llength $judged] != [llength $model_records]} {
        error "[llength $judged] transistor conversions against [llength $model_records] of the model"
    }
    set worst 0.0
    set worst_transistor 0.0
    set worst_model 0.0
    set codes_differ 0
    foreach record $judged model $model_records {
        dict with record {}
        lassign $model model_x model_k model_res
        if {abs($model_x - $x_mv) > 1e-3} {
            error "conversion $n: model input $model_x mV against $x_mv mV"
        }
        set k [expr {[stage::output_code $d2 $d1 $d0 $vdd] - 3}]
        if {$k != $model_k} {
            incr codes_differ
        }
        set transistor_error [expr {$res_mv - [stage::ideal_residue $x_mv $k $vref_mv]}]
        set model_error [expr {$model_res - [stage::ideal_residue $x_mv $model_k $vref_mv]}]
        set delta [expr {abs($transistor_error - $model_error)}]
        if {$delta > $worst} {
            set worst $delta
        }
        if {abs($transistor_error) > $worst_transistor} {
            set worst_transistor [expr {abs($transistor_error)}]
        }
        if {abs($model_error) > $worst_model} {
            set worst_model [expr {abs($model_error)}]
        }
    }
    return [dict create residue_delta_mv $worst transistor_err_mv $worst_transistor \
        model_err_mv $worst_model codes_differ $codes_differ conversions [llength $judged]]
}
