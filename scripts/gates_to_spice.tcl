# Gate netlist to SPICE

# Output pins of the kit cells. An output may be left open, an input never.
set output_pins {X Y Q Q_N HI LO COUT SUM GCLK Z}

# Power pins and the rails they join
array set rail_of_pin {VGND VSS VNB VSS VPWR VDD VPB VDD}

proc fail {message} {
    puts stderr "gates_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Read the pin order of every kit cell
proc read_cells {path} {
    global cell_pins
    set text [string map [list "\r" ""] [read_text $path]]

    # join continuation lines
    regsub -all {\n\+} $text { } text

    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set cell_pins($name) [regexp -all -inline {\S+} $pins]
        }
    }
    if {[array size cell_pins] == 0} {
        fail "no subcircuits in $path"
    }
}

# Map a Verilog name to a SPICE node name
proc node_name {name {index ""}} {
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    set node [regsub -all {[^A-Za-z0-9_]} $name _]
    if {$index ne ""} {
        append node $index
    }
    return $node
}

# Expand one expression into a list of bit nodes, most significant first
proc expand {expression} {
    global vectors
    set expression [string trim $expression]

    # concatenation
    if {[regexp {^\{(.*)\}$} $expression -> inner]} {
        set bits {}
        foreach part [split $inner ,] {
            lappend bits {*}[expand $part]
        }
        return $bits
    }

    # sized constant
    if {[regexp {^(\d+)'([bhd])([0-9a-fA-F_]+)$} $expression -> width base digits]} {
        set digits [string map {_ ""} $digits]
        switch $base {
            b {
                if {![regexp {^[01]+$} $digits]} {
                    fail "constant not understood: $expression"
                }
                set value [expr "0b$digits"]
            }
            h { set value [expr "0x$digits"] }
            d {
                if {![regexp {^[0-9]+$} $digits]} {
                    fail "constant not understood: $expression"
                }
                set value [scan $digits %d]
            }
        }
        set bits {}
        for {set i [expr {$width - 1}]} {$i >= 0} {incr i -1} {
            lappend bits [expr {($value >> $i) & 1 ? "VDD" : "VSS"}]
        }
        return $bits
    }

    # single bit of a vector
    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*(\d+)\s*\]$} $expression -> name index]} {
        if {![info exists vectors($name)]} {
            fail "bit select of undeclared vector: $expression"
        }
        lassign $vectors($name) high low
        if {$index < min($high, $low) || $index > max($high, $low)} {
            fail "index out of range: $expression"
        }
        return [list [node_name $name $index]]
    }

    # part of a vector
    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\[\s*(\d+)\s*:\s*(\d+)\s*\]$} $expression -> name first last]} {
        if {![info exists vectors($name)]} {
            fail "part select of undeclared vector: $expression"
        }
        set step [expr {$first >= $last ? -1 : 1}]
        set bits {}
        for {set i $first} {$i != $last + $step} {incr i $step} {
            lappend bits [node_name $name $i]
        }
        return $bits
    }

    # whole net
    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $expression -> name]} {
        if {[info exists vectors($name)]} {
            lassign $vectors($name) high low
            set step [expr {$high >= $low ? -1 : 1}]
            set bits {}
            for {set i $high} {$i != $low + $step} {incr i $step} {
                lappend bits [node_name $name $i]
            }
            return $bits
        }
        if {![info exists ::scalars($name)]} {
            fail "undeclared net: $expression"
        }
        return [list [node_name $name]]
    }

    fail "expression not understood: $expression"
}

# Union of nets joined by assign
proc find {node} {
    global parent
    while {[info exists parent($node)] && $parent($node) ne $node} {
        set node $parent($node)
    }
    return $node
}

proc join_nets {first second} {
    global parent
    foreach node [list $first $second] {
        if {![info exists parent($node)]} {
            set parent($node) $node
        }
    }
    set first [find $first]
    set second [find $second]
    if {$first ne $second} {
        set parent($second) $first
    }
}

# Check the arguments
if {[llength $argv] < 2 || [llength $argv] > 3} {
    fail "usage: tclsh gates_to_spice.tcl NETLIST.v MODULE ?CELLS.spice?"
}
lassign $argv netlist_path module_name cells_path
if {$cells_path eq ""} {
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set cells_path [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

read_cells $cells_path
set text [read_text $netlist_path]

# Strip comments and attributes
regsub -all {/\*.*?\*/} $text { } text
regsub -all {\(\*.*?\*\)} $text { } text
regsub -all {//[^\n]*} $text { } text

# Cut out the module
set header ""
set body ""
foreach {start end} [concat {*}[regexp -all -indices -inline {\mmodule\s+[^\s(;]+} $text]] {
    set name [lindex [string range $text $start $end] 1]
    if {$name ne $module_name} {
        continue
    }
    set close [string first ";" $text $end]
    set finish [regexp -inline -indices -start $close {\mendmodule\M} $text]
    if {$close < 0 || $finish eq ""} {
        fail "module $module_name has no end in $netlist_path"
    }
    set header [string range $text [expr {$end + 1}] [expr {$close - 1}]]
    set body [string range $text [expr {$close + 1}] [expr {[lindex $finish 0 0] - 1}]]
    break
}
if {$body eq ""} {
    fail "module $module_name not found in $netlist_path"
}
if {![regexp {^\s*(\([^()]*\))?\s*$} $header]} {
    fail "header of $module_name not understood"
}
set port_names [regexp -all -inline {[^\s(),]+} $header]

# Parse the statements
set instances {}
set assigns {}
set directions [dict create]
foreach statement [split $body ";"] {
    set statement [string trim [regsub -all {\s+} $statement " "]]
    if {$statement eq ""} {
        continue
    }

    # declarations
    if {[regexp {^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$} $statement -> kind high low names]} {
        foreach name [split $names ,] {
            set name [string trim $name]
            if {![regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)$} $name]} {
                fail "declaration not understood: $statement"
            }
            if {$high ne ""} {
                set vectors($name) [list $high $low]
            } else {
                set scalars($name) 1
            }
            if {$kind ne "wire"} {
                dict set directions $name $kind
            }
        }
        continue
    }

    # assigns
    if {[regexp {^assign\s+(.+?)\s*=\s*(.+)$} $statement -> target source]} {
        lappend assigns [list $target $source]
        continue
    }

    # cell instances with named pins only
    if {[regexp {^(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\((.*)\)$} $statement -> cell instance connections]} {
        set pins [dict create]
        set rest [string trim $connections]
        while {$rest ne ""} {
            if {![regexp {^\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)\s*(?:,\s*)?(.*)$} $rest -> pin expression rest]} {
                fail "connection not understood in $instance: $rest"
            }
            if {[dict exists $pins $pin]} {
                fail "pin $pin connected twice in $instance"
            }
            dict set pins $pin [string trim $expression]
        }
        lappend instances [list $cell $instance $pins]
        continue
    }

    fail "line not understood: $statement"
}

# List the ports, vectors from their lowest index (F1 to F6)
set ports {}
foreach name $port_names {
    if {![dict exists $directions $name]} {
        fail "port $name has no direction"
    }
    set bits [expand $name]
    if {[info exists vectors($name)] && [lindex $vectors($name) 0] > [lindex $vectors($name) 1]} {
        set bits [lreverse $bits]
    }
    foreach node $bits {
        lappend ports $node
        set is_port($node) 1
    }
}

# Join the nets of every assign
foreach pair $assigns {
    lassign $pair target source
    set target_bits [expand $target]
    set source_bits [expand $source]
    if {[llength $target_bits] != [llength $source_bits]} {
        fail "width mismatch in assign $target = $source"
    }
    foreach a $target_bits b $source_bits {
        join_nets $a $b
    }
}

# Name each joined group after its rail, else its port, else its first name
foreach node [array names parent] {
    lappend members([find $node]) $node
}
foreach root [array names members] {
    set rails {}
    set group_ports {}
    foreach node $members($root) {
        if {$node in {VDD VSS}} {
            lappend rails $node
        } elseif {[info exists is_port($node)]} {
            lappend group_ports $node
        }
    }
    set rails [lsort -unique $rails]
    if {[llength $rails] > 1} {
        fail "assigns short VDD to VSS"
    }
    if {[llength $group_ports] > 1} {
        fail "assigns short ports [lsort $group_ports]"
    }
    if {[llength $rails] == 1 && [llength $group_ports] == 1} {
        fail "assign ties port $group_ports to $rails"
    }
    if {[llength $rails] == 1} {
        set name $rails
    } elseif {[llength $group_ports] == 1} {
        set name $group_ports
    } else {
        set name [lindex [lsort $members($root)] 0]
    }
    foreach node $members($root) {
        set alias($node) $name
    }
}

proc resolve {node} {
    global alias
    if {[info exists alias($node)]} {
        return $alias($node)
    }
    return $node
}

# Refuse names that SPICE would merge, as it ignores case
set seen(vdd) "the rail VDD"
set seen(vss) "the rail VSS"
foreach name [lsort [concat [array names scalars] [array names vectors]]] {
    foreach node [expand $name] {
        set key [string tolower $node]
        if {[info exists seen($key)] && $seen($key) ne $name} {
            fail "$name and $seen($key) both become $node in SPICE"
        }
        set seen($key) $name
    }
}

# Write the subcircuit
set lines [list ".subckt $module_name [join [concat $ports VDD VSS]]"]
foreach item $instances {
    lassign $item cell instance pins
    if {![info exists cell_pins($cell)]} {
        fail "unknown cell $cell in $instance"
    }
    set nodes {}
    foreach pin $cell_pins($cell) {
        if {[info exists rail_of_pin($pin)]} {
            if {[dict exists $pins $pin]} {
                fail "power pin $pin connected in $instance"
            }
            lappend nodes $rail_of_pin($pin)
            continue
        }
        if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
            if {$pin ni $output_pins} {
                fail "input $pin of $instance is not connected"
            }
            lappend nodes [node_name $instance]_$pin
            continue
        }
        set bits [expand [dict get $pins $pin]]
        if {[llength $bits] != 1} {
            fail "pin $pin of $instance needs one bit"
        }
        lappend nodes [resolve [lindex $bits 0]]
        dict unset pins $pin
    }
    foreach pin [dict keys $pins] {
        if {[dict get $pins $pin] ne ""} {
            fail "cell $cell has no pin $pin (in $instance)"
        }
    }
    lappend lines "X[node_name $instance] [join $nodes] $cell"
}
lappend lines ".ends $module_name"

puts [join $lines "\n"]
puts stderr "gates_to_spice: $module_name, [llength $instances] cells, [llength $ports] ports"
