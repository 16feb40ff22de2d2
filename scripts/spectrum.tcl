# Converter SNDR from a coherent sine
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval spectrum {
    variable points 4096
    variable cycles 409
    variable level_dbfs -0.5
    variable noise_seed 1
}

# In-place radix-2 FFT of a real and an imaginary list, of a power-of-two length
proc spectrum::fft {real imaginary} {
    set count [llength $real]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "FFT length $count is not a power of two"
    }

    # reorder by bit-reversed index
    set j 0
    for {set i 0} {$i < $count - 1} {incr i} {
        if {$i < $j} {
            set swap [lindex $real $i]
            lset real $i [lindex $real $j]
            lset real $j $swap
            set swap [lindex $imaginary $i]
            lset imaginary $i [lindex $imaginary $j]
            lset imaginary $j $swap
        }
        set bit [expr {$count >> 1}]
        while {$j & $bit} {
            set j [expr {$j ^ $bit}]
            set bit [expr {$bit >> 1}]
        }
        set j [expr {$j | $bit}]
    }

    # butterflies
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {incr size $size} {
        set half [expr {$size / 2}]
        set angle [expr {-2.0 * $pi / $size}]
        for {set k 0} {$k < $half} {incr k} {
            set wr [expr {cos($angle * $k)}]
            set wi [expr {sin($angle * $k)}]
            for {set i $k} {$i < $count} {incr i $size} {
                set m [expr {$i + $half}]
                set mr [lindex $real $m]
                set mi [lindex $imaginary $m]
                set tr [expr {$wr * $mr - $wi * $mi}]
                set ti [expr {$wr * $mi + $wi * $mr}]
                set ir [lindex $real $i]
                set ii [lindex $imaginary $i]
                lset real $m [expr {$ir - $tr}]
                lset imaginary $m [expr {$ii - $ti}]
                lset real $i [expr {$ir + $tr}]
                lset imaginary $i [expr {$ii + $ti}]
            }
        }
    }
    return [list $real $imaginary]
}

# SNDR in dB of a coherent record. The strongest bin above DC is the signal, and every other
# bin up to Nyquist is noise and distortion.
proc spectrum::sndr {codes} {
    set count [llength $codes]
    foreach code $codes {
        if {![string is double -strict $code]} {
            error "code is not a number: $code"
        }
    }
    set imaginary [lrepeat $count 0.0]
    lassign [fft $codes $imaginary] real imaginary

    # one-sided power, DC left out
    set half [expr {$count / 2}]
    set powers {}
    for {set bin 1} {$bin <= $half} {incr bin} {
        set power [expr {[lindex $real $bin] ** 2 + [lindex $imaginary $bin] ** 2}]
        lappend powers [expr {$bin == $half ? $power : 2.0 * $power}]
    }
    set signal_bin 1
    set signal 0.0
    set bin 1
    foreach power $powers {
        if {$power > $signal} {
            set signal $power
            set signal_bin $bin
        }
        incr bin
    }
    if {$signal <= 0.0} {
        error "the record holds no signal"
    }
    set rest 0.0
    set bin 1
    foreach power $powers {
        if {$bin != $signal_bin} {
            set rest [expr {$rest + $power}]
        }
        incr bin
    }
    if {$rest <= 0.0} {
        error "the record holds no noise or distortion, so its SNDR is unbounded"
    }
    return [dict create sndr_db [expr {10.0 * log10($signal / $rest)}] signal_bin $signal_bin \
        powers $powers]
}

# Coherent sine conversions at a level below the full scale of two references
proc spectrum::sine {points cycles level_dbfs vref_mv} {
    set pi [expr {acos(-1.0)}]
    set amplitude [expr {$vref_mv * 10.0 ** ($level_dbfs / 20.0)}]
    set conversions {}
    for {set n 0} {$n < $points} {incr n} {
        set x [expr {$amplitude * sin(2.0 * $pi * $cycles * $n / $points)}]
        lappend conversions [list [format %.6f $x] $vref_mv none]
    }
    return $conversions
}

# Codes of a model output file
proc spectrum::read_codes {path} {
    return [lmap record [model::read_outputs $path] {lindex $record 3}]
}

# Model SNDR with a parameter dict and its noise on
proc spectrum::model_figures {folder params {name spectrum} {vref_mv 500.0}} {
    variable points
    variable cycles
    variable level_dbfs
    variable noise_seed
    set conversions [sine $points $cycles $level_dbfs $vref_mv]
    set records [model::run $folder $name $params $conversions $noise_seed]
    return [sndr [lmap record $records {lindex $record 3}]]
}
