# Placement and wiring helpers shared by the block scripts

namespace eval draw {
    variable terms
    variable links
    variable track
    array set terms {}
    array set track {}
    set links {}
}

proc draw::paint_box {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# place one kit device with its lower left guard corner at x y
proc draw::device {name generator x y args} {
    variable terms
    set fingers 1
    if {[dict exists $args nf]} { set fingers [dict get $args nf] }

    # Fingers share one gate bar in Metal1 with no vias, so that sources and
    # drains can leave on Metal2 at either side.  The ring's top side has no
    # Metal1, which lets the gate bar out.
    if {$fingers > 1} {
        lappend args conn_gates 1 viagate 0 gtc 0 full_metal 0
    }
    set terms($name,fingers) $fingers
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::$generator $name {*}$args
    select cell $name
    set terms($name,bbox) [box values]
    set terms($name,origin) [list $x $y]
    if {[string match cap_* $generator]} {
        set labels {C1 C2}
    } elseif {[string match r* $generator]} {
        set labels {R1 R2}
    } elseif {$fingers > 1} {
        set labels {D0 S1 G B}
    } else {
        set labels {S D G B}
    }
    foreach label $labels {
        findlabel $name/$label
        lassign [box values] lx ly
        set terms($name,$label) [list $lx $ly]
    }
    select clear

    # source and drain strips alternate from the left, drain first
    if {$fingers > 1} {
        lassign $terms($name,D0) x0 ys
        set pitch [expr {[lindex $terms($name,S1) 0] - $x0}]
        set terms($name,D) {}
        set terms($name,S) {}
        for {set k 0} {$k <= $fingers} {incr k} {
            set kind [expr {$k % 2 ? "S" : "D"}]
            lappend terms($name,$kind) [list [expr {$x0 + $k * $pitch}] $ys]
        }
        return
    }

    # the lower gate pad alone is under Metal2's minimum area, so lengthen it
    if {[info exists terms($name,G)] && [info exists terms($name,S)]} {
        lassign $terms($name,G) gx gy
        set by [expr {2.0 * [lindex $terms($name,S) 1] - $gy}]
        draw::paint_box metal2 [expr {$gx - 0.115}] [expr {$by - 0.6}] [expr {$gx + 0.115}] [expr {$by + 0.145}]
    }
}

# one connection of a net to a track below (low) or above (high) the row
proc draw::connect {net side name term} {
    variable links
    lappend links [list $net $side $name $term]
}

# metal2 stub from a transistor terminal to its metal3 track.  A source or
# drain stub is moved 50 nm away from the gate so that it clears the lower
# gate contact's pad.
proc draw::mos_stub {x y ytrack {shift 0.0} {cut 0.4}} {
    set x [expr {$x + $shift}]
    if {$ytrack < $y} {
        draw::paint_box metal2 [expr {$x - 0.1}] $ytrack [expr {$x + 0.1}] $y
    } else {
        draw::paint_box metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $ytrack
    }
    draw::via2 $x $ytrack 0.3 $cut
}

proc draw::via2 {x y width height} {
    draw::paint_box via2 [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# gate bar of a multi-finger device up through the open top of its ring
proc draw::gate_stub {x y ytrack} {
    draw::paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 1.5}]
    draw::paint_box via1 [expr {$x - 0.15}] [expr {$y + 1.2}] [expr {$x + 0.15}] [expr {$y + 1.5}]
    draw::paint_box metal2 [expr {$x - 0.1}] [expr {$y + 1.2}] [expr {$x + 0.1}] $ytrack
    draw::via2 $x $ytrack 0.3 0.4
}

# bulk from a Metal1 tab on the left side of the guard ring
proc draw::bulk_stub {x y ytrack} {
    set y [expr {$y + 0.6}]
    draw::paint_box metal1 [expr {$x - 0.9}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    set x [expr {$x - 0.75}]
    draw::paint_box via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    draw::paint_box metal2 [expr {$x - 0.15}] $ytrack [expr {$x + 0.15}] $y
    draw::paint_box via2 [expr {$x - 0.15}] [expr {$ytrack - 0.2}] [expr {$x + 0.15}] [expr {$ytrack + 0.2}]
    return $x
}

# bottom plate (Metal5) of a 6 um MIM down to a metal3 track through Metal4
proc draw::cap_bottom_stub {x0 y0 ytrack} {
    set xc [expr {$x0 + 3.6}]
    draw::paint_box metal5 [expr {$xc - 0.5}] [expr {$y0 - 1.0}] [expr {$xc + 0.5}] [expr {$y0 + 0.5}]
    draw::paint_box via4 [expr {$xc - 0.3}] [expr {$y0 - 1.0}] [expr {$xc + 0.3}] [expr {$y0 - 0.4}]
    draw::paint_box metal4 [expr {$xc - 0.3}] [expr {$ytrack}] [expr {$xc + 0.3}] [expr {$y0 - 0.4}]
    draw::paint_box via3 [expr {$xc - 0.3}] [expr {$ytrack - 0.2}] [expr {$xc + 0.3}] [expr {$ytrack + 0.2}]
}

# top plate (TopMetal1) of a 6 um MIM up through TopVia1, Metal5 and Metal4 to a metal3 track
proc draw::cap_top_stub {x0 y0 ytrack} {
    set xc [expr {$x0 + 3.6}]
    draw::paint_box metal6 [expr {$xc - 1.4}] [expr {$y0 + 6.0}] [expr {$xc + 1.4}] [expr {$y0 + 10.3}]
    draw::paint_box via5 [expr {$xc - 0.9}] [expr {$y0 + 8.0}] [expr {$xc + 0.9}] [expr {$y0 + 9.8}]
    draw::paint_box metal5 [expr {$xc - 0.5}] [expr {$y0 + 9.8}] [expr {$xc + 0.5}] [expr {$y0 + 11.0}]
    draw::paint_box via4 [expr {$xc - 0.3}] [expr {$y0 + 10.4}] [expr {$xc + 0.3}] [expr {$y0 + 11.0}]
    draw::paint_box metal4 [expr {$xc - 0.3}] [expr {$y0 + 10.4}] [expr {$xc + 0.3}] $ytrack
    draw::paint_box via3 [expr {$xc - 0.3}] [expr {$ytrack - 0.2}] [expr {$xc + 0.3}] [expr {$ytrack + 0.2}]
}

# Wire every recorded connection.  Each net gets one metal3 track on each
# side it uses; a net on both sides is joined by a metal2 column left of the
# row.  Tracks are 0.4 um wide unless widths gives the net its own.  The
# upper tracks clear every device but those listed in tall, which they may
# cross in Metal3.
proc draw::wire {lowtracks hightracks ports {widths {}} {tall {}}} {
    variable terms
    variable links
    variable track
    set rowlow 1e9
    set rowhigh -1e9
    set rowleft 1e9
    foreach key [array names terms *,bbox] {
        lassign $terms($key) x1 y1 x2 y2
        set rowlow [expr {min($rowlow, $y1)}]
        if {[lindex [split $key ,] 0] ni $tall} {
            set rowhigh [expr {max($rowhigh, $y2)}]
        }
        set rowleft [expr {min($rowleft, $x1)}]
    }
    foreach link $links {
        lassign $link net side name term
        if {$term eq "C1" && $side eq "high"} {
            set rowhigh [expr {max($rowhigh, [lindex $terms($name,origin) 1] + 12.0)}]
        }
    }

    # track centres, 0.6 um apart edge to edge
    array set width {}
    foreach net [concat $lowtracks $hightracks] {
        set width($net) 0.4
        if {[dict exists $widths $net]} { set width($net) [dict get $widths $net] }
    }
    array set ytrack {}
    set edge [expr {$rowlow - 1.5}]
    foreach net $lowtracks {
        set ytrack($net,low) [expr {$edge - $width($net) / 2.0}]
        set edge [expr {$edge - $width($net) - 0.6}]
    }
    set edge [expr {$rowhigh + 1.5}]
    foreach net $hightracks {
        set ytrack($net,high) [expr {$edge + $width($net) / 2.0}]
        set edge [expr {$edge + $width($net) + 0.6}]
    }

    array set span {}
    foreach link $links {
        lassign $link net side name term
        set yt $ytrack($net,$side)
        set cut [expr {max(0.4, min(2.0, $width($net) - 0.2))}]
        lassign $terms($name,origin) x0 y0
        set fingers 1
        if {[info exists terms($name,fingers)]} { set fingers $terms($name,fingers) }
        switch -- $term {
            G {
                lassign $terms($name,G) x y
                if {$fingers > 1} {
                    set x [lindex $terms($name,S) 0 0]
                    draw::gate_stub $x $y $yt
                } else {
                    draw::mos_stub $x $y $yt
                }
                lappend span($net,$side) $x
            }
            S - D {
                set strips $terms($name,$term)
                if {$fingers == 1} { set strips [list $strips] }
                foreach strip $strips {
                    lassign $strip x y
                    set shift 0.0
                    if {$fingers == 1} {
                        set shift [expr {$x < [lindex $terms($name,G) 0] ? -0.05 : 0.05}]
                    }
                    draw::mos_stub $x $y $yt $shift $cut
                    lappend span($net,$side) [expr {$x + $shift}]
                }
            }
            R1 - R2 {
                lassign $terms($name,$term) x y
                draw::mos_stub $x $y $yt
                lappend span($net,$side) $x
            }
            B {
                lappend span($net,$side) [draw::bulk_stub $x0 $y0 $yt]
            }
            C1 {
                lappend span($net,$side) [expr {$x0 + 3.6}]
                draw::cap_top_stub $x0 $y0 $yt
            }
            C2 {
                lappend span($net,$side) [expr {$x0 + 3.6}]
                draw::cap_bottom_stub $x0 $y0 $yt
            }
        }
    }

    set xj [expr {$rowleft - 1.5}]
    foreach net $lowtracks {
        if {[info exists ytrack($net,high)]} {
            set half [expr {min($width($net), 6.0) / 2.0}]
            set xj [expr {$xj - $half}]
            lappend span($net,low) $xj
            lappend span($net,high) $xj
            draw::paint_box metal2 [expr {$xj - $half}] $ytrack($net,low) [expr {$xj + $half}] $ytrack($net,high)
            foreach side {low high} {
                draw::via2 $xj $ytrack($net,$side) [expr {max(0.3, 2.0 * $half - 0.2)}] \
                    [expr {max(0.4, min(2.0, $width($net) - 0.2))}]
            }
            set xj [expr {$xj - $half - 0.6}]
        }
    }

    foreach key [array names ytrack] {
        lassign [split $key ,] net side
        set xs [lsort -real $span($key)]
        set yt $ytrack($key)
        set half [expr {$width($net) / 2.0}]
        draw::paint_box metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - $half}] \
            [expr {[lindex $xs end] + 0.3}] [expr {$yt + $half}]
        set track($key) [list $yt $half [lindex $xs 0] [lindex $xs end]]
    }

    # port labels at the left end of each port's track, the lower one first
    set number 1
    foreach net $ports {
        if {[info exists ytrack($net,low)]} {set side low} else {set side high}
        set xs [lsort -real $span($net,$side)]
        set x [lindex $xs 0]
        set yt $ytrack($net,$side)
        set half [expr {$width($net) / 2.0}]
        draw::paint_box metal3 [expr {$x - 0.3}] [expr {$yt - $half}] [expr {$x + 0.3}] [expr {$yt + $half}]
        label $net c metal3
        port make $number
        incr number
    }
}

# lowest edge of the tracks below the row
proc draw::low_edge {} {
    variable track
    set edge 1e9
    foreach key [array names track *,low] {
        lassign $track($key) yt half
        set edge [expr {min($edge, $yt - $half)}]
    }
    return $edge
}

# Metal4 from ystart up to a net's low track, widening the track if needed
proc draw::drop_to_track {net x ystart width} {
    variable track
    lassign $track($net,low) yt half x1 x2
    draw::paint_box metal4 [expr {$x - $width / 2.0}] $ystart [expr {$x + $width / 2.0}] [expr {$yt + $half}]
    draw::paint_box via3 [expr {$x - $width / 2.0}] [expr {$yt - $half + 0.1}] \
        [expr {$x + $width / 2.0}] [expr {$yt + $half - 0.1}]
    if {$x - $width < $x1 || $x + $width > $x2} {
        draw::paint_box metal3 [expr {min($x1, $x - $width)}] [expr {$yt - $half}] \
            [expr {max($x2, $x + $width)}] [expr {$yt + $half}]
    }
}

# Array of MIM units below the tracks, top row just under ytop.  Bottom
# plates join in Metal5 along each row and down the first column, top plates
# in TopMetal1 down each column and along the top row.
proc draw::cap_array {name x0 ytop columns rows unit top_net bottom_net} {
    set plate [expr {$unit + 1.2}]
    set pitch [expr {$plate + 0.8}]
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {$ytop - $plate - $j * $pitch}]
        for {set i 0} {$i < $columns} {incr i} {
            set x [expr {$x0 + $i * $pitch}]
            box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            magic::gencell sg13g2::cap_cmim ${name}_${i}_${j} w $unit l $unit
            set low [expr {0.2 * $plate}]
            set high [expr {0.6 * $plate}]
            if {$i + 1 < $columns} {
                draw::paint_box metal5 [expr {$x + $plate - 0.1}] [expr {$y + $low}] [expr {$x + $pitch + 0.1}] [expr {$y + $low + 4.0}]
            }
            if {$i == 0 && $j + 1 < $rows} {
                draw::paint_box metal5 [expr {$x + $low}] [expr {$y - 0.9}] [expr {$x + $low + 4.0}] [expr {$y + 0.1}]
            }
            if {$j + 1 < $rows} {
                draw::paint_box metal6 [expr {$x + $high}] [expr {$y - 1.6}] [expr {$x + $high + 4.0}] [expr {$y + 1.0}]
            }
            if {$j == 0 && $i + 1 < $columns} {
                draw::paint_box metal6 [expr {$x + $plate - 1.0}] [expr {$y + $high}] [expr {$x + $pitch + 1.0}] [expr {$y + $high + 4.0}]
            }
        }
    }

    # bottom plates up to their track
    set xb [expr {$x0 + 3.0}]
    draw::paint_box metal5 [expr {$xb - 2.0}] [expr {$ytop - 0.5}] [expr {$xb + 2.0}] [expr {$ytop + 1.5}]
    draw::paint_box via4 [expr {$xb - 2.0}] [expr {$ytop + 0.9}] [expr {$xb + 2.0}] [expr {$ytop + 1.5}]
    draw::drop_to_track $bottom_net $xb [expr {$ytop + 0.9}] 4.0

    # top plates through TopVia1 to their track
    set xt [expr {$x0 + ($columns - 1) * $pitch + 0.5 * $plate}]
    draw::paint_box metal6 [expr {$xt - 2.5}] [expr {$ytop - 2.0}] [expr {$xt + 2.5}] [expr {$ytop + 4.3}]
    draw::paint_box via5 [expr {$xt - 2.0}] [expr {$ytop + 1.8}] [expr {$xt + 2.0}] [expr {$ytop + 3.8}]
    draw::paint_box metal5 [expr {$xt - 2.0}] [expr {$ytop + 3.8}] [expr {$xt + 2.0}] [expr {$ytop + 5.0}]
    draw::paint_box via4 [expr {$xt - 2.0}] [expr {$ytop + 4.4}] [expr {$xt + 2.0}] [expr {$ytop + 5.0}]
    draw::drop_to_track $top_net $xt [expr {$ytop + 4.4}] 4.0
}

# straight resistor segments in series, joined end to end on Metal2
proc draw::resistor_chain {name generator x0 pitch count length} {
    for {set k 0} {$k < $count} {incr k} {
        draw::device ${name}_$k $generator [expr {$x0 + $pitch * $k}] 0.0 w 0.5 l $length bar 0 guard 0
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        set end [expr {$k % 2 ? "R1" : "R2"}]
        lassign $draw::terms(${name}_$k,$end) x1 y
        set x2 [lindex $draw::terms(${name}_[expr {$k + 1}],$end) 0]
        draw::paint_box metal2 [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]
    }
}
