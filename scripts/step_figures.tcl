# MDAC step figures from conversion records
source [file join [file dirname [file normalize [info script]]] stage_figures.tcl]

namespace eval steps {
    variable record_fields {n role x_mv k res_mv vref_mv}

    # roles of the conversions in the record
    variable settle 0
    variable full_scale 1
    variable step_low 2
    variable step_high 3
    variable zero_input 4
    variable gain_high 5
    variable gain_low 6
}

# Error of one conversion against 4 x - k Vref
proc steps::error_mv {record} {
    return [expr {[dict get $record res_mv] - [stage::ideal_residue \
        [dict get $record x_mv] [dict get $record k] [dict get $record vref_mv]]}]
}

# Pick the one record of a role
proc steps::single {records role name} {
    set matches {}
    foreach record $records {
        if {[dict get $record role] == $role} {
            lappend matches $record
        }
    }
    if {[llength $matches] != 1} {
        error "expected one $name conversion, found [llength $matches]"
    }
    return [lindex $matches 0]
}

# Residue error, DAC step errors, offset and gain error
proc steps::figures {records} {
    variable full_scale
    variable step_low
    variable step_high
    variable zero_input
    variable gain_high
    variable gain_low

    # largest error over the full-scale conversions
    set residue_err 0.0
    set judged 0
    foreach record $records {
        if {[dict get $record role] == $full_scale} {
            set residue_err [expr {max($residue_err, abs([error_mv $record]))}]
            incr judged
        }
    }
    if {$judged == 0} {
        error "no full-scale conversion in the record"
    }

    # each step from a low-code conversion and the next, one code up at the same input
    set step_errors {}
    set previous {}
    foreach record $records {
        set role [dict get $record role]
        if {$role == $step_high} {
            if {$previous eq "" || [dict get $previous role] != $step_low} {
                error "step conversion [dict get $record n] does not follow its lower code"
            }
            if {[dict get $record k] != [dict get $previous k] + 1} {
                error "step conversion [dict get $record n] is not one code above the one before"
            }
            if {abs([dict get $record x_mv] - [dict get $previous x_mv]) > 1.0} {
                error "step conversion [dict get $record n] has another input than the one before"
            }
            lappend step_errors [expr {[error_mv $previous] - [error_mv $record]}]
        } elseif {$role == $step_low && $previous ne "" && [dict get $previous role] == $step_low} {
            error "step conversion [dict get $previous n] has no upper code"
        }
        set previous $record
    }
    if {[dict get $previous role] == $step_low} {
        error "step conversion [dict get $previous n] has no upper code"
    }
    if {[llength $step_errors] != 6} {
        error "expected 6 DAC steps, found [llength $step_errors]"
    }
    set step_max 0.0
    foreach step $step_errors {
        set step_max [expr {max($step_max, abs($step))}]
    }

    # offset at zero input, gain from the two gain points of one code
    set offset [error_mv [single $records $zero_input "zero-input"]]
    set high [single $records $gain_high "upper gain"]
    set low [single $records $gain_low "lower gain"]
    if {[dict get $high k] != [dict get $low k]} {
        error "the gain points use different codes"
    }
    set span [expr {[dict get $high x_mv] - [dict get $low x_mv]}]
    if {$span <= 0} {
        error "the upper gain point does not lie above the lower one"
    }
    set gain [expr {([dict get $high res_mv] - [dict get $low res_mv]) / $span}]

    return [dict create residue_err_mv $residue_err step_errors_mv $step_errors \
        step_err_max_mv $step_max offset_mv $offset gain_err_pct [expr {100.0 * ($gain / 4.0 - 1.0)}]]
}
