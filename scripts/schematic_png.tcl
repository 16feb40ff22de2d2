# Schematic pictures for the documents

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set cells [expr {$argc ? $argv : {ota cmfb bias comparator}}]
set home build/xschem_home
set work build/schematic
file mkdir $home/.xschem $work doc/img

# Take the drawing's extent from its wires, symbols and texts, because xschem's own
# extent leaves out texts. A text is taken as 50 units a character at size 1.
proc extent {sch} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    set channel [open $sch]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set points {}
        if {[regexp {^N (\S+) (\S+) (\S+) (\S+) } $line -> ax ay bx by]} {
            set points [list $ax $ay $bx $by]
        } elseif {[regexp {^C \{[^\}]*\} (\S+) (\S+) } $line -> cx cy]} {
            set points [list [expr {$cx - 80}] [expr {$cy - 60}] [expr {$cx + 160}] [expr {$cy + 60}]]
        } elseif {[regexp {^T \{([^\}]*)\} (\S+) (\S+) \S+ \S+ (\S+) } $line -> text tx ty size]} {
            set width 0
            set rows [split $text \n]
            foreach row $rows {
                set width [expr {max($width, [string length $row])}]
            }
            set points [list $tx $ty [expr {$tx + 28 * $size * $width}] [expr {$ty + 60 * $size * [llength $rows]}]]
        }
        foreach {x y} $points {
            set x1 [expr {min($x1, $x)}]; set x2 [expr {max($x2, $x)}]
            set y1 [expr {min($y1, $y)}]; set y2 [expr {max($y2, $y)}]
        }
    }
    return [list [expr {$x1 - 40}] [expr {$y1 - 40}] [expr {$x2 + 40}] [expr {$y2 + 40}]]
}

# Write each class's style into its elements, because ImageMagick's renderer fails with
# "nested too deeply" on a large drawing whose elements name a class.
proc inline_styles {svg} {
    set channel [open $svg]
    set text [read $channel]
    close $channel
    set map {}
    foreach {-> name body} [regexp -all -inline {\.(l\d+)\{([^\}]*)\}} $text] {
        lappend map "class=\"$name\"" "style=\"[string map {\n {}} [string trim $body]]\""
    }
    set channel [open $svg w]
    set text [string map $map $text]
    regsub -all {style="([^"]*)"([^>]*) style="([^"]*)"} $text {style="\1 \3"\2} text
    puts -nonewline $channel $text
    close $channel
}

# Print each schematic to SVG in xschem's light colours, then rasterise it with ImageMagick.
# xschem needs no display for SVG, and ImageMagick's own renderer needs the font named.
foreach cell $cells {
    set sch xschem/$cell.sch
    set svg $work/$cell.svg
    set png doc/img/$cell.png
    if {![file exists $sch]} {
        puts stderr "schematic_png: no $sch"
        exit 1
    }
    file delete $svg
    puts "schematic_png: $sch"
    lassign [extent $sch] x1 y1 x2 y2
    set width [expr {int(($x2 - $x1) * 0.9)}]
    set height [expr {int(($y2 - $y1) * 0.9)}]
    set script "xschem print svg [file normalize $svg] $width $height $x1 $y1 $x2 $y2; exit"
    if {[catch {exec env HOME=[file normalize $home] xschem -q -x \
            --rcfile xschem/xschemrc --tcl {set undo_type memory; set dark_colorscheme 0} \
            --command $script $sch 2>@ stderr} message] || ![file exists $svg]} {
        puts stderr "schematic_png: xschem printed no SVG for $cell: $message"
        exit 1
    }
    inline_styles $svg
    if {[catch {exec convert -font DejaVu-Sans -density 96 $svg -background white -flatten \
            -gravity south -background white -splice 0x40 -pointsize 18 \
            -annotate +0+10 "$sch, printed by scripts/schematic_png.tcl" \
            -colors 32 -depth 8 PNG8:$png} message]} {
        puts stderr "schematic_png: convert failed for $cell: $message"
        exit 1
    }
    puts "schematic_png: wrote $png ([file size $png] bytes)"
}
