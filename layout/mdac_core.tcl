# MDAC core

set layout_dir [file dirname [file normalize [info script]]]

# start from new cells, never from ones an earlier run saved here
foreach cell {mdac_array mdac_amp mdac_core} {
    file delete -force $cell.mag
}

# draw the two blocks
source [file join $layout_dir array.tcl]
source [file join $layout_dir amp.tcl]

load mdac_core
snap internal

namespace eval mdac_core {

    # set the channel between the blocks and the clock levels below them
    variable channel 4.0
    variable clock_levels {-3.0 -5.0 -7.0 -9.0}
    variable amp_x
    variable amp_y

    proc um {value} {
        return [format %.3fum $value]
    }

    proc rect {layer x1 y1 x2 y2} {
        box [um $x1] [um $y1] [um $x2] [um $y2]
        paint $layer
    }

    # draw a via of the kit centred on a point
    proc via {level x y {size 0.4}} {
        set half [expr {$size / 2.0}]
        box [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
            [um [expr {$x + $half}]] [um [expr {$y + $half}]]
        sky130::via${level}_draw
    }

    # label a port of the core on a shape of this cell
    proc core_port {name layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $name c $layer
        port make
    }

    # a pin of a placed block, in core coordinates
    proc pin {cell name} {
        variable amp_x
        variable amp_y
        lassign $::pins($cell,$name) layer edge x1 y1 x2 y2
        if {$cell eq "mdac_amp"} {
            set x1 [expr {$x1 + $amp_x}]
            set x2 [expr {$x2 + $amp_x}]
            set y1 [expr {$y1 + $amp_y}]
            set y2 [expr {$y2 + $amp_y}]
        }
        return [list $layer $x1 $y1 $x2 $y2]
    }

    # place a block with its lower-left corner at a point
    proc place {cell name x y} {
        box [um $x] [um $y] [um $x] [um $y]
        getcell $cell child ll
        identify $name
        select clear
    }

    # find a cell's outline in um
    proc outline {cell} {
        load $cell
        select top cell
        set scale [cif scale out]
        set result {}
        foreach value [box values] {
            lappend result [expr {$value * $scale}]
        }
        load mdac_core
        return $result
    }

    # find the middle of a pin's span in y
    proc pin_y {cell name} {
        lassign [pin $cell $name] layer x1 y1 x2 y2
        return [expr {($y1 + $y2) / 2.0}]
    }

    proc draw {} {
        variable channel
        variable clock_levels
        variable amp_x
        variable amp_y

        # Put the amplifier right of the channel, its SP and SN pins level with the
        # array's on average, so that both summing lines run straight.
        lassign [outline mdac_array] array_x1 array_y1 array_x2 array_y2
        lassign [outline mdac_amp] amp_x1 amp_y1 amp_x2 amp_y2
        set amp_x [expr {$array_x2 + $channel - $amp_x1}]
        set amp_y 0.0
        set offset 0.0
        foreach net {SP SN} {
            set offset [expr {$offset + ([pin_y mdac_array $net] - [pin_y mdac_amp $net]) / 2.0}]
        }
        set amp_y [expr {round($offset / 0.005) * 0.005}]
        set bottom [expr {[tcl::mathfunc::min {*}$clock_levels] - 1.5}]

        place mdac_array array 0 0
        place mdac_amp amp $amp_x $amp_y

        # join the summing nodes straight across the channel
        foreach net {SP SN} {
            lassign [pin mdac_amp $net] layer x1 y1 x2 y2
            rect metal3 [expr {$array_x2 - 0.5}] $y1 [expr {$x1 + 0.5}] $y2
            core_port $net metal3 $array_x2 $y1 [expr {$array_x2 + 1.0}] $y2
        }

        # jog the feedback side to the amplifier's RESP and RESN
        set jog [expr {$array_x2 + 1.5}]
        foreach net {RESP RESN} {
            lassign [pin mdac_array $net] layer ax1 ay1 ax2 ay2
            lassign [pin mdac_amp $net] layer mx1 my1 mx2 my2
            rect metal3 [expr {$ax2 - 0.5}] $ay1 [expr {$jog + 1.0}] [expr {$ay1 + 1.0}]
            rect metal3 $jog [expr {min($ay1, $my1)}] [expr {$jog + 1.0}] [expr {max($ay1, $my1) + 1.0}]
            rect metal3 $jog $my1 [expr {$mx1 + 0.5}] $my2
            core_port $net metal3 [expr {$jog + 1.0}] $my1 $amp_x $my2
        }

        # bring every control and clock pin of the array to the bottom edge
        foreach key [array names ::pins mdac_array,*] {
            set net [lindex [split $key ,] 1]
            lassign [pin mdac_array $net] layer x1 y1 x2 y2
            if {$layer ne "m2"} continue
            rect metal2 $x1 $bottom $x2 [expr {$y1 + 0.5}]
            core_port $net metal2 $x1 $bottom $x2 [expr {$bottom + 1.0}]
        }

        # feed the amplifier's clocks from the array's, one metal3 line each
        foreach net {PH1 PH1B PH2 PH2B} level $clock_levels {
            lassign [pin mdac_array $net] layer ax1 ay1 ax2 ay2
            lassign [pin mdac_amp $net] layer mx1 my1 mx2 my2
            rect metal3 $ax1 [expr {$level - 0.3}] $mx2 [expr {$level + 0.3}]
            rect metal2 $mx1 [expr {$level - 0.3}] $mx2 [expr {$my1 + 0.5}]
            via 2 [expr {($ax1 + $ax2) / 2.0}] $level
            via 2 [expr {($mx1 + $mx2) / 2.0}] $level
        }

        # carry the analog pins of both blocks to the top cell
        foreach net {VINP VINN VREFP VREFN VCMI} {
            lassign [pin mdac_array $net] layer x1 y1 x2 y2
            core_port $net metal3 $x1 $y1 $x2 $y2
        }
        foreach net {OUTP OUTN CMFB VCM VBN VCP VBP} {
            lassign [pin mdac_amp $net] layer x1 y1 x2 y2
            core_port $net metal3 $x1 $y1 $x2 $y2
        }

        # Run the supply rails in metal4 along the amplifier's top edge, VDD on its
        # supply pin and VSS just below, where the amplifier has no metal4.
        lassign [pin mdac_amp VDD] layer x1 y1 x2 y2
        set vdd_rail [list [expr {$y1 + 0.2}] $y2]
        set vss_rail [list [expr {$y1 - 1.5}] [expr {$y1 - 0.3}]]
        foreach {net rail} [list VDD $vdd_rail VSS $vss_rail] {
            lassign $rail r1 r2
            set left {}
            foreach cell {mdac_array mdac_amp} {
                lassign [pin $cell $net] layer x1 y1 x2 y2
                rect metal3 $x1 [expr {min($y1, $r1)}] $x2 [expr {max($y2, $r2)}]
                box [um $x1] [um [expr {$r1 + 0.2}]] [um $x2] [um [expr {$r2 - 0.2}]]
                sky130::via3_draw
                lappend left $x1 $x2
            }
            set x1 [tcl::mathfunc::min {*}$left]
            set x2 [tcl::mathfunc::max {*}$left]
            core_port $net metal4 $x1 $r1 $x2 $r2
        }
    }
}

mdac_core::draw

# write the layout
select top cell
gds write mdac_core.gds
quit -noprompt
