# Line charts drawn by ImageMagick

namespace eval plot {
    variable width 640
    variable height 400
    variable left 70
    variable right 20
    variable top 36
    variable bottom 52
    variable font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
}

# Return about five round tick values that cover low to high
proc plot::ticks {low high} {
    if {![string is double -strict $low] || ![string is double -strict $high]} {
        error "axis range '$low' to '$high' is not numeric"
    }
    if {$high < $low} {
        lassign [list $high $low] low high
    }
    if {$high == $low} {
        set pad [expr {$low == 0 ? 1.0 : abs($low) * 0.1}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set raw [expr {($high - $low) / 5.0}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        set step [expr {$factor * $power}]
        if {$step >= $raw} {
            break
        }
    }
    set first [expr {floor($low / $step + 1e-9) * $step}]
    set ticks {}
    for {set value $first} {$value <= $high + $step * 0.999} {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < $step * 1e-6 ? 0.0 : $value}]
    }
    return $ticks
}

# Format a tick value without trailing zeros
proc plot::label {value} {
    set text [format %.4g $value]
    return $text
}

# Escape text for an MVG string
proc plot::quote {text} {
    return "'[string map {' \\'} $text]'"
}

# Draw a chart
# series: list of dicts with name, colour, points {x y ...}, and optional line and markers (0 to leave out)
# limits: list of {value label} drawn as dashed horizontal lines
proc plot::chart {png title xlabel ylabel series {limits {}}} {
    variable width
    variable height
    variable left
    variable right
    variable top
    variable bottom
    variable font

    # Find the ranges
    set xs {}
    set ys {}
    foreach one $series {
        set points [dict get $one points]
        if {[llength $points] == 0 || [llength $points] % 2} {
            error "series '[dict get $one name]' has no x, y pairs"
        }
        foreach {x y} $points {
            lappend xs $x
            lappend ys $y
        }
    }
    foreach limit $limits {
        lappend ys [lindex $limit 0]
    }
    set xticks [ticks [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    set yticks [ticks [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    set x0 [lindex $xticks 0]
    set x1 [lindex $xticks end]
    set y0 [lindex $yticks 0]
    set y1 [lindex $yticks end]
    set plotWidth [expr {$width - $left - $right}]
    set plotHeight [expr {$height - $top - $bottom}]
    set toX [list apply {{x0 x1 left span x} {expr {$left + ($x - $x0) / double($x1 - $x0) * $span}}} $x0 $x1 $left $plotWidth]
    set toY [list apply {{y0 y1 top span y} {expr {$top + $span - ($y - $y0) / double($y1 - $y0) * $span}}} $y0 $y1 $top $plotHeight]

    # Draw the frame and the grid
    set mvg [list "viewbox 0 0 $width $height" "fill white" "rectangle 0,0 $width,$height"]
    lappend mvg "font [quote $font]" "font-size 12" "stroke #d0d0d0" "stroke-width 1"
    foreach tick $xticks {
        set x [{*}$toX $tick]
        lappend mvg [format "line %.1f,%d %.1f,%d" $x $top $x [expr {$top + $plotHeight}]]
    }
    foreach tick $yticks {
        set y [{*}$toY $tick]
        lappend mvg [format "line %d,%.1f %d,%.1f" $left $y [expr {$left + $plotWidth}] $y]
    }
    lappend mvg "stroke black" "fill none" "rectangle $left,$top [expr {$left + $plotWidth}],[expr {$top + $plotHeight}]"
    lappend mvg "stroke none" "fill black" "text-anchor middle"
    foreach tick $xticks {
        lappend mvg [format "text %.1f,%d %s" [{*}$toX $tick] [expr {$top + $plotHeight + 16}] [quote [label $tick]]]
    }
    lappend mvg "text-anchor end"
    foreach tick $yticks {
        lappend mvg [format "text %d,%.1f %s" [expr {$left - 6}] [expr {[{*}$toY $tick] + 4}] [quote [label $tick]]]
    }

    # Label the axes
    lappend mvg "text-anchor middle" "font-size 13"
    lappend mvg "text [expr {$left + $plotWidth / 2}],[expr {$height - 12}] [quote $xlabel]"
    lappend mvg "push graphic-context" "translate 16,[expr {$top + $plotHeight / 2}]" "rotate -90" "text 0,0 [quote $ylabel]" "pop graphic-context"
    lappend mvg "font-size 14" "text [expr {$width / 2}],22 [quote $title]"

    # Draw the limits
    lappend mvg "font-size 11" "text-anchor end"
    foreach limit $limits {
        lassign $limit value text
        set y [{*}$toY $value]
        lappend mvg "stroke #c00000" "stroke-dasharray 6 4" "fill none"
        lappend mvg [format "line %d,%.1f %d,%.1f" $left $y [expr {$left + $plotWidth}] $y]
        lappend mvg "stroke-dasharray none" "stroke none" "fill #c00000"
        lappend mvg [format "text %d,%.1f %s" [expr {$left + $plotWidth - 4}] [expr {$y - 4}] [quote $text]]
    }

    # Draw the series and their legend
    set legendY [expr {$top + 16}]
    foreach one $series {
        set colour [dict get $one colour]
        set coordinates {}
        foreach {x y} [dict get $one points] {
            lappend coordinates [format "%.1f,%.1f" [{*}$toX $x] [{*}$toY $y]]
        }
        if {![dict exists $one line] || [dict get $one line]} {
            if {[llength $coordinates] > 1} {
                lappend mvg "stroke $colour" "stroke-width 2" "fill none" "polyline [join $coordinates { }]"
            }
        }
        lappend mvg "stroke none" "fill $colour"
        if {[dict exists $one markers] && ![dict get $one markers]} {
            set coordinates {}
        }
        foreach point $coordinates {
            lassign [split $point ,] x y
            lappend mvg [format "circle %s %.1f,%.1f" $point [expr {$x + 3}] $y]
        }
        lappend mvg "text-anchor start" "font-size 12"
        lappend mvg "rectangle [expr {$left + 10}],[expr {$legendY - 9}] [expr {$left + 20}],[expr {$legendY + 1}]"
        lappend mvg "fill black" "text [expr {$left + 26}],$legendY [quote [dict get $one name]]"
        incr legendY 16
    }

    # Render
    set file [file rootname $png].mvg
    set handle [open $file w]
    puts $handle [join $mvg \n]
    close $handle
    exec convert mvg:$file -strip -type TrueColor $png
    file delete $file
    return $png
}
