# Residue error plot over corners
source [file join [file dirname [file normalize [info script]]] plot_data.tcl]

set colours {#0055cc #cc3300 #008844 #aa7700 #7700aa #555555}

plot::main plot_residue_error {
    lassign [plot::arguments $argv \
        {tclsh scripts/plot_residue_error.tcl -source TEXT CORNER conversions.txt [CORNER conversions.txt ...] out.png} \
        {3 5 7 9 11 13}] source files
    set png [lindex $files end]

    # take each corner's judged conversions
    set corners {}
    foreach {corner records} [lrange $files 0 end-1] {
        puts "plot_residue_error: reading $corner from $records"
        set points [plot::residue_errors $records 2]
        lassign [plot::worst_point $points] worst_x worst_mv
        puts "plot_residue_error: $corner worst [format %+.3f $worst_mv] mV"
        set date [clock format [file mtime $records] -format %Y-%m-%d]
        set label [format "%s, worst %+.3f mV at %.0f mV, %d conversions, %s of %s" \
            $corner $worst_mv $worst_x [llength $points] [file tail $records] $date]
        lappend corners $label $points
    }

    # write one data file a corner
    set work [file rootname $png].data
    file mkdir $work
    set curves {}
    set index 0
    foreach {label points} $corners {
        plot::write_rows $work/$index.txt [plot::split_by_code $points]
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        lappend curves "'$work/$index.txt' with linespoints pt 7 ps 0.5 lc rgb '$colour' title '$label'"
        incr index
    }

    # draw the errors of every corner on one axis
    plot::gnuplot [subst {
        set title "Residue error against 4x - k Vref\\n$source" noenhanced
        set xlabel "Sampled input (mV)"
        set ylabel "Residue less 4x - k Vref (mV)"
        set key below left noenhanced
        set xzeroaxis lt -1
        plot [join $curves ", \\\n"]
    }] $png 800,600
    file delete -force $work
    puts "plot_residue_error: wrote $png ([file size $png] bytes)"
}
