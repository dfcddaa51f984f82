# drawing helpers for the layout scripts, in microns
# a script sets track_pitch, track_width, riser_width, finger_space, row_margin and ring_width
# before it sources this file

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# routed metal is kept with its net, so that check_spacing can find two nets too close
array set shapes {}
proc paint_net {layer net x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    lappend ::shapes($layer) [list $net $x1 $y1 $x2 $y2]
}

proc selected_bbox {} {
    set scale [expr {1.0 / $::units_per_um}]
    return [lmap value [select bbox] {expr {$value * $scale}}]
}

# metal1 of a generated device inside a box, clipped to it
proc metal1_in {x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area metal1
    set found [selected_bbox]
    select clear
    return $found
}

# one kit device as a cell of its own
proc generate {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    return $cell
}

# a device cell placed at the origin as the instance probe, flattened in view so that its metal can
# be found; returns its bounding box, and the caller deletes the probe
proc place_probe {cell} {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify probe
    select cell probe
    set bbox [selected_bbox]
    select top cell
    expand
    return $bbox
}

# where a transistor cell puts its source, drain and gate metal; gates is below or above,
# the side of its gate contact
proc measure {cell gates} {
    lassign [place_probe $cell] llx lly urx ury
    lassign [metal1_in $llx -0.005 -0.005 0.005] left_x1 - left_x2
    lassign [metal1_in 0.005 -0.005 $urx 0.005] right_x1 - right_x2
    set left [expr {($left_x1 + $left_x2) / 2}]
    lassign [metal1_in [expr {$left - 0.005}] $lly [expr {$left + 0.005}] $ury] - strip_y1 - strip_y2
    if {$gates eq "below"} {
        lassign [metal1_in -0.005 $lly 0.005 [expr {$strip_y1 - 0.01}]] - gate_y1 - gate_y2
    } else {
        lassign [metal1_in -0.005 [expr {$strip_y2 + 0.01}] 0.005 $ury] - gate_y1 - gate_y2
    }
    select cell probe
    delete
    return [dict create llx $llx lly $lly urx $urx ury $ury left $left right [expr {($right_x1 + $right_x2) / 2}] \
        strip_y1 $strip_y1 strip_y2 $strip_y2 gate_y [expr {($gate_y1 + $gate_y2) / 2}]]
}

# channels of metal2 tracks; a track holds one net, or several in a line
# every point on a track is kept as {x net} under its y, and each run of one net becomes a segment
array set channel_y {}
array set points {}
array set bar {}
set via1_at {}
set via2_at {}
set via3_at {}

proc track_key {y} {
    return [format %.3f $y]
}

proc track_y {channel net} {
    if {![info exists ::channel_y($channel,$net)]} {
        error "$net has no track in $channel"
    }
    return $::channel_y($channel,$net)
}

proc reach {net y x} {
    lappend ::points([track_key $y]) [list $x $net]
}

proc via1 {net x y} {
    reach $net $y $x
    lappend ::via1_at [list $net $x $y]
}

proc via2 {net x y} {
    reach $net $y $x
    lappend ::via2_at [list $net $x $y]
}

proc via3 {net x y} {
    lappend ::via3_at [list $net $x $y]
}

# finger centres about the row's centre: packed, or on a fixed pitch where two rows face each other
# across one channel; an empty finger leaves its slot free
proc finger_centres {fingers gates pitch} {
    set centres {}
    if {$pitch ne ""} {
        set count [llength $fingers]
        for {set slot 0} {$slot < $count} {incr slot} {
            lappend centres [expr {($slot - ($count - 1) / 2.0) * $pitch}]
        }
        return $centres
    }
    set x 0
    foreach finger $fingers {
        set shape $::shape([lindex $finger 0],$gates)
        lappend centres [expr {$x - [dict get $shape llx]}]
        set x [expr {$x + [dict get $shape urx] - [dict get $shape llx] + $::finger_space}]
    }
    set shift [expr {($x - $::finger_space) / 2}]
    return [lmap centre $centres {expr {$centre - $shift}}]
}

proc row_width {fingers gates {pitch ""}} {
    set left 1e9
    set right -1e9
    foreach finger $fingers centre [finger_centres $fingers $gates $pitch] {
        if {![llength $finger]} continue
        set shape $::shape([lindex $finger 0],$gates)
        set left [expr {min($left, $centre + [dict get $shape llx])}]
        set right [expr {max($right, $centre + [dict get $shape urx])}]
    }
    return [expr {2 * max(-$left, $right)}]
}

# one row of fingers, each {kind source gate drain}, centred on cx: the gates go to one channel and
# sources and drains to the other, except that the gates of a net in bars are joined by a metal1 bar
# through their contacts
proc draw_row {cx origin_y fingers gates pitch below above bars} {
    if {$gates eq "below"} {
        lassign [list $below $above] gate_channel side_channel
    } else {
        lassign [list $above $below] gate_channel side_channel
    }
    set seen {}
    foreach finger $fingers centre [finger_centres $fingers $gates $pitch] {
        if {![llength $finger]} continue
        lassign $finger kind source gate drain
        set shape $::shape($kind,$gates)
        set origin_x [expr {$cx + $centre}]
        box 0 0 0 0
        getcell $::cells($kind,$gates) child 0 0 parent [um $origin_x] [um $origin_y]

        # every repeat of a device is flipped, so that an abba group is symmetric in current direction too
        dict incr seen $finger
        if {[dict get $seen $finger] % 2 == 0} {
            lassign [list $drain $source] source drain
        }
        foreach {net side} [list $source left $drain right] {
            set strip_x [expr {$origin_x + [dict get $shape $side]}]
            set y [track_y $side_channel $net]
            if {$gates eq "below"} {
                set span [list [expr {$origin_y + [dict get $shape strip_y1]}] [expr {$y + 0.32}]]
            } else {
                set span [list [expr {$y - 0.32}] [expr {$origin_y + [dict get $shape strip_y2]}]]
            }
            paint_net metal1 $net [expr {$strip_x - 0.13}] [lindex $span 0] [expr {$strip_x + 0.13}] [lindex $span 1]
            via1 $net $strip_x $y
        }

        set contact [expr {$origin_y + [dict get $shape gate_y]}]
        if {$gate in $bars} {
            lappend joined($gate) $origin_x
            continue
        }
        set y [track_y $gate_channel $gate]
        if {$gates eq "below"} {
            set span [list [expr {$y - 0.32}] $contact]
        } else {
            set span [list $contact [expr {$y + 0.32}]]
        }
        paint_net metal1 $gate [expr {$origin_x - 0.13}] [lindex $span 0] [expr {$origin_x + 0.13}] [lindex $span 1]
        via1 $gate $origin_x $y
    }

    # a bar is drawn by the riser that lands on it, which may lengthen it
    foreach net [array names joined] {
        set ::bar($net) [list $contact [tcl::mathfunc::min {*}$joined($net)] [tcl::mathfunc::max {*}$joined($net)]]
    }
}

# channels and rows stacked upwards from y, rows centred on cx; returns the top
# items: {channel name tracks ?pitch?} or {row fingers gates ?pitch? ?offset? ?bars?}
proc stack {cx y items} {
    set placed {}
    foreach item $items {
        if {[lindex $item 0] eq "channel"} {
            lassign $item - name tracks pitch
            if {$pitch eq ""} {
                set pitch $::track_pitch
            }
            set slot 0
            foreach track $tracks {
                foreach net $track {
                    set ::channel_y($name,$net) [expr {$y + ($slot + 0.5) * $pitch}]
                }
                incr slot
            }
            set y [expr {$y + $slot * $pitch}]
            lappend placed [list channel $name]
        } else {
            lassign $item - fingers gates pitch offset bars
            set kinds [lmap finger $fingers {lindex $finger 0}]
            set low [tcl::mathfunc::min {*}[lmap kind $kinds {expr {$kind eq "" ? 0 : [dict get $::shape($kind,$gates) lly]}}]]
            set high [tcl::mathfunc::max {*}[lmap kind $kinds {expr {$kind eq "" ? 0 : [dict get $::shape($kind,$gates) ury]}}]]
            set origin_y [expr {$y + $::row_margin - $low}]
            if {$offset eq ""} {
                set offset 0
            }
            lappend placed [list row $fingers $gates $origin_y $pitch $offset $bars]
            set y [expr {$origin_y + $high + $::row_margin}]
        }
    }
    for {set index 0} {$index < [llength $placed]} {incr index} {
        lassign [lindex $placed $index] kind fingers gates origin_y pitch offset bars
        if {$kind eq "row"} {
            set below [lindex $placed $index-1 1]
            set above [lindex $placed $index+1 1]
            draw_row [expr {$cx + $offset}] $origin_y $fingers $gates $pitch $below $above $bars
        }
    }
    return $y
}

# a matched row between two dummies shorted to the rail
proc with_dummies {rail row} {
    set kind [lindex $row 0 0]
    set dummy [list $kind $rail $rail $rail]
    return [list $dummy {*}$row $dummy]
}

# tap ring on li and m1, with the sides listed
proc draw_ring {diffusion contact x1 y1 x2 y2 {sides {bottom top left right}}} {
    set w $::ring_width
    set rects [dict create \
        bottom [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        top [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        left [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        right [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign [dict get $rects $side] a b c d
        paint_rect $diffusion $a $b $c $d
        paint_rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        paint_rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }

    # tap contacts near the outer edge, mcon near the inner one; the two may not overlap in magic
    set cut 0.085
    set start [expr {$w + 0.3}]
    foreach {side outer sign} [list bottom $y1 1 top $y2 -1] {
        if {$side ni $sides} continue
        foreach {layer depth} [list $contact 0.3 mcon [expr {$w - 0.3}]] {
            set y [expr {$outer + $sign * $depth}]
            paint_rect $layer [expr {$x1 + $start}] [expr {$y - $cut}] [expr {$x2 - $start}] [expr {$y + $cut}]
        }
    }
    foreach {side outer sign} [list left $x1 1 right $x2 -1] {
        if {$side ni $sides} continue
        foreach {layer depth} [list $contact 0.3 mcon [expr {$w - 0.3}]] {
            set x [expr {$outer + $sign * $depth}]
            paint_rect $layer [expr {$x - $cut}] [expr {$y1 + $start}] [expr {$x + $cut}] [expr {$y2 - $start}]
        }
    }
}

proc paint_frame {layer x1 y1 x2 y2 width} {
    paint_rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint_rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# a track tied to both sides of the ring it crosses
proc tie {net y x1 x2} {
    set half [expr {$::ring_width / 2}]
    via1 $net [expr {$x1 + $half}] $y
    via1 $net [expr {$x2 - $half}] $y
}

# a metal3 riser joining a net's tracks at the heights ys, and its gate bar if it has one
# x goes where the tracks need the least extension, as near the hint as that allows
proc riser {net ys hint} {
    set spans {}
    foreach y $ys {
        set xs [lmap point $::points([track_key $y]) {
            if {[lindex $point 1] ne $net} continue
            lindex $point 0
        }]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    if {[info exists ::bar($net)]} {
        lassign $::bar($net) bar_y bar_x1 bar_x2
        lappend spans [list $bar_x1 $bar_x2]
    }
    set best {}
    foreach candidate [concat $hint {*}$spans] {
        set cost [expr {0.001 * abs($candidate - $hint)}]
        foreach span $spans {
            lassign $span low high
            set cost [expr {$cost + max(0, $low - $candidate, $candidate - $high)}]
        }
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $candidate $cost]
        }
    }
    set x [lindex $best 0]
    foreach y $ys {
        via2 $net $x $y
    }

    # on a bar, via1 and via2 lie along it on a metal2 pad of their own
    if {[info exists bar_y]} {
        set x1 [expr {min($bar_x1, $x - 0.32) - 0.13}]
        set x2 [expr {max($bar_x2, $x + 0.32) + 0.13}]
        paint_net metal1 $net $x1 [expr {$bar_y - 0.13}] $x2 [expr {$bar_y + 0.13}]
        paint_net metal2 $net [expr {$x - 0.4}] [expr {$bar_y - 0.16}] [expr {$x + 0.4}] [expr {$bar_y + 0.16}]
        paint_rect via1 [expr {$x - 0.29}] [expr {$bar_y - 0.13}] [expr {$x + 0.29}] [expr {$bar_y + 0.13}]
        lappend ::via2_at [list $net $x $bar_y]
        lappend ys $bar_y
    }
    set half [expr {$::riser_width / 2}]
    paint_net metal3 $net [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    return $x
}

# a track lifted to metal4 beside its end: via2 at x, a metal3 jog, and via3 a micron to the right,
# where the metal4 starts
proc lift {net x y} {
    via2 $net $x $y
    paint_net metal3 $net [expr {$x - 0.365}] [expr {$y - 0.19}] [expr {$x + 1.42}] [expr {$y + 0.19}]
    via3 $net [expr {$x + 1.0}] $y
    return [expr {$x + 1.0}]
}

# metal2 segments from the track points; neighbouring runs on one track must clear each other
proc paint_tracks {} {
    foreach y [lsort -real [array names ::points]] {
        set runs {}
        set run {}
        foreach point [lsort -real -index 0 $::points($y)] {
            lassign $point x net
            if {[llength $run] && [lindex $run 0] eq $net} {
                lset run 2 $x
                continue
            }
            if {[llength $run]} {
                lappend runs $run
            }
            set run [list $net $x $x]
        }
        lappend runs $run
        set end -1e9
        set last {}
        foreach run $runs {
            lassign $run net x1 x2
            if {$x1 - 0.4 < $end + 0.3} {
                error "tracks of $last and $net collide at y $y"
            }
            paint_net metal2 $net [expr {$x1 - 0.4}] [expr {$y - $::track_width / 2}] [expr {$x2 + 0.4}] [expr {$y + $::track_width / 2}]
            set end [expr {$x2 + 0.4}]
            set last $net
        }
    }
}

# vias, two cuts each; via1 stands upright in its strip, so that strips of two rows can face
# each other half a micron apart
proc paint_vias {} {
    foreach via $::via1_at {
        lassign $via net x y
        paint_net metal1 $net [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.32}]
        paint_net metal2 $net [expr {$x - 0.16}] [expr {$y - 0.29}] [expr {$x + 0.16}] [expr {$y + 0.29}]
        paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
    }
    foreach via $::via2_at {
        lassign $via net x y
        paint_net metal3 $net [expr {$x - 0.365}] [expr {$y - 0.165}] [expr {$x + 0.365}] [expr {$y + 0.165}]
        paint_rect via2 [expr {$x - 0.34}] [expr {$y - 0.14}] [expr {$x + 0.34}] [expr {$y + 0.14}]
    }
    foreach via $::via3_at {
        lassign $via net x y
        paint_net metal3 $net [expr {$x - 0.39}] [expr {$y - 0.19}] [expr {$x + 0.39}] [expr {$y + 0.19}]
        paint_net metal4 $net [expr {$x - 0.365}] [expr {$y - 0.165}] [expr {$x + 0.365}] [expr {$y + 0.165}]
        paint_rect via3 [expr {$x - 0.36}] [expr {$y - 0.16}] [expr {$x + 0.36}] [expr {$y + 0.16}]
    }
}

proc check_spacing {layer space} {
    set items $::shapes($layer)
    set count [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $items $i] net a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $items $j] other c1 d1 c2 d2
            if {$other eq $net} continue
            if {$c1 < $a2 + $space && $a1 < $c2 + $space && $d1 < $b2 + $space && $b1 < $d2 + $space} {
                error [format "%s of %s and %s too close: %.3f %.3f %.3f %.3f and %.3f %.3f %.3f %.3f" \
                    $layer $net $other $a1 $b1 $a2 $b2 $c1 $d1 $c2 $d2]
            }
        }
    }
}

# one kit device a kind, each with its gate contact below and above: devices maps a kind to
# {model w l}
proc generate_devices {devices} {
    dict for {kind device} $devices {
        lassign $device model w l
        foreach {gates contacts} {below {botc 1 topc 0} above {botc 0 topc 1}} {
            set ::cells($kind,$gates) [generate $model w $w l $l nf 1 guard 0 {*}$contacts]
            set ::shape($kind,$gates) [measure $::cells($kind,$gates) $gates]
        }
    }
}

# one mim unit with its lower left corner at x y: metal3 plate, capm top plate, and a strip of
# mimcapcontact under a metal4 strap down the middle
# the strap covers a twentieth of the top plate or less, because magic counts metal4 over metal3
# under capm as plate-to-plate capacitance that the capm shields in silicon
proc draw_unit {x y w l net} {
    set m $::plate_margin
    set center [expr {$x + $w / 2.0}]
    set half [expr {$::strap_width / 2}]
    paint_net metal3 vss [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $w + $m}] [expr {$y + $l + $m}]
    paint_rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    paint_net metal4 $net [expr {$center - $half - 0.005}] [expr {$y + 0.195}] [expr {$center + $half + 0.005}] [expr {$y + $l - 0.195}]
    paint_rect mimcc [expr {$center - $half}] [expr {$y + 0.2}] [expr {$center + $half}] [expr {$y + $l - 0.2}]
}

# ports labelled in the schematic's order; pins maps a net to {layer {x1 y1 x2 y2} direction use}
proc make_pins {pins nets} {
    set index 1
    foreach net $nets {
        lassign [dict get $pins $net] layer rect direction use
        lassign $rect x1 y1 x2 y2
        box [um $x1] [um $y1] [um $x2] [um $y2]
        label $net c $layer
        port make $index
        port class $direction
        port use $use
        incr index
    }
}

# a new cell, drawn in microns
proc start_cell {name} {
    load $name
    box 0 0 1um 1um
    set ::units_per_um [lindex [box values] 2]
}

# the cell's size, its GDS, and its abstract view, in which the labelled shapes on the edges are
# the pins and the rest of the metal goes out as obstruction; both go into build/layout
proc finish_cell {name} {
    file mkdir build/layout
    select top cell
    lassign [selected_bbox] llx lly urx ury
    puts [format "%s: %.1f x %.1f um, %.0f um2" $name [expr {$urx - $llx}] [expr {$ury - $lly}] \
        [expr {($urx - $llx) * ($ury - $lly)}]]
    gds write build/layout/$name.gds
    lef write build/layout/$name.lef -pinonly
}
