# Residue transfer plot
source [file join [file dirname [file normalize [info script]]] plot_data.tcl]

plot::main plot_residue {
    lassign [plot::arguments $argv \
        {tclsh scripts/plot_residue.tcl -source TEXT conversions.txt out.png} 2] source files
    lassign $files records png

    # take the judged conversions and the ideal lines
    puts "plot_residue: reading $records"
    lassign [plot::residue_points $records 2] points vref_mv
    set work [file rootname $png].data
    file mkdir $work
    plot::write_rows $work/points.txt $points
    set lines {}
    foreach segment [plot::ideal_segments $vref_mv] {
        lassign $segment x1 y1 x2 y2
        lappend lines [list $x1 $y1] [list $x2 $y2] {}
    }
    plot::write_rows $work/ideal.txt $lines

    # draw the residue over the ideal 4x - k Vref lines
    set limit [expr {1.1 * $vref_mv}]
    plot::gnuplot [subst {
        set title "[plot::title {Residue transfer} $source $records]" noenhanced
        set xlabel "Sampled input (mV)"
        set ylabel "Residue (mV)"
        set xrange \[-$limit:$limit\]
        set yrange \[-$limit:$limit\]
        set key top left
        plot '$work/ideal.txt' with lines lc rgb '#999999' title 'ideal 4x - k Vref', \
             '$work/points.txt' with points pt 7 ps 0.6 lc rgb '#0055cc' title '[llength $points] conversions'
    }] $png
    file delete -force $work
    puts "plot_residue: wrote $png ([file size $png] bytes)"
}
