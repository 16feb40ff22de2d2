# Sweep yield tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts sweep_yield.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases sweep]

test yield-known {passes, worst, mean and sigma of a known row} -body {
    set result [sweep::yield [sweep::read_values [file join $cases values.csv]] dnl 0.5]
    list [dict get $result samples] [dict get $result passed] [dict get $result worst] \
        [format %.4f [dict get $result mean]] [format %.4f [dict get $result sigma]]
} -result {3 2 0.60 0.3667 0.2082}

test yield-order {the worst is the largest value in either order} -body {
    set forward [sweep::yield {inl {0.4 1.2 0.5}} inl 1.0]
    set backward [sweep::yield {inl {1.2 0.5 0.4}} inl 1.0]
    list [dict get $forward worst] [dict get $backward worst] [dict get $forward passed]
} -result {1.2 1.2 2}

test yield-limit-inclusive {a value at the limit passes} -body {
    dict get [sweep::yield {dnl {0.5 0.51}} dnl 0.5] passed
} -result 1

test yield-missing-row {a row with no values fails} -body {
    sweep::yield [sweep::read_values [file join $cases values.csv]] sndr 59
} -returnCodes error -result {no values of row sndr}

test read-missing {a missing file fails} -body {
    sweep::read_values [file join $cases nothere.csv]
} -returnCodes error -match glob -result {no values file*}

test read-garbled {a value that is no number fails} -body {
    sweep::read_values [file join $cases garbled.csv]
} -returnCodes error -match glob -result {*value is not a number: 'nan'}

test read-truncated {a truncated line fails} -body {
    sweep::read_values [file join $cases truncated.csv]
} -returnCodes error -match glob -result {*expected 5 fields, found 3}

cleanupTests
