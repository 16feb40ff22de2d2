# Test-mode bench figures
source [file join [file dirname [info script]] testmode_figures.tcl]

stage::post testmode {
    set rows [testmode::read_table [file join $env(SIGNOFF_DIR) testmode.txt] $testmode::columns]
    set figures [testmode::figures $rows]
}

# report each hold, then the figures
foreach hold [dict get $figures holds] {
    lassign $hold rise fall code res hold_error
    puts [format "hold %.2f to %.2f us: code k %+d, residue %.2f mV, pin error %.4f mV" \
        [expr {$rise * 1e6}] [expr {$fall * 1e6}] [expr {$code - 3}] $res $hold_error]
}
puts "pin_err_mv = [format %.4g [dict get $figures pin_err_mv]]"
puts "codes = [dict get $figures codes]"
