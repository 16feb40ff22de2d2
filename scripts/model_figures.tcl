# Figures of the model against the transistors
source [file join [file dirname [file normalize [info script]]] stage_figures.tcl]

namespace eval modelcheck {}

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
