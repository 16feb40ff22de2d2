# test_seq place and route

namespace eval flow {
    variable corners {slow fast}
}

proc flow::read_file {path} {
    if {![file readable $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Routing violations in a detailed router marker report, where each marker
# starts with "violation type:" and its detail lines are indented
proc flow::drc_count {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string match "violation type: *" $line]} {
            incr count
        } elseif {![string match "\t*" $line] && ![string match " *" $line]} {
            error "garbled routing report line: $line"
        }
    }
    return $count
}

# Last figure of a log line pattern, which must match exactly one integer
proc flow::last_count {text pattern what} {
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "no $what in the route log"
    }
    return [scan [lindex $matches end] %d]
}

# Violations left after routing, from the marker report and the route log
proc flow::violations {drc_text route_log} {
    set drc [drc_count $drc_text]
    set logged [last_count $route_log {Number of violations = (\d+)\.$} "routing violation count"]
    if {$logged != $drc} {
        error "the route log ends with $logged routing violations, the report has $drc"
    }
    set antenna [last_count $route_log {\[INFO ANT-0002\] Found (\d+) net violations\.$} \
        "antenna check"]
    return [dict create drc $drc antenna $antenna total [expr {$drc + $antenna}]]
}

# Worst setup and hold slack over the corners, from lines
# "corner NAME", "setup NS" and "hold NS"
proc flow::worst_slacks {text} {
    variable corners
    set slacks [dict create]
    set corner ""
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != 2} {
            error "slack report line $line_number is garbled: $line"
        }
        lassign $fields key value
        if {$key eq "corner"} {
            if {$value ni $corners} {
                error "slack report line $line_number names an unknown corner $value"
            }
            set corner $value
            continue
        }
        if {$key ni {setup hold} || $corner eq ""} {
            error "slack report line $line_number is garbled: $line"
        }
        if {![string is double -strict $value] || abs($value) >= 1e20} {
            error "slack report line $line_number has no finite slack: $line"
        }
        if {[dict exists $slacks $corner $key]} {
            error "slack report gives $key twice for corner $corner"
        }
        dict set slacks $corner $key $value
    }

    set worst [dict create]
    foreach key {setup hold} {
        foreach name $corners {
            if {![dict exists $slacks $name $key]} {
                error "slack report has no $key slack for corner $name"
            }
            set value [dict get $slacks $name $key]
            if {![dict exists $worst $key] || $value < [dict get $worst $key]} {
                dict set worst $key $value
            }
        }
    }
    return $worst
}

# Run the stock flow with its output in a log, naming each step as it starts
proc flow::run_flow {root work} {
    global env
    set command [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work ROOT=$root NUM_CORES=2]
    set log [open [file join $work flow.log] w]
    set pipe [open "|$command 2>@1" r]
    set seen {}
    while {[gets $pipe line] >= 0} {
        puts $log $line
        if {([regexp {^Running \S+, stage (\S+)} $line - step]
                || [regexp {logs/\S+/(\d_\d_\w+)\.log} $line - step]) && $step ni $seen} {
            lappend seen $step
            puts "flow: $step"
            flush stdout
        }
    }
    close $log
    if {[catch {close $pipe} message]} {
        error "the flow failed, see [file join $work flow.log]: $message"
    }
}

proc flow::main {} {
    global env
    set root [pwd]
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set"
    }
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work [file join $root build flow]
    }

    # Clear an earlier run, so that no stale report is read
    file mkdir $work
    foreach folder {logs objects reports results} {
        file delete -force [file join $work $folder]
    }

    puts "flow: test_seq on sky130hd in $work"
    run_flow $root $work

    set reports [file join $work reports sky130hd test_seq base]
    set logs [file join $work logs sky130hd test_seq base]
    set violations [violations [read_file [file join $reports 5_route_drc.rpt]] \
        [read_file [file join $logs 5_2_route.log]]]
    set slacks [worst_slacks [read_file [file join $reports 6_corner_slack.rpt]]]
    puts "flow: [dict get $violations drc] routing and [dict get $violations antenna] antenna violations"

    puts "violations = [dict get $violations total]"
    puts "setup_slack_ns = [format %.4f [dict get $slacks setup]]"
    puts "hold_slack_ns = [format %.4f [dict get $slacks hold]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flow::main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
