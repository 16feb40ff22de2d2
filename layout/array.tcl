# Capacitor array with its switches

load mdac_array
set mdac_array_snap [snap]
snap internal

namespace eval mdac_array {

    # Mirror line of the drawing steps, empty when they draw as given
    variable mirror {}

    # Map a y coordinate through the mirror line
    proc flip_y {y} {
        variable mirror
        if {$mirror eq ""} {return $y}
        return [expr {2.0 * $mirror - $y}]
    }

    # Paint one rectangle, corners in um
    proc rect {layer x1 y1 x2 y2} {
        set y1 [flip_y $y1]
        set y2 [flip_y $y2]
        box [format %.3fum $x1] [format %.3fum [expr {min($y1, $y2)}]] \
            [format %.3fum $x2] [format %.3fum [expr {max($y1, $y2)}]]
        paint $layer
    }

    # Draw a kit via centred on a point
    proc via {level x y} {
        set y [flip_y $y]
        set half [dict get {1 0.13 2 0.14 3 0.16 4 0.59} $level]
        box [format %.3fum [expr {$x - $half}]] [format %.3fum [expr {$y - $half}]] \
            [format %.3fum [expr {$x + $half}]] [format %.3fum [expr {$y + $half}]]
        sky130::via${level}_draw
    }

    # Label a port on its stub and record it for the caller
    proc pin {name layer edge x1 y1 x2 y2} {
        foreach corner {x1 y1 x2 y2} {
            set $corner [expr {double([format %.3f [set $corner]])}]
        }
        rect $layer $x1 $y1 $x2 $y2
        box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
        label $name c $layer
        port make
        set ::pins(mdac_array,$name) [list $layer $edge $x1 $y1 $x2 $y2]
    }

    # Describe each switch device by its generator call, boundary size,
    # outer and inner stripes, stripe bottom and gate pads (y1 y2 x1 x2),
    # all relative to the device centre
    variable devices {
        in_n {gen nfet_01v8_lvt args {w 2 l 0.15 nf 2 viagb 100} width 2.1 height 3.57
              outer {-0.48 0.48} inner {0} stripe -1.0
              top {1.16 1.39 0.095 0.385} bottom {-1.39 -1.16 -0.385 -0.095}}
        in_p {gen pfet_01v8_lvt args {w 2 l 0.35 nf 4 botc 0 viagb 100} width 3.7 height 3.31
              outer {-1.28 0 1.28} inner {-0.64 0.64} stripe -1.18
              top {1.025 1.255 -1.115 1.115} bottom {}}
        fb_n {gen nfet_01v8_lvt args {w 3 l 0.15 nf 4 viagb 100} width 3.06 height 4.57
              outer {-0.96 0 0.96} inner {-0.48 0.48} stripe -1.5
              top {1.66 1.89 -0.385 0.865} bottom {-1.89 -1.66 -0.865 0.385}}
        fb_p {gen pfet_01v8_lvt args {w 3 l 0.35 nf 4 botc 0 viagb 100} width 3.7 height 4.31
              outer {-1.28 0 1.28} inner {-0.64 0.64} stripe -1.68
              top {1.525 1.755 -1.115 1.115} bottom {}}
        top_n {gen nfet_01v8_lvt args {w 3 l 0.5 nf 2 botc 0 viagb 100} width 2.72 height 4.26
               outer {-0.79 0.79} inner {0} stripe -1.655
               top {1.505 1.735 -0.625 0.625} bottom {}}
    }

    # Place a switch device with its boundary bottom at y, centred on x,
    # and strap its stripes: outer ones low in metal2 out to the side
    # given by reach, inner ones higher up with a via2 at the centre.
    # Returns the device centre y.
    proc device {name kind x y reach} {
        variable devices
        set d [dict get $devices $kind]
        variable mirror
        set half [expr {[dict get $d width] / 2.0}]
        set bottom [expr {$mirror eq "" ? $y : [flip_y [expr {$y + [dict get $d height]}]]}]
        box [format %.3fum [expr {$x - $half}]] [format %.3fum $bottom] \
            [format %.3fum [expr {$x - $half}]] [format %.3fum $bottom]
        magic::gencell sky130::sky130_fd_pr__[dict get $d gen] $name {*}[dict get $d args]
        if {$mirror ne ""} {
            select cell $name
            upsidedown
            select clear
        }
        set cy [expr {$y + [dict get $d height] / 2.0}]
        set base [expr {$cy + [dict get $d stripe]}]

        # strap the outer stripes low
        set outer [dict get $d outer]
        set left [expr {min([lindex $outer 0] - 0.18, $reach - 0.19)}]
        set right [expr {max([lindex $outer end] + 0.18, $reach + 0.19)}]
        rect m2 [expr {$x + $left}] [expr {$base + 0.1}] [expr {$x + $right}] [expr {$base + 0.5}]
        foreach stripe $outer {
            via 1 [expr {$x + $stripe}] [expr {$base + 0.3}]
        }

        # strap the inner stripes high
        set inner [dict get $d inner]
        rect m2 [expr {$x + min([lindex $inner 0], 0) - 0.2}] [expr {$base + 0.8}] \
            [expr {$x + max([lindex $inner end], 0) + 0.2}] [expr {$base + 1.9}]
        foreach stripe $inner {
            via 1 [expr {$x + $stripe}] [expr {$base + 1.0}]
        }
        via 2 $x [expr {$base + 1.6}]
        return $cy
    }

    # Find the via2 on the inner strap
    proc inner_y {kind cy} {
        variable devices
        return [expr {$cy + [dict get $devices $kind stripe] + 1.6}]
    }

    # Find the outer strap, where the side connection lands
    proc outer_y {kind cy} {
        variable devices
        return [expr {$cy + [dict get $devices $kind stripe] + 0.3}]
    }

    # Join the gate pads in metal1 and run each bar out to x_gate.
    # Returns the bar centres.
    proc gate {kind x cy x_gate} {
        variable devices
        set result {}
        foreach side {top bottom} {
            set pads [dict get $devices $kind $side]
            if {$pads eq ""} continue
            lassign $pads y1 y2 x1 x2
            set bar_left [expr {min($x + $x1, $x_gate - 0.18)}]
            set bar_right [expr {max($x + $x2, $x_gate + 0.18)}]
            rect m1 $bar_left [expr {$cy + $y1}] $bar_right [expr {$cy + $y2}]
            lappend result [expr {$cy + ($y1 + $y2) / 2.0}]
        }
        return $result
    }

    # List the names that the drawing steps share
    variable shared {
        units unit_width unit_height channel row_pitch bank_x slice_pitch array_x
        vdd_strap vss_strap row_refn row_refp row_fbp row_inp row_inn buses bus_shields
        clock_lines slice_count bank_right riser_x wires feedback_slices
        switch_gates array_y array_right array_top centre_y east_edge north_edge
        sp_bar sn_bar descent
    }
    # Link the shared names into the calling step
    proc shared {} {
        uplevel 1 {foreach shared_name $::mdac_array::shared {variable $shared_name}}
    }

    # Size the array grid, whose columns and rows 0 and 5 are dummies. The row
    # pitch leaves room for a metal3 shield strip between the bottom plates.
    variable unit_width 10.66
    variable unit_height 9.2
    variable channel 4.6
    variable row_pitch 11.8

    # Place the units by name, side, column and row. The P units fill the outer
    # columns and the N units the inner ones, so that every column carries one
    # summing node. Each side's units 7 and 8 sit on a diagonal through the
    # centre, each pair of DAC units is point-symmetric about it, and each N unit
    # sits one column inward of the P unit of its number.
    variable units {
        P1 P 1 1  P7 P 1 2  P3 P 1 3  P5 P 1 4
        N1 N 2 1  N7 N 2 2  N3 N 2 3  N5 N 2 4
        N6 N 3 1  N4 N 3 2  N8 N 3 3  N2 N 3 4
        P6 P 4 1  P4 P 4 2  P8 P 4 3  P2 P 4 4
    }

    # Plan the floor
    variable bank_x 8.0
    variable slice_pitch 6.0
    variable array_x [expr {$bank_x + 6.0}]
    variable vdd_strap {2.0 4.0}
    variable vss_strap {4.8 6.8}

    # Find the left edge of array column i
    proc column_x {i} {
        variable array_x
        variable unit_width
        variable channel
        return [expr {$array_x + $i * ($unit_width + $channel)}]
    }

    # Find the centre of track k in the channel right of column i
    proc track_x {i k} {
        variable unit_width
        return [expr {[column_x $i] + $unit_width + 0.6 + 0.8 * $k}]
    }

    # Find the bottom edge of array row j
    proc row_y {j} {
        variable array_y
        variable row_pitch
        return [expr {$array_y + $j * $row_pitch}]
    }

    # Find the summing stripe of column i, in metal5 over the plate centre
    proc stripe_x {i} {
        return [expr {[column_x $i] + 4.6}]
    }

    # Draw the plates of a dummy of the rows under the summing bars by hand, to
    # the kit's 8.8 um unit. Its top plate is contacted later at the corners alone.
    proc bar_dummy {x y} {
        rect m3 $x $y [expr {$x + 10.66}] [expr {$y + 9.2}]
        rect mimcap [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + 9.0}] [expr {$y + 9.0}]
    }

    # Connect one unit's top plate to its stripe with one via4
    proc top_tap {instance} {
        variable units
        set name [string range $instance 2 end]
        set index [lsearch -exact $units $name]
        lassign [lrange $units $index [expr {$index + 3}]] name side i j
        via 4 [stripe_x $i] [expr {[row_y $j] + 4.6}]
    }
}

proc mdac_array::bank {} {
    shared

    # Set the rows of the switch bank by boundary bottom
    set row_refn 3.5
    set row_refp 9.6
    set row_fbp 14.5
    set row_inp 19.41
    set row_inn 24.22

    # Run metal4 buses across the bank. RESN and RESP lie 1.5 um apart between
    # two VSS shields 1.5 um off, so that both buses have the same neighbours and
    # neither sees an input.
    set buses {
        VREFN {5.6 6.6}  VREFP {10.9 11.9}
        RESN {14.4 15.4} RESP {16.9 17.9}
        VINP {21.4 22.4} VINN {23.4 24.4}
    }
    set bus_shields {{12.4 12.9} {19.4 19.9}}

    # Keep metal3 lines below the bank for the feedback clocks
    set clock_lines {PH2 {1.0 1.5} PH2B {2.0 2.5}}

    set slice_count [expr {[llength $units] / 4}]
    set bank_right [expr {$bank_x + $slice_count * $slice_pitch}]
    set riser_x {}
    foreach {clock offset} {PH2 1.0 PH2B 2.0 PH1B 3.0 PH1 4.0 PH1E 5.5} {
        dict set riser_x $clock [expr {$bank_right + $offset}]
    }

    # Draw the switch slices, one per unit in channel order
    set slice 0
    set wires {}
    set feedback_slices {}
    set switch_gates {}
    foreach {name side i j} $units {
        set number [string index $name 1]
        set x0 [expr {$bank_x + $slice * $slice_pitch}]
        set x [expr {$x0 + 3.9}]
        set x_side [expr {$x + 1.75}]
        set x_gate [expr {$x - 2.1}]
        set line_low [list [expr {$x0 + 1.1}] [expr {$x0 + 1.6}]]
        set line_high [list [expr {$x0 + 0.3}] [expr {$x0 + 0.8}]]
        set input [expr {$side eq "P" ? "VINP" : "VINN"}]

        # draw the input switch pair
        set cy_n [device XS${name}_n in_n $x $row_inn 1.75]
        set cy_p [device XS${name}_p in_p $x $row_inp 1.75]
        set y_low [outer_y in_p $cy_p]
        set y_high [outer_y in_n $cy_n]
        rect m3 [expr {$x_side - 0.2}] [expr {$y_low - 0.2}] [expr {$x_side + 0.2}] [expr {$y_high + 0.2}]
        via 2 $x_side $y_low
        via 2 $x_side $y_high
        via 3 $x_side [expr {[lindex [dict get $buses $input] 0] + 0.5}]
        gate in_n $x $cy_n $x_gate
        gate in_p $x $cy_p $x_gate
        if {$number >= 7} {
            # draw the feedback switch with its PMOS split in two halves
            set feedback [expr {$side eq "P" ? "RESP" : "RESN"}]
            set cy_fn [device XF${name}_n fb_n $x $row_refn 1.75]
            set cy_fp_low [device XF${name}_pa fb_p $x $row_refp 1.75]
            set cy_fp_high [device XF${name}_pb fb_p $x $row_fbp 1.75]
            set y_low [outer_y fb_n $cy_fn]
            set y_high [outer_y fb_p $cy_fp_high]
            set y_bus [expr {[lindex [dict get $buses $feedback] 0] + 0.5}]
            rect m3 [expr {$x_side - 0.2}] [expr {$y_low - 0.2}] [expr {$x_side + 0.2}] [expr {max($y_bus, $y_high) + 0.2}]
            via 2 $x_side $y_low
            via 2 $x_side [outer_y fb_p $cy_fp_low]
            via 2 $x_side $y_high
            via 3 $x_side $y_bus

            # take the feedback clocks from the lines below the bank
            set gates_low [gate fb_n $x $cy_fn $x_gate]
            set gates_high [concat [gate fb_p $x $cy_fp_low $x_gate] [gate fb_p $x $cy_fp_high $x_gate]]
            set bottom_plate_low [inner_y fb_n $cy_fn]
            lappend feedback_slices [list $line_low $line_high $gates_low $gates_high]
        } else {
            # draw the reference switches, each with its own control line
            set cy_rn [device XN${name}_n in_n $x $row_refn 1.75]
            set cy_rp [device XP${name}_p in_p $x $row_refp 1.75]
            set y_n [outer_y in_n $cy_rn]
            set y_p [outer_y in_p $cy_rp]
            set bus_n [expr {[lindex [dict get $buses VREFN] 0] + 0.5}]
            set bus_p [expr {[lindex [dict get $buses VREFP] 0] + 0.5}]
            rect m3 [expr {$x_side - 0.2}] [expr {$y_n - 0.2}] [expr {$x_side + 0.2}] [expr {$bus_n + 0.2}]
            via 2 $x_side $y_n
            via 3 $x_side $bus_n
            rect m3 [expr {$x_side - 0.2}] [expr {$y_p - 0.2}] [expr {$x_side + 0.2}] [expr {$bus_p + 0.2}]
            via 2 $x_side $y_p
            via 3 $x_side $bus_p

            # steer the P side with DNk and UPBk, the N side with UPk and DNBk
            if {$side eq "P"} {
                set control_low DN$number
                set control_high UPB$number
            } else {
                set control_low UP$number
                set control_high DNB$number
            }
            set gates_low [gate in_n $x $cy_rn $x_gate]
            set gates_high [gate in_p $x $cy_rp $x_gate]
            set bottom_plate_low [inner_y in_n $cy_rn]
            lappend switch_gates [list $control_low $line_low $gates_low $control_high $line_high $gates_high]
        }

        # run the gate lines up the gap left of the devices
        foreach {line targets} [list $line_low $gates_low $line_high $gates_high] {
            lassign $line x1 x2
            set top [expr {[tcl::mathfunc::max {*}$targets] + 0.18}]
            rect m2 $x1 [expr {$number >= 7 ? 0.8 : 0}] $x2 $top
            foreach y $targets {
                rect m2 $x1 [expr {$y - 0.18}] [expr {$x_gate + 0.13}] [expr {$y + 0.18}]
                via 1 $x_gate $y
            }
        }

        lappend wires [list $name $i $j $x $bottom_plate_low]
        incr slice
    }
}

proc mdac_array::supplies {} {
    shared

    # Run supply rails along the ring bottoms out to the straps
    foreach {row net} [list $row_refn VSS $row_refp VDD $row_fbp VDD $row_inp VDD $row_inn VSS] {
        set strap [expr {$net eq "VDD" ? $vdd_strap : $vss_strap}]
        rect m1 [lindex $strap 0] [expr {$row - 0.115}] $bank_right [expr {$row + 0.115}]
        via 1 [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}] $row
    }
    rect nwell [expr {$bank_x + 1.7}] [expr {$row_refp - 0.265}] [expr {$bank_right + 0.1}] [expr {$row_inp + 3.575}]

    # Run the input clocks along the input rows
    set cy_n [expr {$row_inn + 1.785}]
    set cy_p [expr {$row_inp + 1.655}]
    set clock_rows [list PH1 [expr {$cy_n + 1.275}] PH1 [expr {$cy_n - 1.275}] PH1B [expr {$cy_p + 1.14}]]
    foreach {clock y} $clock_rows {
        set riser [dict get $riser_x $clock]
        rect m1 [expr {$bank_x + 1.6}] [expr {$y - 0.115}] [expr {$riser + 0.5}] [expr {$y + 0.115}]
        via 1 [expr {$riser + 0.25}] $y
    }

    # Feed the feedback clocks below the bank
    foreach {clock span} $clock_lines {
        lassign $span y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        set riser [dict get $riser_x $clock]
        set first [expr {[lindex $feedback_slices 0 1 0] - 0.3}]
        rect m3 $first $y1 [expr {$riser + 0.5}] $y2
        via 2 [expr {$riser + 0.25}] $y
    }
    foreach slice $feedback_slices {
        lassign $slice line_low line_high
        via 2 [expr {([lindex $line_low 0] + [lindex $line_low 1]) / 2.0}] 1.25
        via 2 [expr {([lindex $line_high 0] + [lindex $line_high 1]) / 2.0}] 2.25
    }

    # Bring the clocks up from the south edge
    set riser_top [dict create PH2 1.5 PH2B 2.5 PH1B [expr {$cy_p + 1.32}] PH1 [expr {$cy_n + 1.455}]]
    dict for {clock top} $riser_top {
        set riser [dict get $riser_x $clock]
        rect m2 $riser 0 [expr {$riser + 0.5}] $top
        pin $clock m2 S $riser 0 [expr {$riser + 0.5}] 1.0
    }

    # Label the reference control ports
    foreach slice $switch_gates {
        lassign $slice control_low line_low gates_low control_high line_high gates_high
        pin $control_low m2 S {*}[lindex $line_low 0] 0 [lindex $line_low 1] 1.0
        pin $control_high m2 S {*}[lindex $line_high 0] 0 [lindex $line_high 1] 1.0
    }
}

proc mdac_array::array {} {
    shared

    # Route the bottom plates from the bank to the channels. Each wire drops
    # from its track to a jog level and runs across to its slice. Levels
    # are ordered so that no jog crosses another wire's vertical.
    set count [llength $wires]
    set spans {}
    foreach wire $wires {
        lassign $wire name i j x
        set t [track_x $i [expr {$j - 1}]]
        lappend spans [list $t $x [expr {min($t, $x)}] [expr {max($t, $x)}]]
    }
    set below [lrepeat $count {}]
    for {set a 0} {$a < $count} {incr a} {
        lassign [lindex $spans $a] ta sa lo hi
        for {set b 0} {$b < $count} {incr b} {
            if {$a == $b} continue
            lassign [lindex $spans $b] tb sb
            if {$tb > $lo - 0.6 && $tb < $hi + 0.6} {
                lset below $b [concat [lindex $below $b] $a]
            }
            if {$sb > $lo - 0.6 && $sb < $hi + 0.6} {
                lset below $a [concat [lindex $below $a] $b]
            }
        }
    }
    set level [lrepeat $count 0]
    for {set pass 0} {$pass <= $count} {incr pass} {
        set changed 0
        for {set a 0} {$a < $count} {incr a} {
            foreach b [lindex $below $a] {
                if {[lindex $level $a] <= [lindex $level $b]} {
                    lset level $a [expr {[lindex $level $b] + 1}]
                    set changed 1
                }
            }
        }
        if {!$changed} break
    }
    if {$changed} {error "bottom-plate jogs cannot be ordered"}
    set levels [expr {[tcl::mathfunc::max {*}$level] + 1}]

    # Put the array centre at 69.7 um, level with the amplifier's SP and SN pins
    # in the core, so that the summing lines are mirror images out to the amplifier.
    set jog_base 28.4
    set array_y 35.6
    if {$jog_base + 0.8 * $levels + 0.8 > $array_y} {
        error "$levels bottom-plate jog levels do not fit below the array"
    }

    set index 0
    foreach wire $wires span $spans {
        lassign $wire name i j x y_low
        lassign $span t s lo hi
        set y [expr {$jog_base + 0.2 + 0.8 * [lindex $level $index]}]
        rect m3 [expr {$x - 0.2}] [expr {$y_low - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect m3 [expr {$lo - 0.2}] [expr {$y - 0.2}] [expr {$hi + 0.2}] [expr {$y + 0.2}]
        set tab [row_y $j]
        rect m3 [expr {$t - 0.2}] [expr {$y - 0.2}] [expr {$t + 0.2}] [expr {$tab + 1.4}]
        rect m3 [expr {[column_x $i] + $unit_width - 0.1}] [expr {$tab + 0.4}] [expr {$t + 0.2}] [expr {$tab + 1.4}]

        # name the bottom plate after its unit
        set plate [string map {P BP N BN} $name]
        box [format %.3fum [expr {$t - 0.2}]] [format %.3fum [expr {$tab + 0.4}]] \
            [format %.3fum [expr {$t + 0.2}]] [format %.3fum [expr {$tab + 1.4}]]
        label $plate c m3
        incr index
    }

    # Place the capacitors, dummies around the active 4 x 4
    foreach {name side i j} $units {
        set unit_at($i,$j) $name
    }
    for {set i 0} {$i <= 5} {incr i} {
        for {set j 0} {$j <= 5} {incr j} {
            set x [column_x $i]
            set y [row_y $j]
            box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            if {[info exists unit_at($i,$j)]} {
                # Contact the top plate over 70 % of its width alone. The narrower
                # metal4 lies farther from the channel shield, and the capacitance
                # is set by the MiM plates.
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC$unit_at($i,$j) w 8.8 l 8.8 ccov 70
            } elseif {$j == 0 || $j == 5} {
                bar_dummy $x $y
            } else {
                magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XD$i$j w 8.8 l 8.8
            }
        }
    }

    set array_right [expr {[column_x 5] + $unit_width}]
    set array_top [expr {[row_y 5] + $unit_height}]

    # Block diffusion and poly fill under the units. The kit locks obsactive,
    # and paint skips a locked type without an error, so it is unlocked here
    # alone. It must stay off device diffusion, which it would replace.
    tech unlock obsactive
    rect obsactive [expr {$array_x - 0.8}] [expr {[row_y 0] - 0.8}] [expr {$array_right + 1.0}] [expr {$array_top + 0.8}]
    tech lock obsactive

    # Shield the channels with VSS metal4, cleared 0.8 um around every top plate
    # and 0.4 um around every bottom-plate contact. The shield keeps the tracks in
    # the channels away from the top plates and the stripes. The wider gap at the
    # top plates keeps SP and SN lighter.
    rect m4 [expr {$array_x - 0.8}] [expr {[row_y 0] - 0.8}] [expr {$array_right + 0.3}] [expr {$array_top + 0.8}]
    for {set i 0} {$i <= 5} {incr i} {
        for {set j 0} {$j <= 5} {incr j} {
            set x [column_x $i]
            set y [row_y $j]
            foreach {x1 y1 x2 y2} {-0.405 -0.405 9.76 9.605  9.76 -0.34 11.04 9.54} {
                box [format %.3fum [expr {$x + $x1}]] [format %.3fum [expr {$y + $y1}]] \
                    [format %.3fum [expr {$x + $x2}]] [format %.3fum [expr {$y + $y2}]]
                erase m4
            }
        }
    }

    # Move the shield between the rows of a column down to a metal3 strip between
    # the bottom plates, 1.4 um from each top plate as the kit's MiM spacing to
    # other metal3 needs, and tie it to the channel shield on its west. It stops
    # the fringe of a top plate at its own bottom plate as the metal4 strip did,
    # but lies farther from the top plates, so SP and SN are lighter.
    for {set i 0} {$i <= 5} {incr i} {
        for {set j 0} {$j <= 4} {incr j} {
            set x [column_x $i]
            set y [row_y $j]
            rect m3 [expr {$x - 0.9}] [expr {$y + 10.35}] [expr {$x + 10.76}] [expr {$y + 10.65}]
            box [format %.3fum [expr {$x - 0.405}]] [format %.3fum [expr {$y + 9.2}]] \
                [format %.3fum [expr {$x + 9.76}]] [format %.3fum [expr {$y + 11.8}]]
            erase m4
            rect m3 [expr {$x - 0.96}] [expr {$y + 10.28}] [expr {$x - 0.52}] [expr {$y + 10.72}]
            rect m4 [expr {$x - 1.0}] [expr {$y + 10.25}] [expr {$x - 0.48}] [expr {$y + 10.75}]
            via 3 [expr {$x - 0.74}] [expr {$y + 10.5}]
        }
    }

    # Tie each dummy's plates to the shield
    for {set i 0} {$i <= 5} {incr i} {
        for {set j 1} {$j <= 4} {incr j} {
            if {[info exists unit_at($i,$j)]} continue
            set x [column_x $i]
            set y [row_y $j]
            rect m4 [expr {$x + 8.6}] [expr {$y + 3.6}] [expr {$x + 11.2}] [expr {$y + 5.6}]
        }
    }

    # Contact the dummies under the bars at their corners and tie them to the
    # shield, so that no VSS metal4 lies under the bars or the stripes
    foreach j {0 5} {
        for {set i 0} {$i <= 5} {incr i} {
            set x [column_x $i]
            set y [row_y $j]
            foreach {y1 y2} {0.4 2.6 6.6 8.8} {
                rect m4 [expr {$x - 0.6}] [expr {$y + $y1}] [expr {$x + 2.6}] [expr {$y + $y2}]
                rect m4 [expr {$x + 6.6}] [expr {$y + $y1}] [expr {$x + 11.2}] [expr {$y + $y2}]
                foreach {x1 x2} {0.4 2.6 6.6 8.8} {
                    rect mimcc [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
                }
                via 3 [expr {$x + 10.4}] [expr {$y + ($y1 + $y2) / 2.0}]
            }

            # keep the shield over the edge of the tracks beside the dummy
            if {$i >= 1 && $i <= 4} {
                rect m4 [expr {$x + 10.16}] [expr {$y - 0.34}] [expr {$x + 11.2}] [expr {$y + 9.54}]
            }
        }
    }

    # End the shield 0.3 um past the east dummies, clear of the SP and SN descents,
    # and join its pieces there along the dummies' bottom-plate contacts
    set x [column_x 5]
    for {set j 0} {$j <= 5} {incr j} {
        set y [row_y $j]
        rect m4 [expr {$x + 10.16}] [expr {$y - 0.34}] [expr {$array_right + 0.3}] [expr {$y + 9.54}]
    }

    # Clear the shield under the bars west of the tracks, which the SN bar crosses,
    # and its mirror image under the SP bar
    foreach j {0 5} {
        set y [row_y $j]
        for {set i 1} {$i <= 5} {incr i} {
            set x [column_x $i]
            set spans [list [expr {$x + 9.76}] [expr {$x + 10.76}]]
            if {$i == 5} {
                set spans [list [expr {$x + 9.76}] [expr {$array_right + 0.3}]]
            }
            foreach {x1 x2} $spans {
                box [format %.3fum $x1] [format %.3fum [expr {$y + 2.6}]] \
                    [format %.3fum $x2] [format %.3fum [expr {$y + 6.6}]]
                erase m4
            }
        }
    }

    # Tie the shield to the VSS strap through the west dummies
    foreach j {0 5} {
        set y [expr {[row_y $j] + 2.25}]
        rect m2 [expr {[lindex $vss_strap 1] - 0.1}] [expr {$y - 0.25}] [expr {$array_x + 9.65}] [expr {$y + 0.25}]
        via 2 [expr {$array_x + 9.45}] $y
    }

    set centre_y [expr {([row_y 0] + $array_top) / 2.0}]
    set east_edge [expr {$array_right + 13.0}]
    set north_edge [expr {$array_top + 1.5}]
}

proc mdac_array::summing {} {
    shared

    # Gather SP over the north dummy row and SN over the south one. The two
    # halves are mirror images about the array centre.
    set sp_bar [expr {[row_y 5] + 3.8}]
    set sn_bar [expr {[row_y 0] + 3.8}]
    set west [expr {[stripe_x 1] - 0.8}]
    set descent [expr {$array_right + 1.6}]
    foreach bar [list $sp_bar $sn_bar] {
        rect m5 $west $bar [expr {$descent + 2.0}] [expr {$bar + 1.6}]
    }

    # Run each column's stripe from its own bar to the shield strip past its last
    # unit, so that the end units see the same stripe as the inner ones
    foreach i {1 2 3 4} side {P N N P} {
        set x [stripe_x $i]
        if {$side eq "P"} {
            rect m5 [expr {$x - 0.8}] [expr {[row_y 1] - 1.45}] [expr {$x + 0.8}] [expr {$sp_bar + 1.6}]
        } else {
            rect m5 [expr {$x - 0.8}] $sn_bar [expr {$x + 0.8}] [expr {[row_y 4] + 10.65}]
        }
    }

    rect m5 $descent [expr {$centre_y + 1.2}] [expr {$descent + 2.0}] [expr {$sp_bar + 1.6}]
    rect m5 $descent $sn_bar [expr {$descent + 2.0}] [expr {$centre_y - 1.2}]
}

mdac_array::bank
mdac_array::supplies
mdac_array::array
mdac_array::summing

# Tap each unit's top plate on its own line
mdac_array::top_tap XCP1
mdac_array::top_tap XCP2
mdac_array::top_tap XCP3
mdac_array::top_tap XCP4
mdac_array::top_tap XCP5
mdac_array::top_tap XCP6
mdac_array::top_tap XCP7
mdac_array::top_tap XCP8
mdac_array::top_tap XCN1
mdac_array::top_tap XCN2
mdac_array::top_tap XCN3
mdac_array::top_tap XCN4
mdac_array::top_tap XCN5
mdac_array::top_tap XCN6
mdac_array::top_tap XCN7
mdac_array::top_tap XCN8

proc mdac_array::edges {} {
    shared

    # Bring SP and SN down to metal3 beside the array
    foreach {sign net} {1 SP -1 SN} {
        set y_via [expr {$centre_y + $sign * 2.0}]
        via 4 [expr {$descent + 1.0}] $y_via
        set y1 [expr {$centre_y + $sign * 1.2}]
        set y2 [expr {$centre_y + $sign * 2.8}]
        rect m4 $descent [expr {min($y1, $y2)}] [expr {$descent + 2.6}] [expr {max($y1, $y2)}]
        via 3 [expr {$descent + 2.2}] [expr {$centre_y + $sign * 1.95}]
        set y2 [expr {$centre_y + $sign * 2.7}]
        pin $net m3 E [expr {$descent + 1.9}] [expr {min($y1, $y2)}] $east_edge [expr {max($y1, $y2)}]
    }

    # Draw the top-plate switch to VCMI above SP, then its mirror image below SN
    variable mirror
    set x_top [expr {$array_right + 5.5}]
    set x_phase [dict get $riser_x PH1E]
    set dummy_x [column_x 5]
    set bottom [expr {$centre_y + 3.3}]
    set link [expr {$centre_y + 2.6}]
    foreach net {SP SN} {
        set mirror [expr {$net eq "SP" ? "" : $centre_y}]
        set cy [device XT$net top_n $x_top $bottom -1.75]
        set y_drain [inner_y top_n $cy]
        rect m3 [expr {$x_top - 0.2}] [expr {min($y_drain, $link) - 0.2}] \
            [expr {$x_top + 0.2}] [expr {max($y_drain, $link) + 0.2}]

        # take the source from the VCMI line
        set y_source [outer_y top_n $cy]
        rect m2 [expr {$x_top - 2.0}] [expr {min($y_source, $centre_y) - 0.25}] \
            [expr {$x_top - 1.5}] [expr {max($y_source, $centre_y) + 0.25}]

        # take the gate from the PH1E riser
        set y_gate [gate top_n $x_top $cy [expr {$x_top + 2.1}]]
        via 1 [expr {$x_top + 2.1}] $y_gate
        rect m2 [expr {$x_top + 1.97}] [expr {$y_gate - 0.18}] [expr {$x_phase + 0.5}] [expr {$y_gate + 0.18}]

        # tie the ring to VSS through the east dummy column
        rect m1 [expr {$dummy_x + 9.85}] [expr {$bottom - 0.115}] $x_top [expr {$bottom + 0.115}]
        via 1 [expr {$dummy_x + 10.05}] $bottom
        rect m2 [expr {$dummy_x + 9.3}] [expr {$bottom - 0.18}] [expr {$dummy_x + 10.2}] [expr {$bottom + 0.18}]
        via 2 [expr {$dummy_x + 9.45}] $bottom
    }
    set mirror {}

    # Run PH1E on up to the north edge, past the top of the SP descent as far as
    # it runs below the SN one, so that both summing nodes see the same clock wire.
    rect m2 $x_phase 0 [expr {$x_phase + 0.5}] [expr {$north_edge - 0.5}]
    pin PH1E m2 S $x_phase 0 [expr {$x_phase + 0.5}] 1.0

    # Run VCMI under the array from the west edge
    rect m2 7.0 [expr {$centre_y - 0.25}] [expr {$x_top - 1.5}] [expr {$centre_y + 0.25}]
    via 2 7.3 $centre_y
    pin VCMI m3 W 0 [expr {$centre_y - 0.5}] 7.6 [expr {$centre_y + 0.5}]

    # Take the input and reference buses to the west edge
    set x_resp [expr {$array_right + 11.5}]
    set resn_east [expr {$array_right + 10.15}]
    dict for {net span} $buses {
        lassign $span y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        switch $net {
            RESP {set east [expr {$x_resp + 0.5}]}
            RESN {set east $resn_east}
            default {set east [expr {$bank_right - 0.1}]}
        }
        if {$net in {RESP RESN}} {
            rect m4 [expr {$bank_x + 5.0}] $y1 $east $y2
        } else {
            rect m4 0.6 $y1 $east $y2
            via 3 1.0 $y
            pin $net m3 W 0 $y1 1.4 $y2
        }
    }

    # Shield the residue buses, the upper shield stopping 1.5 um short of the RESP riser
    set shield_east [list $resn_east [expr {$x_resp - 2.0}]]
    foreach span $bus_shields east $shield_east {
        lassign $span y1 y2
        set y [expr {($y1 + $y2) / 2.0}]
        set x [expr {[lindex $vss_strap 0] + 1.0}]
        rect m4 [lindex $vss_strap 0] $y1 $east $y2
        rect m3 [expr {$x - 0.4}] [expr {$y - 0.25}] [expr {$x + 0.4}] [expr {$y + 0.25}]
        via 3 $x $y
        via 2 $x $y
    }

    # Take RESN out at its bus height and RESP up to the level of the amplifier's pin
    lassign [dict get $buses RESN] y1 y2
    via 3 [expr {$array_right + 9.9}] [expr {($y1 + $y2) / 2.0}]
    pin RESN m3 E [expr {$array_right + 9.6}] $y1 $east_edge $y2
    rect m4 [expr {$x_resp - 0.5}] [lindex [dict get $buses RESP] 0] [expr {$x_resp + 0.5}] [expr {$centre_y - 6.0}]
    via 3 $x_resp [expr {$centre_y + 9.0}]

    # Lift RESP into metal5 where it passes SP and SN, over a VSS plate that
    # shields both lines alike
    rect m5 [expr {$x_resp - 0.8}] [expr {$centre_y - 6.8}] [expr {$x_resp + 0.8}] [expr {$centre_y + 9.8}]
    via 4 $x_resp [expr {$centre_y - 6.0}]
    via 4 $x_resp [expr {$centre_y + 9.0}]
    rect m4 [expr {$x_resp - 1.1}] [expr {$centre_y - 5.0}] [expr {$x_resp + 1.1}] [expr {$centre_y + 5.0}]
    rect m4 [expr {$array_right + 0.2}] [expr {$centre_y - 0.5}] [expr {$x_resp - 1.0}] [expr {$centre_y + 0.5}]
    pin RESP m3 E [expr {$x_resp - 0.4}] [expr {$centre_y + 8.25}] $east_edge [expr {$centre_y + 9.75}]

    # Run the supply straps up the west side to the north edge
    foreach {net strap bottom} [list VDD $vdd_strap [expr {$row_refp - 0.3}] VSS $vss_strap [expr {$row_refn - 0.3}]] {
        lassign $strap x1 x2
        rect m2 $x1 $bottom $x2 $north_edge
        foreach x [list [expr {$x1 + 0.5}] [expr {$x1 + 1.0}] [expr {$x1 + 1.5}]] {
            via 2 $x [expr {$north_edge - 1.0}]
        }
        pin $net m3 N $x1 [expr {$north_edge - 2.5}] $x2 $north_edge
    }
}

mdac_array::edges

snap $mdac_array_snap
