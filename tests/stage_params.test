# Stage parameter extraction tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts stage_params.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases stage_params]
set scratch [makeDirectory stage_params_run]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures of a core whose six units weigh exactly half of the feedback pair. The summing
# node moves by `move` per volt of reference, which the printed ratio leaves out.
proc core_figures {{move 0.0} {side_ff 1400.0} {node_ff 1700.0}} {
    set figures [dict create a0 10000]
    set figures [dict merge $figures [step_figures 500.0 5.0 44.0]]
    foreach {level residue} {p250 250.0 n250 -250.0 p500 500.0 n500 -500.0} {
        dict set figures swing_res_${level}_mv $residue
        dict set figures swing_gain_$level [expr {10000.0 / (1.0 + ($residue / 2000.0) ** 2)}]
    }
    foreach side {p n} {
        dict set figures c_side_${side}_ff $side_ff
        dict set figures c_node_${side}_ff $node_ff
        set feedback [expr {$side_ff / 4.0}]
        foreach unit {1 2 3 4 5 6} {
            dict set figures summing_$side$unit $move
            dict set figures ratio_$side$unit [expr {0.5 - $node_ff / $feedback * $move}]
        }
    }
    return $figures
}

# Step figures of linear settling: the settled step and its error 10 ns before and at the
# judging time, t_amp after settling began
proc step_figures {final_mv tau_ns t_amp_ns} {
    dict create step_final_mv $final_mv \
        step_err_86_mv [expr {-$final_mv * exp(-($t_amp_ns - 10.0) / $tau_ns)}] \
        step_err_96_mv [expr {-$final_mv * exp(-$t_amp_ns / $tau_ns)}]
}

proc threshold_figures {{shift 0.0}} {
    set figures [dict create]
    foreach unit {1 2 3 4 5 6} {
        dict set figures thr$unit [expr {(2 * $unit - 7) * 62.5 + $shift}]
    }
    return $figures
}

test capacitances-known {equal half-units give C_f, units and Cp} -body {
    set values [params::capacitances [core_figures]]
    lmap name {cf_p_ff cu_p3_ff cu_n6_ff cp_n_ff} {format %.6f [dict get $values $name]}
} -result {350.000000 175.000000 175.000000 300.000000}

test capacitances-summing {the summing-node correction restores the true weight} -body {
    set values [params::capacitances [core_figures 0.002]]
    lmap name {cf_p_ff cu_p1_ff cu_n4_ff} {format %.6f [dict get $values $name]}
} -result {350.000000 175.000000 175.000000}

test capacitances-sign {a correction of the wrong sign is caught} -body {
    set figures [core_figures 0.002]
    dict for {name value} $figures {
        if {[string match summing_* $name]} {
            dict set figures $name [expr {-$value}]
        }
    }
    set values [params::capacitances $figures]
    expr {abs([dict get $values cu_p1_ff] - 175.0) > 1.0}
} -result 1

test capacitances-one-unit {one unit larger shows in that unit alone} -body {
    set figures [core_figures]
    dict set figures ratio_n2 0.51
    set values [params::capacitances $figures]
    list [format %.4f [expr {[dict get $values cu_n2_ff] / [dict get $values cf_n_ff]}]] \
        [format %.4f [expr {[dict get $values cu_n3_ff] / [dict get $values cf_n_ff]}]] \
        [format %.4f [expr {[dict get $values cu_p2_ff] / [dict get $values cf_p_ff]}]]
} -result {0.5100 0.5000 0.5000}

test capacitances-node-below {a node capacitance under the sampling one fails} -body {
    params::capacitances [core_figures 0.0 1400.0 1300.0]
} -returnCodes error -match glob -result {side P: node capacitance*}

test capacitances-negative {a negative weight fails} -body {
    set figures [core_figures]
    dict set figures ratio_p5 -0.5
    params::capacitances $figures
} -returnCodes error -match glob -result {unit 5 of side P*}

test from-figures-known {the model's parameters come out of the step, the swing and the thresholds} -body {
    set parameters [params::from_figures [core_figures] [threshold_figures 1.5]]
    list [dict get $parameters a0] [format %.4f [dict get $parameters tau_ns]] \
        [format %.4f [dict get $parameters t_amp_ns]] [format %.2f [dict get $parameters swing_mv]] \
        [dict get $parameters thr1_mv] [dict get $parameters thr6_mv]
} -result {10000 5.0000 44.0000 2000.00 -311.0 314.0}

test settling-known {a step of linear settling gives back its time constant and time} -body {
    lmap value [dict values [params::settling {*}[dict values [step_figures 400.0 6.5 43.0]]]] {
        format %.4f $value
    }
} -result {6.5000 43.0000}

test settling-negative {a negative step settles the same way} -body {
    lmap value [dict values [params::settling {*}[dict values [step_figures -400.0 6.5 43.0]]]] {
        format %.4f $value
    }
} -result {6.5000 43.0000}

test settling-faster {half the time constant at the same time leaves less error} -body {
    set slow [params::settling {*}[dict values [step_figures 400.0 6.0 44.0]]]
    set fast [params::settling {*}[dict values [step_figures 400.0 3.0 44.0]]]
    list [format %.3f [dict get $slow tau_ns]] [format %.3f [dict get $fast tau_ns]]
} -result {6.000 3.000}

test settling-swapped {errors read in the wrong order fail} -body {
    lassign [dict values [step_figures 400.0 6.5 43.0]] final tail judged
    params::settling $final $judged $tail
} -returnCodes error -match glob -result {the step's error does not fall*}

test settling-overshoot {a step that overshoots fails} -body {
    params::settling 400.0 0.5 0.1
} -returnCodes error -match glob -result {the step overshoots*}

test settling-small {a step too small to time fails} -body {
    params::settling 20.0 -0.5 -0.1
} -returnCodes error -match glob -result {a step of 20.0 mV is too small*}

test swing-known {secant gains of a known fall give back its swing} -body {
    set secants [lmap residue {250.0 -250.0 500.0 -500.0} {
        list $residue [expr {8000.0 / (1.0 + ($residue / 1500.0) ** 2)}]
    }]
    format %.3f [params::swing 8000.0 $secants]
} -result 1500.000

test swing-order {the swing does not depend on the order of the gains} -body {
    set secants [lmap residue {-500.0 500.0 -250.0 250.0} {
        list $residue [expr {8000.0 / (1.0 + ($residue / 1500.0) ** 2)}]
    }]
    format %.3f [params::swing 8000.0 $secants]
} -result 1500.000

test swing-flat {gains that do not fall give no swing} -body {
    params::swing 8000.0 {{250.0 8000.0} {500.0 8100.0}}
} -returnCodes ok -result 1e30

test swing-garbled {a secant gain that is no OTA's fails} -body {
    params::swing 8000.0 {{250.0 8000.0} {500.0 -3.0}}
} -returnCodes error -match glob -result {secant gain -3.0 at 500.0 mV*}

test from-figures-step-missing {a missing step figure fails} -body {
    params::from_figures [dict remove [core_figures] step_err_96_mv] [threshold_figures]
} -returnCodes error -result {the parameter run printed no step_err_96_mv}

test from-figures-bracket {a threshold at the end of its bracket fails} -body {
    set thresholds [threshold_figures]
    dict set thresholds thr4 699.8
    params::from_figures [core_figures] $thresholds
} -returnCodes error -match glob -result {threshold 4 at 699.8 mV*}

test from-figures-missing {a missing unit ratio fails} -body {
    params::from_figures [dict remove [core_figures] ratio_n6] [threshold_figures]
} -returnCodes error -result {the parameter run printed no ratio_n6}

test from-figures-gain {a gain of one or less fails} -body {
    set figures [core_figures]
    dict set figures a0 0.5
    params::from_figures $figures [threshold_figures]
} -returnCodes error -match glob -result {OTA gain 0.5*}

test read-figures {name = number lines are read, other lines skipped} -body {
    params::read_figures [slurp [file join $cases figures.log]]
} -result {a0 13145.1 tau_ns 5.6 c_side_p_ff 1339.87}

test read-figures-garbled {a figure that is no number fails} -body {
    params::read_figures [slurp [file join $cases garbled.log]]
} -returnCodes error -result {tau_ns is not a number: 'nan'}

test assemble-known {cells of the run replace their include, levels above stay} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases cells.spice]
} -body {
    set deck [params::assemble [file join $cases deck.sp] [file join $scratch deck.sp] {{.param steps=4}}]
    set lines [split [string trim [slurp $deck]] \n]
    list [llength $lines] [lindex $lines 0] [string match *header.spice [lindex $lines 1]] \
        [string match *cells.spice [lindex $lines 2]] [lindex $lines 3] \
        [expr {[lindex $lines 4] eq ".include $params::root/tests/cases/stage_params/level.spice"}]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result {8 {* Test deck} 1 1 {.param steps=4} 1}

test assemble-mixed {an include that defines a supplied cell beside others fails} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases cells.spice]
} -body {
    params::assemble [file join $cases mixed_deck.sp] [file join $scratch mixed.sp]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {*defines bias beside subcircuits*}

test assemble-models {a deck that loads its own models fails} -setup {
    set env(SIGNOFF_HEADER) [file join $cases header.spice]
    set env(SIGNOFF_NETLIST) [file join $cases cells.spice]
} -body {
    params::assemble [file join $cases models_deck.sp] [file join $scratch models.sp]
} -cleanup {
    unset env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -returnCodes error -match glob -result {*loads its own models*}

test assemble-no-header {a deck outside a run fails} -body {
    params::assemble [file join $cases deck.sp] [file join $scratch deck.sp]
} -returnCodes error -match glob -result {SIGNOFF_HEADER is not set*}

test simulate-error {an ngspice error voids the run} -body {
    set deck [file join $scratch broken.sp]
    set channel [open $deck w]
    puts $channel "* broken deck\nv1 a 0 1\nr1 a 0 1k\n.control\nlet x = 1 / 0\necho \"x = \$&x\"\n.endc\n.end"
    close $channel
    params::simulate $deck $scratch
} -returnCodes error -match glob -result {ngspice failed on *}

test simulate-error-logged {an error that ngspice only logs voids the run too} -body {
    set deck [file join $scratch logged.sp]
    set channel [open $deck w]
    puts $channel "* logged error\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\n.endc\n.end"
    close $channel
    params::simulate $deck $scratch
} -returnCodes error -match glob -result {ngspice reported an error*}

test simulate-missing-vector {a control section that reads a vector it never made voids the run} -body {
    set deck [file join $scratch missing.sp]
    set channel [open $deck w]
    puts $channel "* missing vector\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nif nowhere\n  echo \"x = 1\"\nend\necho \"y = 2\"\n.endc\n.end"
    close $channel
    params::simulate $deck $scratch
} -returnCodes error -match glob -result {ngspice reported an error*nowhere is not available*}

test simulate-known {a deck's figures come back} -body {
    set deck [file join $scratch divider.sp]
    set channel [open $deck w]
    puts $channel "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\necho \"half = \$&half\"\n.endc\n.end"
    close $channel
    dict get [params::read_figures [params::simulate $deck $scratch]] half
} -result 1

test simulate-notes-apart {notes on the error output stay out of the figures} -body {
    set deck [file join $scratch noted.sp]
    set channel [open $deck w]
    puts $channel "* noted divider\nv1 a 0 dc 2 pwl(0 1 1n 1)\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet part = v(b)\necho \"part = \$&part\"\n.endc\n.end"
    close $channel
    set figures [params::read_figures [params::simulate $deck $scratch]]
    set channel [open [file join $scratch noted.err] r]
    set notes [read $channel]
    close $channel
    list [dict get $figures part] [string match "*v1: dc value used*" $notes]
} -result {1.5 1}

removeDirectory stage_params_run
cleanupTests
