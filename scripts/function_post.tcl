# Function bench figures
source [file join [file dirname [info script]] stage_figures.tcl]

stage::post function {
    set records [stage::read_records [file join $env(SIGNOFF_DIR) conversions.txt] \
        $stage::record_fields]
    stage::check_bias [lindex $records 0]
    set figures [stage::function_figures $records 2]
}

puts "function: [dict get $figures conversions] conversions judged from the third"
dict for {name value} $figures {
    puts "$name = [format %.4g $value]"
}
