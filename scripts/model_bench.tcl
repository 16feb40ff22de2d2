# Stage model benches: agreement, linearity, testmode, spectrum
set here [file dirname [file normalize [info script]]]
source [file join $here stage_params.tcl]
source [file join $here model.tcl]
source [file join $here model_figures.tcl]
source [file join $here linearity.tcl]
source [file join $here spectrum.tcl]
source [file join $here testmode_figures.tcl]

namespace eval bench {}

# Model parameters of this corner and sample, every one from the parameter decks: the
# capacitances from AC points, the OTA gain and its fall with the swing at the held
# operating point, the settling from a step of the core, the thresholds by bisection, and
# the offset from the residue at the held operating point less the model's own residue
# there, which holds the DAC's code-0 error.
proc bench::parameters {folder} {
    lassign [params::measure $folder] parameters res_held_mv
    dict set parameters offset_mv 0.0
    dict set parameters noise_uv 0.0
    set zero [lindex [model::run $folder offset $parameters {{0.0 500.0 0 1}}] 0]
    dict set parameters offset_mv [expr {$res_held_mv - [lindex $zero 2]}]

    model::write_params [file join $folder stage.params] $parameters
    puts [format "model parameters, from the parameter decks of this run (%s):" [file join $folder stage.params]]
    puts [format "  feedback %.2f and %.2f fF, half-units %.2f to %.2f fF, Cp %.1f and %.1f fF" \
        [dict get $parameters cf_p_ff] [dict get $parameters cf_n_ff] \
        [tcl::mathfunc::min {*}[unit_values $parameters]] [tcl::mathfunc::max {*}[unit_values $parameters]] \
        [dict get $parameters cp_p_ff] [dict get $parameters cp_n_ff]]
    puts [format "  OTA gain %.0f at the held operating point, halving at %.4g mV of residue; beta %.4f" \
        [dict get $parameters a0] [dict get $parameters swing_mv] [beta $parameters]]
    puts [format "  settling: tau %.3f ns from the step's tail, %.2f ns to the judging time" \
        [dict get $parameters tau_ns] [dict get $parameters t_amp_ns]]
    puts [format "tau_ns = %.4g" [dict get $parameters tau_ns]]
    puts [format "  stage offset %.3f mV; thresholds %s mV" \
        [dict get $parameters offset_mv] \
        [join [lmap unit $params::units {format %.1f [dict get $parameters thr${unit}_mv]}] " "]]
    return $parameters
}

# Mean feedback factor of the two sides
proc bench::beta {parameters} {
    set betas {}
    foreach side {p n} {
        set total [dict get $parameters cf_${side}_ff]
        foreach unit $params::units {
            set total [expr {$total + [dict get $parameters cu_$side${unit}_ff]}]
        }
        lappend betas [expr {[dict get $parameters cf_${side}_ff] / ($total + [dict get $parameters cp_${side}_ff])}]
    }
    return [expr {([lindex $betas 0] + [lindex $betas 1]) / 2.0}]
}

proc bench::unit_values {parameters} {
    set values {}
    foreach side {p n} {
        foreach unit $params::units {
            lappend values [dict get $parameters cu_$side${unit}_ff]
        }
    }
    return $values
}

# Run one of the project's decks at this run's corner and sample
proc bench::deck {folder name} {
    set deck [params::assemble [file join $params::root benches $name.sp] [file join $folder $name.sp]]
    return [params::simulate $deck $folder]
}

proc bench::agreement {folder} {
    set parameters [parameters $folder]
    deck $folder agreement
    set records [stage::read_records [file join $folder conversions.txt] $stage::record_fields]
    stage::check_bias [lindex $records 0]
    set model_records [model::run $folder ramp $parameters [modelcheck::ramp_inputs $records 2]]
    set figures [modelcheck::agreement $records 2 $model_records]
    puts [format "agreement over %d conversions: transistor residue error up to %.3f mV (extracted core), model up to %.3f mV, codes differing %d" \
        [dict get $figures conversions] [dict get $figures transistor_err_mv] \
        [dict get $figures model_err_mv] [dict get $figures codes_differ]]
    puts [format "residue_delta_mv = %.4g" [dict get $figures residue_delta_mv]]
}

proc bench::linearity {folder} {
    set parameters [parameters $folder]
    set figures [linearity::model_figures $folder $parameters]
    set channel [open [file join $folder linearity.txt] w]
    puts $channel "# code dnl_lsb inl_lsb, from the model with this run's parameters"
    set code [dict get $figures first_code]
    foreach dnl [dict get $figures dnl] inl [lrange [dict get $figures inl] 0 end-1] {
        puts $channel [format "%d %.5f %.5f" $code $dnl $inl]
        incr code
    }
    close $channel
    puts [format "model linearity: DNL %.3f to %.3f LSB, INL %.3f to %.3f LSB, %d missing codes, monotonic %d" \
        [dict get $figures dnl_min] [dict get $figures dnl_max] [dict get $figures inl_min] \
        [dict get $figures inl_max] [dict get $figures missing_codes] [dict get $figures monotonic]]
    puts [format "dnl_lsb = %.4g" [dict get $figures dnl_lsb]]
    puts [format "inl_lsb = %.4g" [dict get $figures inl_lsb]]
}

proc bench::testmode {folder} {
    set parameters [parameters $folder]
    deck $folder testmode
    set rows [testmode::read_table [file join $folder testmode.txt] $testmode::columns]
    set figures [testmode::figures $rows]
    set inputs [testmode::model_inputs $rows]
    set model [testmode::model_error $rows [model::run $folder holds $parameters $inputs]]
    foreach hold [dict get $figures holds] check [dict get $model holds] {
        lassign $hold rise fall code res pin_error
        lassign $check x_mv k model_res model_error
        puts [format "hold %.2f to %.2f us: code k %+d, input %.2f mV, residue %.2f mV, model %.2f mV, pin error %.4f mV, model error %.3f mV" \
            [expr {$rise * 1e6}] [expr {$fall * 1e6}] [expr {$code - 3}] $x_mv $res $model_res \
            $pin_error $model_error]
    }
    puts "pin_err_mv = [format %.4g [dict get $figures pin_err_mv]]"
    puts "model_err_mv = [format %.4g [dict get $model model_err_mv]]"
    puts "codes = [dict get $figures codes]"
}

proc bench::spectrum {folder} {
    set parameters [parameters $folder]
    set noise [params::read_figures [deck $folder noise]]
    if {![dict exists $noise in_noise_uv]} {
        error "the noise deck printed no in_noise_uv"
    }
    dict set parameters noise_uv [dict get $noise in_noise_uv]
    set figures [spectrum::model_figures $folder $parameters]

    # write each bin at 10 MS/s against the signal, which lies at the sine's level below full scale
    set channel [open [file join $folder spectrum.txt] w]
    puts $channel "# frequency_hz dbfs"
    set signal [lindex [dict get $figures powers] [dict get $figures signal_bin]-1]
    set bin 1
    foreach power [dict get $figures powers] {
        set level [expr {$power > 0 ? 10.0 * log10($power / $signal) + $spectrum::level_dbfs : -200.0}]
        puts $channel [format "%.1f %.3f" [expr {$bin * 10e6 / $spectrum::points}] $level]
        incr bin
    }
    close $channel
    puts [format "model spectrum with %.1f uV rms input noise (estimate from the noise deck at this corner)" \
        [dict get $parameters noise_uv]]
    puts [format "sndr_db = %.4g" [dict get $figures sndr_db]]
}

set name [lindex $argv 0]
if {$name ni {agreement linearity testmode spectrum}} {
    puts stderr "usage: model_bench.tcl agreement|linearity|testmode|spectrum"
    exit 2
}
stage::post $name {
    puts "$name bench on the stage model: every figure below marked model comes from the model"
    bench::$name $env(SIGNOFF_DIR)
}
