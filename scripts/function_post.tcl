# Function bench figures
source [file join [file dirname [info script]] stage_figures.tcl]

stage::post function {
    set records [stage::read_records [file join $env(SIGNOFF_DIR) conversions.txt] \
        $stage::record_fields]
    stage::check_bias [lindex $records 0]
    set figures [stage::function_figures $records 2]

    # add VCMI at each sample and the output CM at each residue
    set common [stage::read_records [file join $env(SIGNOFF_DIR) common_mode.txt] \
        $stage::common_mode_fields]
    stage::check_same_conversions $records $common
    set figures [dict merge $figures [stage::common_mode_figures $common 2]]
}

puts "function: [dict get $figures conversions] conversions judged from the third, VCMI over all"
dict for {name value} $figures {
    puts "$name = [format %.4g $value]"
}
