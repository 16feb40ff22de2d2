# Yield of a mismatch sweep against row limits

namespace eval sweep {}

# Values of each row, in sample order, from a values.csv of sign-off
proc sweep::read_values {path} {
    if {![file readable $path]} {
        error "no values file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path:$line_number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "$path:$line_number: value is not a number: '$value'"
        }
        dict lappend values $row $value
    }
    return $values
}

# Count, passes against an upper limit, worst, mean and standard deviation of one row
proc sweep::yield {values row limit} {
    if {![dict exists $values $row]} {
        error "no values of row $row"
    }
    set list [dict get $values $row]
    set count [llength $list]
    set passed 0
    set sum 0.0
    foreach value $list {
        if {$value <= $limit} {
            incr passed
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $list {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    return [dict create samples $count passed $passed \
        worst [tcl::mathfunc::max {*}$list] mean $mean sigma $sigma]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
        puts stderr "usage: sweep_yield.tcl VALUES.csv ROW LIMIT ?ROW LIMIT ...?"
        exit 2
    }
    if {[catch {
        set values [sweep::read_values [lindex $argv 0]]
        puts "row     samples  within limit  worst    mean     sigma"
        foreach {row limit} [lrange $argv 1 end] {
            set result [sweep::yield $values $row $limit]
            dict with result {}
            puts [format "%-7s %7d  %5d (%5.1f %%)  %-8.4g %-8.4g %.4g" $row $samples $passed \
                [expr {100.0 * $passed / $samples}] $worst $mean $sigma]
        }
    } message]} {
        puts stderr "sweep_yield: $message"
        exit 1
    }
}
