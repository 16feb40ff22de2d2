# test_seq logic benches

namespace eval logic {}

# Value of the one line "name = N" in a simulation log
proc logic::figure {text name} {
    set values {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "$name =*" $line]} {
            continue
        }
        if {![regexp "^[string map {. \\.} $name] = (\\d+)\$" $line - value]} {
            error "garbled line: $line"
        }
        lappend values $value
    }
    if {[llength $values] == 0} {
        error "no $name in the log"
    }
    if {[llength $values] > 1} {
        error "$name given [llength $values] times"
    }
    return [scan [lindex $values 0] %d]
}

# Failure count of the sequence bench, matched against its FAIL lines
proc logic::failures {text} {
    set failures [figure $text failures]
    set lines [regexp -all -line {^FAIL at } $text]
    if {$lines != $failures} {
        error "failures = $failures, but the log has $lines FAIL lines"
    }
    return $failures
}

# Run one command with its output in a log, and return the log
proc logic::run {label log command} {
    puts "logic: $label"
    flush stdout
    set status [catch {exec {*}$command >& $log} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status} {
        puts stderr [string trimright $text]
        error "$label failed: $message"
    }
    return $text
}

proc logic::main {} {
    global env
    set root [pwd]
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build logic_bench]
    }
    if {[info exists env(ARMSTAGE_MODEL)]} {
        set model [file normalize $env(ARMSTAGE_MODEL)]
    } else {
        set model [file join $root model armstage_model.sv]
    }
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set cells [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd verilog]
    set rtl [file join $root rtl test_seq.sv]
    foreach path [list $model $rtl [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    file mkdir $work
    cd $work

    # Synthesise the gate netlist here with the project's script, which reads
    # rtl/ and writes build/logic/ below the folder it starts in
    file delete rtl
    file link -symbolic rtl [file join $root rtl]
    run "synthesising test_seq" synth.log \
        [list env TMPDIR=/tmp yosys -q -s [file join $root scripts synth_test_seq.ys]]
    set gates [file join $work build logic test_seq.v]

    # Run the sequence against the stage model
    run "compiling the sequence bench" sequence_compile.log \
        [list iverilog -g2012 -o sequence.vvp [file join $root logic test_seq_tb.sv] $rtl $model]
    set failures [failures [run "running the sequence bench" sequence.log {vvp -n sequence.vvp}]]
    puts "logic: sequence bench finished with $failures failed checks"

    # Check the outputs after reset, on RTL and gates
    set reset_tb [file join $root logic test_seq_reset_tb.sv]
    run "compiling the RTL reset test" reset_rtl_compile.log \
        [list iverilog -g2012 -o reset_rtl.vvp $reset_tb $rtl]
    set unknown_rtl [figure [run "running the RTL reset test" reset_rtl.log {vvp -n reset_rtl.vvp}] \
        unknown_outputs]
    puts "logic: RTL has $unknown_rtl unknown output bits after reset"
    run "compiling the gate reset test" reset_gates_compile.log \
        [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o reset_gates.vvp $reset_tb $gates \
             [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v]]
    set unknown_gates [figure [run "running the gate reset test" reset_gates.log \
        {vvp -n reset_gates.vvp}] unknown_outputs]
    puts "logic: gates have $unknown_gates unknown output bits after reset"

    puts "failures = $failures"
    puts "unknown_outputs = [expr {$unknown_rtl + $unknown_gates}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic::main message]} {
        puts stderr "logic: $message"
        exit 1
    }
}
