# Datasheet plot helpers

source [file join [file dirname [file normalize [info script]]] stage_figures.tcl]

namespace eval plot {}

# Read numeric rows of a given width through the stage's record reader, skipping blank and
# comment lines; each row comes back as a list
proc plot::read_columns {path width} {
    set fields {}
    for {set column 1} {$column <= $width} {incr column} {
        lappend fields column$column
    }
    set rows {}
    foreach record [stage::read_records $path $fields] {
        lappend rows [dict values $record]
    }
    return $rows
}

# Name of the first column from a header comment such as "# frequency_hz dbfs"
proc plot::first_column {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^\s*#\s*(\S+)} $line -> name]} {
            return $name
        }
        if {[string trim $line] ne ""} {
            break
        }
    }
    return ""
}

# Residue points {x_mv res_mv} of the judged conversions, and Vref
proc plot::residue_points {path first_judged} {
    set records [stage::read_records $path $stage::record_fields]
    set points {}
    foreach record [lrange $records $first_judged end] {
        lappend points [list [dict get $record x_mv] [dict get $record res_mv]]
    }
    if {[llength $points] == 0} {
        error "$path holds no judged conversion"
    }
    set vref_mv [dict get [lindex $records $first_judged] vref_mv]
    return [list $points $vref_mv]
}

# Residue error points {x_mv error_mv k} of the judged conversions, the error being the
# residue less 4x - k Vref for the code k that the stage put out, as the function bench
# judges it
proc plot::residue_errors {path first_judged} {
    set records [stage::read_records $path $stage::record_fields]
    set points {}
    foreach record [lrange $records $first_judged end] {
        dict with record {}
        set k [expr {[stage::output_code $d2 $d1 $d0 $vdd] - 3}]
        set error_mv [expr {$res_mv - [stage::ideal_residue $x_mv $k $vref_mv]}]
        lappend points [list $x_mv $error_mv $k]
    }
    if {[llength $points] == 0} {
        error "$path holds no judged conversion"
    }
    return $points
}

# Point {x y ...} of the largest |y|, the first of equals
proc plot::worst_point {points} {
    set worst {}
    foreach point $points {
        if {$worst eq "" || abs([lindex $point 1]) > abs([lindex $worst 1])} {
            set worst $point
        }
    }
    if {$worst eq ""} {
        error "no point to choose from"
    }
    return $worst
}

# Rows {x y} with an empty row wherever the code changes, so that gnuplot draws each code's
# points as a line of its own
proc plot::split_by_code {points} {
    set rows {}
    set previous {}
    foreach point $points {
        lassign $point x y code
        if {$previous ne "" && $code != $previous} {
            lappend rows {}
        }
        lappend rows [list $x $y]
        set previous $code
    }
    return $rows
}

# SNDR in dB of a spectrum given as dBFS levels of the bins above DC. The strongest bin is
# the signal and every other bin noise and distortion, as the spectrum bench counts them.
proc plot::sndr_from_levels {levels} {
    if {[llength $levels] < 2} {
        error "a spectrum needs at least two bins"
    }
    set signal [lindex $levels 0]
    foreach level $levels {
        if {$level > $signal} {
            set signal $level
        }
    }
    set rest 0.0
    set skipped 0
    foreach level $levels {
        if {$level == $signal && !$skipped} {
            set skipped 1
            continue
        }
        set rest [expr {$rest + 10.0 ** (($level - $signal) / 10.0)}]
    }
    if {$rest <= 0.0} {
        error "the spectrum holds no noise or distortion"
    }
    return [expr {-10.0 * log10($rest)}]
}

# Ideal residue segments {x1 y1 x2 y2}, one for each code k = -3 to 3, the outer two
# reaching full scale
proc plot::ideal_segments {vref_mv} {
    set segments {}
    foreach k {-3 -2 -1 0 1 2 3} {
        set x1 [expr {$k == -3 ? -$vref_mv : (2 * $k - 1) * $vref_mv / 8.0}]
        set x2 [expr {$k == 3 ? $vref_mv : (2 * $k + 1) * $vref_mv / 8.0}]
        lappend segments [list $x1 [stage::ideal_residue $x1 $k $vref_mv] \
            $x2 [stage::ideal_residue $x2 $k $vref_mv]]
    }
    return $segments
}

# Title line naming the source, the file and the date of its run
proc plot::title {what source path} {
    set date [clock format [file mtime $path] -format %Y-%m-%d]
    return "$what, $source, from [file tail $path] of $date"
}

# Write rows to a data file for gnuplot
proc plot::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Run gnuplot on a script, with the terminal and output set for a small PNG
proc plot::gnuplot {script png {size 800,500}} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set header "set terminal pngcairo size $size font 'DejaVu Sans,10'\nset output '$png'\nset grid\n"
    # Pass gnuplot's warnings through, because only its exit status tells a failure.
    exec gnuplot << "$header$script\nunset output\n" 2>@ stderr
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    return $png
}

# Parse "-source TEXT" and the positional arguments of a generator
proc plot::arguments {argv usage count} {
    set source ""
    set rest {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set word [lindex $argv $i]
        if {$word eq "-source"} {
            incr i
            set source [lindex $argv $i]
        } else {
            lappend rest $word
        }
    }
    if {$source eq "" || [llength $rest] ni $count} {
        error "usage: $usage"
    }
    return [list $source $rest]
}

# Run a generator body, turning any error into a message and exit status 1
proc plot::main {name body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}
