# Cell array layout

snap internal

# Convert microns to internal units (5 nm)
proc u {x} {
    return [expr {round($x * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Land a via1 on a track, with a pad of m2 where the track is narrower than the via
proc track_via {x y width} {
    via1 $x $y
    if {$width < 0.26} {
        rect metal2 [expr {$x - 0.165}] [expr {$y - 0.13}] [expr {$x + 0.165}] [expr {$y + 0.13}]
    }
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Label a net on a metal
proc pin {name layer x y} {
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
}

# Device geometry
# Offsets are those of the kit's generator with one finger and the gate contact on
# the channel side: the top for an nfet, the bottom for a pfet.
proc half_width {model l} {
    if {[string match *g5v0d10v5 $model]} {
        return 1.39
    }
    return [expr {$l / 2.0 + 0.29}]
}

proc pad_offset {model l} {
    if {[string match *g5v0d10v5 $model]} {
        return 0.395
    }
    return [expr {$l / 2.0 + 0.145}]
}

# Place one device with its diffusion edge on the row line
proc place_device {name model w l x edge} {
    set params [sky130::${model}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nf 1
    if {[string match *pfet* $model]} {
        dict set params topc 0
        set y [expr {$edge + $w / 2.0 - 0.18}]
    } else {
        dict set params botc 0
        set y [expr {$edge + 0.155 + $w / 2.0}]
    }
    if {[string match *g5v0d10v5 $model]} {
        set y [expr {$edge + 1.655}]
    } else {
        dict set params guard 0
    }
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    select cell $name
    lassign [instance list abutment $name] x1 y1 x2 y2
    move [expr {[u $x] - ($x1 + $x2) / 2}] [expr {[u $y] - ($y1 + $y2) / 2}]
    select clear
}

# Vertical template of a leaf
# Slots are m2 tracks: bottom for nfet drains and sources, middle for gates, top for
# pfet drains and sources. Every y below is measured from the leaf's lower edge.
proc template {bottom middle top widen nMax pMax} {
    set y 0.2
    set slots [dict create]
    foreach {channel names} [list bottom $bottom middle $middle top $top] {
        set list {}
        if {$channel eq "middle"} {
            set nEdge [expr {$y + 0.3}]
            set y [expr {$nEdge + $nMax + 0.39 + 0.25}]
            dict set slots nEdge $nEdge
        }
        if {$channel eq "top"} {
            set pEdge [expr {$y + 0.25 + 0.435}]
            set y [expr {$pEdge + $pMax + 0.3}]
            dict set slots pEdge $pEdge
            dict set slots ntap [list $y [expr {$y + 0.41}]]
            dict set slots nwell [list [expr {$pEdge - 0.6}] [expr {$y + 0.41 + 0.18}]]
            set y [expr {$y + 0.41 + 0.25}]
        }
        foreach name $names {
            set width [expr {[lindex $name 0] in $widen ? 1.0 : 0.3}]
            set y [expr {$y + $width / 2.0}]
            lappend list [list $name $y $width]
            set y [expr {$y + $width / 2.0 + 0.16}]
        }
        dict set slots $channel $list
        if {$channel eq "bottom"} {
            set y [expr {$y + 0.09}]
            dict set slots ptap [list $y [expr {$y + 0.41}]]
            set y [expr {$y + 0.41}]
        }
    }
    dict set slots height [expr {$y + 0.04}]
    return $slots
}

proc slot_y {template channel net} {
    foreach slot [dict get $template $channel] {
        lassign $slot names y width
        if {$net in $names} {
            return $y
        }
    }
    return ""
}

proc slot_width {template channel net} {
    foreach slot [dict get $template $channel] {
        lassign $slot names y width
        if {$net in $names} {
            return $width
        }
    }
    return ""
}

# Draw one leaf cell
# spec holds: p and n (one device or - per column), hv (nfets after the last column,
# each in its own guard ring), ties (pfet and nfet body nets), full (nets whose tracks
# reach both edges), join (nets whose jumpers are placed first, with the channel of
# their line, where a strap net's nfet pads reach the bottom channel as well),
# right (net and channel of a track that reaches the right edge),
# straps (nets whose pads reach the middle channel on m1), jogs (strap nets whose
# gate is joined to the strap by m1 at the height of its slot), access (m3 lines
# with their extent) and the template.
proc leaf {cellname spec} {
    load $cellname
    set t [dict get $spec template]
    set nEdge [dict get $t nEdge]
    set pEdge [dict get $t pEdge]
    lassign [dict get $spec ties] pTie nTie
    set full [dict get $spec full]
    set joinLines [expr {[dict exists $spec join] ? [dict get $spec join] : {}}]
    set joined [lmap pair $joinLines {lindex $pair 0}]
    set right [expr {[dict exists $spec right] ? [dict get $spec right] : {}}]
    set straps [expr {[dict exists $spec straps] ? [dict get $spec straps] : {}}]
    set jogs [expr {[dict exists $spec jogs] ? [dict get $spec jogs] : {}}]

    # Place the columns
    set columns [expr {max([llength [dict get $spec p]], [llength [dict get $spec n]])}]
    set x 0.3
    set previous 0
    set centres {}
    for {set c 0} {$c < $columns} {incr c} {
        set width 0
        foreach row {p n} {
            set device [lindex [dict get $spec $row] $c]
            if {$device ne "" && $device ne "-"} {
                lassign $device name model w l
                set width [expr {max($width, [half_width $model $l])}]
            }
        }
        set x [expr {$x + $previous + $width + ($c ? 0.34 : 0)}]
        lappend centres $x
        set previous $width
    }
    set rowEnd [expr {$x + $previous}]

    # Collect pads, gates and bars per row
    set pads {}
    set gates {}
    foreach row {p n} {
        set c 0
        foreach device [dict get $spec $row] {
            if {$device ne "-"} {
                lassign $device name model w l left gate rightNet
                set xc [lindex $centres $c]
                set name ${cellname}_$name
                place_device $name $model $w $l $xc [expr {$row eq "p" ? $pEdge : $nEdge}]
                set offset [pad_offset $model $l]
                lappend pads [list $row $c [expr {$xc - $offset}] $left $w]
                lappend pads [list $row $c [expr {$xc + $offset}] $rightNet $w]
                lappend gates [list $row $c $xc $gate $w $model]
            }
            incr c
        }
    }
    set hvRight $rowEnd
    set hvDevices [expr {[dict exists $spec hv] ? [dict get $spec hv] : {}}]
    foreach device $hvDevices {
        lassign $device name model w l left gate rightNet
        set xc [expr {$hvRight + 0.9 + [half_width $model $l]}]
        set name ${cellname}_$name
        place_device $name $model $w $l $xc $nEdge
        set offset [pad_offset $model $l]
        lappend pads [list n $columns [expr {$xc - $offset}] $left $w]
        lappend pads [list n $columns [expr {$xc + $offset}] $rightNet $w]
        lappend gates [list n $columns $xc $gate $w $model]
        set hvRight [expr {$xc + [half_width $model $l]}]

        # Tie the guard ring of the HV device to the nfet body net
        set ring [expr {$nEdge + 1.655 - 2.31}]
        mcon [expr {$xc - 0.8}] $ring
        lappend pads [list ring $columns [expr {$xc - 0.8}] $nTie 0]
        incr columns
    }

    # Group facing pads of one net into bars
    set groups {}
    set sorted [lsort -real -index 2 $pads]
    foreach row {p n ring} {
        set last {}
        foreach pad $sorted {
            lassign $pad padRow c xp net w
            if {$padRow ne $row} continue
            if {$last ne "" && [lindex $last 3] eq $net && [lindex $last 1] == $c - 1 \
                    && [lindex $last 2] < $xp && $row ne "ring"} {
                set yBar [expr {$row eq "p" ? $pEdge + 0.05 : $nEdge + 0.05}]
                rect metal1 [expr {[lindex $last 2] - 0.115}] $yBar [expr {$xp + 0.115}] [expr {$yBar + 0.26}]
                set last $pad
                continue
            }
            if {$net ne "-"} {
                lappend groups $pad
            }
            set last $pad
        }
    }

    # Find the channels each net needs
    set uses [dict create]
    foreach pad $groups {
        lassign $pad row c xp net
        if {$net in $straps} {
            dict lappend uses $net middle
            if {$row eq "n" && [list $net bottom] in $joinLines} {
                dict lappend uses $net bottom
            }
        } else {
            dict lappend uses $net [expr {$row eq "p" ? "top" : "bottom"}]
        }
    }
    foreach gate $gates {
        dict lappend uses [lindex $gate 3] middle
    }
    foreach net $full {
        dict lappend uses $net full
    }
    set accessNets {}
    foreach line [dict get $spec access] {
        lappend accessNets [lindex $line 0]
        dict lappend uses [lindex $line 0] access
    }
    foreach pair $right {
        dict lappend uses [lindex $pair 0] full
    }

    # Check that every connection has a slot
    set tracks [dict create]
    dict for {net where} $uses {
        set channels [lsort -unique [lsearch -all -inline -not [lsearch -all -inline -not $where full] access]]
        if {[llength $where] < 2} continue
        foreach channel $channels {
            if {[slot_y $t $channel $net] eq ""} {
                error "$cellname: net $net needs a slot in the $channel channel"
            }
            dict set tracks $net $channel {}
        }
    }

    # Give nets that run on to a neighbour a track in each of their slots
    foreach net $full {
        foreach channel {bottom middle top} {
            if {[slot_y $t $channel $net] ne "" && ![dict exists $tracks $net]} {
                dict set tracks $net $channel {}
            }
        }
    }
    foreach pair $right {
        lassign $pair net channel
        if {![dict exists $tracks $net $channel]} {
            dict set tracks $net $channel {}
        }
    }

    # Check that no two nets share a slot
    set taken [dict create]
    dict for {net channels} $tracks {
        foreach channel [dict keys $channels] {
            if {$net in $jogs && $channel eq "middle"} continue
            set key "$channel [slot_y $t $channel $net]"
            if {[dict exists $taken $key]} {
                error "$cellname: nets $net and [dict get $taken $key] share a slot in the $channel channel"
            }
            dict set taken $key $net
        }
    }

    # Draw the stubs from pads and gates to their tracks
    # A strap runs in the middle of the gap on the side of the pad away from the gate,
    # and only one net may strap through each gap between columns.
    set tieDone 0
    set strapGaps [dict create]
    set strapX [dict create]
    foreach pad $groups {
        lassign $pad row c xp net w
        if {![dict exists $tracks $net]} continue
        if {$net in $straps} {
            set side [expr {$xp < [lindex $centres $c] ? -1 : 1}]
            set gap [expr {$c + ($side > 0 ? 1 : 0)}]
            if {[dict exists $strapGaps $gap] && [dict get $strapGaps $gap] ne $net} {
                error "$cellname: straps of $net and [dict get $strapGaps $gap] share gap $gap"
            }
            dict set strapGaps $gap $net
            set xs [expr {$xp + $side * 0.28}]
            set xv $xs
            set yt [slot_y $t middle $net]
            dict lappend strapX $net $xs

            # Join the pad to the gate of the next column at the height of its gate contact
            # where that gate carries the net through the middle channel already
            set next [expr {$c + $side}]
            set bridge [lsearch -inline [lsearch -all -inline -index 0 $gates $row] [list $row $next * $net *]]
            if {$bridge ne "" && [lsearch -inline [lsearch -all -inline -index 0 $gates [expr {$row eq "p" ? "n" : "p"}]] [list * $next * $net *]] ne ""} {
                set xo [lindex $centres $next]
                if {$row eq "p"} {
                    rect metal1 [expr {$xs - 0.07}] [expr {$pEdge - 0.52}] [expr {$xs + 0.07}] [expr {$pEdge + 0.31}]
                    rect metal1 $xp [expr {$pEdge - 0.085}] [expr {$xs + $side * 0.07}] [expr {$pEdge + 0.31}]
                    rect metal1 [expr {min($xs, $xo)}] [expr {$pEdge - 0.52}] [expr {max($xs, $xo)}] [expr {$pEdge - 0.29}]
                } else {
                    rect metal1 [expr {$xs - 0.07}] [expr {$nEdge + 0.05}] [expr {$xs + 0.07}] [expr {$nEdge + $w + 0.39}]
                    rect metal1 $xp [expr {$nEdge + 0.05}] [expr {$xs + $side * 0.07}] [expr {$nEdge + $w}]
                    rect metal1 [expr {min($xs, $xo)}] [expr {$nEdge + $w + 0.16}] [expr {max($xs, $xo)}] [expr {$nEdge + $w + 0.39}]
                }
                continue
            }
            if {$row eq "p"} {
                rect metal1 [expr {$xs - 0.07}] [expr {$yt - 0.18}] [expr {$xs + 0.07}] [expr {$pEdge + 0.31}]
                rect metal1 $xp [expr {$pEdge - 0.085}] [expr {$xs + $side * 0.07}] [expr {$pEdge + 0.31}]
            } else {
                rect metal1 [expr {$xs - 0.07}] [expr {$nEdge + 0.05}] [expr {$xs + 0.07}] [expr {$yt + 0.18}]
                rect metal1 $xp [expr {$nEdge + 0.05}] [expr {$xs + $side * 0.07}] [expr {$nEdge + $w}]
            }
            set existing [expr {[dict exists $tracks $net middle] ? [dict get $tracks $net middle] : {}}]
            if {$net ni $jogs && $xv ni $existing} {
                track_via $xv $yt [slot_width $t middle $net]
                dict set tracks $net middle [concat $existing $xv]
            }

            # Reach a join line in the bottom channel from the nfet pad as well
            if {$row ne "n" || [list $net bottom] ni $joinLines} continue
        }
        if {$row eq "p"} {
            set yt [slot_y $t top $net]
            rect metal1 [expr {$xp - 0.13}] [expr {$pEdge + 0.05}] [expr {$xp + 0.13}] [expr {$yt + 0.18}]
            if {$net eq $pTie} {
                mcon $xp [expr {[lindex [dict get $t ntap] 0] + 0.205}]
                incr tieDone
            }
            track_via $xp $yt [slot_width $t top $net]
            dict set tracks $net top [concat [dict get $tracks $net top] $xp]
        } else {
            set yt [slot_y $t bottom $net]
            set start [expr {$row eq "ring" ? $nEdge - 0.5 : $nEdge + 0.31}]
            rect metal1 [expr {$xp - 0.13}] [expr {$yt - 0.18}] [expr {$xp + 0.13}] $start
            if {$net eq $nTie && $row eq "n"} {
                mcon $xp [expr {[lindex [dict get $t ptap] 0] + 0.205}]
                incr tieDone
            }
            track_via $xp $yt [slot_width $t bottom $net]
            dict set tracks $net bottom [concat [dict get $tracks $net bottom] $xp]
        }
    }
    if {$tieDone < 2} {
        error "$cellname: a tap strip has no source on its body net"
    }
    foreach gate $gates {
        lassign $gate row c xc net w model
        set yt [slot_y $t middle $net]
        if {$row eq "n"} {
            set padTop [expr {[string match *g5v0d10v5 $model] ? $nEdge + 1.505 : $nEdge + $w + 0.16}]
            set partner [lsearch -inline -index 1 [lsearch -all -inline -index 0 $gates p] $c]
            if {$partner ne "" && [lindex $partner 3] eq $net} {
                rect metal1 [expr {$xc - 0.13}] [expr {$padTop + 0.05}] [expr {$xc + 0.13}] [expr {$pEdge - 0.435 + 0.18}]
            } elseif {$partner ne "" && $yt >= [slot_y $t middle [lindex $partner 3]]} {
                error "$cellname: gate stubs of column $c cross"
            } else {
                rect metal1 [expr {$xc - 0.13}] [expr {$padTop + 0.05}] [expr {$xc + 0.13}] [expr {$yt + 0.18}]
            }
        } else {
            rect metal1 [expr {$xc - 0.13}] [expr {$yt - 0.18}] [expr {$xc + 0.13}] [expr {$pEdge - 0.255}]
        }
        if {$net in $jogs} {
            set xs [lindex [lsort -real -index 0 [lmap x [dict get $strapX $net] {list [expr {abs($x - $xc)}] $x}]] 0 1]
            rect metal1 [expr {min($xs, $xc) - 0.07}] [expr {$yt - 0.13}] [expr {max($xs, $xc) + 0.07}] [expr {$yt + 0.13}]
            continue
        }
        set existing [expr {[dict exists $tracks $net middle] ? [dict get $tracks $net middle] : {}}]
        if {$xc ni $existing} {
            track_via $xc $yt [slot_width $t middle $net]
            dict set tracks $net middle [concat $existing $xc]
        }
    }

    # Join the channels of a net with an m3 jumper over the devices
    # A jumper keeps clear of the vias of its own net, so that no via2 stands on a via1.
    set jumpers {}

    # Place the jumpers of joined nets first, in their order, so that they sit nearest their vias
    set order {}
    foreach net $joined {
        if {[dict exists $tracks $net]} {
            lappend order $net
        }
    }
    foreach net [dict keys $tracks] {
        if {$net ni $joined} {
            lappend order $net
        }
    }
    foreach net $order {
        set channels [dict get $tracks $net]
        if {[dict size $channels] < 2 || $net in $accessNets || $net in $straps} continue
        set vias [concat {*}[dict values $channels]]
        set places {}
        for {set k 0} {0.5 + 0.05 * $k <= $rowEnd - 0.4} {incr k} {
            lappend places [expr {0.5 + 0.05 * $k}]
        }

        # Try a joined net's jumper from the middle of its vias outwards, to keep its tracks short
        set pitch 0.7
        if {$net in $joined} {
            set centre [expr {([tcl::mathfunc::min {*}$vias] + [tcl::mathfunc::max {*}$vias]) / 2.0}]
            set distances [lmap x $places {list [expr {abs($x - $centre)}] $x}]
            set places [lmap pair [lsort -real -index 0 $distances] {lindex $pair 1}]
        }
        foreach x $places {
            set clear 1
            foreach jumper $jumpers {
                lassign $jumper other otherPitch
                if {abs($x - $other) < max($pitch, $otherPitch)} {
                    set clear 0
                }
            }
            foreach other $vias {
                if {abs($x - $other) < 0.35} {
                    set clear 0
                }
            }
            if {$clear} break
        }
        if {!$clear} {
            error "$cellname: no room for the jumper of $net"
        }
        lappend jumpers [list $x $pitch]
        set ys {}
        dict for {channel xs} $channels {
            set yt [slot_y $t $channel $net]
            lappend ys $yt
            via2 $x $yt
            dict set tracks $net $channel [concat $xs $x]
        }
        rect metal3 [expr {$x - 0.2}] [expr "min([join $ys ,]) - 0.2"] [expr {$x + 0.2}] [expr "max([join $ys ,]) + 0.2"]
    }
    set x [expr {max($rowEnd, $hvRight) + 0.1}]
    set height [dict get $t height]
    set lines [dict create]
    foreach line [dict get $spec access] {
        lassign $line net extent
        set x [expr {$x + 0.2}]
        if {![dict exists $tracks $net]} {
            error "$cellname: access line $net meets no track"
        }
        set ys {}
        dict for {channel xs} [dict get $tracks $net] {
            set yt [slot_y $t $channel $net]
            via2 $x $yt
            lappend ys $yt
            dict set tracks $net $channel [concat $xs $x]
        }
        if {$extent eq "full"} {
            rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $height
        } else {
            set low [expr "min([join $ys ,])"]
            set high [expr "max([join $ys ,])"]
            rect metal3 [expr {$x - 0.2}] [expr {min(0.5, $low - 0.2)}] [expr {$x + 0.2}] [expr {max($height - 0.5, $high + 0.2)}]
        }
        dict set lines $net $x
        pin $net metal3 $x [expr {$height / 2.0}]
        set x [expr {$x + 0.54}]
    }
    set width [expr {$x + 0.3}]
    if {[dict exists $spec width]} {
        set width [expr {max($width, [dict get $spec width])}]
    }

    # Draw the tracks
    dict for {net channels} $tracks {
        dict for {channel xs} $channels {
            if {$net in $jogs && $channel eq "middle"} continue
            set yt [slot_y $t $channel $net]
            set w [slot_width $t $channel $net]
            if {$xs eq ""} {
                set xs [list 0 $width]
            }
            set x1 [expr "min([join $xs ,]) - 0.2"]
            set x2 [expr "max([join $xs ,]) + 0.2"]
            if {$net in $full} {
                set x1 0
                set x2 $width
            }
            if {[list $net $channel] in $right} {
                set x2 $width
            }
            rect metal2 $x1 [expr {$yt - $w / 2.0}] $x2 [expr {$yt + $w / 2.0}]
        }
    }

    # Draw the tap strips and the well
    lassign [dict get $t ptap] y1 y2
    set tapEnd [expr {[dict exists $spec hv] ? $rowEnd + 0.3 : $width - 0.3}]
    rect psubstratepdiff 0.3 $y1 $tapEnd $y2
    rect psubstratepcontact 0.5 [expr {$y1 + 0.12}] [expr {$tapEnd - 0.2}] [expr {$y2 - 0.12}]
    rect locali 0.42 [expr {$y1 + 0.12}] [expr {$tapEnd - 0.12}] [expr {$y2 - 0.12}]
    lassign [dict get $t ntap] y1 y2
    set tapEnd [expr {[dict exists $spec hv] ? $rowEnd + 0.3 : $width - 0.3}]
    rect nsubstratendiff 0.3 $y1 $tapEnd $y2
    rect nsubstratencontact 0.5 [expr {$y1 + 0.12}] [expr {$tapEnd - 0.2}] [expr {$y2 - 0.12}]
    rect locali 0.42 [expr {$y1 + 0.12}] [expr {$tapEnd - 0.12}] [expr {$y2 - 0.12}]
    lassign [dict get $t nwell] y1 y2
    rect nwell 0 $y1 $width $y2

    property FIXED_BBOX "0 0 [u $width] [u $height]"
    save $cellname
    return [dict create width $width height $height lines $lines]
}

# Device models
set nfet sky130_fd_pr__nfet_01v8
set nlvt sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set plvt sky130_fd_pr__pfet_01v8_lvt
set nhv sky130_fd_pr__nfet_g5v0d10v5

# Site: decode, retiming flip-flop and enable driver
# Each device is name, model, w, l, left net, gate net, right net.
set site [dict create ties {VDD18 VSS} full {} p [list \
    [list XMP1 $pfet 0.84 0.15 VDD18 ROWF a] \
    [list XMP2 $pfet 0.84 0.15 a ROWS enb] \
    [list XMP3 $pfet 0.84 0.15 enb COLN a] \
    [list XMP4 $pfet 0.84 0.15 VDD18 CLK ckb] \
    [list XMP5 $pfet 0.42 0.15 enb ckb m] \
    [list XMP6 $pfet 0.84 0.15 mb m VDD18] \
    [list XMP7 $pfet 0.42 0.15 VDD18 mb mhp] \
    [list XMP8 $pfet 0.42 0.15 mhp CLK m] \
    [list XMP9 $pfet 0.42 0.15 mb CLK s] \
    [list XMP10 $pfet 0.84 0.15 sb s VDD18] \
    [list XMP11 $pfet 0.42 0.15 VDD18 sb shp] \
    [list XMP12 $pfet 0.42 0.15 shp ckb s] \
    [list XMP13 $pfet 5.04 0.15 VDD18 PD ensp] \
    [list XMP14 $pfet 5.04 0.15 ensp sb ENS]] n [list \
    [list XMN1 $nfet 0.42 0.15 VSS ROWF enb] \
    [list XMN2 $nfet 0.42 0.15 enb ROWS b] \
    [list XMN3 $nfet 0.42 0.15 b COLN VSS] \
    [list XMN4 $nfet 0.42 0.15 VSS CLK ckb] \
    [list XMN9 $nfet 0.42 0.15 s ckb mb] \
    [list XMN6 $nfet 0.42 0.15 mb m VSS] \
    [list XMN7 $nfet 0.42 0.15 VSS mb mhn] \
    [list XMN5 $nfet 0.42 0.15 enb CLK m] \
    [list XMN12 $nfet 0.42 0.15 s CLK shn] \
    [list XMN10 $nfet 0.42 0.15 sb s VSS] \
    [list XMN11 $nfet 0.42 0.15 VSS sb shn] \
    [list XMN8 $nfet 0.42 0.15 m ckb mhn] \
    [list XMN14 $nfet 0.84 0.15 VSS PD ENS] \
    [list XMN13 $nfet 1.68 0.15 ENS sb VSS]] access {
    {ROWF inset} {ROWS inset} {COLN inset} {ENS inset} {CLK full} {PD full} {VDD18 full} {VSS full}}]
dict set site template [template \
    {VSS enb ckb s mb mhn m shn sb ENS} \
    {ROWF ROWS COLN CLK PD ckb m mb s sb} \
    {VDD18 a enb ckb m mb s sb ENS} {} 1.68 5.04]

# Cell: LOG flip-flop and enable buffer, then the group of its units
# The two share one template, so that the carrier, rail, cascode and drain tracks of a
# row of cells run on through every flip-flop and group. A slot names one net of each.
set flop [dict create ties {VDRV VSS} full {LOG VDRV VSS VCAS OUT} right {{enp middle}} p [list \
    [list XMP1 $pfet 0.84 0.15 logb LOG VDRV] \
    [list XMP2 $pfet 1.68 0.15 VDRV ENS mpu] \
    [list XMP3 $pfet 1.68 0.15 mpu logb m] \
    [list XMP4 $plvt 1.68 0.35 mb m VDRV] \
    [list XMP5 $plvt 0.84 0.35 VDRV mb mhp] \
    [list XMP6 $pfet 0.84 0.15 mhp LOG m] \
    [list XMP7 $pfet 1.68 0.15 VDRV mb spu] \
    [list XMP8 $pfet 1.68 0.15 spu LOG s] \
    [list XMP9 $pfet 0.84 0.15 sb s VDRV] \
    [list XMP10 $pfet 0.42 0.15 VDRV sb shp] \
    [list XMP11 $pfet 0.42 0.15 shp logb s] \
    [list XMP12 $pfet 1.68 0.15 VDRV s enp]] n [list \
    [list XMN1 $nfet 0.42 0.15 logb LOG VSS] \
    [list XMN2 $nfet 0.84 0.15 VSS ENS mpd] \
    [list XMN6 $nfet 0.84 0.15 m logb mhn] \
    [list XMN4 $nlvt 0.84 0.15 mb m VSS] \
    [list XMN5 $nlvt 0.84 0.15 VSS mb mhn] \
    [list XMN3 $nfet 0.84 0.15 mpd LOG m] \
    [list XMN7 $nfet 0.84 0.15 spd mb VSS] \
    [list XMN11 $nfet 0.42 0.15 shn LOG s] \
    [list XMN9 $nfet 0.42 0.15 sb s VSS] \
    [list XMN10 $nfet 0.42 0.15 VSS sb shn] \
    [list XMN8 $nfet 0.84 0.15 s logb spd] \
    [list XMN12 $nfet 0.84 0.15 VSS s enp]] access {{ENS inset}}]
# The columns of a unit group keep each chain together, and the dummy chain is mirrored
# so that its inverter stands next to the dummy load that it drives. The outputs of
# both NANDs and both inverters face each other across one gap, where one m1 strap
# joins the pfet and nfet drains.
set unit [dict create ties {VDRV VSS} full {LOG VDRV VSS VCAS OUT enp} straps {gn g dn gd} jogs gd \
    join {{gd bottom} {en top} {enb top}} p [list \
    [list XMP13 $pfet 0.84 0.15 enb enp VDRV] \
    [list XMP21 $pfet 0.84 0.15 VDRV enb en] \
    [list XMP15 $pfet 0.42 0.15 VDRV en gn] \
    [list XMP14 $pfet 0.84 0.15 VDRV LOG gn] \
    [list XMP22 $pfet 0.42 0.15 VDRV gn g] \
    - - \
    [list XMP23 $pfet 0.42 0.15 gd dn VDRV] \
    [list XMP19 $pfet 0.84 0.15 dn LOG VDRV] \
    [list XMP20 $pfet 0.42 0.15 VDRV enb dn]] n [list \
    [list XMN13 $nfet 0.42 0.15 enb enp VSS] \
    [list XMN21 $nfet 0.42 0.15 VSS enb en] \
    [list XMN15 $nfet 0.42 0.15 VSS en gx] \
    [list XMN14 $nfet 0.42 0.15 gx LOG gn] \
    [list XMN22 $nfet 0.42 0.15 VSS gn g] \
    [list XMN16 $nfet 0.42 0.3 d g VSS] \
    [list XMN17 $nfet 0.42 0.3 VSS gd VSS] \
    [list XMN23 $nfet 0.42 0.15 gd dn VSS] \
    [list XMN19 $nfet 0.42 0.15 dn LOG dx] \
    [list XMN20 $nfet 0.42 0.15 dx enb VSS]] hv [list XMN18 $nhv 3 0.5 d VCAS OUT] access {}]

# Repeat each column of the unit once per unit
# Every other copy is drawn with its source and drain swapped, so that facing pads
# carry one net and share an m1 bar. With an even count the dummy NAND (XMP19 and
# XMN19) starts swapped, because the outer pads of the dummy inverter are then gd
# on both sides and the first NAND pad must not bring dn into the same gap.
proc unit_group {unit units} {
    set swapStart [expr {$units % 2 == 0 ? {XMP19 XMN19} : {}}]
    set group $unit
    foreach row {p n} {
        set columns {}
        foreach device [dict get $unit $row] {
            for {set k 0} {$k < $units} {incr k} {
                if {$device eq "-"} {
                    lappend columns -
                    continue
                }
                lassign $device name model w l left gate right
                if {($k % 2) ^ ($name in $swapStart)} {
                    lassign [list $right $left] left right
                }
                lappend columns [list ${name}_$k $model $w $l $left $gate $right]
            }
        }
        dict set group $row $columns
    }
    lassign [dict get $unit hv] name model w l left gate right
    set cascodes {}
    for {set k 0} {$k < $units} {incr k} {
        lappend cascodes [list ${name}_$k $model $w $l $left $gate $right]
    }
    dict set group hv $cascodes
    return $group
}

set cellTemplate [template \
    {OUT VSS {enb logb} {en m} {gx mb} {dx s} {d sb} enp {mpd gn} {mhn g} {spd gd} {shn dn}} \
    {enp {enb ENS} LOG {en logb} {gd m} {gn mb} {dn s} {g sb} VCAS} \
    {VDRV {gn logb} {g m} {gd mb} {dn s} {en sb} {enb enp}} {OUT} 0.84 1.68]
dict set flop template $cellTemplate

# Give the unit groups their own channels
# The row tracks keep the heights of the flip-flop. The local en track moves below
# enp, so that g, which switches with LOG, runs on the line next to LOG. dn and gn
# follow at about 0.6 um spacing, and gd joins its straps on the bottom channel,
# about 1.2 um from its neighbours. The jog of gd stands below enp.
set unitTemplate $cellTemplate
set middle [lrange [dict get $cellTemplate middle] 0 2]
lappend middle {en 8.4 0.3} {gd 8.4 0.14}
foreach {net y} {g 10.23 dn 10.95 gn 11.7} {
    lappend middle [list $net $y 0.14]
}
lappend middle [lindex [dict get $cellTemplate middle] end]
dict set unitTemplate middle $middle
set bottom [lrange [dict get $cellTemplate bottom] 0 7]
lappend bottom {gd 5.3 0.14}
dict set unitTemplate bottom $bottom
dict set unit template $unitTemplate

# Draw the leaves
set siteLeaf [leaf dpa_site $site]
set flopLeaf [leaf dpa_cell_flop $flop]
set groupLeaf [dict create]
foreach units {8 4 2 1} {
    dict set groupLeaf $units [leaf dpa_cell_units$units [unit_group $unit $units]]
}
foreach {name leaf} [list site $siteLeaf flip-flop $flopLeaf {8 units} [dict get $groupLeaf 8] \
        {1 unit} [dict get $groupLeaf 1]] {
    puts [format "%s %.2f x %.2f um" $name [dict get $leaf width] [dict get $leaf height]]
}

# Cells of 8, 4, 2 and 1 units
# Every port is labelled on its own track, so that a cell can be checked alone.
foreach units {8 4 2 1} {
    load dpa_cell$units
    box 0 0 0 0
    getcell dpa_cell_flop child 0 0 parent 0 0
    getcell dpa_cell_units$units child 0 0 parent [u [dict get $flopLeaf width]] 0
    foreach {net channel} {LOG middle VCAS middle VDRV top VSS bottom OUT bottom} {
        pin $net metal2 0.3 [slot_y $cellTemplate $channel $net]
    }
    pin ENS metal3 [dict get $flopLeaf lines ENS] [expr {[dict get $flopLeaf height] / 2.0}]
    save dpa_cell$units
}

# Array floorplan
# Each row holds a P cell, mirrored on the left, and an N cell on the right of the
# sites, so the two halves see the same gradients. The sites stand in pairs, one pair
# to two rows. Thermometer cells alternate above and below the middle row in their
# order of turning on, so the centroid of the cells that are on stays near the middle
# at every code.
set rows {l0 l2 t13 t11 t9 t7 t5 t3 t1 t0 t2 t4 t6 t8 t10 t12 t14 l1}
set pitch [dict get $flopLeaf height]
if {[dict get $siteLeaf height] > 2 * $pitch - 1.0} {
    error "a pair of sites does not fit in two rows"
}
set top [expr {[llength $rows] * $pitch}]
set siteWidth [dict get $siteLeaf width]
set cellWidth [expr {[dict get $flopLeaf width] + [dict get $groupLeaf 8 width]}]
set sitePin [dict get $siteLeaf lines]
set flopEns [dict get $flopLeaf lines ENS]

# Decode lines run beside the sites, on the N side
set decode {ROWF0 ROWF1 ROWF2 ROWF3 ROWS0 ROWS1 ROWS2 ROWS3 COLN0 COLN1 COLN2 COLN3 LSB0 LSB1 LSB2}
set decodeX [dict create]
set x [expr {2 * $siteWidth + 1.2}]
foreach net $decode {
    dict set decodeX $net $x
    set x [expr {$x + 0.74}]
}
set nStart [expr {$x + 1.0}]
set pStart -2.0

# Buses of each half: net, width and the channel of its track in the cells
set buses {{LOG 0.4 middle} {VCAS 0.4 middle} {VDRV 2.0 top} {VSS 2.0 bottom} {OUT 5.0 bottom}}
proc bus_places {start direction} {
    global buses
    set places [dict create]
    set edge $start
    foreach bus $buses {
        lassign $bus net width
        dict set places $net [expr {$edge + $direction * $width / 2.0}]
        set edge [expr {$edge + $direction * ($width + 0.8)}]
    }
    return $places
}
set nBus [bus_places [expr {$nStart + $cellWidth + 1.0}] 1]
set pBus [bus_places [expr {$pStart - $cellWidth - 1.0}] -1]

load dpa_array

# Place the rows
set r 0
foreach entry $rows {
    set y [expr {$r * $pitch}]
    set units [expr {[string index $entry 0] eq "t" ? 8 : 1 << [string range $entry 1 end]}]
    set width [expr {[dict get $flopLeaf width] + [dict get $groupLeaf $units width]}]
    set pair [expr {$r % 2}]
    set yPair [expr {$y - $pair * $pitch}]
    set xSite [expr {$pair * $siteWidth}]
    box 0 0 0 0
    getcell dpa_site child 0 0 parent [u $xSite] [u $yPair]
    getcell dpa_cell$units child 0 0 parent [u $nStart] [u $y]
    getcell dpa_cell$units h child 0 0 parent [u $pStart] [u $y]

    # Join the pass-through tracks of both cells to their buses
    foreach bus $buses {
        lassign $bus net busWidth channel
        set yt [expr {$y + [slot_y $cellTemplate $channel $net]}]
        set w [slot_width $cellTemplate $channel $net]
        foreach {half end places} [list n [expr {$nStart + $width}] $nBus p [expr {$pStart - $width}] $pBus] {
            set xb [dict get $places $net]
            set far [expr {$xb + ($half eq "n" ? 1 : -1) * ($busWidth / 2.0 + 0.05)}]
            rect metal2 $end [expr {$yt - $w / 2.0}] $far [expr {$yt + $w / 2.0}]
            set count [expr {max(1, int(($busWidth - 0.2) / 0.45))}]
            foreach dy [expr {$w > 0.5 ? {-0.25 0.25} : {0}}] {
                for {set k 0} {$k < $count} {incr k} {
                    via2 [expr {$xb + ($k - ($count - 1) / 2.0) * 0.45}] [expr {$yt + $dy}]
                }
            }
        }
    }

    # Feed the site from the decode lines, or tie the row and column inputs of an LSB site low
    # The right site of a pair serves the upper row, whose flip-flops it reaches near
    # its own top.
    set ensY [expr {$pair ? $y + 1.6 : $y + 5.0}]
    if {[string index $entry 0] eq "t"} {
        set k [string range $entry 1 end]
        set inputs [list ROWF ROWF[expr {$k / 4}] ROWS ROWS[expr {$k / 4}] COLN COLN[expr {$k % 4}]]
    } else {
        set inputs [list ROWF LSB[string range $entry 1 end] ROWS VSS COLN VSS]
    }
    set yStub [expr {$yPair + ($pair ? 7.0 : 2.0)}]
    foreach {pin net} $inputs {
        set x1 [expr {$xSite + [dict get $sitePin $pin]}]
        set x2 [expr {$net eq "VSS" ? $xSite + [dict get $sitePin VSS] : [dict get $decodeX $net]}]
        rect metal4 [expr {$x1 - 0.2}] [expr {$yStub - 0.2}] [expr {$x2 + 0.2}] [expr {$yStub + 0.2}]
        via3 $x1 $yStub
        via3 $x2 $yStub
        set yStub [expr {$yStub + 1.0}]
    }

    # Carry the site output to both cells
    set xp [expr {$pStart - $flopEns}]
    set xn [expr {$nStart + $flopEns}]
    rect metal4 [expr {$xp - 0.2}] [expr {$ensY - 0.2}] [expr {$xn + 0.2}] [expr {$ensY + 0.2}]
    via3 $xp $ensY
    via3 [expr {$xSite + [dict get $sitePin ENS]}] $ensY
    via3 $xn $ensY
    incr r
}

# Draw the vertical lines: decode lines, shared site inputs and the buses
set bottom -3.0
foreach net $decode {
    set x [dict get $decodeX $net]
    rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$top + 1.0}]
}
set yStrap [expr {$top + 0.8}]
foreach net {CLK PD VDD18 VSS} {
    foreach xSite [list 0 $siteWidth] {
        set x [expr {$xSite + [dict get $sitePin $net]}]
        rect metal3 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {$yStrap + 0.3}]
        if {$net ne "VSS"} {
            via3 $x $yStrap
        }
    }

    # Join the two site columns above the rows
    if {$net ne "VSS"} {
        rect metal4 [expr {[dict get $sitePin $net] - 0.2}] [expr {$yStrap - 0.2}] \
            [expr {$siteWidth + [dict get $sitePin $net] + 0.2}] [expr {$yStrap + 0.2}]
        set yStrap [expr {$yStrap + 0.8}]
    }
}
foreach places [list $nBus $pBus] {
    foreach bus $buses {
        lassign $bus net width
        set x [dict get $places $net]
        rect metal3 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] [expr {$top + 1.0}]
    }

    # Double the drain bus on m4
    set x [dict get $places OUT]
    rect metal4 [expr {$x - 2.5}] $bottom [expr {$x + 2.5}] [expr {$top + 1.0}]
    for {set yv [expr {$bottom + 0.5}]} {$yv < $top + 0.5} {set yv [expr {$yv + 2.0}]} {
        for {set k -3} {$k <= 3} {incr k} {
            via3 [expr {$x + $k * 0.65}] $yv
        }
    }
}

# Join the grounds of both halves and the sites below the rows
set yGround [expr {$bottom + 1.0}]
set xLeft [expr {[dict get $pBus VSS] - 0.8}]
set xRight [expr {[dict get $nBus VSS] + 0.8}]
rect metal4 $xLeft [expr {$yGround - 0.5}] $xRight [expr {$yGround + 0.5}]
via3 [dict get $sitePin VSS] $yGround
via3 [expr {$siteWidth + [dict get $sitePin VSS]}] $yGround
foreach x [list [dict get $pBus VSS] [dict get $nBus VSS]] {
    foreach dx {-0.45 0 0.45} {
        via3 [expr {$x + $dx}] $yGround
    }
}

# Label the ports in the order of the schematic
set labelY [expr {$top + 0.6}]
set ports {}
foreach net $decode {
    lappend ports $net metal3 [dict get $decodeX $net] $labelY
}
lappend ports GCLK metal3 [dict get $sitePin CLK] $labelY PD metal3 [dict get $sitePin PD] $labelY
lappend ports LOGP metal3 [dict get $pBus LOG] $labelY LOGN metal3 [dict get $nBus LOG] $labelY
lappend ports OUTP metal4 [dict get $pBus OUT] $labelY OUTN metal4 [dict get $nBus OUT] $labelY
lappend ports VCASP metal3 [dict get $pBus VCAS] $labelY VCASN metal3 [dict get $nBus VCAS] $labelY
lappend ports VDRVP metal3 [dict get $pBus VDRV] $labelY VDRVN metal3 [dict get $nBus VDRV] $labelY
lappend ports VDD18 metal3 [dict get $sitePin VDD18] $labelY VSS metal4 [dict get $sitePin VSS] $yGround
set index 1
foreach {net layer x y} $ports {
    pin $net $layer $x $y
    port make $index
    incr index
}
save dpa_array
puts [format "array x %.2f to %.2f um, y %.2f to %.2f um" [expr {[dict get $pBus OUT] - 2.5}] \
    [expr {[dict get $nBus OUT] + 2.5}] $bottom [expr {$yStrap + 0.3}]]

writeall force
quit -noprompt
