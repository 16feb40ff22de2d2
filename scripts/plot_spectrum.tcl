# Output spectrum plot
source [file join [file dirname [file normalize [info script]]] plot_data.tcl]

# The spectrum comes as "bin dbfs" or "frequency_hz dbfs". A header comment that names
# frequency_hz as the first column puts frequency on the axis, and bins otherwise.
plot::main plot_spectrum {
    lassign [plot::arguments $argv \
        {tclsh scripts/plot_spectrum.tcl -source TEXT spectrum.txt out.png} 2] source files
    lassign $files spectrum png

    # read the spectrum
    puts "plot_spectrum: reading $spectrum"
    set rows [plot::read_columns $spectrum 2]
    if {[plot::first_column $spectrum] eq "frequency_hz"} {
        set scaled {}
        foreach row $rows {
            lappend scaled [list [expr {[lindex $row 0] / 1e6}] [lindex $row 1]]
        }
        set rows $scaled
        set xlabel "Frequency (MHz)"
    } else {
        set xlabel "FFT bin"
    }
    # take the SNDR over the bins above DC
    set levels {}
    foreach row $rows {
        if {[lindex $row 0] > 0} {
            lappend levels [lindex $row 1]
        }
    }
    set sndr [format %.2f [plot::sndr_from_levels $levels]]
    puts "plot_spectrum: SNDR $sndr dB over [llength $levels] bins"

    set work [file rootname $png].data
    file mkdir $work
    plot::write_rows $work/spectrum.txt $rows

    # draw dBFS against frequency
    plot::gnuplot [subst {
        set title "[plot::title {Output spectrum} $source $spectrum]" noenhanced
        set label 1 "SNDR $sndr dB" at graph 0.97, graph 0.93 right front font ',12'
        set xlabel "$xlabel"
        set ylabel "Power (dBFS)"
        set yrange \[*:5\]
        plot '$work/spectrum.txt' with lines lc rgb '#0055cc' notitle
    }] $png
    file delete -force $work
    puts "plot_spectrum: wrote $png ([file size $png] bytes)"
}
