# Line charts through ImageMagick

namespace eval ::chart {
    variable font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
    variable colours {#1f4e9c #c0392b #2e8b57 #8e44ad #d35400}
    variable width 640
    variable height 400
    variable margins {70 20 20 50}
}

# Pixel position of a value on one axis
proc ::chart::scale {value low high start end {log 0}} {
    if {$log} {
        set value [expr {log10($value)}]
        set low [expr {log10($low)}]
        set high [expr {log10($high)}]
    }
    expr {$start + double($value - $low) / ($high - $low) * ($end - $start)}
}

# Draw a chart and write it as PNG.
# axes is a dict with x and y ranges {low high}, xticks, yticks, xlabel, ylabel and optional xlog.
# series is a list of {label points ?style?}, each point an {x y} pair, style "line" or "dots".
# legend is the {x y} of the legend's first entry in data units.
proc ::chart::draw {output axes series legend comment} {
    variable font
    variable colours
    variable width
    variable height
    variable margins
    lassign $margins left right top bottom
    lassign [dict get $axes x] xLow xHigh
    lassign [dict get $axes y] yLow yHigh
    set xLog [expr {[dict exists $axes xlog] && [dict get $axes xlog]}]
    set x0 $left
    set x1 [expr {$width - $right}]
    set y0 [expr {$height - $bottom}]
    set y1 $top
    set px [list ::chart::scale $xLow $xHigh $x0 $x1 $xLog]
    set py [list ::chart::scale $yLow $yHigh $y0 $y1 0]

    # Grid and frame
    set draw [list -size ${width}x${height} xc:white -font $font -pointsize 12 -fill none -stroke #dddddd]
    foreach x [dict get $axes xticks] {
        set p [{*}[linsert $px 1 $x]]
        lappend draw -draw [format "line %.1f,%.1f %.1f,%.1f" $p $y0 $p $y1]
    }
    foreach y [dict get $axes yticks] {
        set p [{*}[linsert $py 1 $y]]
        lappend draw -draw [format "line %.1f,%.1f %.1f,%.1f" $x0 $p $x1 $p]
    }
    lappend draw -stroke black -draw [format "rectangle %.1f,%.1f %.1f,%.1f" $x0 $y1 $x1 $y0]

    # Tick labels and axis labels
    lappend draw -stroke none -fill black
    foreach x [dict get $axes xticks] {
        set p [{*}[linsert $px 1 $x]]
        lappend draw -draw [format "text %.1f,%.1f '%s'" [expr {$p - 4 * [string length $x]}] [expr {$y0 + 16}] $x]
    }
    foreach y [dict get $axes yticks] {
        set p [{*}[linsert $py 1 $y]]
        lappend draw -draw [format "text %.1f,%.1f '%s'" [expr {$x0 - 8 - 7 * [string length $y]}] [expr {$p + 4}] $y]
    }
    set xLabel [dict get $axes xlabel]
    set yLabel [dict get $axes ylabel]
    lappend draw -draw [format "text %.1f,%.1f '%s'" [expr {($x0 + $x1) / 2.0 - 3.3 * [string length $xLabel]}] [expr {$height - 12}] $xLabel]
    lappend draw -draw [format "translate 20,%.1f rotate -90 text %.1f,0 '%s'" [expr {($y0 + $y1) / 2.0}] [expr {-3.3 * [string length $yLabel]}] $yLabel]

    # Series and legend
    lassign $legend legendX legendY
    set index 0
    foreach entry $series {
        lassign $entry label points style
        set colour [lindex $colours [expr {$index % [llength $colours]}]]
        set pixels {}
        foreach point $points {
            lassign $point x y
            lappend pixels [format "%.1f,%.1f" [{*}[linsert $px 1 $x]] [{*}[linsert $py 1 $y]]]
        }
        set lx [{*}[linsert $px 1 $legendX]]
        set ly [expr {[{*}[linsert $py 1 $legendY]] + 18 * $index}]
        if {$style eq "dots"} {
            lappend draw -stroke none -fill $colour
            foreach pixel $pixels {
                lassign [split $pixel ,] x y
                lappend draw -draw [format "circle %s,%s %.1f,%s" $x $y [expr {$x + 3}] $y]
            }
            lappend draw -draw [format "circle %.1f,%.1f %.1f,%.1f" [expr {$lx + 14}] $ly [expr {$lx + 17}] $ly]
        } else {
            lappend draw -fill none -stroke $colour -strokewidth 1.5 -draw "polyline [join $pixels " "]"
            lappend draw -strokewidth 2 -draw [format "line %.1f,%.1f %.1f,%.1f" $lx $ly [expr {$lx + 28}] $ly]
        }
        lappend draw -stroke none -fill black -strokewidth 1 -draw [format "text %.1f,%.1f '%s'" [expr {$lx + 34}] [expr {$ly + 4}] $label]
        incr index
    }

    exec magick {*}$draw -strip -set comment $comment PNG24:$output
    puts "wrote $output"
}
