# Stage figures from conversion records

namespace eval stage {
    variable thresholds_eighths {-5 -3 -1 1 3 5}
    variable record_fields {n x_mv res_mv vref_mv d2 d1 d0 vdd vcmi cm}
    variable common_mode_fields {n vcmi_mv cm_mv}
}

# Read whitespace-separated numeric records, skipping comment lines
proc stage::read_records {path fields} {
    if {![file readable $path]} {
        error "no record file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set records {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $fields]} {
            error "$path:$line_number: expected [llength $fields] fields, found [llength $values]"
        }
        set record [dict create]
        foreach field $fields value $values {
            if {![string is double -strict $value]} {
                error "$path:$line_number: $field is not a number: $value"
            }
            dict set record $field $value
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "$path holds no records"
    }
    return $records
}

# Decode a logic level against the supply
proc stage::logic_bit {volts vdd} {
    if {$volts < 0.3 * $vdd} {
        return 0
    }
    if {$volts > 0.7 * $vdd} {
        return 1
    }
    error "undecided logic level $volts V at a supply of $vdd V"
}

# Output code D[2:0] as an integer
proc stage::output_code {d2 d1 d0 vdd} {
    return [expr {4 * [logic_bit $d2 $vdd] + 2 * [logic_bit $d1 $vdd] + [logic_bit $d0 $vdd]}]
}

# Allowed comparator counts for an input, given a judging window
proc stage::count_range {x_mv vref_mv window_mv} {
    variable thresholds_eighths
    set surely_above 0
    set surely_below 0
    foreach eighths $thresholds_eighths {
        set threshold [expr {$eighths * $vref_mv / 8.0}]
        if {$x_mv - $threshold > $window_mv} {
            incr surely_above
        }
        if {$threshold - $x_mv > $window_mv} {
            incr surely_below
        }
    }
    return [list $surely_above [expr {[llength $thresholds_eighths] - $surely_below}]]
}

# Ideal residue of the gain-of-4 stage for code k
proc stage::ideal_residue {x_mv k vref_mv} {
    return [expr {4.0 * $x_mv - $k * $vref_mv}]
}

# Function figures over the records from conversion first_judged on
proc stage::function_figures {records first_judged {window_mv 20.0}} {
    set worst_error 0.0
    set wrong 0
    set judged 0
    set x_min {}
    set x_max {}
    foreach record $records {
        dict with record {}
        if {$n < $first_judged} {
            continue
        }
        incr judged
        set code [output_code $d2 $d1 $d0 $vdd]
        set k [expr {$code - 3}]

        lassign [count_range $x_mv $vref_mv $window_mv] lowest highest
        if {$code < $lowest || $code > $highest} {
            incr wrong
        }

        set error_mv [expr {abs($res_mv - [ideal_residue $x_mv $k $vref_mv])}]
        if {$error_mv > $worst_error} {
            set worst_error $error_mv
        }

        if {$x_min eq "" || $x_mv < $x_min} {
            set x_min $x_mv
        }
        if {$x_max eq "" || $x_mv > $x_max} {
            set x_max $x_mv
        }
    }
    if {$judged == 0} {
        error "no conversion from number $first_judged on"
    }
    return [dict create residue_err_mv $worst_error wrong_decisions $wrong \
        span_mv [expr {$x_max - $x_min}] conversions $judged]
}

# VCMI at the sampling instants over every conversion, and the output CM error at the
# residues from conversion first_judged on
proc stage::common_mode_figures {records first_judged {cm_target_mv 900.0}} {
    set vcmi_max {}
    set cm_error 0.0
    set judged 0
    foreach record $records {
        dict with record {}
        if {$vcmi_max eq "" || $vcmi_mv > $vcmi_max} {
            set vcmi_max $vcmi_mv
        }
        if {$n < $first_judged} {
            continue
        }
        incr judged
        set error_mv [expr {abs($cm_mv - $cm_target_mv)}]
        if {$error_mv > $cm_error} {
            set cm_error $error_mv
        }
    }
    if {$judged == 0} {
        error "no common-mode record from conversion $first_judged on"
    }
    return [dict create vcmi_mv $vcmi_max cm_err_mv $cm_error]
}

# Two record lists must hold the same conversions in the same order
proc stage::check_same_conversions {records others} {
    if {[llength $records] != [llength $others]} {
        error "[llength $records] conversion records against [llength $others] common-mode records"
    }
    foreach record $records other $others {
        if {[dict get $record n] != [dict get $other n]} {
            error "conversion [dict get $record n] against common-mode record [dict get $other n]"
        }
    }
    return ok
}

# Bias at the start of a run, against stated bounds
proc stage::check_bias {record {vcmi_range {0.50 0.85}} {cm_range {0.85 0.95}}} {
    set vcmi [dict get $record vcmi]
    set cm [dict get $record cm]
    lassign $vcmi_range low high
    if {$vcmi < $low || $vcmi > $high} {
        error "bias check failed: VCMI $vcmi V outside $low to $high V"
    }
    lassign $cm_range low high
    if {$cm < $low || $cm > $high} {
        error "bias check failed: output CM $cm V outside $low to $high V"
    }
    return ok
}

# Run a post script's body at the global level in the bench's run folder, and leave with a
# message and a non-zero status when the folder is not given or the body fails
proc stage::post {bench body} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {uplevel #0 $body} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
}
