# MDAC step bench figures
source [file join [file dirname [info script]] step_figures.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    set records [stage::read_records [file join $env(SIGNOFF_DIR) steps.txt] $steps::record_fields]
    set figures [steps::figures $records]
} message]} {
    puts stderr "mdac_step: $message"
    exit 1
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
