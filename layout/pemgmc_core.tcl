# device sizes, as in the schematic
# pair: regular vt, gm*UT/Ib flat over temperature
set pair_w 10
set pair_l 2
set pair_fingers 2
# pmos mirror: small area for the pole, 0.1 v on both cascodes
set pmirror_w 3
set pmirror_l 2
# pmos cascode: holds x1 at x2
set pcascode_w 6
set pcascode_l 1
# nmos mirror: same pole as the pmos mirror
set nmirror_w 3
set nmirror_l 1.5
# nmos cascode: same density as its mirror
set ncascode_w 3
set ncascode_l 1
# power-down switches
set switch_w 0.42
set switch_l 0.5
# mim units: 1.25 pF in the array, 2 pF on ota1's tail
set unit_w 25
set unit_l 25
set tail_cap_w 31.6

# routing grid
set track_pitch 0.6
set track_width 0.3
set riser_width 0.4
set finger_space 0.6
set row_margin 0.5
set ring_width 0.85
set ring_space 0.5
set region_gap 1.3

# the pocket's gate tracks rise to metal4 side by side, so they sit wider apart
set gate_pitch 0.8
set line_pitch 0.8

# deep n-well pocket of the input pair
set well_overlap 0.4
set tap_gap 0.4
set ota_gap 4.5

# column bundle between the otas and the mim array, left to right
# en_b sits between fout and mid as a quiet line
set bundle_nets {vdd vcp vcn en tail2 fout en_b mid}
set bundle_pitch 1.4
set bundle_width 0.8

# mim array
set unit_gap 2.4
set plate_margin 1.2
set strap_width 1.2
set line_width 1.0

set output build/layout/pemgmc_core.gds
set abstract build/layout/pemgmc_core.lef
file mkdir [file dirname $output]

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# shapes of the upper metals are kept with their nets and checked against each other at the end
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

load pemgmc_core
box 0 0 1um 1um
set units_per_um [lindex [box values] 2]

# device cells, each with its gate contact below or above
proc generate {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    return $cell
}

# where a transistor cell puts its source, drain and gate metal
proc measure {cell gates} {
    box 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    identify probe
    select cell probe
    lassign [selected_bbox] llx lly urx ury
    select top cell
    expand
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

# mirrors and cascodes in two fingers each for their abba rows
set devices [dict create \
    pair [list sky130_fd_pr__nfet_01v8 [expr {$pair_w / double($pair_fingers)}] $pair_l] \
    pmirror [list sky130_fd_pr__pfet_01v8_lvt [expr {$pmirror_w / 2.0}] $pmirror_l] \
    pcascode [list sky130_fd_pr__pfet_01v8_lvt [expr {$pcascode_w / 2.0}] $pcascode_l] \
    nmirror [list sky130_fd_pr__nfet_01v8 [expr {$nmirror_w / 2.0}] $nmirror_l] \
    ncascode [list sky130_fd_pr__nfet_01v8 [expr {$ncascode_w / 2.0}] $ncascode_l] \
    pswitch [list sky130_fd_pr__pfet_01v8 $switch_w $switch_l] \
    nswitch [list sky130_fd_pr__nfet_01v8 $switch_w $switch_l]]
dict for {kind device} $devices {
    lassign $device model w l
    foreach {gates contacts} {below {botc 1 topc 0} above {botc 0 topc 1}} {
        set cells($kind,$gates) [generate $model w $w l $l nf 1 guard 0 {*}$contacts]
        set shape($kind,$gates) [measure $cells($kind,$gates) $gates]
    }
}

# channels of metal2 tracks; each track holds one net, or several in a line
# points on a track: y -> list of {x net}; runs of one net become one metal2 segment
array set channel_y {}
array set points {}
set via1_at {}
set via2_at {}
set via3_at {}

proc key {y} {
    return [format %.3f $y]
}

proc track_y {channel net} {
    if {![info exists ::channel_y($channel,$net)]} {
        error "$net has no track in $channel"
    }
    return $::channel_y($channel,$net)
}

proc reach {net y x} {
    lappend ::points([key $y]) [list $x $net]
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

# finger centres of a row about its centre: packed, or on a fixed pitch where two rows face each other
# across one channel, so that their strips keep apart; an empty finger leaves its slot free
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

# one row of fingers, each {kind source gate drain}, centred on cx; the gates go to one channel,
# sources and drains to the other, except that the gates of a net in bars are joined by a metal1 bar
# through their contacts, which keeps a mirror's diode node off the channel
array set bar {}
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
    foreach net [array names joined] {
        set x1 [tcl::mathfunc::min {*}$joined($net)]
        set x2 [tcl::mathfunc::max {*}$joined($net)]
        set ::bar($net) [list $contact $x1 $x2]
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

# tap ring on li and m1; sides lists the sides drawn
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

# a track tied to the ring it crosses, on both sides of the ring
proc tie {net y x1 x2} {
    set half [expr {$::ring_width / 2}]
    via1 $net [expr {$x1 + $half}] $y
    via1 $net [expr {$x2 - $half}] $y
}

# a metal3 riser joining a net's tracks in several channels, and its gate bar if it has one
# x goes where the tracks need the least extension, as near the hint as that allows
proc riser {net ys hint} {
    set spans {}
    foreach y $ys {
        set xs [lmap point $::points([key $y]) {
            if {[lindex $point 1] ne $net} continue
            lindex $point 0
        }]
        lappend spans [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    if {[info exists ::bar($net)]} {
        lassign $::bar($net) bar_y bar_x1 bar_x2
        lappend spans [list $bar_x1 $bar_x2]
        lappend ys $bar_y
    }
    set best {}
    foreach candidate [concat $hint {*}$spans] {
        set cost 0
        foreach span $spans {
            lassign $span low high
            set cost [expr {$cost + max(0, $low - $candidate, $candidate - $high)}]
        }
        set cost [expr {$cost + 0.001 * abs($candidate - $hint)}]
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $candidate $cost]
        }
    }
    set x [lindex $best 0]
    foreach y $ys {
        if {[info exists bar_y] && $y == $bar_y} {
            continue
        }
        via2 $net $x $y
    }

    # on the bar: via1 and via2 lying along it, on a metal2 pad of their own
    if {[info exists bar_y]} {
        set x1 [expr {min($bar_x1, $x - 0.32) - 0.13}]
        set x2 [expr {max($bar_x2, $x + 0.32) + 0.13}]
        paint_net metal1 $net $x1 [expr {$bar_y - 0.13}] $x2 [expr {$bar_y + 0.13}]
        paint_net metal2 $net [expr {$x - 0.4}] [expr {$bar_y - 0.16}] [expr {$x + 0.4}] [expr {$bar_y + 0.16}]
        paint_rect via1 [expr {$x - 0.29}] [expr {$bar_y - 0.13}] [expr {$x + 0.29}] [expr {$bar_y + 0.13}]
        lappend ::via2_at [list $net $x $bar_y]
    }
    set half [expr {$::riser_width / 2}]
    paint_net metal3 $net [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    return $x
}

# a track lifted to metal4 beside its end: via2 at x, a metal3 jog, via3 a micron to the right
proc lift {net x y} {
    via2 $net $x $y
    paint_net metal3 $net [expr {$x - 0.365}] [expr {$y - 0.19}] [expr {$x + 1.42}] [expr {$y + 0.19}]
    via3 $net [expr {$x + 1.0}] $y
    return [expr {$x + 1.0}]
}

# bundle columns: net -> x, and the heights where something lands on each
array set bundle_reach {}
proc bundle_x {net} {
    set slot [lsearch $::bundle_nets $net]
    if {$slot < 0} {
        error "no column for $net"
    }
    return [expr {$::bundle_left + $slot * $::bundle_pitch}]
}

proc land {net y} {
    via2 $net [bundle_x $net] $y
    lappend ::bundle_reach($net) $y
}

proc land_line {net x y} {
    set column [bundle_x $net]
    paint_net metal4 $net [expr {min($x, $column) - 0.365}] [expr {$y - 0.2}] [expr {max($x, $column) + 0.365}] [expr {$y + 0.2}]
    via3 $net $column $y
    lappend ::bundle_reach($net) $y
}

# one ota: the pair's pocket and the nmos rows side by side, the pmos rows over both
# the pocket's top side of vdd taps is the pmos ring's bottom side, so d1 and d2 rise a few microns
# returns a dict of what the core needs to reach
proc draw_ota {name x0 y0 inp inn out tail} {
    foreach net {d1 d2 d3 x1 x2 x3 x4 x5 x6} {
        set $net $name.$net
    }
    set a [list pair $tail $inp $d1]
    set b [list pair $tail $inn $d2]
    set m7 [list nmirror vss $d3 $x5]
    set m8 [list nmirror vss $d3 $x6]
    set m7c [list ncascode $x5 vcn $d3]
    set m8c [list ncascode $x6 vcn $out]
    set m3c [list pcascode $x1 vcp $d1]
    set m4c [list pcascode $x2 vcp $out]
    set m5c [list pcascode $x3 vcp $d2]
    set m6c [list pcascode $x4 vcp $d3]
    set m3 [list pmirror vdd $d1 $x1]
    set m4 [list pmirror vdd $d1 $x2]
    set m5 [list pmirror vdd $d2 $x3]
    set m6 [list pmirror vdd $d2 $x4]
    set mpd1 [list pswitch $d1 en vdd]
    set mpd2 [list pswitch vdd en $d2]
    set mnd3 [list nswitch vss en_b $d3]

    set w $::ring_width
    set frame [expr {2 * $::well_overlap + $w}]
    set o $::well_overlap
    set inset [expr {$frame + $::tap_gap + $w + $::ring_space}]

    # pair: the inn fingers outside, so that d2 starts on the side of its own pmos rows
    set pair_row [with_dummies $tail [list $b $a $a $b]]
    set pocket_w [expr {[row_width $pair_row below] + 2 * $inset}]
    set pocket_x2 [expr {$x0 + $pocket_w}]
    set pocket_cx [expr {$x0 + $pocket_w / 2}]
    set pocket_top [stack $pocket_cx [expr {$y0 + $inset}] [list \
        [list channel $name.gates [list $inp $tail $inn] $::gate_pitch] \
        [list row $pair_row below] \
        [list channel $name.drains [list $d1 $tail $d2]]]]
    set pocket_top [expr {$pocket_top + $inset}]

    # nmos rows: cascodes below, mirror above with d3 on top, next to the pmos rows
    # both on one pitch, the cascodes 0.795 um to the left, so that no strip of one row comes within
    # 0.5 um of a strip of the other
    set ncascode_row [concat [with_dummies vss [list $m8c $m7c $m7c $m8c]] [list $mnd3]]
    set nmirror_row [concat [with_dummies vss [list $m7 $m8 $m8 $m7]] [list {}]]
    set npitch [expr {[dict get $::shape(nmirror,above) urx] - [dict get $::shape(nmirror,above) llx] + 0.8}]
    set noffset -0.795
    set margin [expr {$w + $::ring_space}]
    set nmos_w [expr {max([row_width $ncascode_row below $npitch] + 2 * abs($noffset), [row_width $nmirror_row above $npitch]) + 2 * $margin}]
    set nmos_x1 [expr {$pocket_x2 + $::region_gap}]
    set nmos_x2 [expr {$nmos_x1 + $nmos_w}]
    set nmos_cx [expr {($nmos_x1 + $nmos_x2) / 2}]
    set nmos_top [stack $nmos_cx [expr {$y0 + $margin}] [list \
        [list channel $name.ngates [list vss en_b vcn]] \
        [list row $ncascode_row below $npitch $noffset] \
        [list channel $name.nshared [list $out $x6 $x5 vss $d3]] \
        [list row $nmirror_row above $npitch 0 [list $d3]] \
        [list channel $name.mgates [list vss]]]]
    set nmos_top [expr {$nmos_top + $margin}]

    # the pmos nwell starts 1.65 um under the pocket's top and clears the nmos ring by a micron
    set band_top [expr {max($pocket_top, $nmos_top + 1.0 + $frame)}]

    # pmos rows: mirror below, cascodes above, on one pitch; each mirror group between its own dummies,
    # the two power-down switches over the inner dummies, where d1 and d2 meet them
    set mirror_row [concat [with_dummies vdd [list $m4 $m3 $m3 $m4]] [with_dummies vdd [list $m5 $m6 $m6 $m5]]]
    set cascode_row [list [list pcascode vdd vdd vdd] $m4c $m3c $m3c $m4c $mpd1 $mpd2 $m5c $m6c $m6c $m5c \
        [list pcascode vdd vdd vdd]]
    set ppitch [expr {[dict get $::shape(pmirror,below) urx] - [dict get $::shape(pmirror,below) llx] + $::finger_space}]
    set pmos_w [expr {max([row_width $mirror_row below $ppitch], [row_width $cascode_row above $ppitch]) + 2 * ($margin + $o)}]
    set pmos_x2 [expr {$x0 + $pmos_w}]
    set pmos_cx [expr {$x0 + $pmos_w / 2}]
    set ring_bottom [expr {$band_top - $o - $w}]
    set pmos_top [stack $pmos_cx [expr {$ring_bottom + $margin}] [list \
        [list channel $name.pgates [list vdd]] \
        [list row $mirror_row below $ppitch 0 [list $d1 $d2]] \
        [list channel $name.pshared [list vdd $out [list $x1 $x3] $d2 [list $x2 $x4] [list $d1 $d3]]] \
        [list row $cascode_row above $ppitch] \
        [list channel $name.cgates [list vdd vcp en]]]]
    set ring_top [expr {$pmos_top + $margin}]

    # pocket: p-well on deep n-well in a tail tap ring, inside an nwell frame of vdd taps
    set tap_x1 [expr {$x0 + $frame + $::tap_gap}]
    set tap_x2 [expr {$pocket_x2 - $frame - $::tap_gap}]
    set tap_y1 [expr {$y0 + $frame + $::tap_gap}]
    set tap_y2 [expr {$band_top - $frame - $::tap_gap}]
    draw_ring psubdiff psubdiffcont $tap_x1 $tap_y1 $tap_x2 $tap_y2
    paint_frame nwell $x0 $y0 $pocket_x2 $band_top $frame
    draw_ring nsubdiff nsubdiffcont [expr {$x0 + $o}] [expr {$y0 + $o}] [expr {$pocket_x2 - $o}] [expr {$band_top - $o}] \
        {bottom left right}
    paint_rect dnwell [expr {$x0 + $o}] [expr {$y0 + $o}] [expr {$pocket_x2 - $o}] [expr {$band_top - $o}]
    foreach channel [list $name.gates $name.drains] {
        tie $tail [track_y $channel $tail] $tap_x1 $tap_x2
    }

    # nmos ring
    draw_ring psubdiff psubdiffcont $nmos_x1 $y0 $nmos_x2 $nmos_top
    foreach channel [list $name.ngates $name.nshared] {
        tie vss [track_y $channel vss] $nmos_x1 $nmos_x2
    }
    tie vss [track_y $name.mgates vss] $nmos_x1 $nmos_x2

    # pmos ring
    paint_rect nwell $x0 [expr {$ring_bottom - $o}] $pmos_x2 [expr {$ring_top + $o}]
    draw_ring nsubdiff nsubdiffcont [expr {$x0 + $o}] $ring_bottom [expr {$pmos_x2 - $o}] $ring_top
    foreach channel [list $name.pgates $name.pshared $name.cgates] {
        tie vdd [track_y $channel vdd] [expr {$x0 + $o}] [expr {$pmos_x2 - $o}]
    }

    # mirror diode nodes: one short riser each
    set d1_x [riser $d1 [list [track_y $name.drains $d1] [track_y $name.pshared $d1]] $pocket_cx]
    set d2_x [riser $d2 [list [track_y $name.drains $d2] [track_y $name.pshared $d2]] [lindex $::bar($d2) 1]]
    set d3_x [riser $d3 [list [track_y $name.pshared $d3] [track_y $name.nshared $d3]] $nmos_cx]

    set dnwell_w [expr {$pocket_w - 2 * $o}]
    set dnwell_h [expr {$band_top - $y0 - 2 * $o}]
    return [dict create top [expr {$ring_top + $o}] right [expr {max($nmos_x2, $pmos_x2)}] \
        pocket_x2 $pocket_x2 tail_y [expr {$tap_y1 + $w / 2}] tail_x1 $tap_x1 tail_x2 $tap_x2 \
        dnwell_area [expr {$dnwell_w * $dnwell_h}] dnwell_perimeter [expr {2 * ($dnwell_w + $dnwell_h)}] \
        risers [list $d1_x $d2_x $d3_x]]
}

# one mim unit with its lower left corner at x y: metal3 plate, capm top plate, and a strip of
# mimcapcontact under a metal4 strap down the middle
# the strap covers a twentieth of the top plate, because magic counts metal4 over metal3 under capm
# as plate-to-plate capacitance that the capm shields in silicon
proc draw_unit {x y w l net} {
    set m $::plate_margin
    set center [expr {$x + $w / 2.0}]
    set half [expr {$::strap_width / 2}]
    paint_net metal3 vss [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $w + $m}] [expr {$y + $l + $m}]
    paint_rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    paint_net metal4 $net [expr {$center - $half - 0.005}] [expr {$y + 0.195}] [expr {$center + $half + 0.005}] [expr {$y + $l - 0.195}]
    paint_rect mimcc [expr {$center - $half}] [expr {$y + 0.2}] [expr {$center + $half}] [expr {$y + $l - 0.2}]
}

# tail capacitor of ota1 at the bottom left, under ota1's pocket
set cap_x 1.7
set cap_y 1.7
set ota_x 0.5
set ota1_y [expr {$cap_y + $tail_cap_w + $plate_margin + 1.0}]

# both otas, stacked; the gap keeps ota2's deep n-well clear of ota1's pmos nwell
set ota1 [draw_ota ota1 $ota_x $ota1_y fin fout mid tail1]
set ota2_y [expr {[dict get $ota1 top] + $ota_gap - $well_overlap}]
set ota2 [draw_ota ota2 $ota_x $ota2_y mid fout fout tail2]
set bundle_left [expr {max([dict get $ota1 right], [dict get $ota2 right]) + 1.4}]

# pocket gates: fin to the left edge; the rest lifted to metal4 over the nmos rows and into the bundle
reach fin [track_y ota1.gates fin] 0.4
foreach {ota net} {ota1 fout ota2 mid ota2 tail2 ota2 fout} {
    set y [track_y $ota.gates $net]
    set x [lift $net [expr {[dict get [set $ota] pocket_x2] - 1.7}] $y]
    land_line $net $x $y
}

# ota outputs, biases and supplies into the bundle; vss passes under it to the array's plates
foreach {ota out} {ota1 mid ota2 fout} {
    land vdd [track_y $ota.pshared vdd]
    land $out [track_y $ota.pshared $out]
    land $out [track_y $ota.nshared $out]
    land vcp [track_y $ota.cgates vcp]
    land en [track_y $ota.cgates en]
    land vcn [track_y $ota.ngates vcn]
    land en_b [track_y $ota.ngates en_b]
}

# tail1: the capacitor's strap rises to the pocket's tap ring, a via stack with two cuts a level
set cap_strap [expr {$cap_x + $tail_cap_w / 2}]
set tail_y [dict get $ota1 tail_y]
draw_unit $cap_x $cap_y $tail_cap_w $tail_cap_w tail1
set half [expr {$strap_width / 2}]
paint_net metal4 tail1 [expr {$cap_strap - $half}] 0 [expr {$cap_strap + $half}] [expr {$cap_y + 1.0}]
paint_net metal4 tail1 [expr {$cap_strap - $half}] [expr {$cap_y + $tail_cap_w - 1.0}] \
    [expr {$cap_strap + $half}] [expr {$tail_y + 0.25}]
via1 tail1 $cap_strap $tail_y
via2 tail1 $cap_strap $tail_y
via3 tail1 $cap_strap $tail_y

# mim array: c2 in the middle four, c1 and the dummies on the ring
# the dummies at (row, column) (0,0), (1,3) and (3,1) put the c1 centroid half a unit off in each axis
# over nine units, the least that the grid allows: dx and dy 1.52 um, 2.15 um in all
set m $plate_margin
set pitch_x [expr {$unit_w + $unit_gap}]
set pitch_y [expr {$unit_l + $unit_gap}]
set array_left [expr {[bundle_x mid] + $bundle_width / 2 + 0.6 + $m}]
set array_bottom [expr {$m + 1.0 + $line_width + 0.6}]
set array_right [expr {$array_left + 4 * $pitch_x - $unit_gap}]
set array_top [expr {$array_bottom + 4 * $pitch_y - $unit_gap}]
set dummies {{0 0} {1 3} {3 1}}
set sums {c1 {0 0 0} c2 {0 0 0}}

# bottom plates: one m3 sheet on vss
paint_net metal3 vss [expr {$array_left - $m}] [expr {$array_bottom - $m}] [expr {$array_right + $m}] [expr {$array_top + $m}]
set sheet_x [expr {$array_left - $m + 0.5}]

# top plates leave their unit along its strap, into a gap or past the array's edge, and no line of
# one capacitor passes over a unit of the other: c2 meets in the middle gap and leaves to the right
# edge, c1 meets in the outer gaps and on buses above and below the array
set bus_low [expr {$array_bottom - $m - 1.0}]
set bus_high [expr {$array_top + $m + 1.0}]
set right_line [expr {$array_right + $m + 1.0}]
set core_right [expr {$right_line + $line_width / 2}]
set core_top [expr {max($bus_high + $line_width / 2, [dict get $ota2 top] + 3.0)}]
set lines {}
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {$array_left + $col * $pitch_x}]
        set y [expr {$array_bottom + $row * $pitch_y}]
        set group [expr {$row in {1 2} && $col in {1 2} ? "c2" : "c1"}]
        set net [expr {[list $row $col] in $dummies ? "vss" : $group eq "c2" ? "fout" : "mid"}]
        draw_unit $x $y $unit_w $unit_l $net
        set strap_x [expr {$x + $unit_w / 2.0}]
        set below [expr {$group eq "c2" ? $row == 2 : $row < 2}]
        set edge [expr {$below ? $y : $y + $unit_l}]
        set sign [expr {$below ? -1 : 1}]
        set inside [expr {$edge - $sign * 1.0}]

        # dummy: strap onto the bottom plate just past the edge
        if {$net eq "vss"} {
            paint_net metal4 vss [expr {$strap_x - $strap_width / 2}] [expr {min($inside, $edge + $sign * 0.75)}] \
                [expr {$strap_x + $strap_width / 2}] [expr {max($inside, $edge + $sign * 0.75)}]
            set near [expr {$edge + $sign * 0.3}]
            set far [expr {$edge + $sign * 0.62}]
            paint_rect via3 [expr {$strap_x - 0.5}] [expr {min($near, $far)}] [expr {$strap_x + 0.5}] [expr {max($near, $far)}]
            continue
        }

        lassign [dict get $sums $group] count sum_x sum_y
        dict set sums $group [list [incr count] [expr {$sum_x + $x}] [expr {$sum_y + $y}]]
        if {$row == 0} {
            set line_y $bus_low
        } elseif {$row == 3} {
            set line_y $bus_high
        } else {
            set line_y [expr {round(($edge + $sign * $unit_gap / 2) * 200) / 200.0}]
        }
        paint_net metal4 $net [expr {$strap_x - $strap_width / 2}] [expr {min($inside, $line_y)}] \
            [expr {$strap_x + $strap_width / 2}] [expr {max($inside, $line_y)}]
        set side [expr {$row in {1 2} && $col == 3 ? "right" : "left"}]
        dict lappend lines [list $net $line_y $side] $strap_x
    }
}

lassign [dict get $sums c1] count sum_x sum_y
set c1_x [expr {$sum_x / $count}]
set c1_y [expr {$sum_y / $count}]
lassign [dict get $sums c2] count sum_x sum_y
set offset_x [expr {$c1_x - $sum_x / $count}]
set offset_y [expr {$c1_y - $sum_y / $count}]
puts [format "c1 centroid against c2: dx %.2f um, dy %.2f um, %.2f um in all" \
    $offset_x $offset_y [expr {hypot($offset_x, $offset_y)}]]

# top-plate lines on m4: left ones run to their column, fout on to the right edge, and the right
# one of c1 to a riser up to the high bus
set half [expr {$line_width / 2}]
dict for {key xs} $lines {
    lassign $key net y side
    if {$side eq "right"} {
        paint_net metal4 $net [tcl::mathfunc::min {*}$xs] [expr {$y - $half}] [expr {$right_line + $half}] [expr {$y + $half}]
        paint_net metal4 $net [expr {$right_line - $half}] [expr {$y - $half}] [expr {$right_line + $half}] [expr {$bus_high + $half}]
        continue
    }
    set far [expr {[tcl::mathfunc::max {*}$xs] + $strap_width / 2}]
    if {$y == $bus_high} {
        set far [expr {$right_line + $half}]
    }
    if {$net eq "fout"} {
        set far $core_right
        set fout_y $y
    }
    set x [bundle_x $net]
    paint_net metal4 $net [expr {$x - 0.4}] [expr {$y - $half}] $far [expr {$y + $half}]
    via3 $net $x $y
    lappend bundle_reach($net) $y
}

# vss: each ota's nmos ring and the tail capacitor's plate join the sheet under the bundle
foreach ota {ota1 ota2} {
    via2 vss $sheet_x [track_y $ota.ngates vss]
}
set link_y [expr {$cap_y + $tail_cap_w / 2}]
via2 vss [expr {$cap_x + $tail_cap_w + $m - 0.5}] $link_y
via2 vss $sheet_x $link_y

# supply pins: vdd on the top edge over its column, vss on the bottom edge under the sheet's corner
set vdd_x [bundle_x vdd]
set vdd_pad [list [expr {$vdd_x - 10.0}] [expr {$core_top - 2.0}] [expr {$vdd_x + 0.4}] $core_top]
paint_net metal4 vdd {*}$vdd_pad
via3 vdd $vdd_x [expr {$core_top - 1.0}]
set vss_x1 [expr {$array_left + 3 * $pitch_x + $unit_w / 2.0 + $strap_width / 2 + 0.6}]
set vss_x2 [expr {$array_right + $m}]
set vss_top [expr {$array_bottom - $m}]
set vss_pad [list $vss_x1 0 $vss_x2 $vss_top]
paint_net metal3 vss {*}$vss_pad
paint_net metal4 vss {*}$vss_pad
for {set x [expr {$vss_x1 + 0.8}]} {$x < $vss_x2 - 0.8} {set x [expr {$x + 1.6}]} {
    via3 vss $x [expr {$vss_top / 2}]
}

# tracks: runs of one net on a track become one m2 segment, and neighbouring runs must clear each other
foreach y [lsort -real [array names points]] {
    set previous {}
    foreach point [lsort -real -index 0 $points($y)] {
        lassign $point x net
        if {[llength $previous] && [lindex $previous 0] eq $net} {
            lset previous 2 $x
            continue
        }
        if {[llength $previous]} {
            lappend runs($y) $previous
        }
        set previous [list $net $x $x]
    }
    lappend runs($y) $previous
    set end -1e9
    set last {}
    foreach run $runs($y) {
        lassign $run net x1 x2
        if {$x1 - 0.4 < $end + 0.3} {
            error "tracks of $last and $net collide at y $y"
        }
        paint_net metal2 $net [expr {$x1 - 0.4}] [expr {$y - $track_width / 2}] [expr {$x2 + 0.4}] [expr {$y + $track_width / 2}]
        set end [expr {$x2 + 0.4}]
        set last $net
    }
}

# vias, two cuts each; via1 stands upright in its strip, so that strips of two rows can face
# each other half a micron apart
foreach via $via1_at {
    lassign $via net x y
    paint_net metal1 $net [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] [expr {$y + 0.32}]
    paint_net metal2 $net [expr {$x - 0.16}] [expr {$y - 0.29}] [expr {$x + 0.16}] [expr {$y + 0.29}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.29}] [expr {$x + 0.13}] [expr {$y + 0.29}]
}
foreach via $via2_at {
    lassign $via net x y
    paint_net metal3 $net [expr {$x - 0.365}] [expr {$y - 0.165}] [expr {$x + 0.365}] [expr {$y + 0.165}]
    paint_rect via2 [expr {$x - 0.34}] [expr {$y - 0.14}] [expr {$x + 0.34}] [expr {$y + 0.14}]
}
foreach via $via3_at {
    lassign $via net x y
    paint_net metal3 $net [expr {$x - 0.39}] [expr {$y - 0.19}] [expr {$x + 0.39}] [expr {$y + 0.19}]
    paint_net metal4 $net [expr {$x - 0.365}] [expr {$y - 0.165}] [expr {$x + 0.365}] [expr {$y + 0.165}]
    paint_rect via3 [expr {$x - 0.36}] [expr {$y - 0.16}] [expr {$x + 0.36}] [expr {$y + 0.16}]
}

# bundle columns; the bias and tail columns run down to their pins on the bottom edge
foreach net $bundle_nets {
    set low [expr {[tcl::mathfunc::min {*}$bundle_reach($net)] - 0.4}]
    set high [expr {[tcl::mathfunc::max {*}$bundle_reach($net)] + 0.4}]
    if {$net in {vcp vcn en en_b tail2}} {
        set low 0
    }
    if {$net in {vdd mid}} {
        set high $core_top
    }
    set x [bundle_x $net]
    paint_net metal3 $net [expr {$x - $bundle_width / 2}] $low [expr {$x + $bundle_width / 2}] $high
}

# shapes of different nets on one metal must clear each other
foreach {layer space} {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3} {
    set list $shapes($layer)
    set count [llength $list]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $list $i] net a1 b1 a2 b2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $list $j] other c1 d1 c2 d2
            if {$other eq $net} continue
            if {$c1 < $a2 + $space && $a1 < $c2 + $space && $d1 < $b2 + $space && $b1 < $d2 + $space} {
                error "$layer of $net and $other too close: [format {%.3f %.3f %.3f %.3f} $a1 $b1 $a2 $b2] and [format {%.3f %.3f %.3f %.3f} $c1 $d1 $c2 $d2]"
            }
        }
    }
}

# ports on the edges, labelled in the schematic's order
set fin_y [track_y ota1.gates fin]
set pins [dict create \
    vdd [list metal4 $vdd_pad inout power] \
    vss [list metal4 $vss_pad inout ground] \
    fin [list metal2 [list 0 [expr {$fin_y - 0.15}] 0.4 [expr {$fin_y + 0.15}]] input analog] \
    fout [list metal4 [list [expr {$core_right - 0.5}] [expr {$fout_y - $half}] $core_right [expr {$fout_y + $half}]] output analog] \
    mid [list metal3 [list [expr {[bundle_x mid] - 0.4}] [expr {$core_top - 0.5}] [expr {[bundle_x mid] + 0.4}] $core_top] inout analog] \
    tail1 [list metal4 [list [expr {$cap_strap - 0.6}] 0 [expr {$cap_strap + 0.6}] 0.5] inout analog]]
foreach net {tail2 vcp vcn en en_b} {
    set x [bundle_x $net]
    set direction [expr {$net eq "tail2" ? "inout" : "input"}]
    set use [expr {$net in {en en_b} ? "signal" : "analog"}]
    dict set pins $net [list metal3 [list [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 0.5] $direction $use]
}
set index 1
foreach net {vdd vss fin fout mid tail1 tail2 vcp vcn en en_b} {
    lassign [dict get $pins $net] layer rect direction use
    lassign $rect x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $net c $layer
    port make $index
    port class $direction
    port use $use
    incr index
}

select top cell
lassign [selected_bbox] llx lly urx ury
puts [format "pemgmc_core: %.1f x %.1f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] \
    [expr {($urx - $llx) * ($ury - $lly)}]]
foreach ota {ota1 ota2} {
    puts [format "%s pocket: deep n-well %.1f um2, perimeter %.1f um" $ota \
        [dict get [set $ota] dnwell_area] [dict get [set $ota] dnwell_perimeter]]
}
gds write $output
lef write $abstract
quit -noprompt
