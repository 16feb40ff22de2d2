# Fill blockage check
package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts fill_block_check.py]
set maker [file join $root tests cases fill_block layouts.py]
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]

# run the check on a file, returning its exit status and output
proc check {path} {
    set status [catch {exec $::python $::script $path 2>@1} output]
    return [list $status $output]
}

# write one of the test layouts
proc case_layout {name} {
    set path [file join [temporaryDirectory] fill_$name.gds]
    exec $::python $::maker $name $path
    return $path
}

test fill-covered {every unit under the blockage passes} -body {
    lassign [check [case_layout covered]] status output
    list $status [regexp {36 array units, 0.000 um2} $output]
} -result {0 1}

test fill-one-open {one unit's uncovered corner fails} -body {
    lassign [check [case_layout one_open]] status output
    list $status [regexp {36 array units, 1.000 um2} $output]
} -result {1 1}

test fill-short {an array short of a unit fails} -body {
    lassign [check [case_layout short]] status output
    list $status [regexp {35 array units} $output]
} -result {1 1}

test fill-garbled {a file that is no layout fails} -body {
    set path [makeFile "not a layout\n" fill_garbled.gds]
    lindex [check $path] 0
} -result 1

test fill-missing {a missing file fails} -body {
    lindex [check [file join [temporaryDirectory] no_such.gds]] 0
} -result 1

# remove the written layouts
foreach path [glob -nocomplain [file join [temporaryDirectory] fill_*.gds]] {
    file delete $path
}
cleanupTests
