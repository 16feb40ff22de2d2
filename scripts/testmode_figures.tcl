# Test-mode figures from the test pin and residue waveforms
source [file join [file dirname [file normalize [info script]]] stage_figures.tcl]

namespace eval testmode {
    variable columns {time hold res_mv pin_mv supply bit2 bit1 bit0 vin_mv vref_mv}
    # forced codes D = k + 3 in the order the sequencer runs them
    variable expected_codes {0 1 2 3 4 5 6}
}

# Read a table written by wrdata with a header of vector names
proc testmode::read_table {path columns} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne $columns} {
        error "$path: columns are '$header', expected '$columns'"
    }
    set rows {}
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $columns]} {
            error "$path:$line_number: expected [llength $columns] fields, found [llength $values]"
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "$path:$line_number: not a number: $value"
            }
        }
        lappend rows $values
    }
    if {[llength $rows] < 2} {
        error "$path holds no waveform"
    }
    return $rows
}

# Complete intervals where HOLD is high, as {rise fall} times
proc testmode::hold_windows {rows} {
    set windows {}
    set rise {}
    set previous 0
    foreach row $rows {
        lassign $row time hold - - supply
        set high [expr {$hold > 0.5 * $supply}]
        if {$high && !$previous} {
            set rise $time
        } elseif {!$high && $previous && $rise ne ""} {
            lappend windows [list $rise $time]
        }
        set previous $high
    }
    return $windows
}

# Row nearest to a time
proc testmode::row_at {rows time} {
    set best {}
    set distance {}
    foreach row $rows {
        set d [expr {abs([lindex $row 0] - $time)}]
        if {$distance eq "" || $d < $distance} {
            set distance $d
            set best $row
        }
    }
    return $best
}

# Largest difference between a column of the rows and a reference over the last window of a
# hold; the reference is another column's index ("column 3") or a fixed value ("value 12.5")
proc testmode::window_error {rows fall window column reference} {
    lassign $reference kind what
    set hold_error 0.0
    set samples 0
    foreach row $rows {
        set time [lindex $row 0]
        if {$time >= $fall - $window && $time < $fall} {
            if {$kind eq "column"} {
                set against [lindex $row $what]
            } else {
                set against $what
            }
            set difference [expr {abs([lindex $row $column] - $against)}]
            if {$difference > $hold_error} {
                set hold_error $difference
            }
            incr samples
        }
    }
    if {$samples == 0} {
        error "no samples in the last [expr {$window * 1e9}] ns of the hold ending at $fall s"
    }
    return $hold_error
}

# Pin error and forced codes over every complete hold
proc testmode::figures {rows {window 100e-9}} {
    variable expected_codes
    set windows [hold_windows $rows]
    if {[llength $windows] == 0} {
        error "HOLD never completes a hold"
    }

    set worst 0.0
    set codes 0
    set details {}
    foreach hold $windows position [lrange [concat $expected_codes [lrepeat [llength $windows] {}]] 0 [llength $windows]-1] {
        lassign $hold rise fall
        set hold_error [window_error $rows $fall $window 3 {column 2}]
        if {$hold_error > $worst} {
            set worst $hold_error
        }

        lassign [row_at $rows [expr {$fall - $window / 2}]] - - res - supply d2 d1 d0
        set code [stage::output_code $d2 $d1 $d0 $supply]
        if {$position eq "" || $code == $position} {
            incr codes
        }
        lappend details [list $rise $fall $code $res $hold_error]
    }
    return [dict create pin_err_mv $worst codes $codes holds $details]
}

# Model inputs of every complete hold: the input sampled at the fall of PH1E, 46 ns into the
# 100 ns period in which HOLD rises with PH2, the reference at the end of the hold, and the
# code that the hold shows. The input is read at the bench's clock edge, because the
# comparators kick the input pins about a nanosecond later.
proc testmode::model_inputs {rows {window 100e-9} {period 100e-9} {sample 46e-9}} {
    set inputs {}
    foreach hold [hold_windows $rows] {
        lassign $hold rise fall
        set start [expr {floor($rise / $period + 1e-6) * $period}]
        set sampled [row_at $rows [expr {$start + $sample}]]
        set judged [row_at $rows [expr {$fall - $window / 2}]]
        lassign $judged - - - - supply d2 d1 d0 - vref_mv
        set k [expr {[stage::output_code $d2 $d1 $d0 $supply] - 3}]
        lappend inputs [list [lindex $sampled 8] $vref_mv $k 1]
    }
    if {[llength $inputs] == 0} {
        error "HOLD never completes a hold"
    }
    return $inputs
}

# Largest difference of the internal residue in the last window of each hold from the
# model's residue for that hold's input and code
proc testmode::model_error {rows model_records {window 100e-9}} {
    set windows [hold_windows $rows]
    if {[llength $windows] != [llength $model_records]} {
        error "[llength $windows] holds against [llength $model_records] model conversions"
    }
    set worst 0.0
    set details {}
    foreach hold $windows model $model_records {
        lassign $hold rise fall
        lassign $model x_mv k model_res
        set hold_error [window_error $rows $fall $window 2 [list value $model_res]]
        if {$hold_error > $worst} {
            set worst $hold_error
        }
        lappend details [list $x_mv $k $model_res $hold_error]
    }
    return [dict create model_err_mv $worst holds $details]
}
