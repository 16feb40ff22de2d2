# Test-mode figure tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts testmode_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases testmode]

# Synthetic waveform: holds as {rise fall code residue_mv}, pin offsets as {time offset_mv}
proc waveform {holds offsets {stop 3e-6}} {
    set rows {}
    for {set step 0} {$step * 1e-9 <= $stop} {incr step} {
        set time [expr {$step * 1e-9}]
        set hold 0.0
        set code 3
        set res 0.0
        set input 0.0
        foreach h $holds {
            lassign $h rise - - residue
            if {$time < $rise} {
                set input [expr {$residue / 4.0}]
                break
            }
        }
        foreach h $holds {
            lassign $h rise fall forced residue
            if {$time >= $rise && $time < $fall} {
                set hold 1.8
                set code $forced
                set res $residue
            }
        }
        set pin $res
        foreach o $offsets {
            lassign $o at offset
            if {abs($time - $at) < 0.5e-9} {
                set pin [expr {$pin + $offset}]
            }
        }
        set bits {}
        foreach weight {4 2 1} {
            lappend bits [expr {($code & $weight) ? 1.8 : 0.0}]
        }
        lappend rows [list $time $hold $res $pin 1.8 {*}$bits $input 500.0]
    }
    return $rows
}

set two_holds {{0.5e-6 1.0e-6 0 400.0} {1.5e-6 2.0e-6 1 400.0}}

test worst-either-order {the larger pin error wins in either order} -body {
    set first [testmode::figures [waveform $two_holds {{0.95e-6 0.3} {1.95e-6 -0.2}}]]
    set second [testmode::figures [waveform $two_holds {{0.95e-6 -0.2} {1.95e-6 0.3}}]]
    list [format %.3f [dict get $first pin_err_mv]] [format %.3f [dict get $second pin_err_mv]]
} -result {0.300 0.300}

test window-last-100ns {only the last 100 ns of a hold are judged} -body {
    set figures [testmode::figures [waveform $two_holds {{0.85e-6 5.0} {0.95e-6 0.1}}]]
    format %.3f [dict get $figures pin_err_mv]
} -result {0.100}

test error-after-hold {an error just after the hold ends is not judged} -body {
    set figures [testmode::figures [waveform $two_holds {{1.001e-6 5.0}}]]
    format %.3f [dict get $figures pin_err_mv]
} -result {0.000}

test codes-in-order {holds with the expected codes in order count} -body {
    dict get [testmode::figures [waveform $two_holds {}]] codes
} -result 2

test codes-swapped {codes in the wrong order do not count} -body {
    set swapped {{0.5e-6 1.0e-6 1 400.0} {1.5e-6 2.0e-6 0 400.0}}
    dict get [testmode::figures [waveform $swapped {}]] codes
} -result 0

test seven-codes {the whole sequence gives seven} -body {
    set holds {}
    for {set code 0} {$code < 7} {incr code} {
        set rise [expr {0.2e-6 + $code * 0.4e-6}]
        lappend holds [list $rise [expr {$rise + 0.2e-6}] $code [expr {$code < 4 ? 400.0 : -400.0}]]
    }
    set figures [testmode::figures [waveform $holds {} 3.2e-6]]
    list [dict get $figures codes] [llength [dict get $figures holds]]
} -result {7 7}

test extra-hold {a hold beyond the seventh still counts, so eight is caught} -body {
    set holds {}
    for {set code 0} {$code < 8} {incr code} {
        set rise [expr {0.1e-6 + $code * 0.35e-6}]
        lappend holds [list $rise [expr {$rise + 0.2e-6}] [expr {min($code, 6)}] 400.0]
    }
    dict get [testmode::figures [waveform $holds {} 3.0e-6]] codes
} -result 8

test unfinished-hold {a hold that never ends is not judged} -body {
    set figures [testmode::figures [waveform {{0.5e-6 1.0e-6 0 400.0} {2.5e-6 9e-6 1 400.0}} {}]]
    llength [dict get $figures holds]
} -result 1

test no-hold {a waveform with no hold fails} -body {
    testmode::figures [waveform {} {}]
} -returnCodes error -match glob -result {HOLD never completes*}

test read-short {a table reads back} -body {
    llength [testmode::read_table [file join $cases short.txt] $testmode::columns]
} -result 2

test read-missing {a missing table fails} -body {
    testmode::read_table [file join $cases nothere.txt] $testmode::columns
} -returnCodes error -match glob -result {no waveform file*}

test read-wrong-header {a table with other columns fails} -body {
    testmode::read_table [file join $cases wrong_header.txt] $testmode::columns
} -returnCodes error -match glob -result {*columns are*}

test read-garbled {a field that is no number fails} -body {
    testmode::read_table [file join $cases garbled.txt] $testmode::columns
} -returnCodes error -match glob -result {*not a number: x}

test model-inputs {each hold's input before its rise, reference and code} -body {
    testmode::model_inputs [waveform {{0.4505e-6 1.0e-6 0 400.0} {1.4505e-6 2.0e-6 1 400.0}} {}]
} -result {{100.0 500.0 -3 1} {100.0 500.0 -2 1}}

test model-inputs-kick {the input is read at 46 ns of the hold's period, before the kick} -body {
    set rows {}
    foreach row [waveform {{0.4505e-6 1.0e-6 0 400.0}} {}] {
        set time [lindex $row 0]
        if {$time >= 0.447e-6 && $time < 0.4505e-6} {
            lset row 8 [expr {[lindex $row 8] + 0.9}]
        }
        lappend rows $row
    }
    testmode::model_inputs $rows
} -result {{100.0 500.0 -3 1}}

test model-error-worst {the larger model error wins in either order} -body {
    set rows [waveform $two_holds {}]
    set first [testmode::model_error $rows {{100.0 -3 400.3} {100.0 -2 399.9}}]
    set second [testmode::model_error $rows {{100.0 -3 399.9} {100.0 -2 400.3}}]
    list [format %.3f [dict get $first model_err_mv]] [format %.3f [dict get $second model_err_mv]]
} -result {0.300 0.300}

test model-error-sign {a model residue of the other sign shows in full} -body {
    set rows [waveform $two_holds {}]
    format %.1f [dict get [testmode::model_error $rows {{100.0 -3 -400.0} {100.0 -2 400.0}}] model_err_mv]
} -result 800.0

test model-error-count {a model conversion missing for a hold fails} -body {
    testmode::model_error [waveform $two_holds {}] {{100.0 -3 400.0}}
} -returnCodes error -match glob -result {2 holds against 1 model conversions}

test model-inputs-no-hold {a waveform with no hold gives no model input} -body {
    testmode::model_inputs [waveform {} {}]
} -returnCodes error -match glob -result {HOLD never completes*}

test window-error-known {the window error of a column against another and against a value} -body {
    set rows {{0.0 0 1.0 1.5} {1.0 0 2.0 1.0} {2.0 0 3.0 3.0}}
    list [testmode::window_error $rows 2.0 2.5 3 {column 2}] [testmode::window_error $rows 2.0 2.5 2 {value 4.5}]
} -result {1.0 3.5}

test window-error-empty {a window with no rows fails} -body {
    testmode::window_error {{0.0 0 1.0 1.0}} 2.0 1e-9 3 {column 2}
} -returnCodes error -match glob -result {no samples in the last *}

cleanupTests
