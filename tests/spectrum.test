# SNDR tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts spectrum.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases spectrum]
set folder [makeDirectory spectrum_run]
set pi [expr {acos(-1.0)}]

# Coherent sine in codes around mid-scale, quantised to 10 bits unless told, with Gaussian
# noise of a given sigma in codes
proc sine_codes {amplitude cycles {quantise 1} {sigma 0.0} {harmonic 0.0}} {
    expr {srand(12345)}
    set codes {}
    for {set n 0} {$n < 4096} {incr n} {
        set phase [expr {2.0 * $::pi * $cycles * $n / 4096}]
        set value [expr {512.0 + $amplitude * sin($phase) + $harmonic * sin(3.0 * $phase)}]
        if {$sigma > 0.0} {
            set value [expr {$value + $sigma * sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * $::pi * rand())}]
        }
        lappend codes [expr {$quantise ? floor($value) : $value}]
    }
    return $codes
}

proc sndr {codes} {
    set figures [spectrum::sndr $codes]
    puts "spectrum: SNDR [format %.2f [dict get $figures sndr_db]] dB in bin [dict get $figures signal_bin]"
    return $figures
}

test ideal-10-bit {a full-scale 10-bit quantised sine gives 61.96 dB} -body {
    set figures [sndr [sine_codes 511.5 409]]
    list [expr {abs([dict get $figures sndr_db] - 61.96) < 0.3}] [dict get $figures signal_bin]
} -result {1 409}

test known-noise {a sine of 400 codes with 2 codes of noise gives 43.01 dB} -body {
    set figures [sndr [sine_codes 400.0 409 0 2.0]]
    expr {abs([dict get $figures sndr_db] - 43.01) < 0.3}
} -result 1

test harmonic {a third harmonic 40 dB down, without noise, gives 40.00 dB} -body {
    format %.2f [dict get [sndr [sine_codes 400.0 409 0 0.0 4.0]] sndr_db]
} -result 40.00

test other-bin {a sine in another bin is found there} -body {
    set figures [sndr [sine_codes 511.5 211]]
    list [expr {abs([dict get $figures sndr_db] - 61.96) < 0.3}] [dict get $figures signal_bin]
} -result {1 211}

test half-amplitude {half the amplitude loses 6.02 dB} -body {
    set full [dict get [sndr [sine_codes 511.5 409]] sndr_db]
    set half [dict get [sndr [sine_codes 255.75 409]] sndr_db]
    expr {abs($full - $half - 6.02) < 0.3}
} -result 1

test dc-excluded {an offset of the whole record leaves the SNDR alone} -body {
    set codes [sine_codes 400.0 409 0 2.0]
    set shifted [lmap code $codes {expr {$code - 300.0}}]
    expr {abs([dict get [sndr $codes] sndr_db] - [dict get [sndr $shifted] sndr_db]) < 1e-9}
} -result 1

test length-not-power-of-two {a record of 4095 codes fails} -body {
    spectrum::sndr [lrange [sine_codes 400.0 409] 1 end]
} -returnCodes error -result {FFT length 4095 is not a power of two}

test no-signal {a record of one code fails} -body {
    spectrum::sndr [lrepeat 4096 512]
} -returnCodes error -result {the record holds no signal}

test file-garbled {a code file with a garbled code fails} -body {
    spectrum::read_codes [file join $cases garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:12: garbled conversion*}

test file-missing {a missing code file fails} -body {
    spectrum::read_codes [file join $cases absent.txt]
} -returnCodes error -match glob -result {no model output file*}

test sine-level {the model sine is coherent and 0.5 dB below a peak of VREF} -body {
    set conversions [spectrum::sine 4096 409 -0.5 500.0]
    set peak [tcl::mathfunc::max {*}[lmap conversion $conversions {expr {abs([lindex $conversion 0])}}]]
    list [llength $conversions] [format %.1f $peak]
} -result {4096 472.0}

# Model SNDR with the noise on
proc model_sndr {name noise_uv} {
    set start [clock milliseconds]
    set figures [spectrum::model_figures $::folder [dict merge [model::ideal_params] \
        [list noise_uv $noise_uv]] $name]
    puts "spectrum $name: SNDR [format %.2f [dict get $figures sndr_db]] dB,\
        [expr {[clock milliseconds] - $start}] ms"
    return [dict get $figures sndr_db]
}

test model-quantisation {the ideal model is quantisation-limited, 0.5 dB below 61.96 dB} -body {
    expr {abs([model_sndr ideal 0.0] - 61.46) < 0.3}
} -result 1

test model-noise {300 uV of input noise adds to the quantisation noise} -body {
    set signal [expr {0.5 * 10.0 ** (-0.5 / 20.0) / sqrt(2.0)}]
    set noise [expr {sqrt((1.0 / 1024) ** 2 / 12.0 + 300e-6 ** 2)}]
    set expected [expr {20.0 * log10($signal / $noise)}]
    expr {abs([model_sndr noisy 300.0] - $expected) < 0.4}
} -result 1

cleanupTests
