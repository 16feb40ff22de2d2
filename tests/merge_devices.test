# Finger merge tests
package require tcltest
namespace import tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts merge_devices.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases merge_devices]
set scratch [makeDirectory merge_devices_run]

proc merged {name} {
    set target [file join $::scratch $name.merged.spice]
    set counts [merge::netlist [file join $::cases $name.spice] $target $name]
    set channel [open $target r]
    set lines [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    return [list $counts $lines]
}

test known-merge {three fingers, one drawn the other way, become one device with m and mult} -body {
    lassign [merged known] counts lines
    list $counts [lindex $lines 1]
} -result {{5 3} {X0 a_10_20_ IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=0.58 as=0.773333 pd=4.29 ps=5.72 m=3 mult=3}}

test known-sizes {devices of other sizes stay apart, a single one keeps no m} -body {
    lassign [merged known] counts lines
    lrange $lines 2 3
} -result {{X3 OUT a_10_20_ VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58} {X4 OUT a_10_20_ VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=0.58 as=0.58 pd=4.29 ps=4.29}}

test known-rest {ports, capacitors and other devices stay, with plain node names} -body {
    lassign [merged known] counts lines
    list [lindex $lines 0] [lrange $lines 4 end]
} -result {{.subckt known IN OUT VDD VSS} {{X5 top_P1 OUT sky130_fd_pr__cap_mim_m3_1 l=8.8 w=8.8} {C0 OUT IN 0.25f} {C1 top_P1 VSS 13.5f} {.ends known}}}

test garbled-parameter {a garbled parameter fails} -body {
    merged garbled
} -returnCodes error -result {device X0 has a garbled parameter: w4}

test missing-width {a transistor without its width fails} -body {
    merged no_width
} -returnCodes error -result {transistor X0 has no w}

test truncated {a subcircuit without its end fails} -body {
    merged truncated
} -returnCodes error -match glob -result {*ends inside its subcircuit*}

test no-subcircuit {a file without a subcircuit fails} -body {
    merged no_subckt
} -returnCodes error -match glob -result {*holds no subcircuit}

test collision {two nodes that would get one plain name fail} -body {
    merged collision
} -returnCodes error -result {nodes a_b and a.b would both be named a_b}

test multiplied {a transistor that is already multiplied fails} -body {
    merged multiplied
} -returnCodes error -result {transistor X0 is already multiplied}

test missing-file {a missing netlist fails} -body {
    merged absent
} -returnCodes error -match glob -result {no netlist*}

cleanupTests
