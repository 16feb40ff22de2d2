# Stage figure tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts stage_figures.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases function]

# Build a record with a given input, code and residue
proc record {n x_mv code res_mv {vref_mv 500.0} {vdd 1.8}} {
    set bits {}
    foreach weight {4 2 1} {
        lappend bits [expr {($code & $weight) ? $vdd : 0.0}]
    }
    lassign $bits d2 d1 d0
    return [dict create n $n x_mv $x_mv res_mv $res_mv vref_mv $vref_mv \
        d2 $d2 d1 $d1 d0 $d0 vdd $vdd vcmi 0.75 cm 0.9]
}

# Ideal code of an input (count of thresholds below it)
proc ideal_code {x_mv {vref_mv 500.0}} {
    set count 0
    foreach eighths {-5 -3 -1 1 3 5} {
        if {$x_mv > $eighths * $vref_mv / 8.0} {
            incr count
        }
    }
    return $count
}

# Ideal staircase of 130 conversions, with per-record residue offsets
proc staircase {{offsets {}}} {
    set records {}
    for {set n 0} {$n < 130} {incr n} {
        set x [expr {-502.0 + 1004.0 / 127 * max($n - 2, 0)}]
        set code [ideal_code $x]
        set res [expr {4.0 * $x - ($code - 3) * 500.0}]
        if {[dict exists $offsets $n]} {
            set res [expr {$res + [dict get $offsets $n]}]
        }
        lappend records [record $n $x $code $res]
    }
    return $records
}

test staircase-ideal {an ideal staircase has no error, 128 conversions, 1004 mV span} -body {
    set figures [stage::function_figures [staircase] 2]
    list [format %.6f [dict get $figures residue_err_mv]] [dict get $figures wrong_decisions] \
        [format %.3f [dict get $figures span_mv]] [dict get $figures conversions]
} -result {0.000000 0 1004.000 128}

test residue-worst-either-order {the largest residue error wins in either order and sign} -body {
    set first [stage::function_figures [staircase {10 0.7 90 -1.1}] 2]
    set second [stage::function_figures [staircase {10 -1.1 90 0.7}] 2]
    set third [stage::function_figures [staircase {10 1.1 90 -0.7}] 2]
    list [format %.3f [dict get $first residue_err_mv]] \
        [format %.3f [dict get $second residue_err_mv]] \
        [format %.3f [dict get $third residue_err_mv]]
} -result {1.100 1.100 1.100}

test residue-gain-of-two {a residue made with gain 2 misses by 2 x} -body {
    set x 30.0
    set figures [stage::function_figures [list [record 2 $x 3 [expr {2.0 * $x}]]] 2]
    format %.3f [dict get $figures residue_err_mv]
} -result {60.000}

test residue-sign-swapped {an inverted residue misses by twice its size} -body {
    set x 100.0
    set ideal [expr {4.0 * $x - 1 * 500.0}]
    set figures [stage::function_figures [list [record 2 $x 4 [expr {-$ideal}]]] 2]
    format %.3f [dict get $figures residue_err_mv]
} -result {200.000}

test residue-reference-sign {k multiplies Vref with a minus sign} -body {
    stage::ideal_residue 400.0 3 500.0
} -result {100.0}

test decision-wrong-above {a low code 37.5 mV above a threshold is wrong} -body {
    dict get [stage::function_figures [list [record 2 100.0 3 -100.0]] 2] wrong_decisions
} -result 1

test decision-wrong-below {a high code 37.5 mV below a threshold is wrong} -body {
    dict get [stage::function_figures [list [record 2 -100.0 4 -900.0]] 2] wrong_decisions
} -result 1

test decision-inside-window {a code within 20 mV of its threshold is not judged wrong} -body {
    list [dict get [stage::function_figures [list [record 2 70.0 3 280.0]] 2] wrong_decisions] \
        [dict get [stage::function_figures [list [record 2 55.0 4 -280.0]] 2] wrong_decisions]
} -result {0 0}

test count-range-known {allowed counts around the thresholds} -body {
    list [stage::count_range 0.0 500.0 20.0] [stage::count_range 70.0 500.0 20.0] \
        [stage::count_range 400.0 500.0 20.0] [stage::count_range -400.0 500.0 20.0] \
        [stage::count_range -190.0 500.0 20.0]
} -result {{3 3} {3 4} {6 6} {0 0} {1 2}}

test first-judged {conversions before the first judged are left out} -body {
    set records [list [record 0 0.0 3 50.0] [record 1 0.0 0 50.0] [record 2 0.0 3 0.25]]
    set figures [stage::function_figures $records 2]
    list [format %.3f [dict get $figures residue_err_mv]] [dict get $figures wrong_decisions] \
        [dict get $figures conversions]
} -result {0.250 0 1}

test span-unordered {span is max minus min whatever the order} -body {
    set records [list [record 2 10.0 3 40.0] [record 3 -250.0 1 0.0] [record 4 300.0 5 200.0]]
    format %.1f [dict get [stage::function_figures $records 2] span_mv]
} -result {550.0}

test no-judged-conversion {records that end before the first judged fail} -body {
    stage::function_figures [list [record 0 0.0 3 0.0]] 2
} -returnCodes error -match glob -result {no conversion*}

test undecided-bit {a code bit at half supply fails} -body {
    set record [record 2 0.0 3 0.0]
    dict set record d1 0.9
    stage::function_figures [list $record] 2
} -returnCodes error -match glob -result {undecided logic level*}

test read-file {a record file reads back its values} -body {
    set records [stage::read_records [file join $cases three.txt] $stage::record_fields]
    set figures [stage::function_figures $records 2]
    list [llength $records] [format %.3f [dict get $figures residue_err_mv]]
} -result {3 0.250}

test read-missing {a missing record file fails} -body {
    stage::read_records [file join $cases nothere.txt] $stage::record_fields
} -returnCodes error -match glob -result {no record file*}

test read-garbled {a field that is no number fails} -body {
    stage::read_records [file join $cases garbled.txt] $stage::record_fields
} -returnCodes error -match glob -result {*is not a number*}

test read-truncated {a short line fails} -body {
    stage::read_records [file join $cases truncated.txt] $stage::record_fields
} -returnCodes error -match glob -result {*expected 10 fields, found 6}

test read-empty {a file with no records fails} -setup {
    set empty [makeFile "# header only" empty.txt]
} -body {
    stage::read_records $empty $stage::record_fields
} -cleanup {
    removeFile empty.txt
} -returnCodes error -match glob -result {*holds no records}

test bias-check {a summing-node bias off its range fails, a good one passes} -body {
    set good [record 0 0.0 3 0.0]
    set bad $good
    dict set bad vcmi 0.02
    list [stage::check_bias $good] [catch {stage::check_bias $bad}]
} -result {ok 1}

# Common-mode records {n vcmi_mv cm_mv}, from a list of value pairs
proc common_mode {pairs} {
    set records {}
    set n 0
    foreach {vcmi cm} $pairs {
        lappend records [dict create n $n vcmi_mv $vcmi cm_mv $cm]
        incr n
    }
    return $records
}

test common-mode-known {VCMI is the largest sample and the CM error counts from the third residue} -body {
    set figures [stage::common_mode_figures [common_mode {740.0 850.0 752.5 880.0 745.0 904.0 741.0 897.0}] 2]
    list [format %.2f [dict get $figures vcmi_mv]] [format %.2f [dict get $figures cm_err_mv]]
} -result {752.50 4.00}

test common-mode-worst-either-order {the largest VCMI and CM error win in either order and sign} -body {
    set first [stage::common_mode_figures [common_mode {0 900 0 900 760.0 893.0 755.0 908.0}] 2]
    set second [stage::common_mode_figures [common_mode {0 900 0 900 755.0 908.0 760.0 893.0}] 2]
    set third [stage::common_mode_figures [common_mode {0 900 0 900 760.0 907.0 755.0 892.0}] 2]
    lmap figures [list $first $second $third] {
        format "%.1f %.1f" [dict get $figures vcmi_mv] [dict get $figures cm_err_mv]
    }
} -result {{760.0 8.0} {760.0 8.0} {760.0 8.0}}

test common-mode-in-millivolts {a CM given in volts misses by about 899 mV} -body {
    set figures [stage::common_mode_figures [common_mode {0 0 0 0 750.0 0.9}] 2]
    format %.1f [dict get $figures cm_err_mv]
} -result {899.1}

test common-mode-none-judged {a run with no residue to judge fails} -body {
    stage::common_mode_figures [common_mode {750.0 900.0 751.0 900.0}] 2
} -returnCodes error -match glob -result {no common-mode record*}

test common-mode-read {a common-mode file reads back its values} -body {
    set records [stage::read_records [file join $cases common_mode.txt] $stage::common_mode_fields]
    set figures [stage::common_mode_figures $records 2]
    list [llength $records] [format %.1f [dict get $figures vcmi_mv]] [format %.1f [dict get $figures cm_err_mv]]
} -result {3 745.0 4.0}

test common-mode-garbled {a common-mode field that is no number fails} -body {
    stage::read_records [file join $cases common_mode_garbled.txt] $stage::common_mode_fields
} -returnCodes error -match glob -result {*cm_mv is not a number*}

test common-mode-short {a common-mode file with a conversion missing fails against the records} -body {
    set records [stage::read_records [file join $cases three.txt] $stage::record_fields]
    set common [stage::read_records [file join $cases common_mode_short.txt] $stage::common_mode_fields]
    stage::check_same_conversions $records $common
} -returnCodes error -result {3 conversion records against 2 common-mode records}

test common-mode-same {records of the same conversions pass} -body {
    set records [stage::read_records [file join $cases three.txt] $stage::record_fields]
    set common [stage::read_records [file join $cases common_mode.txt] $stage::common_mode_fields]
    stage::check_same_conversions $records $common
} -result ok

# Run a post script in a child tclsh and return its status and first error line
proc run_post {script folder} {
    set path [file join [file dirname [file normalize [info script]]] .. scripts $script]
    if {$folder eq ""} {
        set command [list env -u SIGNOFF_DIR [info nameofexecutable] $path]
    } else {
        set command [list env SIGNOFF_DIR=$folder [info nameofexecutable] $path]
    }
    set status [catch {exec {*}$command} output]
    return [list $status [lindex [split $output \n] 0]]
}

test post-no-folder {a post script without its run folder fails} -body {
    run_post function_post.tcl ""
} -result {1 {SIGNOFF_DIR is not set}}

test post-empty-folder {a post script whose record is missing fails and names its bench} -body {
    set folder [makeDirectory empty_run]
    lassign [run_post function_post.tcl $folder] status message
    list $status [string match "function: no record file*" $message]
} -result {1 1}

test post-known-record {a post script prints the figures of a good record} -body {
    set folder [makeDirectory good_run]
    set channel [open [file join $folder conversions.txt] w]
    puts $channel "# n x_mv res_mv vref_mv d2 d1 d0 vdd vcmi cm"
    foreach record [staircase] {
        puts $channel [join [dict values $record]]
    }
    close $channel
    set channel [open [file join $folder common_mode.txt] w]
    puts $channel "# n vcmi_mv cm_mv"
    foreach record [staircase] {
        puts $channel "[dict get $record n] 748.0 [expr {[dict get $record n] == 1 ? 870.0 : 903.5}]"
    }
    close $channel
    set path [file join [file dirname [file normalize [info script]]] .. scripts function_post.tcl]
    set output [exec env SIGNOFF_DIR=$folder [info nameofexecutable] $path]
    list {*}[regexp -inline {residue_err_mv = \S+} $output] \
        {*}[regexp -inline {vcmi_mv = \S+} $output] {*}[regexp -inline {cm_err_mv = \S+} $output]
} -result {{residue_err_mv = 0} {vcmi_mv = 748} {cm_err_mv = 3.5}}

test post-no-common-mode {a post script whose common-mode record is missing fails} -body {
    set folder [makeDirectory no_common_run]
    set channel [open [file join $folder conversions.txt] w]
    puts $channel "# n x_mv res_mv vref_mv d2 d1 d0 vdd vcmi cm"
    foreach record [staircase] {
        puts $channel [join [dict values $record]]
    }
    close $channel
    lassign [run_post function_post.tcl $folder] status message
    list $status [string match "function: no record file*common_mode.txt" $message]
} -result {1 1}

cleanupTests
