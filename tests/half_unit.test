# Half-unit capacitance measurement test
package require tcltest
namespace import tcltest::*

set deck [file join [file dirname [file normalize [info script]]] .. benches half_unit.sp]

# Run the bench's own measurement on an ideal capacitor in place of the kit's MIM device
proc measure_ideal {farads} {
    set channel [open $::deck r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match "xcu *" $line]} {
            set line "cu top 0 $farads"
        }
        lappend lines [string map {"{vdd}" 1.8} $line]
    }
    set folder [makeDirectory half_unit_run]
    set path [file join $folder ideal.sp]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    set output [exec ngspice -b $path 2>@1]
    if {![regexp {half_unit_ff = ([0-9.eE+-]+)} $output -> value]} {
        error "no half_unit_ff in the ngspice output"
    }
    return $value
}

test ideal-capacitor {a 160 fF capacitor reads 160 fF} -body {
    format %.2f [measure_ideal 160f]
} -result {160.00}

test other-capacitor {a 100 fF capacitor reads 100 fF} -body {
    format %.2f [measure_ideal 100f]
} -result {100.00}

cleanupTests
