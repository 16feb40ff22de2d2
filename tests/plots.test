# Datasheet plot tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts plot_data.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts plot_diagrams.tcl]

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

test residue-error-ideal {an exactly ideal record has zero error, its first two records left out} -body {
    set points [plot::residue_errors $cases/ideal.txt 2]
    list [llength $points] [lsort -unique [lmap point $points {format %.6f [lindex $point 1]}]]
} -result {20 0.000000}

test residue-error-offset {a record 1 mV high plots +1 mV} -body {
    set points [plot::residue_errors $cases/offset_1mv.txt 2]
    lsort -unique [lmap point $points {format %.6f [lindex $point 1]}]
} -result 1.000000

test residue-error-codes {each point carries the code the stage put out} -body {
    set points [plot::residue_errors $cases/ideal.txt 2]
    list [lindex $points 0] [lindex $points end]
} -result {{-425.000 0.0 -3} {525.000 0.0 3}}

test residue-error-worst {the worst error matches the function figure} -body {
    set records [stage::read_records $cases/conversions.txt $stage::record_fields]
    set figure [dict get [stage::function_figures $records 2] residue_err_mv]
    set worst [lindex [plot::worst_point [plot::residue_errors $cases/conversions.txt 2]] 1]
    expr {abs(abs($worst) - $figure) < 1e-9}
} -result 1

test residue-error-missing {a missing record file fails} -body {
    plot::residue_errors $cases/none.txt 2
} -returnCodes error -match glob -result {no record file *none.txt}

test residue-error-garbled {a garbled record file fails} -body {
    plot::residue_errors [file join $cases .. function garbled.txt] 0
} -returnCodes error -match glob -result {*is not a number*}

test worst-point-orders {the largest magnitude wins in either order, with its sign} -body {
    list [plot::worst_point {{1 0.5} {2 -0.8}}] [plot::worst_point {{2 -0.8} {1 0.5}}] \
        [plot::worst_point {{1 -0.5} {2 0.8}}] [plot::worst_point {{2 0.8} {1 -0.5}}]
} -result {{2 -0.8} {2 -0.8} {2 0.8} {2 0.8}}

test split-by-code {a blank row separates the codes} -body {
    plot::split_by_code {{1 0.1 -1} {2 0.2 -1} {3 0.3 0}}
} -result {{1 0.1} {2 0.2} {} {3 0.3}}

puts "plots: spectrum"

test sndr-known {a -0.5 dBFS tone over 100 bins at -80.5 dBFS gives 60 dB} -body {
    set levels [lmap row [plot::read_columns $cases/sndr_60db.txt 2] {lindex $row 1}]
    format %.3f [plot::sndr_from_levels $levels]
} -result 60.000

test sndr-orders {the strongest bin is the signal wherever it lies} -body {
    list [format %.3f [plot::sndr_from_levels {-0.5 -80.5 -60.5}]] \
        [format %.3f [plot::sndr_from_levels {-60.5 -80.5 -0.5}]]
} -result {59.957 59.957}

test sndr-no-noise {a lone bin fails} -body {
    plot::sndr_from_levels {-0.5}
} -returnCodes error -result {a spectrum needs at least two bins}

puts "plots: diagrams"

test clock-waveform-ph2 {PH2 rises at 50 ns and falls at 97 ns in each period} -body {
    diagram::waveform 50 97 2
} -result {{0 0} {50.0 0} {50.2 1} {97.0 1} {97.2 0} {150.0 0} {150.2 1} {197.0 1} {197.2 0} {200.0 0}}

test clock-waveform-ph1 {PH1 starts high and falls at 47 ns} -body {
    lrange [diagram::waveform 0 47 2] 0 4
} -result {{0 1} {47.0 1} {47.2 0} {100.0 0} {100.2 1}}

test clock-waveform-reversed {a clock that falls before it rises fails} -body {
    diagram::waveform 97 50 1
} -returnCodes error -result {a clock must rise before it falls within one period}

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

test residue-error-generator-missing {the residue error plot fails on a missing corner file} -body {
    generate plot_residue_error.tcl -source test tt $cases/ideal.txt ss_cold $cases/none.txt \
        [makeFile {} error.png]
} -result {1 *plot_residue_error: no record file *none.txt*} -match glob

test residue-error-generator-garbled {the residue error plot fails on a garbled file} -body {
    lindex [generate plot_residue_error.tcl -source test tt [file join $cases .. function garbled.txt] \
        [makeFile {} error.png]] 0
} -result 1

test residue-error-generator-pairs {a corner without its file fails} -body {
    generate plot_residue_error.tcl -source test tt $cases/ideal.txt ss_cold [makeFile {} error.png]
} -result {1 {plot_residue_error: usage: *}} -match glob

test residue-error-generator-offset {the plot reports +1 mV for the record 1 mV high} -body {
    set png [file join [temporaryDirectory] offset.png]
    lassign [generate plot_residue_error.tcl -source test tt $cases/offset_1mv.txt $png] status output
    file delete $png
    list $status [regexp {tt worst \+1\.000 mV} $output]
} -result {0 1}

test spectrum-sndr-printed {the spectrum plot reports the SNDR of its bins} -body {
    set png [file join [temporaryDirectory] sndr.png]
    lassign [generate plot_spectrum.tcl -source test $cases/sndr_60db.txt $png] status output
    file delete $png
    list $status [regexp {SNDR 60\.00 dB over 128 bins} $output]
} -result {0 1}

test diagrams-written {the diagram generator writes both pictures} -body {
    set blocks [file join [temporaryDirectory] blocks.png]
    set clocks [file join [temporaryDirectory] clocks.png]
    lassign [generate plot_diagrams.tcl $blocks $clocks] status output
    set sizes [list $status [expr {[file size $blocks] > 5000}] [expr {[file size $clocks] > 5000}]]
    file delete $blocks $clocks
    set sizes
} -result {0 1 1}

test diagrams-usage {the diagram generator wants both file names} -body {
    generate plot_diagrams.tcl blocks.png
} -result {1 {plot_diagrams: usage: *}} -match glob

test plots-written {each generator writes a small PNG} -body {
    set sizes {}
    foreach {script input} {
        plot_residue.tcl conversions.txt
        plot_linearity.tcl linearity.txt
        plot_spectrum.tcl spectrum_hz.txt
        plot_residue_error.tcl {tt ideal.txt ss_cold offset_1mv.txt}
    } {
        set png [file join [temporaryDirectory] [file rootname $script].png]
        file delete $png
        if {[llength $input] == 1} {
            set inputs [list $cases/$input]
        } else {
            set inputs [lmap {corner file} $input {list $corner $cases/$file}]
            set inputs [concat {*}$inputs]
        }
        lassign [generate $script -source test {*}$inputs $png] status output
        lappend sizes [expr {$status == 0 && [file size $png] > 5000 && [file size $png] < 100000}]
        file delete $png
    }
    set sizes
} -result {1 1 1 1}

cleanupTests
