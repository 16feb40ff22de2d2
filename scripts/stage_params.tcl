# Stage model parameters from block simulations

namespace eval params {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable units {1 2 3 4 5 6}
    # the step's error is read at the judging time and this long before it
    variable tail_ns 10.0
    # residue levels of the secant gains, in mV
    variable swing_levels {p250 250 n250 -250 p500 500 n500 -500}
}

# Subcircuit names that a netlist file defines
proc params::subcircuits {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set names {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

# Write a deck for the run's corner and sample. The run's header and cells take the place
# of any include whose subcircuits the run's netlist defines, such as the drawn core's
# schematic, and $ROOT becomes the project's root.
proc params::assemble {deck target {extra {}}} {
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set, so $deck has no models or cells"
        }
    }
    if {![file readable $deck]} {
        error "no deck $deck"
    }
    set supplied [subcircuits $::env(SIGNOFF_NETLIST)]
    set channel [open $deck r]
    set lines [split [read $channel] \n]
    close $channel

    set output [list [lindex $lines 0] \
        ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    lappend output {*}$extra
    foreach line [lrange $lines 1 end] {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\s*\.(lib|temp)\s} $line]} {
            error "$deck loads its own models or sets its own temperature: $line"
        }
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> path]} {
            set defined [subcircuits $path]
            set present [lmap name $defined {expr {$name in $supplied ? $name : [continue]}}]
            if {[llength $defined] > 0 && [llength $present] == [llength $defined]} {
                continue
            }
            if {[llength $present] > 0} {
                error "$path defines [join $present {, }] beside subcircuits the run does not supply"
            }
        }
        lappend output $line
    }
    set channel [open $target w]
    puts $channel [join $output \n]
    close $channel
    return $target
}

# Run one deck in a folder with the simulator settings of the sign-off deck runs: one
# thread, the HSPICE and PSPICE compatibility mode in which the kit's models are read, and
# no model parameter check, which stops some binned models of the kit's cells at the slow
# corner. The standard output goes to NAME.log and the error output to NAME.err, because in
# one file ngspice's notes land inside printed figures wherever the output's buffer breaks.
# Any ngspice error in either voids the run, and so does a vector that the control section
# reads but never made, which ngspice only warns about and takes as false or empty.
# Returns the standard output.
proc params::simulate {deck folder} {
    set name [file rootname [file tail $deck]]
    set log [file join $folder $name.log]
    set err [file join $folder $name.err]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel
    set ::env(SPICE_USERINIT_DIR) [file normalize $folder]

    puts "simulating $name"
    set start [clock seconds]
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '[file tail $deck]' > '$log' 2> '$err'"} message]
    if {$status} {
        error "ngspice failed on $deck: $message (see $log and $err)"
    }
    set texts {}
    foreach path [list $log $err] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp {^\s*(Error|ERROR)\y|\merror:|is not available or has zero length} $line]} {
                error "ngspice reported an error in $deck, see $path: [string trim $line]"
            }
        }
        lappend texts $text
    }
    puts "simulated $name in [expr {[clock seconds] - $start}] s"
    return [lindex $texts 0]
}

# Figures printed as name = number
proc params::read_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} [string trim $line] -> name value]} {
            set value [string trim $value]
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
                error "$name is not a number: '$value'"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Pick named figures, every one of which must be there
proc params::require {figures names} {
    set picked [dict create]
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "the parameter run printed no $name"
        }
        dict set picked $name [dict get $figures $name]
    }
    return $picked
}

# Capacitances of each side from the sampling capacitance, the node capacitance and the
# unit weights. A unit's weight is its residue change over the reference change plus the
# summing-node change times C_node / C_f, because the summing node moves a little too.
proc params::capacitances {figures} {
    variable units
    set result [dict create]
    foreach side {p n} {
        set c_side [dict get $figures c_side_${side}_ff]
        set c_node [dict get $figures c_node_${side}_ff]
        if {$c_side <= 0 || $c_node <= $c_side} {
            error "side [string toupper $side]: node capacitance $c_node fF is not above sampling capacitance $c_side fF"
        }
        set weights {}
        foreach unit $units {
            lappend weights [dict get $figures ratio_$side$unit]
        }
        for {set pass 0} {$pass < 4} {incr pass} {
            set feedback [expr {$c_side / (1.0 + [tcl::mathop::+ {*}$weights])}]
            set weights {}
            foreach unit $units {
                lappend weights [expr {[dict get $figures ratio_$side$unit]
                    + $c_node / $feedback * [dict get $figures summing_$side$unit]}]
            }
        }
        set feedback [expr {$c_side / (1.0 + [tcl::mathop::+ {*}$weights])}]
        dict set result cf_${side}_ff $feedback
        foreach unit $units weight $weights {
            if {$weight <= 0} {
                error "unit $unit of side [string toupper $side] has weight $weight"
            }
            dict set result cu_$side${unit}_ff [expr {$weight * $feedback}]
        }
        dict set result cp_${side}_ff [expr {$c_node - $c_side}]
    }
    return $result
}

# Settling of a step of the residue, as linear settling from the judging time less
# t_amp_ns with time constant tau_ns: tau from the fall of the error over the tail before
# the judging time, t_amp from the error left at it. The errors are read against the
# settled step and must undershoot it.
proc params::settling {final_mv tail_err_mv judged_err_mv} {
    variable tail_ns
    if {abs($final_mv) < 100.0} {
        error "a step of $final_mv mV is too small to time the settling"
    }
    set tail [expr {-$tail_err_mv / $final_mv}]
    set judged [expr {-$judged_err_mv / $final_mv}]
    if {$judged <= 0.0 || $tail <= 0.0} {
        error "the step overshoots its settled value ($tail_err_mv and $judged_err_mv mV on $final_mv mV)"
    }
    if {$judged >= $tail || $tail >= 1.0} {
        error "the step's error does not fall over the tail ($tail_err_mv to $judged_err_mv mV on $final_mv mV)"
    }
    set tau [expr {$tail_ns / log($tail / $judged)}]
    return [dict create tau_ns $tau t_amp_ns [expr {-$tau * log($judged)}]]
}

# Residue swing at which the OTA gain halves, A = A0 / (1 + (v / v_swing)^2), by least
# squares over secant gains {residue_mv gain}. A gain that does not fall gives 1e30.
proc params::swing {a0 secants} {
    if {[llength $secants] < 2} {
        error "the swing takes at least two secant gains, not [llength $secants]"
    }
    set moment 0.0
    set fourth 0.0
    foreach secant $secants {
        lassign $secant residue_mv gain
        if {$gain <= 1.0 || $gain > 2.0 * $a0} {
            error "secant gain $gain at $residue_mv mV is no OTA's of gain $a0"
        }
        set moment [expr {$moment + $residue_mv ** 2 * ($a0 / $gain - 1.0)}]
        set fourth [expr {$fourth + $residue_mv ** 4}]
    }
    if {$moment <= 0.0} {
        return 1e30
    }
    return [expr {sqrt($fourth / $moment)}]
}

# Model parameters, less the offset, from the figures of both parameter decks
proc params::from_figures {core thresholds} {
    variable units
    variable swing_levels
    set names {a0 step_final_mv step_err_86_mv step_err_96_mv c_side_p_ff c_side_n_ff
        c_node_p_ff c_node_n_ff}
    foreach unit $units {
        lappend names ratio_p$unit ratio_n$unit summing_p$unit summing_n$unit
    }
    foreach {level -} $swing_levels {
        lappend names swing_res_${level}_mv swing_gain_$level
    }
    set core [require $core $names]
    set parameters [capacitances $core]
    set a0 [dict get $core a0]
    if {$a0 <= 1} {
        error "OTA gain $a0 is not an amplifier's"
    }
    dict set parameters a0 $a0
    set secants [lmap {level -} $swing_levels {
        list [dict get $core swing_res_${level}_mv] [dict get $core swing_gain_$level]
    }]
    dict set parameters swing_mv [swing $a0 $secants]
    set parameters [dict merge $parameters [settling [dict get $core step_final_mv] \
        [dict get $core step_err_86_mv] [dict get $core step_err_96_mv]]]
    foreach unit $units {
        set threshold [dict get [require $thresholds thr$unit] thr$unit]
        if {abs($threshold) >= 699} {
            error "threshold $unit at $threshold mV lies at the end of its bracket"
        }
        dict set parameters thr${unit}_mv $threshold
    }
    return $parameters
}

# Run both parameter decks in a folder and return the model's parameters, less the offset,
# and the residue at the held operating point, where the input is zero at code 0
proc params::measure {folder} {
    variable root
    file mkdir $folder
    set core_deck [assemble [file join $root benches stage_params.sp] \
        [file join $folder stage_params.sp]]
    set threshold_deck [assemble [file join $root benches stage_thresholds.sp] \
        [file join $folder stage_thresholds.sp]]
    set core [read_figures [simulate $core_deck $folder]]
    set thresholds [read_figures [simulate $threshold_deck $folder]]
    set parameters [from_figures $core $thresholds]
    return [list $parameters [dict get [require $core res_held_mv] res_held_mv]]
}
