# Sub-ADC threshold bench figures
source [file join [file dirname [info script]] threshold_figures.tcl]

# judge from the third conversion, after the latches have settled
stage::post thresholds {
    set records [thresholds::read_records [file join $env(SIGNOFF_DIR) thresholds.txt]]
    set figures [thresholds::figures $records 2]
}

# report each comparator, then the figures
foreach detail [dict get $figures details] {
    lassign $detail j found ideal bracket
    puts [format "comparator %d: threshold %.2f mV, ideal %.2f mV, bracket %.2f mV" \
        $j $found $ideal $bracket]
}
foreach j {1 2 3 4 5 6} {
    puts "thr_err${j}_mv = [format %.3f [dict get $figures thr_err${j}_mv]]"
}
puts "thr_err_max_mv = [format %.3f [dict get $figures thr_err_max_mv]]"
