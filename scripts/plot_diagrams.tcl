# Block and clock diagrams
source [file join [file dirname [file normalize [info script]]] plot_data.tcl]

namespace eval diagram {
    # bench clocks: name, rise and fall within the period (ns)
    variable clocks {
        PH1  0 47
        PH1E 0 46
        PH2  50 97
    }
    variable period 100.0
    variable edge 0.2
}

# Corner points {t level} of a clock over a number of periods, with the bench's edges
proc diagram::waveform {rise fall periods} {
    variable period
    variable edge
    if {$fall <= $rise || $fall + $edge > $period} {
        error "a clock must rise before it falls within one period"
    }
    set points {}
    for {set cycle 0} {$cycle < $periods} {incr cycle} {
        set start [expr {$cycle * $period}]
        if {$cycle == 0 && $rise == 0} {
            lappend points [list 0 1]
        } else {
            if {$cycle == 0} {
                lappend points [list 0 0]
            }
            lappend points [list [expr {$start + $rise}] 0] [list [expr {$start + $rise + $edge}] 1]
        }
        lappend points [list [expr {$start + $fall}] 1] [list [expr {$start + $fall + $edge}] 0]
    }
    lappend points [list [expr {$periods * $period}] 0]
    return $points
}

# Draw the bench clocks over two periods
proc diagram::clocks {png} {
    variable clocks
    set work [file rootname $png].data
    file mkdir $work
    set curves {}
    set tics {}
    set top [expr {[llength $clocks] / 3 - 1}]
    set index 0
    foreach {name rise fall} $clocks {
        set rows {}
        foreach point [waveform $rise $fall 2] {
            lassign $point t level
            lappend rows [list $t [expr {1.5 * ($top - $index) + 0.8 * $level}]]
        }
        plot::write_rows $work/$name.txt $rows
        lappend curves "'$work/$name.txt' with lines lw 2 lc rgb '#0055cc' notitle"
        lappend tics "\"$name\" [expr {1.5 * ($top - $index) + 0.4}]"
        incr index
    }
    plot::gnuplot [subst {
        set title "Bench clocks, 100 ns period (10 MS/s), 0.2 ns edges through 50 ohm"
        set xlabel "Time (ns)"
        set xrange \[-5:205\]
        set yrange \[-0.9:5.0\]
        set xtics 0, 10, 200
        set ytics ([join $tics {, }])
        set grid xtics
        set border 1
        set arrow 1 from 46, graph 0 to 46, graph 1 nohead dt 2 lc rgb '#cc3300'
        set arrow 2 from 96, graph 0 to 96, graph 1 nohead dt 2 lc rgb '#008844'
        set label 1 "comparators decide\\n(PH1E falls)" at 45, 4.6 right tc rgb '#cc3300'
        set label 2 "residue judged\\n(96 ns)" at 97, 4.6 left tc rgb '#008844'
        set label 3 "sampling" at 23, -0.6 center
        set label 4 "amplify" at 73.5, -0.6 center
        plot [join $curves {, }]
    }] $png 800,400
    file delete -force $work
    return $png
}

# Draw the stage's blocks and their main signals
proc diagram::blocks {png} {
    set boxes {
        4 38 24 56 "input switches\\n(PH1)"
        30 38 52 56 "8 + 8 half-unit\\nMIM array\\ntop plates to VCMI (PH1E),\\nbottom plates to\\nVREFP or VREFN (PH2)"
        58 44 76 56 "telescopic OTA,\\ngain-boosted"
        58 37 76 42 "SC CMFB"
        86 44 100 54 "testmux\\n(TEST)"
        4 14 24 28 "6 StrongARM\\ncomparators,\\ndecide on PH1E fall"
        30 14 52 28 "dac_logic\\ncode mux,\\nthermometer to binary"
        58 14 76 28 "bias\\nconstant gm, start-up,\\nVCMI replica, buffer"
        86 14 100 28 "clkgen\\nHOLD gating,\\nnon-overlap"
        4 -8 24 4 "ladder,\\n16 units"
        86 -8 100 4 "test_seq"
    }
    set objects {}
    set index 1
    foreach {x1 y1 x2 y2 text} $boxes {
        lappend objects "set object $index rect from $x1,$y1 to $x2,$y2 fc rgb '#eef3fb' fs solid border lc rgb '#335577'"
        lappend objects [format {set label %d "%s" at %g,%g center front font ',9' noenhanced} $index $text \
            [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        incr index
    }

    # signals: start, end, whether the segment ends in a head, and a label placed left-aligned
    set signals {
        -3 47 4 47 head "VINP, VINN" -3 49.5
        0 47 0 21 nohead "" 0 0
        0 21 4 21 head "" 0 0
        24 47 30 47 head "" 0 0
        52 50 58 50 head "SP, SN" 52.3 52
        76 50 86 50 head "RESP, RESN" 76.5 52
        100 49 111 49 head "TESTP, TESTN" 100.5 51
        -3 -2 4 -2 head "VREFP, VREFN" -3 0.5
        14 4 14 14 head "taps" 15 9
        24 21 30 21 head "C\\[6:1\\]" 24.3 23
        41 28 41 38 head "UP, DN" 42 33
        41 14 41 6 head "D\\[2:0\\]" 42 8
        67 28 67 37 head "VCMI, VBN, VCP, VBP" 68 32
        93 28 93 34 nohead "" 0 0
        93 34 79 34 head "phases" 84 36
        111 21 100 21 head "PH1, PH1E, PH2" 100.5 23
        67 6 67 14 head "EN, TRIM\\[1:0\\]" 68 8
        111 -2 100 -2 head "TEST, PH2" 100.5 0.5
        93 4 93 14 head "HOLD" 94 9
        86 -4 48 -4 nohead "F\\[6:1\\]" 70 -2.5
        48 -4 48 14 head "" 0 0
    }
    set index 1
    foreach {x1 y1 x2 y2 head text lx ly} $signals {
        set style [expr {$head eq "head" ? "head filled size 1.2,20" : "nohead"}]
        lappend objects "set arrow $index from $x1,$y1 to $x2,$y2 $style lc rgb '#333333'"
        if {$text ne ""} {
            lappend objects [format {set label %d "%s" at %g,%g left front font ',9' noenhanced} \
                [expr {100 + $index}] $text $lx $ly]
        }
        incr index
    }
    set objects [join $objects \n]
    plot::gnuplot [subst {
        set title "armstage, first stage of the pipelined ADC"
        unset grid
        unset border
        unset tics
        set xrange \[-5:120\]
        set yrange \[-12:64\]
        set object 50 rect from 1,35 to 79,59 fs empty border lc rgb '#999999' dt 2 back
        set label 50 "mdac_core (drawn in Magic)" at 2,61 left tc rgb '#666666' noenhanced
        $objects
        plot NaN notitle
    }] $png 1000,620
    return $png
}

# Draw both when run, and only define the procedures when sourced by the tests
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    plot::main plot_diagrams {
        if {[llength $argv] != 2} {
            error "usage: tclsh scripts/plot_diagrams.tcl blocks.png clocks.png"
        }
        lassign $argv blocks_png clocks_png

        # draw the block diagram
        diagram::blocks $blocks_png
        puts "plot_diagrams: wrote $blocks_png ([file size $blocks_png] bytes)"

        # draw the clocks
        diagram::clocks $clocks_png
        puts "plot_diagrams: wrote $clocks_png ([file size $clocks_png] bytes)"
    }
}
