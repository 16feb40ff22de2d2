# Datasheet plot tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts plot_data.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases plots]
set scripts [file join [file dirname [file normalize [info script]]] .. scripts]

# Run a generator, returning its exit status and its error output
proc generate {script args} {
    set status [catch {exec tclsh [file join $::scripts $script] {*}$args 2>@1} output]
    return [list $status $output]
}

puts "plots: readers"

test read-columns-known {a known file gives its rows} -body {
    set rows [plot::read_columns $cases/linearity.txt 3]
    list [llength $rows] [lindex $rows 0] [lindex $rows 63 0]
} -result {64 {0 0.0000 0.0000} 63}

test read-columns-garbled {a word in a number column fails} -body {
    plot::read_columns $cases/garbled.txt 2
} -returnCodes error -match glob -result {*garbled.txt:3: column2 is not a number: minus}

test read-columns-truncated {a short row fails} -body {
    plot::read_columns $cases/truncated.txt 3
} -returnCodes error -match glob -result {*truncated.txt:3: expected 3 fields, found 2}

test read-columns-missing {a missing file fails} -body {
    plot::read_columns $cases/none.txt 2
} -returnCodes error -match glob -result {no record file *none.txt}

test first-column {the header names the first column} -body {
    list [plot::first_column $cases/spectrum_hz.txt] [plot::first_column $cases/spectrum.txt]
} -result {frequency_hz bin}

puts "plots: residue"

test residue-points {the first two conversions are left out} -body {
    lassign [plot::residue_points $cases/conversions.txt 2] points vref_mv
    list [llength $points] [lindex $points 0] $vref_mv
} -result {88 {-525.281 -598.118} 500}

test residue-garbled {a garbled record file fails} -body {
    plot::residue_points [file join $cases .. function garbled.txt] 0
} -returnCodes error -match glob -result {*res_mv is not a number*}

test ideal-segments {each code has its 4x - k Vref line over its own input range} -body {
    set segments [plot::ideal_segments 500.0]
    list [llength $segments] [lindex $segments 0] [lindex $segments 3]
} -result {7 {-500.0 -500.0 -312.5 250.0} {-62.5 -250.0 62.5 250.0}}

puts "plots: generators"

test residue-missing {the residue plot fails on a missing file} -body {
    generate plot_residue.tcl -source test $cases/none.txt [makeFile {} none.png]
} -result {1 {plot_residue: reading *}} -match glob

test spectrum-garbled {the spectrum plot fails on a garbled file} -body {
    lindex [generate plot_spectrum.tcl -source test $cases/garbled.txt [makeFile {} garbled.png]] 0
} -result 1

test linearity-usage {the linearity plot wants a source} -body {
    generate plot_linearity.tcl $cases/linearity.txt out.png
} -result {1 {plot_linearity: usage: *}} -match glob

test linearity-mismatch {DNL and INL files of different codes fail} -body {
    generate plot_linearity.tcl -source test $cases/dnl.txt $cases/garbled.txt [makeFile {} mismatch.png]
} -result {1 *} -match glob

test plots-written {each generator writes a small PNG} -body {
    set sizes {}
    foreach {script input} {
        plot_residue.tcl conversions.txt
        plot_linearity.tcl linearity.txt
        plot_spectrum.tcl spectrum_hz.txt
    } {
        set png [file join [temporaryDirectory] [file rootname $script].png]
        file delete $png
        lassign [generate $script -source test $cases/$input $png] status output
        lappend sizes [expr {$status == 0 && [file size $png] > 5000 && [file size $png] < 100000}]
        file delete $png
    }
    set sizes
} -result {1 1 1}

cleanupTests
