# Logic bench log tests
package require tcltest
namespace import tcltest::*
configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] .. scripts logic_bench.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases logic]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

test sequence-pass {a clean sequence log gives no failures} -body {
    logic::failures [case_text sequence_pass.log]
} -result 0

test sequence-two {each FAIL line counts} -body {
    logic::failures [case_text sequence_two.log]
} -result 2

test sequence-short {a count that disagrees with the FAIL lines fails} -body {
    logic::failures [case_text sequence_short.log]
} -returnCodes error -result {failures = 2, but the log has 1 FAIL lines}

test sequence-stopped {a log that stops before the count fails} -body {
    logic::failures [case_text sequence_stopped.log]
} -returnCodes error -result {no failures in the log}

test sequence-garbled {a count that is not a number fails} -body {
    logic::failures [case_text sequence_garbled.log]
} -returnCodes error -result {garbled line: failures = two}

test reset-clean {a clean reset log gives no unknown outputs} -body {
    logic::figure [case_text reset_clean.log] unknown_outputs
} -result 0

test reset-unknown {unknown output bits are counted} -body {
    logic::figure [case_text reset_unknown.log] unknown_outputs
} -result 12

test reset-twice {a figure given twice fails} -body {
    logic::figure [case_text reset_twice.log] unknown_outputs
} -returnCodes error -result {unknown_outputs given 2 times}

test figure-missing {a log without the figure fails} -body {
    logic::figure [case_text sequence_pass.log] unknown_outputs
} -returnCodes error -result {no unknown_outputs in the log}

# Run the bench on a copy of the project with a deliberate bug patched in
proc bench_with_patch {name} {
    set copy [makeDirectory logic_$name]
    foreach folder {rtl logic model scripts} {
        file delete -force [file join $copy $folder]
        file copy [file join $::root $folder] $copy
    }
    set here [pwd]
    cd $copy
    try {
        exec patch -p1 -i [file join $::cases $name.patch]
        set output [exec env -u ARMSTAGE_MODEL SIGNOFF_DIR=[file join $copy work] \
            [info nameofexecutable] [file join $copy scripts logic_bench.tcl]]
    } finally {
        cd $here
    }
    set log [file join $copy work sequence.log]
    set counted [logic::failures [tcltest::viewFile $log]]
    if {[logic::figure $output failures] != $counted} {
        error "the bench printed [logic::figure $output failures] failures, its log has $counted"
    }
    return $counted
}

test bench-wait-31 {the bench fails a sequencer that waits 31 periods and converts three times} -body {
    bench_with_patch wait_31_three_conversions
} -result 54

cleanupTests
