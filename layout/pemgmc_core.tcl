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

# the pocket's gate tracks are lifted to metal4 side by side, so they sit wider apart
set gate_pitch 0.8

# deep n-well pocket of the input pair
set well_overlap 0.4
set tap_gap 0.4
set ota_gap 4.5

# column bundle between the otas and the mim array, left to right; en_b keeps fout and mid apart
set bundle_nets {vdd vcp vcn en tail2 fout en_b mid}
set bundle_pitch 1.4
set bundle_width 0.8

# mim array
set unit_gap 2.4
set plate_margin 1.2
set strap_width 1.2
set line_width 1.0

source [file join [file dirname [info script]] draw.tcl]

start_cell pemgmc_core

# device cells, each with its gate contact below and above; mirrors and cascodes in two fingers
# each for their abba rows
set devices [dict create \
    pair [list sky130_fd_pr__nfet_01v8 [expr {$pair_w / double($pair_fingers)}] $pair_l] \
    pmirror [list sky130_fd_pr__pfet_01v8_lvt [expr {$pmirror_w / 2.0}] $pmirror_l] \
    pcascode [list sky130_fd_pr__pfet_01v8_lvt [expr {$pcascode_w / 2.0}] $pcascode_l] \
    nmirror [list sky130_fd_pr__nfet_01v8 [expr {$nmirror_w / 2.0}] $nmirror_l] \
    ncascode [list sky130_fd_pr__nfet_01v8 [expr {$ncascode_w / 2.0}] $ncascode_l] \
    pswitch [list sky130_fd_pr__pfet_01v8 $switch_w $switch_l] \
    nswitch [list sky130_fd_pr__nfet_01v8 $switch_w $switch_l]]
generate_devices $devices

# bundle columns, and the heights where something lands on each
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
# the pocket's top side of vdd taps is also the pmos ring's bottom side, so d1 and d2 rise only a few
# microns from the pair to their mirror, and d3 drops about as far to the nmos mirror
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
    set o $::well_overlap
    set frame [expr {2 * $o + $w}]
    set inset [expr {$frame + $::tap_gap + $w + $::ring_space}]
    set margin [expr {$w + $::ring_space}]

    # pair: inn outside, so that d2 starts on the side of its own mirror; inp, tail and inn gate
    # tracks in that order, so that the tail lies between fin and fout
    set pair_row [with_dummies $tail [list $b $a $a $b]]
    set pocket_w [expr {[row_width $pair_row below] + 2 * $inset}]
    set pocket_x2 [expr {$x0 + $pocket_w}]
    set pocket_cx [expr {$x0 + $pocket_w / 2}]
    set pocket_top [stack $pocket_cx [expr {$y0 + $inset}] [list \
        [list channel $name.gates [list $inp $tail $inn] $::gate_pitch] \
        [list row $pair_row below] \
        [list channel $name.drains [list $d1 $tail $d2]]]]
    set pocket_top [expr {$pocket_top + $inset}]

    # nmos rows: cascodes below, mirror above with its gates on a bar under the pmos rows
    # both on one pitch with the cascodes 0.795 um to the left, so that no strip of one row comes
    # within half a micron of a strip of the other
    set ncascode_row [concat [with_dummies vss [list $m8c $m7c $m7c $m8c]] [list $mnd3]]
    set nmirror_row [concat [with_dummies vss [list $m7 $m8 $m8 $m7]] [list {}]]
    set npitch [expr {[dict get $::shape(nmirror,above) urx] - [dict get $::shape(nmirror,above) llx] + 0.8}]
    set noffset -0.795
    set nmos_w [expr {max([row_width $ncascode_row below $npitch] + 2 * abs($noffset), \
        [row_width $nmirror_row above $npitch]) + 2 * $margin}]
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

    # the pmos nwell starts at the pocket's top frame and clears the nmos ring by a micron
    set band_top [expr {max($pocket_top, $nmos_top + 1.0 + $frame)}]

    # pmos rows: mirror below with its gates on bars, cascodes above, on one pitch; each mirror group
    # between its own dummies, and the two power-down switches over the inner dummies
    # the diode-node tracks lie next to the cascodes, d2 two tracks from d1 and d3, which move against it
    set mirror_row [concat [with_dummies vdd [list $m4 $m3 $m3 $m4]] [with_dummies vdd [list $m5 $m6 $m6 $m5]]]
    set cascode_row [list [list pcascode vdd vdd vdd] $m4c $m3c $m3c $m4c $mpd1 $mpd2 $m5c $m6c $m6c $m5c \
        [list pcascode vdd vdd vdd]]
    set ppitch [expr {[dict get $::shape(pmirror,below) urx] - [dict get $::shape(pmirror,below) llx] + $::finger_space}]
    set pmos_w [expr {max([row_width $mirror_row below $ppitch], [row_width $cascode_row above $ppitch]) \
        + 2 * ($margin + $o)}]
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
    foreach channel [list $name.ngates $name.nshared $name.mgates] {
        tie vss [track_y $channel vss] $nmos_x1 $nmos_x2
    }

    # pmos ring
    paint_rect nwell $x0 [expr {$ring_bottom - $o}] $pmos_x2 [expr {$ring_top + $o}]
    draw_ring nsubdiff nsubdiffcont [expr {$x0 + $o}] $ring_bottom [expr {$pmos_x2 - $o}] $ring_top
    foreach channel [list $name.pgates $name.pshared $name.cgates] {
        tie vdd [track_y $channel vdd] [expr {$x0 + $o}] [expr {$pmos_x2 - $o}]
    }

    # diode nodes: one riser each
    riser $d1 [list [track_y $name.drains $d1] [track_y $name.pshared $d1]] $pocket_cx
    riser $d2 [list [track_y $name.drains $d2] [track_y $name.pshared $d2]] [lindex $::bar($d2) 1]
    riser $d3 [list [track_y $name.pshared $d3] [track_y $name.nshared $d3]] $nmos_cx

    set dnwell_w [expr {$pocket_w - 2 * $o}]
    set dnwell_h [expr {$band_top - $y0 - 2 * $o}]
    return [dict create top [expr {$ring_top + $o}] right [expr {max($nmos_x2, $pmos_x2)}] \
        pocket_x2 $pocket_x2 tail_y [expr {$tap_y1 + $w / 2}] \
        dnwell_area [expr {$dnwell_w * $dnwell_h}] dnwell_perimeter [expr {2 * ($dnwell_w + $dnwell_h)}]]
}

# the otas stacked over ota1's tail capacitor; the gap keeps ota2's deep n-well clear of ota1's
# pmos nwell
set cap_x 1.7
set cap_y 1.7
set ota_x 0.5
set ota1 [draw_ota ota1 $ota_x [expr {$cap_y + $tail_cap_w + $plate_margin + 1.0}] fin fout mid tail1]
set ota2 [draw_ota ota2 $ota_x [expr {[dict get $ota1 top] + $ota_gap - $well_overlap}] mid fout fout tail2]
set bundle_left [expr {max([dict get $ota1 right], [dict get $ota2 right]) + 1.4}]

# pocket gates: fin straight to the left edge, the others on metal4 over the nmos rows to the bundle
reach fin [track_y ota1.gates fin] 0.4
foreach {ota net} {ota1 fout ota2 mid ota2 tail2 ota2 fout} {
    set y [track_y $ota.gates $net]
    land_line $net [lift $net [expr {[dict get [set $ota] pocket_x2] - 1.7}] $y] $y
}

# outputs, biases and vdd into the bundle
foreach {ota out} {ota1 mid ota2 fout} {
    land vdd [track_y $ota.pshared vdd]
    land $out [track_y $ota.pshared $out]
    land $out [track_y $ota.nshared $out]
    land vcp [track_y $ota.cgates vcp]
    land en [track_y $ota.cgates en]
    land vcn [track_y $ota.ngates vcn]
    land en_b [track_y $ota.ngates en_b]
}

# tail capacitor: its strap runs from the bottom edge up to the pocket's tap ring
set cap_strap [expr {$cap_x + $tail_cap_w / 2}]
set tail_y [dict get $ota1 tail_y]
set half [expr {$strap_width / 2}]
draw_unit $cap_x $cap_y $tail_cap_w $tail_cap_w tail1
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

# bottom plates: one m3 sheet
paint_net metal3 vss [expr {$array_left - $m}] [expr {$array_bottom - $m}] [expr {$array_right + $m}] [expr {$array_top + $m}]
set sheet_x [expr {$array_left - $m + 0.5}]

# top plates leave their unit along its strap, into a gap or past the array's edge, and no line of
# one capacitor passes over a unit of the other: c2 meets in the middle gap and goes on to the right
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

# vss: the nmos rings and the tail capacitor's plate join the sheet under the bundle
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

paint_tracks
paint_vias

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

foreach {layer space} {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3} {
    check_spacing $layer $space
}

# ports on the edges, labelled in the schematic's order
set fin_y [track_y ota1.gates fin]
set pins [dict create \
    vdd [list metal4 $vdd_pad inout power] \
    vss [list metal4 $vss_pad inout ground] \
    fin [list metal2 [list 0 [expr {$fin_y - 0.15}] 1.0 [expr {$fin_y + 0.15}]] input analog] \
    fout [list metal4 [list [expr {$core_right - 1.0}] [expr {$fout_y - $half}] $core_right [expr {$fout_y + $half}]] output analog] \
    mid [list metal3 [list [expr {[bundle_x mid] - 0.4}] [expr {$core_top - 1.0}] [expr {[bundle_x mid] + 0.4}] $core_top] inout analog] \
    tail1 [list metal4 [list [expr {$cap_strap - 0.6}] 0 [expr {$cap_strap + 0.6}] 1.0] inout analog]]
foreach net {tail2 vcp vcn en en_b} {
    set x [bundle_x $net]
    set direction [expr {$net eq "tail2" ? "inout" : "input"}]
    set use [expr {$net in {en en_b} ? "signal" : "analog"}]
    dict set pins $net [list metal3 [list [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.0] $direction $use]
}
make_pins $pins {vdd vss fin fout mid tail1 tail2 vcp vcn en en_b}

foreach ota {ota1 ota2} {
    puts [format "%s pocket: deep n-well %.1f um2, perimeter %.1f um" $ota \
        [dict get [set $ota] dnwell_area] [dict get [set $ota] dnwell_perimeter]]
}
finish_cell pemgmc_core
quit -noprompt
