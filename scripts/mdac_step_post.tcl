# MDAC step bench figures
source [file join [file dirname [info script]] step_figures.tcl]

stage::post mdac_step {
    set records [stage::read_records [file join $env(SIGNOFF_DIR) steps.txt] $steps::record_fields]
    set figures [steps::figures $records]
}

# report each step, then the figures
set number 0
foreach step [dict get $figures step_errors_mv] {
    incr number
    puts [format "step %d error %.4f mV" $number $step]
}
foreach name {residue_err_mv step_err_max_mv offset_mv gain_err_pct} {
    puts "$name = [format %.4g [dict get $figures $name]]"
}
