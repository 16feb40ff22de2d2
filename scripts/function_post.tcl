# Function bench figures
source [file join [file dirname [info script]] stage_figures.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 1
}

if {[catch {
    set records [stage::read_records [file join $env(SIGNOFF_DIR) conversions.txt] \
        $stage::record_fields]
    stage::check_bias [lindex $records 0]
    set figures [stage::function_figures $records 2]
} message]} {
    puts stderr "function: $message"
    exit 1
}

puts "function: [dict get $figures conversions] conversions judged from the third"
dict for {name value} $figures {
    puts "$name = [format %.4g $value]"
}
