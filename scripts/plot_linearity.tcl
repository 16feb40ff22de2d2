# DNL and INL plot
source [file join [file dirname [file normalize [info script]]] plot_data.tcl]

# The linearity comes as one file "code dnl_lsb inl_lsb", or as two files "code dnl_lsb"
# and "code inl_lsb".
plot::main plot_linearity {
    lassign [plot::arguments $argv \
        {tclsh scripts/plot_linearity.tcl -source TEXT (code_dnl_inl.txt | dnl.txt inl.txt) out.png} {2 3}] source files
    set png [lindex $files end]

    # read DNL and INL against code
    puts "plot_linearity: reading [join [lrange $files 0 end-1] { and }]"
    if {[llength $files] == 2} {
        set rows [plot::read_columns [lindex $files 0] 3]
    } else {
        set rows {}
        foreach dnl [plot::read_columns [lindex $files 0] 2] inl [plot::read_columns [lindex $files 1] 2] {
            if {$dnl eq "" || $inl eq "" || [lindex $dnl 0] != [lindex $inl 0]} {
                error "the DNL and INL files do not list the same codes"
            }
            lappend rows [list {*}$dnl [lindex $inl 1]]
        }
    }
    set work [file rootname $png].data
    file mkdir $work
    plot::write_rows $work/linearity.txt $rows

    # draw DNL above INL
    set title [plot::title {DNL and INL} $source [lindex $files 0]]
    plot::gnuplot [subst {
        set multiplot layout 2,1 title "$title" noenhanced
        set xlabel "Code"
        set ylabel "DNL (LSB)"
        plot '$work/linearity.txt' using 1:2 with impulses lc rgb '#0055cc' notitle
        set ylabel "INL (LSB)"
        plot '$work/linearity.txt' using 1:3 with lines lc rgb '#cc3300' notitle
        unset multiplot
    }] $png
    file delete -force $work
    puts "plot_linearity: wrote $png ([file size $png] bytes)"
}
