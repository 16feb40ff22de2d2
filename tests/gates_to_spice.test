# Gate netlist to SPICE tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {pass error} {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts gates_to_spice.tcl]
set cases [file join $root tests cases gates_to_spice]
set cells [file join $cases cells.spice]

# Run the converter, return its exit code, output and message
proc convert {args} {
    set message_file [makeFile "" gates_to_spice.err]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $message_file} output options]} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex [dict get $options -errorcode] 2]
        regsub {\s*child process exited abnormally$} $output "" output
    }
    set channel [open $message_file r]
    set message [string trim [read $channel]]
    close $channel
    removeFile gates_to_spice.err
    return [list $code $output $message]
}

proc expected {name} {
    set channel [open [file join $::cases $name] r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

# Known answers
test known-answer {pins in kit order, rails, aliases and an open output} -body {
    lassign [convert [file join $cases known.v] pair $cells] code output
    list $code [expr {[string trim $output] eq [expected known.spice]}]
} -result {0 1}

test tied-nets {a constant through a concatenation reaches the rail} -body {
    lassign [convert [file join $cases tied.v] tied $cells] code output
    list $code [expr {[string trim $output] eq [expected tied.spice]}]
} -result {0 1}

test port-order {vector ports are listed from the lowest index} -body {
    lassign [convert [file join $cases known.v] pair $cells] code output
    lindex [split $output "\n"] 0
} -result {.subckt pair CLK A1 A2 Y Q0 Q1 VDD VSS}

test kit-pin-order {the kit's flop takes CLK D rails Q} -body {
    lassign [convert [file join $cases known.v] pair] code output message
    list $code [lindex [split $output "\n"] 3]
} -result {0 {X_4_ CLK state_next VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfxtp_1}}

# Inputs that must fail
foreach {name file reason} {
    garbled garbled.v "line not understood"
    unknown-cell unknown_cell.v "unknown cell sky130_fd_sc_hd__inv_9"
    open-input open_input.v "input B of _2_ is not connected"
    undefined-constant undefined_constant.v "expression not understood: 1'hx"
    shorted-ports shorted_ports.v "assigns short ports Q0 Y"
    rail-to-port rail_to_port.v "assign ties port Y to VSS"
    positional positional.v "connection not understood"
    extra-pin extra_pin.v "has no pin RESET_B"
    truncated truncated.v "has no end"
    collision collision.v "both become q0"
} {
    test fail-$name "$file must fail" -body {
        lassign [convert [file join $cases $file] pair $cells] code output message
        list $code [expr {$output eq ""}] [string match "*$reason*" $message]
    } -result {1 1 1}
}

test fail-missing-netlist {a missing netlist must fail} -body {
    lassign [convert [file join $cases absent.v] pair $cells] code output message
    list $code [string match "*cannot read*absent.v*" $message]
} -result {1 1}

test fail-missing-cells {a missing cell library must fail} -body {
    lassign [convert [file join $cases known.v] pair [file join $cases absent.spice]] code output message
    list $code [string match "*cannot read*absent.spice*" $message]
} -result {1 1}

test fail-wrong-module {a module that is not there must fail} -body {
    lassign [convert [file join $cases known.v] other $cells] code output message
    list $code [string match "*module other not found*" $message]
} -result {1 1}

test fail-no-arguments {a call without arguments must fail} -body {
    lindex [convert] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
if {$failed} {
    exit 1
}
