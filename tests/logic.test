# Logic bench log tests
package require tcltest
namespace import tcltest::*
configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] .. scripts logic_bench.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases logic]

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

cleanupTests
