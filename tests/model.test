# Stage model tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases model]
set folder [makeDirectory model_run]
set runs 0

# Run conversions through the model and return its records
proc run {params conversions {seed {}}} {
    incr ::runs
    puts "model run $::runs: [llength $conversions] conversions"
    return [model::run $::folder run$::runs $params $conversions $seed]
}

proc ideal {changes} {
    return [dict merge [model::ideal_params] $changes]
}

# Largest residue error in mV against a reference of x_mv and k
proc worst_error {records reference} {
    set worst 0.0
    foreach record $records {
        lassign $record x_mv k res_mv
        set worst [expr {max($worst, abs($res_mv - [apply $reference $x_mv $k]))}]
    }
    return $worst
}

# Every forced code over a span of inputs
proc forced_sweep {{vref_mv 500.0}} {
    set conversions {}
    foreach k {-3 -2 -1 0 1 2 3} {
        for {set x -500.0} {$x <= 500.0} {set x [expr {$x + 62.5}]} {
            lappend conversions [list [expr {$x + 0.37}] $vref_mv $k]
        }
    }
    return $conversions
}

test ideal-residue {equal capacitors and infinite gain give 4 x - k VREF for every code} -body {
    set records [run [model::ideal_params] [forced_sweep]]
    set ks [lsort -unique -integer [lmap record $records {lindex $record 1}]]
    list $ks [expr {[worst_error $records {{x k} {expr {4.0 * $x - $k * 500.0}}}] < 1e-9}]
} -result {{-3 -2 -1 0 1 2 3} 1}

test ideal-residue-vref {the residue follows a reference other than 0.5 V} -body {
    set records [run [model::ideal_params] [forced_sweep 450.0]]
    expr {[worst_error $records {{x k} {expr {4.0 * $x - $k * 450.0}}}] < 1e-9}
} -result 1

test ideal-free-running {the comparators pick the ideal code and residue over the range} -body {
    set conversions {}
    for {set x -490.0} {$x <= 490.0} {set x [expr {$x + 9.8}]} {
        lappend conversions [list $x 500.0 none]
    }
    set wrong 0
    foreach record [run [model::ideal_params] $conversions] {
        lassign $record x_mv k res_mv code
        set expected [expr {max(-3, min(3, int(floor(($x_mv + 62.5) / 125.0))))}]
        set expected_code [expr {min(1023, int(floor(512 + 1.024 * $x_mv)))}]
        if {$k != $expected || abs($res_mv - (4.0 * $x_mv - $k * 500.0)) > 1e-9
                || $code != $expected_code} {
            incr wrong
        }
    }
    set wrong
} -result 0

test finite-gain {finite gain scales the residue by 1/(1 + 1/(a0 beta)), with cp in beta} -body {
    set a0 1000.0
    set records [run [ideal [list a0 $a0 cp_p_ff 60.0 cp_n_ff 60.0]] [forced_sweep]]
    set beta [expr {340.0 / (1360.0 + 60.0)}]
    set gain [expr {1.0 / (1.0 + 1.0 / ($a0 * $beta))}]
    set worst 0.0
    foreach record $records {
        lassign $record x_mv k res_mv
        set ideal [expr {4.0 * $x_mv - $k * 500.0}]
        if {abs($ideal) > 1.0} {
            set worst [expr {max($worst, abs($res_mv / $ideal / $gain - 1.0))}]
        }
    }
    list [format %.6f $gain] [expr {$worst < 1e-9}]
} -result {0.995841 1}

test small-feedback-unit {a feedback half-unit 3 % small on either side gives the same known residues} -body {
    set conversions {{0 500 3} {100 500 0} {-100 500 -1}}
    set results {}
    foreach name {cf_p_ff cf_n_ff} {
        lappend results [lmap record [run [ideal [list $name 334.9]] $conversions] {
            format %.3f [lindex $record 2]
        }]
    }
    set results
} -result {{-1511.421 402.284 101.523} {-1511.421 402.284 101.523}}

test settling-offset {settling scales the residue before the offset is added} -body {
    set records [run [ideal {tau_ns 10.0 t_amp_ns 46.0 offset_mv 2.5}] {{100 500 0}}]
    format %.4f [lindex $records 0 2]
} -result [format %.4f [expr {400.0 * (1.0 - exp(-4.6)) + 2.5}]]

test settling-held {a held conversion has settled, a normal one keeps its settling error} -body {
    set params [ideal {tau_ns 10.0 t_amp_ns 46.0 offset_mv 2.5}]
    set records [run $params {{100 500 0 1} {100 500 0} {-100 500 -1 1}}]
    lmap record $records {format %.4f [lindex $record 2]}
} -result [list 402.5000 [format %.4f [expr {400.0 * (1.0 - exp(-4.6)) + 2.5}]] 102.5000]

test thresholds-decide {an input just above each threshold adds one to the code} -body {
    set thresholds {-300.0 -190.0 -70.0 55.0 180.0 320.0}
    set params [model::ideal_params]
    set conversions {}
    for {set j 1} {$j <= 6} {incr j} {
        set threshold [lindex $thresholds $j-1]
        dict set params thr${j}_mv $threshold
        lappend conversions [list [expr {$threshold - 0.01}] 500 none] \
            [list [expr {$threshold + 0.01}] 500 none]
    }
    lmap record [run $params $conversions] {lindex $record 1}
} -result {-3 -2 -2 -1 -1 0 0 1 1 2 2 3}

test forced-codes {forced codes in test mode override the comparators} -body {
    set conversions {}
    foreach k {-3 -2 -1 0 1 2 3} {
        lappend conversions [list 450 500 $k] [list -450 500 $k]
    }
    set records [run [model::ideal_params] $conversions]
    list [lmap record $records {lindex $record 1}] \
        [expr {[worst_error $records {{x k} {expr {4.0 * $x - $k * 500.0}}}] < 1e-9}]
} -result {{-3 -3 -2 -2 -1 -1 0 0 1 1 2 2 3 3} 1}

test backend-clips {the backend clips a residue beyond the reference} -body {
    lmap record [run [model::ideal_params] {{100 500 -3} {-100 500 3} {-510 500 none} {510 500 none}}] {
        lindex $record 3
    }
} -result {255 768 0 1023}

test hold {HOLD keeps the residue and blocks new samples until it is released} -body {
    set image [file join $folder hold_bench.vvp]
    exec iverilog -g2012 -o $image [file join $model::root model armstage_model.sv] \
        [file join $cases hold_bench.sv]
    set lines [lrange [split [exec vvp -n $image] \n] 0 8]
    lmap line $lines {lrange $line 0 2}
} -result {{free -100.000000 1} {held 200.000000 0} {held 200.000000 0} {held 200.000000 0}\
    {held 200.000000 0} {held 200.000000 0} {held 200.000000 0} {released 200.000000 0}\
    {free -200.000000 -2}}

# Run the model on a parameter file of the cases and return its error
proc bad_params {name} {
    set inputs [model::write_inputs [file join $::folder bad.inputs] {{0 500 none}}]
    model::simulate $::folder [file join $::cases $name] +inputs=$inputs \
        [file join $::folder bad.outputs]
}

test params-missing-file {a missing parameter file stops the run} -body {
    bad_params absent.params
} -returnCodes error -match glob -result {vvp failed*absent.params: cannot open*}

test params-garbled {a value that is not a number stops the run at its line} -body {
    bad_params garbled.params
} -returnCodes error -match glob -result {vvp failed*garbled.params:18: a0 is not a number: 1e3x*}

test params-unknown {an unknown key stops the run at its line} -body {
    bad_params unknown.params
} -returnCodes error -match glob -result {vvp failed*unknown.params:6: unknown parameter cu_p7_ff*}

test params-incomplete {a file without its last keys stops the run} -body {
    bad_params incomplete.params
} -returnCodes error -match glob -result {vvp failed*incomplete.params:26: end of file without thr5_mv*}

test params-extra-field {a line with a third field stops the run} -body {
    bad_params extra_field.params
} -returnCodes error -match glob -result {vvp failed*extra_field.params:19: expected a name and a value*}

test params-duplicate {a key given twice stops the run} -body {
    bad_params duplicate.params
} -returnCodes error -match glob -result {vvp failed*duplicate.params:9: cf_n_ff given twice*}

test params-round-trip {a written parameter file reads back as the same dict} -body {
    set params [ideal {cf_p_ff 334.9 a0 2500 thr3_mv -61.25}]
    set path [model::write_params [file join $folder round_trip.params] $params]
    set back [model::read_params $path]
    set differing 0
    foreach name $model::param_names {
        if {[dict get $back $name] != [dict get $params $name]} {
            incr differing
        }
    }
    list [dict size $back] $differing
} -result {28 0}

test params-read-garbled {reading a garbled parameter file fails at its line} -body {
    model::read_params [file join $cases garbled.params]
} -returnCodes error -match glob -result {*garbled.params:18: a0 is not a number: 1e3x}

test params-read-incomplete {reading an incomplete parameter file fails} -body {
    model::read_params [file join $cases incomplete.params]
} -returnCodes error -match glob -result {*incomplete.params lacks thr5_mv}

test params-dict-missing {a parameter dict without a key is refused} -body {
    model::write_params [file join $folder refused.params] [dict remove [model::ideal_params] tau_ns]
} -returnCodes error -result {stage parameter tau_ns is missing}

test params-dict-garbled {a parameter dict with a value that is not a number is refused} -body {
    list [catch {model::write_params [file join $folder refused.params] [ideal {a0 Inf}]} message] \
        $message [catch {model::write_params [file join $folder refused.params] [ideal {cf_p_ff 3x4}]}]
} -result {1 {stage parameter a0 is not a number: Inf} 1}

test params-dict-unknown {a parameter dict with an unknown key is refused} -body {
    model::write_params [file join $folder refused.params] [ideal {cu_p7_ff 170}]
} -returnCodes error -result {unknown stage parameter cu_p7_ff}

test inputs-bad-code {a forced code outside -3 to 3 is refused} -body {
    model::write_inputs [file join $folder refused.inputs] {{0 500 4}}
} -returnCodes error -match glob -result {conversion is not x_mv vref_mv forced*}

test inputs-held-free {a hold without a forced code is refused} -body {
    model::write_inputs [file join $folder refused.inputs] {{0 500 none 1}}
} -returnCodes error -match glob -result {conversion is not x_mv vref_mv forced*}

test inputs-held-flag {a hold flag other than 0 or 1 is refused} -body {
    model::write_inputs [file join $folder refused.inputs] {{0 500 0 2}}
} -returnCodes error -match glob -result {conversion is not x_mv vref_mv forced*}

test runner-held-flag {the runner refuses an input line without its hold flag} -body {
    set path [file join $folder short_line.inputs]
    set channel [open $path w]
    puts $channel "# x_mv vref_mv forced held\n0 500 0"
    close $channel
    model::simulate $folder [model::write_params [file join $folder plain.params] [model::ideal_params]] \
        +inputs=$path [file join $folder short_line.outputs]
} -returnCodes error -match glob -result {*expected x_mv, vref_mv, a forced code and a hold flag*}

# Repeat zero input at code 0, so that the residue is four times the input noise
proc zero_inputs {count} {
    return [lrepeat $count {0 500 0}]
}

proc residues {records} {
    return [lmap record $records {lindex $record 2}]
}

test noise-off {without a seed the model is noiseless whatever noise_uv says} -body {
    set records [run [ideal {noise_uv 1000}] [zero_inputs 50]]
    lsort -unique [residues $records]
} -result {0.000000000}

test noise-repeatable {a seed gives the same noise each run and another seed other noise} -body {
    set params [ideal {noise_uv 1000}]
    set first [residues [run $params [zero_inputs 50] 7]]
    set again [residues [run $params [zero_inputs 50] 7]]
    set other [residues [run $params [zero_inputs 50] 8]]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

test noise-sigma {1000 uV of input noise gives a residue sigma of 4 mV} -body {
    set values [residues [run [ideal {noise_uv 1000}] [zero_inputs 1000] 11]]
    set sum 0.0
    set squares 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set squares [expr {$squares + $value * $value}]
    }
    set count [llength $values]
    set sigma [expr {sqrt($squares / $count - ($sum / $count) ** 2)}]
    expr {abs($sigma / 4.0 - 1.0) < 0.1}
} -result 1

test noise-seed-invalid {a seed that is not a positive integer stops the run} -body {
    run [model::ideal_params] [zero_inputs 2] 0
} -returnCodes error -match glob -result {vvp failed*+noise_seed must be a positive integer*}

test outputs-truncated {an output file cut off without its end marker fails} -body {
    model::read_outputs [file join $cases truncated.outputs]
} -returnCodes error -match glob -result {*truncated.outputs:6: expected 4 fields, found 3}

test outputs-short {an output file with fewer conversions than its count fails} -body {
    model::read_outputs [file join $cases short.outputs]
} -returnCodes error -match glob -result {*short.outputs holds 3 conversions, expected 4}

test outputs-garbled {an output file with a garbled number fails} -body {
    model::read_outputs [file join $cases garbled.outputs]
} -returnCodes error -match glob -result {*garbled.outputs:4: garbled conversion*}

test outputs-no-count {an output file without its conversion count fails} -body {
    model::read_outputs [file join $cases no_count.outputs]
} -returnCodes error -match glob -result {*no_count.outputs has no conversion count}

test outputs-missing {a missing output file fails} -body {
    model::read_outputs [file join $cases absent.outputs]
} -returnCodes error -match glob -result {no model output file*}

# Closed-loop residue of equal capacitors, a0 falling with the swing, by fixed point
proc compressed_residue {ideal_mv a0 swing_mv beta} {
    set residue $ideal_mv
    for {set pass 0} {$pass < 50} {incr pass} {
        set gain [expr {$a0 / (1.0 + ($residue / $swing_mv) ** 2)}]
        set residue [expr {$ideal_mv / (1.0 + 1.0 / ($gain * $beta))}]
    }
    return $residue
}

test swing-compression {the OTA gain falls with the residue as A0 / (1 + (v / v_swing)^2)} -body {
    set params [ideal {a0 1000 swing_mv 500}]
    set records [run $params {{125.0 500.0 0} {-125.0 500.0 0} {31.25 500.0 0}}]
    set expected [list [compressed_residue 500.0 1000 500.0 0.25] \
        [compressed_residue -500.0 1000 500.0 0.25] [compressed_residue 125.0 1000 500.0 0.25]]
    lmap record $records value $expected {expr {abs([lindex $record 2] - $value) < 1e-3}}
} -result {1 1 1}

test swing-off {a very large swing leaves the plain closed-loop gain} -body {
    set records [run [ideal {a0 1000}] {{125.0 500.0 0}}]
    format %.4f [lindex $records 0 2]
} -result 498.0080

test swing-stronger {a smaller swing gives more error at full residue} -body {
    set wide [lindex [run [ideal {a0 1000 swing_mv 2000}] {{125.0 500.0 0}}] 0 2]
    set narrow [lindex [run [ideal {a0 1000 swing_mv 250}] {{125.0 500.0 0}}] 0 2]
    expr {$narrow < $wide - 1.0}
} -result 1

cleanupTests
