# Converter DNL and INL from a ramp
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval linearity {
    variable codes 1024
    variable points_per_code 64
    variable margin_codes 8
}

# Ramp of the whole range and a margin on each side, as start, step and points. Its points
# fall between the ideal transitions, so that rounding never moves one.
proc linearity::ramp {{vref_mv 500.0}} {
    variable codes
    variable points_per_code
    variable margin_codes
    set lsb [expr {2.0 * $vref_mv / $codes}]
    set step [expr {$lsb / $points_per_code}]
    set start [expr {-$vref_mv - $margin_codes * $lsb + $step / 2.0}]
    return [list $start $step [expr {($codes + 2 * $margin_codes) * $points_per_code}]]
}

# Inputs and codes of model records
proc linearity::columns {records} {
    set inputs {}
    set codes {}
    foreach record $records {
        lappend inputs [lindex $record 0]
        lappend codes [lindex $record 3]
    }
    return [list $inputs $codes]
}

# Inputs and codes of a model output file
proc linearity::read_ramp {path} {
    return [columns [model::read_outputs $path]]
}

# DNL and INL in LSB by the end-point definition, from codes in the order of rising inputs.
# Transition T_c is the first input whose code reaches c, so a missing code has DNL -1. A code
# that falls as the input rises is counted, never sorted away.
proc linearity::figures {inputs codes} {
    if {[llength $inputs] != [llength $codes]} {
        error "[llength $inputs] inputs for [llength $codes] codes"
    }
    if {[llength $codes] < 3} {
        error "a ramp of [llength $codes] points is too short"
    }

    # check the order and find the transitions
    set first_code [lindex $codes 0]
    set level $first_code
    set falls 0
    set previous_input {}
    set previous_code {}
    set transitions {}
    foreach input $inputs code $codes {
        if {$previous_input ne "" && $input <= $previous_input} {
            error "inputs do not rise at $previous_input, $input"
        }
        if {$previous_code ne "" && $code < $previous_code} {
            incr falls
        }
        while {$code > $level} {
            incr level
            lappend transitions $input
        }
        set previous_input $input
        set previous_code $code
    }
    set count [llength $transitions]
    if {$count < 2} {
        error "the ramp crosses $count code transitions, at least 2 are needed"
    }
    set last_code $level
    set t_first [lindex $transitions 0]
    set width [expr {double([lindex $transitions end] - $t_first) / ($count - 1)}]

    # DNL of the codes with both transitions, INL at every transition
    set dnl {}
    set missing 0
    for {set i 0} {$i < $count - 1} {incr i} {
        set value [expr {([lindex $transitions $i+1] - [lindex $transitions $i]) / $width - 1.0}]
        if {[lindex $transitions $i+1] == [lindex $transitions $i]} {
            incr missing
        }
        lappend dnl $value
    }
    set inl {}
    for {set i 0} {$i < $count} {incr i} {
        lappend inl [expr {([lindex $transitions $i] - $t_first) / $width - $i}]
    }

    set dnl_min [tcl::mathfunc::min {*}$dnl]
    set dnl_max [tcl::mathfunc::max {*}$dnl]
    set inl_min [tcl::mathfunc::min {*}$inl]
    set inl_max [tcl::mathfunc::max {*}$inl]
    return [dict create \
        dnl_lsb [expr {max(abs($dnl_min), abs($dnl_max))}] \
        inl_lsb [expr {max(abs($inl_min), abs($inl_max))}] \
        dnl_min $dnl_min dnl_max $dnl_max inl_min $inl_min inl_max $inl_max \
        first_code [expr {$first_code + 1}] last_code $last_code \
        width $width missing_codes $missing falls $falls monotonic [expr {$falls == 0}] \
        dnl $dnl inl $inl]
}

# Model ramp with a parameter dict, noiseless
proc linearity::model_figures {folder params {name linearity} {vref_mv 500.0}} {
    lassign [ramp $vref_mv] start step points
    set records [model::run_ramp $folder $name $params $start $step $points $vref_mv]
    lassign [columns $records] inputs codes
    return [figures $inputs $codes]
}
