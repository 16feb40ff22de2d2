# MDAC amplifier layout

namespace eval amp {}

# define drawing procedures

proc amp::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc amp::via12 {x1 y1 x2 y2} {
    rect via1 $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc amp::via23 {x1 y1 x2 y2} {
    rect via2 $x1 $y1 $x2 $y2
    rect m2 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc amp::via34 {x1 y1 x2 y2} {
    rect via3 $x1 $y1 $x2 $y2
    rect m3 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect m4 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
}

proc amp::v12 {x y} { via12 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}] }
proc amp::v23 {x y} { via23 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}] }
proc amp::v34 {x y} { via34 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}] }

# stack m1 to m3 vias on a point
proc amp::v13 {x y} {
    v12 $x $y
    v23 $x $y
}

# draw a tap ring on the centre line of a rectangle, contacted to m1 all round
proc amp::ring {tap x1 y1 x2 y2} {
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    set h 0.085
    set sides [list \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]] \
        [list [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]]]
    foreach side $sides {
        rect $tap {*}$side
        rect li {*}$side
    }
    set inner [list \
        [list [expr {$x1 + 0.3}] [expr {$y1 - $h}] [expr {$x2 - 0.3}] [expr {$y1 + $h}]] \
        [list [expr {$x1 + 0.3}] [expr {$y2 - $h}] [expr {$x2 - 0.3}] [expr {$y2 + $h}]] \
        [list [expr {$x1 - $h}] [expr {$y1 + 0.3}] [expr {$x1 + $h}] [expr {$y2 - 0.3}]] \
        [list [expr {$x2 - $h}] [expr {$y1 + 0.3}] [expr {$x2 + $h}] [expr {$y2 - 0.3}]]]
    foreach side $inner {
        rect $contact {*}$side
        rect mcon {*}$side
    }
    set m 0.115
    rect m1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y1 + $m}]
    rect m1 [expr {$x1 - $m}] [expr {$y2 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
    rect m1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x1 + $m}] [expr {$y2 + $m}]
    rect m1 [expr {$x2 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
}

# generate a kit device and place its cell with the origin on (x, y)
proc amp::generate {name x y device args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    identify $name
    select clear
}

# place a kit transistor with its channel centred on (x, y), gate contacts on both, top or bottom.
# The generator centres the whole cell, so a one-sided device is shifted to put the channel on y.
proc amp::mos {name device x y w l nf {contacts both}} {
    set pmos [string match *pfet* $device]
    set shift [expr {$pmos ? 0.18 : 0.155}]
    set top [expr {$contacts ne "bottom"}]
    set bottom [expr {$contacts ne "top"}]
    set origin $y
    if {$contacts eq "top"} { set origin [expr {$y + $shift}] }
    if {$contacts eq "bottom"} { set origin [expr {$y - $shift}] }
    generate $name $x $origin $device w $w l $l nf $nf guard 0 topc $top botc $bottom
    set ::amp::device($name) [dict create x $x y $y w $w l $l nf $nf \
        pitch [expr {$l + 0.29}] poly_gap [expr {$pmos ? 0.32 : 0.275}] \
        pad [expr {max($l - 0.16, 0.17) / 2.0 + 0.06}]]
}

proc amp::param {name key} { dict get $::amp::device($name) $key }

proc amp::column {name i} {
    expr {[param $name x] + ($i - [param $name nf] / 2.0) * [param $name pitch]}
}

proc amp::gate {name j} {
    expr {[param $name x] + ($j - ([param $name nf] - 1) / 2.0) * [param $name pitch]}
}

# find the gate contact pads on one side
proc amp::pad_y {name side} {
    set offset [expr {[param $name w] / 2.0 + [param $name poly_gap]}]
    if {$side eq "top"} {
        return [expr {[param $name y] + $offset}]
    }
    return [expr {[param $name y] - $offset}]
}

# strap the gate pads of one side in m1, grown away from the channel
proc amp::gate_strap {name side {x1 {}} {x2 {}}} {
    set nf [param $name nf]
    if {$x1 eq {}} { set x1 [expr {[gate $name 0] - [param $name pad]}] }
    if {$x2 eq {}} { set x2 [expr {[gate $name [expr {$nf - 1}]] + [param $name pad]}] }
    set yc [pad_y $name $side]
    if {$side eq "top"} {
        set y1 [expr {$yc - 0.115}]
        set y2 [expr {$y1 + 0.4}]
    } else {
        set y2 [expr {$yc + 0.115}]
        set y1 [expr {$y2 - 0.4}]
    }
    rect m1 $x1 $y1 $x2 $y2
    return [list $y1 $y2]
}

# join even (0) or odd (1) diffusion columns with an m2 bar
proc amp::bar {name parity y1 y2 {x1 {}} {x2 {}}} {
    set nf [param $name nf]
    set columns {}
    for {set i $parity} {$i <= $nf} {incr i 2} { lappend columns [column $name $i] }
    if {$x1 eq {}} { set x1 [expr {[lindex $columns 0] - 0.2}] }
    if {$x2 eq {}} { set x2 [expr {[lindex $columns end] + 0.2}] }
    rect m2 $x1 $y1 $x2 $y2
    foreach xcol $columns {
        via12 [expr {$xcol - 0.13}] [expr {$y1 + 0.05}] [expr {$xcol + 0.13}] [expr {$y2 - 0.05}]
    }
}

# make a port on a metal shape at the cell edge
proc amp::pin {name layer edge x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
    set ::pins(mdac_amp,$name) [list $layer $edge $x1 $y1 $x2 $y2]
}

# tap the switch bodies
proc amp::tap_strip {tap x1 x2 y} {
    set contact [expr {$tap eq "psd" ? "psc" : "nsc"}]
    rect $tap $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect m1 [expr {$x1 + 0.1}] [expr {$y - 0.115}] [expr {$x2 - 0.1}] [expr {$y + 0.115}]
}

# drop each east line to its own port height
proc amp::east_port {net xv y x_edge} {
    v23 $xv $y
    rect m2 [expr {$xv - 0.2}] [expr {$y - 0.2}] [expr {$x_edge - 0.5}] [expr {$y + 0.2}]
    via23 [expr {$x_edge - 0.89}] [expr {$y - 0.14}] [expr {$x_edge - 0.61}] [expr {$y + 0.14}]
    pin $net m3 E [expr {$x_edge - 1.5}] [expr {$y - 0.5}] $x_edge [expr {$y + 0.5}]
}

proc amp::draw {} {
    # start from an empty cell on the internal grid
    load mdac_amp
    set saved_snap [snap]
    snap internal
    select top cell
    select area
    delete
    select clear

    # set the floorplan
    set xc 17.5
    set ring_x 14.4
    set y_tail 5.3
    set y_pair 12.3
    set y_casn 20.7

    # set the east column verticals
    set x_vcp 39.5
    set x_cmfb 40.3
    set x_vbp 41.1
    set x_vcm 41.9
    set x_clock {42.7 43.5 44.3 45.1}
    set x_resp 46.2
    set x_resn 47.2
    set x_jog_outn 46.0
    set x_jog_outp 46.8
    set x_jog_vbn 47.6
    set x_edge 85.0

    # place the tail
    mos M0 sky130_fd_pr__nfet_01v8 $xc $y_tail 6 1 16
    bar M0 1 [expr {$y_tail + 0.6}] [expr {$y_tail + 2.0}]
    bar M0 0 [expr {$y_tail - 2.0}] [expr {$y_tail - 0.6}] [expr {$xc - $ring_x}] [expr {$xc + $ring_x}]
    foreach side {-1 1} {
        set xr [expr {$xc + $side * $ring_x}]
        via12 [expr {$xr - 0.13}] [expr {$y_tail - 1.95}] [expr {$xr + 0.13}] [expr {$y_tail - 0.65}]
    }
    set strap [gate_strap M0 bottom]
    set y_vbn [expr {([lindex $strap 0] + [lindex $strap 1]) / 2.0}]

    # place the input pair as ABBA with dummies
    set pair_x {-12.745 -8.595 -2.865 2.865 8.595 12.745}
    set pair_names {MD1 MA1 MB1 MB2 MA2 MD2}
    foreach name $pair_names offset $pair_x {
        set nf [expr {[string match MD* $name] ? 2 : 6}]
        mos $name sky130_fd_pr__nfet_01v8_lvt [expr {$xc + $offset}] $y_pair 4 0.5 $nf
    }
    bar MA1 0 [expr {$y_pair - 1.75}] [expr {$y_pair - 0.55}] [expr {[column MA1 0] - 0.2}] [expr {[column MA2 6] + 0.2}]
    foreach name {MB1 MB2 MA2} { bar $name 0 [expr {$y_pair - 1.75}] [expr {$y_pair - 0.55}] }
    bar MB1 1 [expr {$y_pair - 0.15}] [expr {$y_pair + 0.45}] [expr {$xc - 6.8}] [expr {$xc + 6.8}]
    bar MB2 1 [expr {$y_pair - 0.15}] [expr {$y_pair + 0.45}]
    bar MA1 1 [expr {$y_pair + 0.85}] [expr {$y_pair + 1.45}] [expr {[column MA1 1] - 0.2}] [expr {[column MA2 5] + 0.2}]
    bar MA2 1 [expr {$y_pair + 0.85}] [expr {$y_pair + 1.45}]

    # run SN to the A halves and SP to the B halves
    set y_sn [expr {$y_pair + 3.2}]
    set y_sp [expr {$y_pair + 4.0}]
    foreach name {MA1 MB1 MB2 MA2} {
        set strap [gate_strap $name top]
        set xg [param $name x]
        set yv [expr {[string match MA* $name] ? $y_sn : $y_sp}]
        rect m1 [expr {$xg - 0.18}] [lindex $strap 0] [expr {$xg + 0.18}] [expr {$yv + 0.18}]
        v12 $xg $yv
    }
    set x_west 1.0
    rect m2 $x_west [expr {$y_sn - 0.2}] [expr {[param MA2 x] + 0.3}] [expr {$y_sn + 0.2}]
    rect m2 $x_west [expr {$y_sp - 0.2}] [expr {[param MB2 x] + 0.3}] [expr {$y_sp + 0.2}]

    # tie the dummies to the ring
    foreach name {MD1 MD2} {
        set x1 [expr {[column $name 0] - 0.115}]
        set x2 [expr {[column $name 2] + 0.115}]
        rect m1 $x1 [expr {$y_pair - 2.0}] $x2 [expr {[pad_y $name top] + 0.115}]
        rect m1 $x1 [expr {[pad_y $name bottom] - 0.115}] $x2 [expr {$y_pair + 2.0}]
    }
    rect m1 [expr {$xc - $ring_x}] [expr {$y_pair - 0.3}] [column MD1 0] [expr {$y_pair + 0.3}]
    rect m1 [column MD2 2] [expr {$y_pair - 0.3}] [expr {$xc + $ring_x}] [expr {$y_pair + 0.3}]

    # join the tail to the pair
    foreach offset {-8.595 -2.865 2.865 8.595} {
        set xv [expr {$xc + $offset}]
        rect m3 [expr {$xv - 0.4}] [expr {$y_tail + 0.8}] [expr {$xv + 0.4}] [expr {$y_pair - 0.75}]
        via23 [expr {$xv - 0.3}] [expr {$y_tail + 0.8}] [expr {$xv + 0.3}] [expr {$y_tail + 1.8}]
        via23 [expr {$xv - 0.3}] [expr {$y_pair - 1.55}] [expr {$xv + 0.3}] [expr {$y_pair - 0.75}]
    }

    # ring the tail and the pair
    ring psd [expr {$xc - $ring_x}] 1.2 [expr {$xc + $ring_x}] 9.2
    ring psd [expr {$xc - $ring_x}] 9.2 [expr {$xc + $ring_x}] 17.1

    # place the NMOS cascodes and boosters
    foreach {name nf offset} {M3 4 -6.36 M9 2 -3.0 M11 2 3.0 M4 4 6.36} {
        mos $name sky130_fd_pr__nfet_01v8_lvt [expr {$xc + $offset}] $y_casn 5 0.5 $nf
    }
    foreach name {M3 M4} {
        bar $name 0 [expr {$y_casn - 2.2}] [expr {$y_casn - 1.2}]
        bar $name 1 [expr {$y_casn + 1.0}] [expr {$y_casn + 2.2}]
        gate_strap $name top
    }
    bar M9 0 [expr {$y_casn - 2.2}] [expr {$y_casn - 1.2}] [expr {[column M9 0] - 0.2}] [expr {[column M11 2] + 0.2}]
    bar M11 0 [expr {$y_casn - 2.2}] [expr {$y_casn - 1.2}]
    v12 $xc [expr {$y_casn - 1.7}]
    rect m1 [expr {$xc - 0.18}] 17.1 [expr {$xc + 0.18}] [expr {$y_casn - 1.7}]
    foreach name {M9 M11} {
        bar $name 1 [expr {$y_casn + 1.0}] [expr {$y_casn + 2.2}]
        gate_strap $name bottom
    }

    # close the booster loops
    set y_xline [expr {$y_casn - 2.86}]
    set y_gline [expr {$y_casn + 2.86}]
    foreach side {-1 1} {
        set xcas [expr {$xc + $side * 6.36}]
        set xboost [expr {$xc + $side * 3.0}]
        set xstrap [expr {$xc + $side * 5.3}]
        set ybar [expr {$side < 0 ? $y_pair + 1.15 : $y_pair + 0.15}]
        rect m3 [expr {$xcas - 0.25}] $ybar [expr {$xcas + 0.25}] [expr {$y_casn - 1.7}]
        v23 $xcas $ybar
        v23 $xcas $y_xline
        v23 $xcas [expr {$y_casn - 1.7}]
        v12 $xboost $y_xline
        rect m2 [expr {min($xcas, $xboost) - 0.2}] [expr {$y_xline - 0.2}] [expr {max($xcas, $xboost) + 0.2}] [expr {$y_xline + 0.2}]
        v12 $xstrap $y_gline
        v23 $xboost $y_gline
        rect m2 [expr {min($xstrap, $xboost) - 0.2}] [expr {$y_gline - 0.2}] [expr {max($xstrap, $xboost) + 0.2}] [expr {$y_gline + 0.2}]
        v23 $xboost [expr {$y_casn + 1.6}]
    }
    ring psd [expr {$xc - $ring_x}] 17.1 [expr {$xc + $ring_x}] 24.3

    # place the PMOS cascodes, booster loads and CMFB loads
    set y_casp1 32.0
    set y_casp2 38.4
    set y_load {44.3 49.7 54.9 60.3}
    set pring_x 15.5
    mos M5A sky130_fd_pr__pfet_01v8_lvt [expr {$xc - 8.005}] $y_casp1 5 1 6
    mos M6A sky130_fd_pr__pfet_01v8_lvt [expr {$xc + 8.005}] $y_casp1 5 1 6
    mos M5B sky130_fd_pr__pfet_01v8_lvt [expr {$xc - 8.005}] $y_casp2 5 1 6
    mos M6B sky130_fd_pr__pfet_01v8_lvt [expr {$xc + 8.005}] $y_casp2 5 1 6
    mos M10 sky130_fd_pr__pfet_01v8 [expr {$xc - 1.855}] $y_casp1 2 2 1
    mos M12 sky130_fd_pr__pfet_01v8 [expr {$xc + 1.855}] $y_casp1 2 2 1
    foreach name {M5A M6A} {
        bar $name 0 [expr {$y_casp1 - 2.2}] [expr {$y_casp1 - 1.0}]
        bar $name 1 [expr {$y_casp1 + 1.0}] [expr {$y_casp1 + 2.2}]
    }
    foreach name {M5B M6B} {
        bar $name 1 [expr {$y_casp2 - 2.2}] [expr {$y_casp2 - 1.0}]
        bar $name 0 [expr {$y_casp2 + 1.0}] [expr {$y_casp2 + 2.2}]
    }
    foreach name {M5A M6A} {
        set x1 [expr {[gate $name 0] - [param $name pad]}]
        set x2 [expr {[gate $name 5] + [param $name pad]}]
        rect m1 $x1 [expr {[pad_y $name top] - 0.115}] $x2 [expr {$y_casp2 - 2.705}]
        v12 [param $name x] [expr {$y_casp1 + 3.2}]
    }
    set y_vcp [expr {$y_casp1 + 3.2}]
    bar M10 0 [expr {$y_casp1 - 0.3}] [expr {$y_casp1 + 0.5}]
    bar M12 1 [expr {$y_casp1 - 0.3}] [expr {$y_casp1 + 0.5}]
    bar M10 1 [expr {$y_casp1 - 0.3}] [expr {$y_casp1 + 0.5}] [expr {[column M10 1] - 0.2}] [expr {[column M12 0] + 0.2}]
    bar M12 0 [expr {$y_casp1 - 0.3}] [expr {$y_casp1 + 0.5}]
    gate_strap M10 bottom [expr {[gate M10 0] - [param M10 pad]}] [expr {[gate M12 0] + [param M12 pad]}]
    set y_vbp_gate [expr {[pad_y M10 bottom] + 0.115 - 0.2}]
    v12 $xc $y_vbp_gate
    foreach side {-1 1} {
        set xg [expr {$xc + $side * 3.0}]
        v23 $xg [expr {$y_casp1 + 0.1}]
        rect m3 [expr {$xg - 0.2}] [expr {$y_casn + 1.6}] [expr {$xg + 0.2}] [expr {$y_casp1 + 0.1}]
    }

    # Rows 0 to 2 hold the loads on VBP and row 3 the shorter CMFB-controlled devices.
    set load_rows {M7Q0 M8Q0 2 6 M7Q1 M8Q1 2 6 M7Q2 M8Q2 2 4 M13Q M14Q 1 8}
    set index 0
    foreach yl $y_load {west east l nf} $load_rows {
        mos $west sky130_fd_pr__pfet_01v8 [expr {$xc - 7.765}] $yl 4 $l $nf
        mos $east sky130_fd_pr__pfet_01v8 [expr {$xc + 7.765}] $yl 4 $l $nf
        if {$index % 2 == 0} {
            set y_vdd [expr {$yl - 1.15}]
            set y_y [expr {$yl + 1.15}]
        } else {
            set y_vdd [expr {$yl + 1.15}]
            set y_y [expr {$yl - 1.15}]
        }
        bar $west 0 [expr {$y_vdd - 0.6}] [expr {$y_vdd + 0.6}] [expr {min([column $west 0] - 0.2, $xc - 13.55)}] [expr {max([column $east $nf] + 0.2, $xc + 13.55)}]
        bar $east 0 [expr {$y_vdd - 0.6}] [expr {$y_vdd + 0.6}]
        bar $west 1 [expr {$y_y - 0.6}] [expr {$y_y + 0.6}] [expr {min([column $west 1] - 0.2, $xc - 10.6)}] [expr {max([column $west [expr {$nf - 1}]] + 0.2, $xc - 4.3)}]
        bar $east 1 [expr {$y_y - 0.6}] [expr {$y_y + 0.6}] [expr {min([column $east 1] - 0.2, $xc + 4.3)}] [expr {max([column $east [expr {$nf - 1}]] + 0.2, $xc + 10.6)}]
        lappend vdd_bars $y_vdd
        lappend y_bars $y_y
        incr index
    }
    set band_x [expr {[gate M8Q0 5] + [param M8Q0 pad] - $xc}]

    # strap the VBP gates of rows 0 and 1 in one band, and row 2 and the CMFB row apart
    set y1 [expr {[lindex $y_load 0] + 2.205}]
    set y2 [expr {[lindex $y_load 1] - 2.205}]
    rect m1 [expr {$xc - $band_x}] $y1 [expr {$xc + $band_x}] $y2
    set y_vbp_band [expr {($y1 + $y2) / 2.0}]
    set strap [gate_strap M7Q2 top [expr {$xc - $band_x}] [expr {$xc + $band_x}]]
    set y_vbp_strap [expr {[lindex $strap 0] + 0.2}]
    set strap [gate_strap M13Q bottom [expr {$xc - $band_x}] [expr {$xc + $band_x}]]
    set y_cmfb_strap [expr {[lindex $strap 1] - 0.2}]

    # ring the PMOS
    ring nsd [expr {$xc - $pring_x}] 28.6 [expr {$xc + $pring_x}] 63.4
    rect nwell [expr {$xc - $pring_x - 0.5}] 28.1 [expr {$xc + $pring_x + 0.5}] 63.9

    # join outputs, cascode sources and loads
    foreach side {-1 1} {
        set xo [expr {$xc + $side * 7.2}]
        rect m3 [expr {$xo - 0.25}] [expr {$y_casn + 1.6}] [expr {$xo + 0.25}] [expr {$y_casp2 - 1.6}]
        foreach yv [list [expr {$y_casn + 1.6}] [expr {$y_casp1 + 1.6}] [expr {$y_casp2 - 1.6}]] {
            via23 [expr {$xo - 0.2}] [expr {$yv - 0.4}] [expr {$xo + 0.2}] [expr {$yv + 0.4}]
        }
        foreach offset {10.3 4.6} {
            set xy [expr {$xc + $side * $offset}]
            rect m3 [expr {$xy - 0.3}] [expr {$y_casp1 - 2.1}] [expr {$xy + 0.3}] [expr {[lindex $y_bars end] + 0.5}]
            foreach yv [concat [list [expr {$y_casp1 - 1.6}] [expr {$y_casp2 + 1.6}]] $y_bars] {
                via23 [expr {$xy - 0.2}] [expr {$yv - 0.45}] [expr {$xy + 0.2}] [expr {$yv + 0.45}]
            }
        }
    }

    # add the VDD rail on top of the PMOS ring
    set y_rail1 63.3
    set y_rail2 65.0
    rect m1 [expr {$xc - $pring_x - 0.115}] $y_rail1 [expr {$xc + $pring_x + 0.115}] $y_rail2
    via12 [expr {$xc - $pring_x + 0.2}] [expr {$y_rail1 + 0.1}] [expr {$xc + $pring_x - 0.2}] [expr {$y_rail2 - 0.1}]
    foreach offset {-13.2 0 13.2} {
        set xv [expr {$xc + $offset}]
        set ybottom [expr {$offset == 0 ? $y_casp1 - 0.2 : [lindex $vdd_bars 0] - 0.5}]
        rect m3 [expr {$xv - 0.4}] $ybottom [expr {$xv + 0.4}] $y_rail2
        via23 [expr {$xv - 0.3}] [expr {$y_rail1 + 0.1}] [expr {$xv + 0.3}] [expr {$y_rail2 - 0.1}]
        foreach yv $vdd_bars {
            via23 [expr {$xv - 0.3}] [expr {$yv - 0.45}] [expr {$xv + 0.3}] [expr {$yv + 0.45}]
        }
    }
    via23 [expr {$xc - 0.3}] [expr {$y_casp1 - 0.2}] [expr {$xc + 0.3}] [expr {$y_casp1 + 0.4}]

    # run bias and output lines between the rings
    set y_outn 25.0
    set y_outp 25.8
    set y_vbnl 26.6
    set y_vbpl 27.4
    set x_east 40.0
    rect m2 [expr {$xc - 7.45}] [expr {$y_outn - 0.2}] $x_east [expr {$y_outn + 0.2}]
    rect m2 [expr {$xc + 6.95}] [expr {$y_outp - 0.2}] $x_east [expr {$y_outp + 0.2}]
    via23 [expr {$xc - 7.4}] [expr {$y_outn - 0.14}] [expr {$xc - 7.0}] [expr {$y_outn + 0.14}]
    via23 [expr {$xc + 7.0}] [expr {$y_outp - 0.14}] [expr {$xc + 7.4}] [expr {$y_outp + 0.14}]
    rect m2 [expr {$xc - 0.2}] [expr {$y_vbpl - 0.2}] [expr {$xc + 0.2}] $y_vbp_gate
    rect m2 [expr {$xc - 0.2}] [expr {$y_vbpl - 0.2}] [expr {$x_vbp + 0.2}] [expr {$y_vbpl + 0.2}]

    set x_vbn [expr {$xc + 15.3}]
    set xs [expr {[gate M0 15] + 0.2}]
    v12 $xs $y_vbn
    rect m2 [expr {$xs - 0.2}] [expr {$y_vbn - 0.2}] [expr {$x_vbn + 0.2}] [expr {$y_vbn + 0.2}]
    v23 $x_vbn $y_vbn
    v23 $x_vbn $y_vbnl
    rect m3 [expr {$x_vbn - 0.25}] [expr {$y_vbn - 0.14}] [expr {$x_vbn + 0.25}] [expr {$y_vbnl + 0.14}]
    rect m2 [expr {$x_vbn - 0.2}] [expr {$y_vbnl - 0.2}] $x_east [expr {$y_vbnl + 0.2}]

    rect m2 [expr {$xc - 8.2}] [expr {$y_vcp - 0.2}] [expr {$x_vcp + 0.2}] [expr {$y_vcp + 0.2}]

    # add the VSS rail and the supply trunks
    set x_vss1 34.2
    set x_vss2 36.2
    set x_vdd1 37.0
    set x_vdd2 39.0
    rect m1 [expr {$xc - $ring_x - 0.115}] 0.4 [expr {$xc + $ring_x + 0.115}] 1.315
    via12 [expr {$xc - $ring_x}] 0.5 [expr {$xc + $ring_x}] 1.05
    rect m2 [expr {$xc - $ring_x - 0.05}] 0.45 $x_vss2 1.1
    via23 [expr {$x_vss1 + 0.1}] 0.5 [expr {$x_vss2 - 0.1}] 1.05
    rect m3 $x_vss1 0.45 $x_vss2 66.0
    rect m2 [expr {$xc - 0.5}] $y_rail1 $x_vdd2 $y_rail2
    via23 [expr {$x_vdd1 + 0.1}] [expr {$y_rail1 + 0.1}] [expr {$x_vdd2 - 0.1}] [expr {$y_rail2 - 0.1}]

    # set the switch block rows
    set y_ptap 29.6
    set y_ph2 30.4
    set y_ph1 31.1
    set y_ntop 35.0
    set y_pbottom 36.6
    set y_mid [expr {($y_ntop + $y_pbottom) / 2.0}]
    set y_ph1b 40.5
    set y_ph2b 41.2
    set y_ntap 42.0
    set y_track0 42.8
    set y_cap 54.5
    set track_nets {VBP VCM CMFB RESP RESN SA1 SB1 SA2 SB2}
    set index 0
    foreach net $track_nets {
        set track($net) [expr {$y_track0 + 0.8 * $index}]
        incr index
    }
    set x_column0 49.0
    set column_pitch 2.4

    # draw each switch as an NMOS and PMOS pair joined in m1 between the rows
    set columns {
        XR1 RESP RESN 3 3 PH1 PH1B
        XR2 RESP RESN 3 3 PH1 PH1B
        XR3 RESP RESN 0 3 PH1 PH1B
        XR4 RESP RESN 0 3 PH1 PH1B
        TG1 RESP SA1 0.5 1 PH1 PH1B
        TG5 VCM SA1 0.5 1 PH2 PH2B
        TG3 RESN SA2 0.5 1 PH1 PH1B
        TG7 VCM SA2 0.5 1 PH2 PH2B
        TG2 CMFB SB1 0.5 1 PH1 PH1B
        TG6 VBP SB1 0.5 1 PH2 PH2B
        TG4 CMFB SB2 0.5 1 PH1 PH1B
        TG8 VBP SB2 0.5 1 PH2 PH2B
    }
    set gate_line(PH1) $y_ph1
    set gate_line(PH2) $y_ph2
    set gate_line(PH1B) $y_ph1b
    set gate_line(PH2B) $y_ph2b
    set index 0
    foreach {name left right wn wp ngate pgate} $columns {
        set x [expr {$x_column0 + $column_pitch * $index}]
        if {$wn > 0} {
            mos ${name}N sky130_fd_pr__nfet_01v8_lvt $x [expr {$y_ntop - $wn / 2.0}] $wn 0.15 1 bottom
            set ypad [expr {[pad_y ${name}N bottom] + 0.115}]
            rect m1 [expr {$x - 0.18}] [expr {$gate_line($ngate) - 0.18}] [expr {$x + 0.18}] $ypad
            v12 $x $gate_line($ngate)
            set yjoin [expr {$y_ntop - 0.2}]
        } else {
            set yjoin [expr {$y_mid - 0.25}]
        }
        mos ${name}P sky130_fd_pr__pfet_01v8_lvt $x [expr {$y_pbottom + $wp / 2.0}] $wp 0.35 1 top
        set ypad [expr {[pad_y ${name}P top] - 0.115}]
        rect m1 [expr {$x - 0.18}] $ypad [expr {$x + 0.18}] [expr {$gate_line($pgate) + 0.18}]
        v12 $x $gate_line($pgate)
        foreach side {-1 1} net [list $left $right] {
            set xa [expr {$x + $side * 0.105}]
            set xb [expr {$x + $side * 0.435}]
            rect m1 [expr {min($xa, $xb)}] $yjoin [expr {max($xa, $xb)}] [expr {$y_pbottom + 0.2}]
            set xb [expr {$x + $side * 0.9}]
            rect m1 [expr {min($xa, $xb)}] [expr {$y_mid - 0.25}] [expr {max($xa, $xb)}] [expr {$y_mid + 0.25}]
            set xr [expr {$x + $side * 0.7}]
            v13 $xr $y_mid
            rect m3 [expr {$xr - 0.2}] $y_mid [expr {$xr + 0.2}] $track($net)
            v23 $xr $track($net)
        }
        incr index
    }
    set x_block_end [expr {$x_column0 + $column_pitch * ($index - 1) + 1.5}]

    # drop the clock lines to the south edge
    foreach net {PH1 PH2 PH1B PH2B} xd $x_clock {
        rect m2 [expr {$xd - 0.2}] [expr {$gate_line($net) - 0.2}] [expr {$x_block_end - 1.0}] [expr {$gate_line($net) + 0.2}]
        v23 $xd $gate_line($net)
        rect m3 [expr {$xd - 0.2}] 0.6 [expr {$xd + 0.2}] $gate_line($net)
        via23 [expr {$xd - 0.14}] 0.6 [expr {$xd + 0.14}] 1.0
        pin $net m2 S [expr {$xd - 0.25}] 0 [expr {$xd + 0.25}] 1.05
    }

    set x_tap1 [expr {$x_column0 - 1.2}]
    tap_strip psd $x_tap1 $x_block_end $y_ptap
    tap_strip nsd $x_tap1 $x_block_end $y_ntap
    rect nwell [expr {$x_tap1 - 0.4}] [expr {$y_ntop + 0.6}] [expr {$x_block_end + 0.4}] [expr {$y_ntap + 0.5}]
    v12 [expr {$x_tap1 + 0.4}] $y_ptap
    rect m2 [expr {$x_vss2 - 0.5}] [expr {$y_ptap - 0.2}] [expr {$x_tap1 + 0.55}] [expr {$y_ptap + 0.2}]
    via23 [expr {$x_vss2 - 0.45}] [expr {$y_ptap - 0.14}] [expr {$x_vss2 - 0.1}] [expr {$y_ptap + 0.14}]
    v12 [expr {$x_tap1 + 0.4}] $y_ntap
    rect m2 [expr {$x_vdd2 - 0.5}] [expr {$y_ntap - 0.2}] [expr {$x_tap1 + 0.55}] [expr {$y_ntap + 0.2}]
    via23 [expr {$x_vdd2 - 0.45}] [expr {$y_ntap - 0.14}] [expr {$x_vdd2 - 0.1}] [expr {$y_ntap + 0.14}]
    rect m3 $x_vdd1 [expr {$y_ntap - 0.2}] $x_vdd2 $y_rail2

    # place the CMFB capacitors.
    # Unrelated m3 must stay 1.34 um from capm, so the top plate is reached through an m4 tab well below the plate.
    set x_track_end 83.0
    set caps {C3 SA1 SB1 1 C1 RESP CMFB 5 C2 RESN CMFB 9 C4 SA2 SB2 13}
    foreach {name top bottom slot} $caps {
        set x [expr {$x_column0 + $column_pitch * $slot}]
        generate $name $x $y_cap sky130_fd_pr__cap_mim_m3_1 w 6 l 6
        set xt [expr {$x - $column_pitch}]
        set xb [expr {$x + $column_pitch}]
        set ytab [expr {$y_cap - 4.6}]
        rect m4 [expr {$xt - 0.3}] [expr {$ytab - 0.21}] [expr {$xt + 0.3}] [expr {$y_cap - 2.0}]
        v34 $xt $ytab
        rect m3 [expr {$xt - 0.2}] $track($top) [expr {$xt + 0.2}] $ytab
        v23 $xt $track($top)
        rect m3 [expr {$xb - 0.2}] $track($bottom) [expr {$xb + 0.2}] [expr {$y_cap - 2.5}]
        v23 $xb $track($bottom)
    }
    foreach net $track_nets {
        set x1 [expr {$x_column0 - 1.0}]
        switch $net {
            VBP { set x1 [expr {$x_vbp - 0.2}] }
            VCM { set x1 [expr {$x_vcm - 0.2}] }
            CMFB { set x1 [expr {$x_cmfb - 0.2}] }
            RESP { set x1 [expr {$x_resp - 0.2}] }
            RESN { set x1 [expr {$x_resn - 0.2}] }
        }
        rect m2 $x1 [expr {$track($net) - 0.2}] $x_track_end [expr {$track($net) + 0.2}]
    }

    # bring the summing node and residue ports to the west edge
    via23 [expr {$x_west + 0.11}] [expr {$y_sp - 0.14}] [expr {$x_west + 0.39}] [expr {$y_sp + 0.14}]
    rect m3 [expr {$x_west + 0.0}] [expr {$y_sp - 0.19}] [expr {$x_west + 0.5}] 17.3
    pin SP m3 W 0 17.3 1.5 18.3
    via23 [expr {$x_west + 0.11}] [expr {$y_sn - 0.14}] [expr {$x_west + 0.39}] [expr {$y_sn + 0.14}]
    rect m3 [expr {$x_west + 0.0}] 14.5 [expr {$x_west + 0.5}] [expr {$y_sn + 0.19}]
    pin SN m3 W 0 13.5 1.5 14.5

    foreach {net y1 y2 xv} [list RESP 21.0 22.0 $x_resp RESN 2.5 3.5 $x_resn] {
        pin $net m3 W 0 $y1 1.5 $y2
        set y [expr {($y1 + $y2) / 2.0}]
        v34 0.75 $y
        rect m4 0.45 [expr {$y - 0.3}] [expr {$xv + 0.3}] [expr {$y + 0.3}]
        rect m4 [expr {$xv - 0.3}] [expr {$y - 0.3}] [expr {$xv + 0.3}] $track($net)
        v34 $xv $track($net)
        v23 $xv $track($net)
        rect m3 [expr {$xv - 0.3}] [expr {$track($net) - 0.3}] [expr {$xv + 0.3}] [expr {$track($net) + 0.3}]
    }

    foreach {net yline xj yport} [list OUTN $y_outn $x_jog_outn 20.0 OUTP $y_outp $x_jog_outp 22.0 VBN $y_vbnl $x_jog_vbn 14.0] {
        rect m2 [expr {$x_east - 0.2}] [expr {$yline - 0.2}] [expr {$xj + 0.2}] [expr {$yline + 0.2}]
        v23 $xj $yline
        rect m3 [expr {$xj - 0.2}] $yport [expr {$xj + 0.2}] $yline
        east_port $net $xj $yport $x_edge
    }

    v23 $x_vbp $y_vbpl
    rect m3 [expr {$x_vbp - 0.2}] 10.0 [expr {$x_vbp + 0.2}] $track(VBP)
    v23 $x_vbp $track(VBP)
    east_port VBP $x_vbp 10.0 $x_edge

    v23 $x_vcp $y_vcp
    rect m3 [expr {$x_vcp - 0.2}] 12.0 [expr {$x_vcp + 0.2}] $y_vcp
    east_port VCP $x_vcp 12.0 $x_edge

    rect m3 [expr {$x_vcm - 0.2}] 16.0 [expr {$x_vcm + 0.2}] $track(VCM)
    v23 $x_vcm $track(VCM)
    east_port VCM $x_vcm 16.0 $x_edge

    foreach {yb xv} [list $y_vbp_band $x_vbp $y_vbp_strap $x_vbp $y_cmfb_strap $x_cmfb] {
        set xb [expr {$xc + $band_x - 0.3}]
        v12 $xb $yb
        rect m2 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xv + 0.2}] [expr {$yb + 0.2}]
        v23 $xv $yb
    }
    rect m3 [expr {$x_vbp - 0.2}] $track(VBP) [expr {$x_vbp + 0.2}] $y_vbp_strap
    rect m3 [expr {$x_cmfb - 0.2}] 18.0 [expr {$x_cmfb + 0.2}] $y_cmfb_strap
    v23 $x_cmfb $track(CMFB)
    east_port CMFB $x_cmfb 18.0 $x_edge

    # make the supply ports on the north edge
    via23 [expr {$xc - 2.9}] [expr {$y_rail1 + 0.1}] [expr {$xc + 2.9}] [expr {$y_rail2 - 0.1}]
    pin VDD m3 N [expr {$xc - 3.0}] $y_rail1 [expr {$xc + 3.0}] 66.0
    pin VSS m3 N $x_vss1 64.0 $x_vss2 66.0

    snap $saved_snap
}

amp::draw
