# Stage model runs

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/armstage_model.sv model/model_run.sv}
    variable output_fields {x_mv k res_mv code}

    # parameter file keys, in file order
    variable param_names {cf_p_ff cf_n_ff}
    foreach side {p n} {
        for {set j 1} {$j <= 6} {incr j} {
            lappend param_names cu_$side${j}_ff
        }
    }
    lappend param_names cp_p_ff cp_n_ff a0 swing_mv tau_ns t_amp_ns offset_mv
    for {set j 1} {$j <= 6} {incr j} {
        lappend param_names thr${j}_mv
    }
    lappend param_names noise_uv
}

# A finite decimal number, as the model's parameter reader takes it
proc model::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# Parameters of the ideal stage at a 0.5 V reference
proc model::ideal_params {} {
    set params [dict create cf_p_ff 340.0 cf_n_ff 340.0]
    foreach side {p n} {
        for {set j 1} {$j <= 6} {incr j} {
            dict set params cu_$side${j}_ff 170.0
        }
    }
    dict set params cp_p_ff 0.0
    dict set params cp_n_ff 0.0
    dict set params a0 1e30
    dict set params swing_mv 1e30
    dict set params tau_ns 0.0
    dict set params t_amp_ns 46.0
    dict set params offset_mv 0.0
    for {set j 1} {$j <= 6} {incr j} {
        dict set params thr${j}_mv [expr {(2 * $j - 7) * 500.0 / 8.0}]
    }
    dict set params noise_uv 0.0
    return $params
}

# Compile the runner into a folder, once
proc model::compile {folder} {
    variable root
    variable sources
    set paths [lmap source $sources {file join $root $source}]
    set image [file join $folder model_run.vvp]
    if {[file exists $image]} {
        set newest 0
        foreach path $paths {
            set newest [expr {max($newest, [file mtime $path])}]
        }
        if {[file mtime $image] >= $newest} {
            return $image
        }
    }

    # Build under a private name and rename, so that a parallel run never sees half a file
    file mkdir $folder
    set partial $image.[pid]
    if {[catch {exec iverilog -g2012 -o $partial {*}$paths 2>@1} message]} {
        file delete $partial
        error "iverilog failed on the stage model: $message"
    }
    file rename -force $partial $image
    return $image
}

# Write a parameter file from a dict holding every key with a numeric value
proc model::write_params {path params} {
    variable param_names
    foreach name [dict keys $params] {
        if {$name ni $param_names} {
            error "unknown stage parameter $name"
        }
    }
    set lines {}
    foreach name $param_names {
        if {![dict exists $params $name]} {
            error "stage parameter $name is missing"
        }
        set value [dict get $params $name]
        if {![is_number $value]} {
            error "stage parameter $name is not a number: $value"
        }
        lappend lines [format "%-10s %.12g" $name $value]
    }
    set channel [open $path w]
    puts $channel "# armstage stage parameters"
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Read a parameter file back into a dict, with the checks of the model's own reader
proc model::read_params {path} {
    variable param_names
    if {![file readable $path]} {
        error "no stage parameter file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set params [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] == 0 || [string index [lindex $values 0] 0] eq "#"} {
            continue
        }
        lassign $values name value
        if {[llength $values] != 2} {
            error "$path:$line_number: expected a name and a value"
        }
        if {$name ni $param_names} {
            error "$path:$line_number: unknown parameter $name"
        }
        if {[dict exists $params $name]} {
            error "$path:$line_number: $name given twice"
        }
        if {![is_number $value]} {
            error "$path:$line_number: $name is not a number: $value"
        }
        dict set params $name $value
    }
    foreach name $param_names {
        if {![dict exists $params $name]} {
            error "$path lacks $name"
        }
    }
    return $params
}

# Write conversions, each a list of x_mv, vref_mv, a forced code or none, and optionally
# 1 for a test-mode hold of that code
proc model::write_inputs {path conversions} {
    set channel [open $path w]
    puts $channel "# x_mv vref_mv forced held"
    foreach conversion $conversions {
        lassign $conversion x_mv vref_mv forced held
        if {$held eq ""} {
            set held 0
        }
        if {[llength $conversion] ni {3 4} || ![is_number $x_mv] || ![is_number $vref_mv]
                || !($forced eq "none" || $forced in {-3 -2 -1 0 1 2 3})
                || $held ni {0 1} || ($held && $forced eq "none")} {
            close $channel
            error "conversion is not x_mv vref_mv forced ?held?: $conversion"
        }
        puts $channel "$x_mv $vref_mv $forced $held"
    }
    close $channel
    return $path
}

# Read the runner's output, one list of x_mv k res_mv code per conversion
proc model::read_outputs {path} {
    if {![file readable $path]} {
        error "no model output file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set records {}
    set expected {}
    set ended 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {$ended && [string trim $line] ne ""} {
            error "$path:$line_number: text after the end marker"
        }
        if {[regexp {^# conversions (\d+)$} $line -> count]} {
            set expected $count
            continue
        }
        if {$line eq "# end"} {
            set ended 1
            continue
        }
        if {[string index $line 0] eq "#" || [string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} fields] || $fields != 4} {
            error "$path:$line_number: expected 4 fields, found [llength [regexp -all -inline {\S+} $line]]"
        }
        lassign $line x_mv k res_mv code
        if {[regexp {[^-+.0-9eE \t]} $line] || ![string is double -strict $x_mv]
                || ![string is double -strict $res_mv] || ![string is integer -strict $k]
                || ![string is integer -strict $code]} {
            error "$path:$line_number: garbled conversion: $line"
        }
        if {$k < -3 || $k > 3 || $code < 0 || $code > 1023} {
            error "$path:$line_number: code out of range: $line"
        }
        set values [list $x_mv $k $res_mv $code]
        lappend records $values
    }
    if {$expected eq ""} {
        error "$path has no conversion count"
    }
    if {!$ended} {
        error "$path is truncated, with no end marker after [llength $records] conversions"
    }
    if {[llength $records] != $expected} {
        error "$path holds [llength $records] conversions, expected $expected"
    }
    return $records
}

# Run the compiled runner with its parameter file, output file and input plusarg; a seed
# turns the noise on
proc model::simulate {folder params_path source outputs_path {seed {}}} {
    set image [compile $folder]
    set plusargs [list +stage_params=$params_path $source +outputs=$outputs_path]
    if {$seed ne ""} {
        lappend plusargs +noise_seed=$seed
    }
    file delete $outputs_path
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} message]} {
        error "vvp failed on the stage model: $message"
    }
    return [read_outputs $outputs_path]
}

# Run conversions with a parameter dict, with files named after the run
proc model::run {folder name params conversions {seed {}}} {
    file mkdir $folder
    set base [file join $folder $name]
    write_params $base.params $params
    write_inputs $base.inputs $conversions
    set records [simulate $folder $base.params +inputs=$base.inputs $base.outputs $seed]
    if {[llength $records] != [llength $conversions]} {
        error "model run $name gave [llength $records] conversions for [llength $conversions]"
    }
    return $records
}

# Run a free-running ramp, generated by the runner itself
proc model::run_ramp {folder name params start_mv step_mv points vref_mv} {
    foreach value [list $start_mv $step_mv $vref_mv] {
        if {![is_number $value]} {
            error "ramp value is not a number: $value"
        }
    }
    if {![string is integer -strict $points] || $points <= 0} {
        error "ramp point count is not a positive integer: $points"
    }
    file mkdir $folder
    set base [file join $folder $name]
    write_params $base.params $params
    set records [simulate $folder $base.params +ramp=$start_mv,$step_mv,$points,$vref_mv \
        $base.outputs]
    if {[llength $records] != $points} {
        error "model ramp $name gave [llength $records] conversions for $points"
    }
    return $records
}
