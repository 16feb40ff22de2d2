# Run every tcltest file
package require tcltest
namespace import tcltest::*

# Keep the tests' scratch folders in the build tree
set scratch [file join [file dirname [file dirname [file normalize [info script]]]] build tcltest]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 {*}$argv

# report each file as it runs, and fail on any failed test
proc tcltest::cleanupTestsHook {} {
    variable numTests
    set ::failed_total [expr {[info exists ::failed_total] ? $::failed_total : 0}]
    incr ::failed_total $numTests(Failed)
}
runAllTests
if {[info exists ::failed_total] && $::failed_total > 0} {
    exit 1
}
