# Sub-ADC threshold figures
source [file join [file dirname [file normalize [info script]]] stage_figures.tcl]

namespace eval thresholds {
    variable fields {n x_mv vref_mv vdd c1 c2 c3 c4 c5 c6}
    variable eighths {-5 -3 -1 1 3 5}

    # decisions may disagree this far across a threshold before it counts as broken
    variable inversion_mv 2.0
}

# Read the per-conversion records of the bench
proc thresholds::read_records {path} {
    variable fields
    return [stage::read_records $path $fields]
}

# Decode a comparator output against the supply
proc thresholds::decision {volts vdd} {
    return [stage::logic_bit $volts $vdd]
}

# Threshold of comparator j, midway between its highest 0 and its lowest 1 over every
# record, whether from the decision-time steps or the bisection trials
proc thresholds::threshold {records j} {
    variable inversion_mv
    set highest_zero ""
    set lowest_one ""
    foreach record $records {
        set x [dict get $record x_mv]
        set bit [decision [dict get $record c$j] [dict get $record vdd]]
        if {$bit == 0 && ($highest_zero eq "" || $x > $highest_zero)} {
            set highest_zero $x
        }
        if {$bit == 1 && ($lowest_one eq "" || $x < $lowest_one)} {
            set lowest_one $x
        }
    }
    if {$highest_zero eq ""} {
        error [format "comparator %d decided 1 down to %.2f mV, at the end of its bracket" \
            $j $lowest_one]
    }
    if {$lowest_one eq ""} {
        error [format "comparator %d decided 0 up to %.2f mV, at the end of its bracket" \
            $j $highest_zero]
    }
    if {$highest_zero - $lowest_one > $inversion_mv} {
        error [format "comparator %d decided 1 at %.2f mV but 0 at %.2f mV" \
            $j $lowest_one $highest_zero]
    }
    return [list [expr {($highest_zero + $lowest_one) / 2.0}] \
        [expr {$lowest_one - $highest_zero}]]
}

# Threshold errors against the measured reference, from record first on
proc thresholds::figures {records first} {
    variable eighths
    set records [lrange $records $first end]
    if {[llength $records] == 0} {
        error "no records from number $first on"
    }

    # average the reference over the judged records
    set sum 0.0
    foreach record $records {
        set sum [expr {$sum + [dict get $record vref_mv]}]
    }
    set vref_mv [expr {$sum / [llength $records]}]

    set figures [dict create]
    set worst 0.0
    set details {}
    foreach eighth $eighths j {1 2 3 4 5 6} {
        lassign [threshold $records $j] found bracket
        set ideal [expr {$eighth * $vref_mv / 8.0}]
        set error_mv [expr {$found - $ideal}]
        dict set figures thr_err${j}_mv $error_mv
        if {abs($error_mv) > $worst} {
            set worst [expr {abs($error_mv)}]
        }
        lappend details [list $j $found $ideal $bracket]
    }
    dict set figures thr_err_max_mv $worst
    dict set figures details $details
    return $figures
}
