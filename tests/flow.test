# Flow report tests
package require tcltest
namespace import tcltest::*
configure -verbose {pass error} {*}$argv
source [file join [file dirname [file normalize [info script]]] .. scripts flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases flow]

proc case_text {name} {
    return [flow::read_file [file join $::cases $name]]
}

test drc-three {three router markers count three} -body {
    flow::drc_count [case_text drc_three.rpt]
} -result 3

test drc-empty {an empty marker report counts none} -body {
    flow::drc_count ""
} -result 0

test drc-garbled {a detail line out of place fails} -body {
    flow::drc_count [case_text drc_garbled.rpt]
} -returnCodes error -result {garbled routing report line: srcs: net:_009_}

test drc-missing {a missing marker report fails} -body {
    case_text no_such_report.rpt
} -returnCodes error -match glob -result {no report *no_such_report.rpt}

test violations-clean {a clean route has no violations} -body {
    flow::violations "" [case_text route_clean.log]
} -result {drc 0 antenna 0 total 0}

test violations-sum {routing and the last antenna check add up} -body {
    flow::violations [case_text drc_three.rpt] [case_text route_three.log]
} -result {drc 3 antenna 2 total 5}

test violations-stale {a marker report that disagrees with the route log fails} -body {
    flow::violations [case_text drc_three.rpt] [case_text route_clean.log]
} -returnCodes error -result {the route log ends with 0 routing violations, the report has 3}

test violations-no-antenna {a route log without an antenna check fails} -body {
    flow::violations [case_text drc_three.rpt] [case_text route_no_antenna.log]
} -returnCodes error -result {no antenna check in the route log}

test slack-known {worst setup at slow and worst hold at fast} -body {
    flow::worst_slacks [case_text slack_both.rpt]
} -result {setup 78.0932 hold 0.1406}

test slack-reversed {the corner order does not matter} -body {
    flow::worst_slacks [case_text slack_reversed.rpt]
} -result {setup 78.0932 hold 0.1406}

test slack-swapped {worst setup at fast and worst hold at slow} -body {
    flow::worst_slacks [case_text slack_swapped.rpt]
} -result {setup 78.0932 hold 0.1406}

test slack-negative {negative slack wins} -body {
    flow::worst_slacks [case_text slack_negative.rpt]
} -result {setup -0.2500 hold -0.0120}

test slack-no-fast {a missing corner fails} -body {
    flow::worst_slacks [case_text slack_no_fast.rpt]
} -returnCodes error -result {slack report has no setup slack for corner fast}

test slack-unconstrained {an unconstrained corner fails} -body {
    flow::worst_slacks [case_text slack_unconstrained.rpt]
} -returnCodes error -match glob -result {slack report line 6 has no finite slack: *}

test slack-garbled {a slack line with extra words fails} -body {
    flow::worst_slacks [case_text slack_garbled.rpt]
} -returnCodes error -result {slack report line 5 is garbled: setup 79.21 ns}

cleanupTests
