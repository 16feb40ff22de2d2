# Parallel finger merge of an extracted netlist

namespace eval merge {
    # kit transistors, whose fingers the extraction writes one by one
    variable mos_pattern {^sky130_fd_pr__[np]fet_}
    variable junctions {ad as pd ps}
}

# Lines of a SPICE file with continuation lines joined
proc merge::read_lines {path} {
    if {![file readable $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path starts with a continuation line"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# A node name that ngspice reads plainly inside a subcircuit, refusing two names that
# become one. The names seen so far are kept in a dict variable of the caller.
proc merge::plain_node {name seen_name} {
    upvar 1 $seen_name seen
    set plain [regsub -all {[^A-Za-z0-9_]} $name _]
    if {[dict exists $seen $plain] && [dict get $seen $plain] ne $name} {
        error "nodes $name and [dict get $seen $plain] would both be named $plain"
    }
    dict set seen $plain $name
    return $plain
}

# The one subcircuit of an extraction, as its ports and its element lines
proc merge::subcircuit {path} {
    set ports {}
    set body {}
    set state before
    foreach line [read_lines $path] {
        set words [regexp -all -inline {\S+} [regsub {\s\$.*$} $line ""]]
        set first [string tolower [lindex $words 0]]
        switch -- $state {
            before {
                if {$first eq ".subckt"} {
                    set ports [lrange $words 2 end]
                    set state inside
                }
            }
            inside {
                if {$first eq ".ends"} {
                    set state after
                } elseif {$first ne "" && [string index $first 0] ne "*"} {
                    lappend body $words
                }
            }
            after {
                if {$first eq ".subckt"} {
                    error "$path holds more than one subcircuit"
                }
            }
        }
    }
    if {$state eq "before"} {
        error "$path holds no subcircuit"
    }
    if {$state eq "inside"} {
        error "$path ends inside its subcircuit, with no .ends"
    }
    return [list $ports $body]
}

# Element lines with every node made plain, as {name nodes model values}
proc merge::plain_elements {ports body} {
    set seen [dict create]
    set plain_ports [lmap port $ports {plain_node $port seen}]
    set elements {}
    foreach words $body {
        set name [lindex $words 0]
        switch -- [string tolower [string index $name 0]] {
            x {
                set first_value [lsearch -glob [lrange $words 1 end] *=*]
                set fields [expr {$first_value < 0 ? [lrange $words 1 end] : [lrange $words 1 $first_value]}]
                set model [lindex $fields end]
                set nodes [lrange $fields 0 end-1]
                set values [lrange $words [llength $fields]+1 end]
            }
            c {
                if {[llength $words] != 4} {
                    error "capacitor $name is not two nodes and a value"
                }
                set nodes [lrange $words 1 2]
                set model ""
                set values [lrange $words 3 end]
            }
            default {
                error "element $name is neither a device nor a capacitor"
            }
        }
        lappend elements [list $name [lmap node $nodes {plain_node $node seen}] $model $values]
    }
    return [list $plain_ports $elements]
}

# Parameters of a device as a dict, each given once
proc merge::parameters {name values} {
    set parameters [dict create]
    foreach value $values {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $value -> key number]} {
            error "device $name has a garbled parameter: $value"
        }
        set key [string tolower $key]
        if {[dict exists $parameters $key]} {
            error "device $name gives $key twice"
        }
        dict set parameters $key $number
    }
    return $parameters
}

# Merge the transistors that share model, size and terminals, drain and source either way.
# Each merged device is written once with m and mult set to its count, so that it carries
# the current of all and the kit draws its mismatch for the whole width, and with the mean
# of the fingers' junctions, so that the junctions add up as drawn.
proc merge::devices {elements} {
    variable mos_pattern
    variable junctions
    set groups [dict create]
    set order {}
    set merged {}
    foreach element $elements {
        lassign $element name nodes model values
        if {![regexp $mos_pattern $model]} {
            lappend order [list element $element]
            continue
        }
        if {[llength $nodes] != 4} {
            error "transistor $name has [llength $nodes] terminals"
        }
        set parameters [parameters $name $values]
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "transistor $name has no $key"
            }
        }
        if {[dict exists $parameters m] || [dict exists $parameters mult]} {
            error "transistor $name is already multiplied"
        }
        lassign $nodes drain gate source body
        set ends [lsort [list $drain $source]]
        set sizes [dict remove $parameters {*}$junctions]
        set key [list $ends $gate $body $model [lsort -stride 2 -index 0 $sizes]]
        if {![dict exists $groups $key]} {
            lappend order [list group $key]
        }
        dict lappend groups $key [list $name $nodes $parameters]
    }
    set lines {}
    foreach entry $order {
        lassign $entry type value
        if {$type eq "element"} {
            lassign $value name nodes model values
            lappend lines [join [concat $name $nodes $model $values]]
            continue
        }
        set fingers [dict get $groups $value]
        set count [llength $fingers]
        lassign [lindex $fingers 0] name nodes parameters
        set model [lindex $value 3]
        set words [concat $name $nodes $model]
        foreach {key number} [dict remove $parameters {*}$junctions] {
            lappend words $key=$number
        }
        # Take each finger's junctions on the ends as the first finger names them, because
        # a finger drawn the other way round has its drain on the first one's source.
        set drain [lindex $nodes 0]
        foreach junction $junctions {
            dict set totals $junction 0.0
        }
        foreach finger $fingers {
            lassign $finger finger_name finger_nodes finger_parameters
            set turned [expr {[lindex $finger_nodes 0] ne $drain}]
            foreach junction $junctions {
                if {![dict exists $finger_parameters $junction]} {
                    error "transistor $finger_name has no $junction"
                }
                set number [dict get $finger_parameters $junction]
                if {![string is double -strict $number]} {
                    error "transistor $finger_name has $junction $number, not a number"
                }
                if {$turned} {
                    set junction [string map {ad as as ad pd ps ps pd} $junction]
                }
                dict set totals $junction [expr {[dict get $totals $junction] + $number}]
            }
        }
        foreach junction $junctions {
            lappend words $junction=[format %.6g [expr {[dict get $totals $junction] / $count}]]
        }
        if {$count > 1} {
            lappend words m=$count mult=$count
        }
        lappend lines [join $words]
    }
    return $lines
}

# Write the merged subcircuit under a name of its own
proc merge::netlist {source target name} {
    lassign [subcircuit $source] ports body
    lassign [plain_elements $ports $body] ports elements
    set lines [devices $elements]
    set fingers [llength [lsearch -all -index 2 -regexp $elements {^sky130_fd_pr__[np]fet_}]]
    set devices [llength [lsearch -all -regexp $lines {sky130_fd_pr__[np]fet_}]]
    set channel [open $target w]
    puts $channel "* $name, extracted by Magic, parallel fingers merged (written by scripts/merge_devices.tcl)"
    puts $channel ".subckt $name [join $ports]"
    puts $channel [join $lines \n]
    puts $channel ".ends $name"
    close $channel
    return [list $fingers $devices]
}

if {[info script] eq $::argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: merge_devices.tcl EXTRACTED MERGED NAME"
        exit 2
    }
    lassign $argv source target name
    if {[catch {merge::netlist $source $target $name} counts]} {
        puts stderr "merge_devices: $counts"
        exit 1
    }
    lassign $counts fingers devices
    puts "merge_devices: $name, $fingers transistor fingers written as $devices devices"
}
