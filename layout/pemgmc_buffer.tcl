# device sizes, as in the schematic
# pair: 10 um fingers, 24 a side; cascodes: 7.5 um fingers, 8 a side
# both are drawn in two-finger cells with the drain between the fingers, which halves the drain
# junction and strips on x1 and x2, where the buffer's second pole sits, and on d1 and out
set pair_w 10
set pair_l 0.35
set pair_fingers 24
set ncascode_w 7.5
set ncascode_fingers 8
# pmos mirror in one 8 um finger a side, because with en low a 4 um finger of this pfet leaks about
# twice as much per width at ff and 70 C, which out would carry; cascodes in two fingers each for
# their abba row
set pmirror_w 8
set pmirror_l 2
set pcascode_w 16
set pcascode_l 0.5
# bias stack: long and narrow
set pbias_w 0.42
set pbias_l 14
set nbias_w 0.55
set nbias_l 10
# power-down switches
set switch_w 0.42
set switch_l 0.5
# compensation mim
set cap_w 24
set cap_l 24

# routing grid
set track_pitch 0.6
set track_width 0.3
set riser_width 0.4
set finger_space 0.6
set row_margin 0.5
set ring_width 0.85
set ring_space 0.5
set well_overlap 0.4

# bias and tail columns on the left, from their pins on the bottom edge
set column_nets {en casc en_b tail}
set column_pitch 1.4
set column_width 0.8

# mim
set plate_margin 1.2
set strap_width 1.2
set line_width 1.0

source [file join [file dirname [info script]] draw.tcl]

start_cell pemgmc_buffer

set devices [dict create \
    nbias [list sky130_fd_pr__nfet_01v8_lvt $nbias_w $nbias_l] \
    nswitch [list sky130_fd_pr__nfet_01v8 $switch_w $switch_l] \
    pmirror [list sky130_fd_pr__pfet_01v8_lvt $pmirror_w $pmirror_l] \
    pcascode [list sky130_fd_pr__pfet_01v8_lvt [expr {$pcascode_w / 2.0}] $pcascode_l] \
    pbias [list sky130_fd_pr__pfet_01v8_lvt $pbias_w $pbias_l] \
    pswitch [list sky130_fd_pr__pfet_01v8 $switch_w $switch_l]]
generate_devices $devices

# two-finger cells: source strips at both ends, the drain strip in the middle and a gate contact
# under each finger
proc two_finger_cell {w} {
    set cell [generate sky130_fd_pr__nfet_01v8_lvt w $w l $::pair_l nf 2 guard 0 botc 1 topc 0]
    lassign [place_probe $cell] llx lly urx ury
    lassign [metal1_in -0.005 $lly 0.005 $ury] - strip_y1 - -
    lassign [metal1_in $llx -0.005 [expr {$llx / 2}] 0.005] left_x1 - left_x2 -
    set strip [expr {-($left_x1 + $left_x2) / 2}]
    lassign [metal1_in [expr {-$strip}] $lly -0.005 [expr {$strip_y1 - 0.01}]] gate_x1 gate_y1 gate_x2 gate_y2
    select cell probe
    delete
    return [dict create name $cell llx $llx lly $lly urx $urx ury $ury strip $strip strip_y1 $strip_y1 \
        gate [expr {-($gate_x1 + $gate_x2) / 2}] gate_y [expr {($gate_y1 + $gate_y2) / 2}] \
        pitch [expr {$urx - $llx + $::finger_space}]]
}
set pair_cell [two_finger_cell $pair_w]
set cascode_cell [two_finger_cell $ncascode_w]
foreach key {lly ury gate pitch} {
    set pair_$key [dict get $pair_cell $key]
}

# one row of two-finger cells {source gate drain}, gates below, on the cell's pitch about cx
proc draw_two_finger_row {cell cx origin_y cells gate_channel side_channel} {
    dict with cell {}
    set count [llength $cells]
    for {set slot 0} {$slot < $count} {incr slot} {
        lassign [lindex $cells $slot] source gate_net drain
        set x [expr {$cx + ($slot - ($count - 1) / 2.0) * $pitch}]
        box 0 0 0 0
        getcell $name child 0 0 parent [um $x] [um $origin_y]
        foreach {offset net} [list -$strip $source 0 $drain $strip $source] {
            set y [track_y $side_channel $net]
            paint_net metal1 $net [expr {$x + $offset - 0.13}] [expr {$origin_y + $strip_y1}] \
                [expr {$x + $offset + 0.13}] [expr {$y + 0.32}]
            via1 $net [expr {$x + $offset}] $y
        }
        foreach offset [list -$gate $gate] {
            set y [track_y $gate_channel $gate_net]
            paint_net metal1 $gate_net [expr {$x + $offset - 0.13}] [expr {$y - 0.32}] \
                [expr {$x + $offset + 0.13}] [expr {$origin_y + $gate_y}]
            via1 $gate_net [expr {$x + $offset}] $y
        }
    }
}

proc column_x {net} {
    return [expr {0.4 + $::column_width / 2 + [lsearch $::column_nets $net] * $::column_pitch}]
}

array set column_reach {}
proc land {net y} {
    via2 $net [column_x $net] $y
    lappend ::column_reach($net) $y
}

# fingers
set a {tail inp x1}
set b {tail inn x2}
set m1c {x1 vcb d1}
set m2c {x2 vcb out}
set mb [list nbias tail vcb vcb]
set mvcb_off [list nswitch vss en_b vcb]
set m3 [list pmirror vdd d1 y1]
set m4 [list pmirror vdd d1 y2]
set m3c [list pcascode y1 casc d1]
set m4c [list pcascode y2 casc out]
set md1_off [list pswitch vdd en d1]
set mcasc_off [list pswitch vdd en casc]
set mpb [list pbias vdd casc casc]
set mpm [list pbias vdd casc vcb]

set w $ring_width
set o $well_overlap
set margin [expr {$w + $ring_space}]

# nmos rows: the pair in two rows of abba groups, the second row mirrored, so that both halves
# share one centroid in x and y; the pair's dummies are tied to the tail
# every channel keeps an empty track between the strips of the row below and the gates of the
# row above, and x1 and x2 never lie next to each other or to d1 and out in antiphase
set pair_row1 {}
set pair_row2 {}
for {set group 0} {$group < $pair_fingers / 8} {incr group} {
    lappend pair_row1 $a $b $b $a
    lappend pair_row2 $b $a $a $b
}
set dummy {tail tail tail}
set pair_row1 [list $dummy {*}$pair_row1 $dummy]
set pair_row2 [list $dummy {*}$pair_row2 $dummy]

# the cascodes in abba groups of two-finger cells between dummies on vss, with mb and the vcb switch
# packed on their left
# x1 and x2 strips meet at four cell edges; a free slot at each would gain under 0.1 degree of phase
# margin at ff_hot
set cascode_row {}
for {set group 0} {$group < $ncascode_fingers / 4} {incr group} {
    lappend cascode_row $m1c $m2c $m2c $m1c
}
set cascode_row [list {vss vss vss} {*}$cascode_row {vss vss vss}]
set vcb_row [list $mb $mvcb_off]
set vcb_width [row_width $vcb_row below]
set cascode_width [expr {[llength $cascode_row] * [dict get $cascode_cell pitch] - $finger_space}]
set row3_width [expr {$vcb_width + $finger_space + $cascode_width}]
set row3_low [tcl::mathfunc::min [dict get $cascode_cell lly] {*}[lmap kind {nbias nswitch} {dict get $shape($kind,below) lly}]]
set row3_high [tcl::mathfunc::max [dict get $cascode_cell ury] {*}[lmap kind {nbias nswitch} {dict get $shape($kind,below) ury}]]

# the second pair row sits one gate to the right, so that its dummies' gate strips run down onto the
# first row's dummy strips at the tail track and clear every other strip
set pair_offset $pair_gate
set pair_width [expr {[llength $pair_row1] * $pair_pitch - $finger_space}]
set nmos_x1 [expr {[column_x tail] + $column_width / 2 + 1.0}]
set nmos_w [expr {max($pair_width + 2 * $pair_offset, $row3_width) + 2 * $margin}]
set nmos_x2 [expr {$nmos_x1 + $nmos_w}]
set nmos_cx [expr {($nmos_x1 + $nmos_x2) / 2}]
set y0 0.4
set y [stack $nmos_cx [expr {$y0 + $margin}] [list [list channel gates [list inp tail inn]]]]
set row1_y [expr {$y + $row_margin - $pair_lly}]
set y [stack $nmos_cx [expr {$row1_y + $pair_ury + $row_margin}] [list [list channel drains1 [list x1 tail x2 {} inp inn]]]]
set row2_y [expr {$y + $row_margin - $pair_lly}]
set y [stack $nmos_cx [expr {$row2_y + $pair_ury + $row_margin}] [list [list channel drains2 [list x1 tail x2 {} vcb vss en_b]]]]
set row3_y [expr {$y + $row_margin - $row3_low}]
set nmos_top [stack $nmos_cx [expr {$row3_y + $row3_high + $row_margin}] [list [list channel drains3 [list vcb tail d1 x1 vss x2 out]]]]
draw_two_finger_row $pair_cell $nmos_cx $row1_y $pair_row1 gates drains1
draw_two_finger_row $pair_cell [expr {$nmos_cx + $pair_offset}] $row2_y $pair_row2 drains1 drains2
set row3_x1 [expr {$nmos_cx - $row3_width / 2}]
draw_row [expr {$row3_x1 + $vcb_width / 2}] $row3_y $vcb_row below "" drains2 drains3 {}
set cascode_cx [expr {$row3_x1 + $vcb_width + $finger_space + $cascode_width / 2}]
draw_two_finger_row $cascode_cell $cascode_cx $row3_y $cascode_row drains2 drains3
set nmos_top [expr {$nmos_top + $margin}]

# pmos rows: mirror below with its gates on a bar, cascodes above on the same pitch, the bias pair
# over them; the diode node and out keep three tracks apart
set mirror_row [with_dummies vdd [list $m4 $m3]]
set pcascode_row [concat [list $mcasc_off] [with_dummies vdd [list $m4c $m3c $m3c $m4c]] [list $md1_off]]
set bias_row [list $mpb $mpm]
set ppitch [expr {[dict get $shape(pmirror,below) urx] - [dict get $shape(pmirror,below) llx] + $finger_space}]
set pmos_w [expr {max([row_width $mirror_row below $ppitch], [row_width $pcascode_row above $ppitch], \
    [row_width $bias_row below]) + 2 * ($margin + $o)}]
set pmos_x1 $nmos_x1
set pmos_x2 [expr {$pmos_x1 + $pmos_w}]
set pmos_cx [expr {($pmos_x1 + $pmos_x2) / 2}]
set ring_bottom [expr {$nmos_top + 1.0 + $o}]
set pmos_top [stack $pmos_cx [expr {$ring_bottom + $margin}] [list \
    [list channel pgates [list vdd]] \
    [list row $mirror_row below $ppitch 0 [list d1]] \
    [list channel pshared [list out y2 vdd y1 d1 casc]] \
    [list row $pcascode_row above $ppitch] \
    [list channel cgates [list vdd en {} casc]] \
    [list row $bias_row below] \
    [list channel bias [list vdd casc vcb]]]]
set ring_top [expr {$pmos_top + $margin}]

# rings
draw_ring psubdiff psubdiffcont $nmos_x1 $y0 $nmos_x2 $nmos_top
foreach channel {drains2 drains3} {
    tie vss [track_y $channel vss] $nmos_x1 $nmos_x2
}
# a tap strip across the middle channel, on li under its empty track, keeps the second pair row and
# the cascodes within 15 um of a tap
set tap_y [expr {[track_y drains2 x2] + $track_pitch}]
paint_rect psubdiff [expr {$nmos_x1 + $w / 2}] [expr {$tap_y - 0.3}] [expr {$nmos_x2 - $w / 2}] [expr {$tap_y + 0.3}]
paint_rect psubdiffcont [expr {$nmos_x1 + $w}] [expr {$tap_y - 0.085}] [expr {$nmos_x2 - $w}] [expr {$tap_y + 0.085}]
paint_rect locali [expr {$nmos_x1 + $w / 2}] [expr {$tap_y - 0.2}] [expr {$nmos_x2 - $w / 2}] [expr {$tap_y + 0.2}]

paint_rect nwell $pmos_x1 [expr {$ring_bottom - $o}] $pmos_x2 [expr {$ring_top + $o}]
draw_ring nsubdiff nsubdiffcont [expr {$pmos_x1 + $o}] $ring_bottom [expr {$pmos_x2 - $o}] $ring_top
foreach channel {pgates pshared cgates bias} {
    tie vdd [track_y $channel vdd] [expr {$pmos_x1 + $o}] [expr {$pmos_x2 - $o}]
}
# an n-tap strip along the shared channel's vdd track keeps the tall mirror fingers within 15 um of a tap
set tap_y [track_y pshared vdd]
set tap_x1 [expr {$pmos_x1 + $o + $w / 2}]
set tap_x2 [expr {$pmos_x2 - $o - $w / 2}]
paint_rect nsubdiff $tap_x1 [expr {$tap_y - 0.3}] $tap_x2 [expr {$tap_y + 0.3}]
paint_rect nsubdiffcont [expr {$tap_x1 + $w / 2}] [expr {$tap_y - 0.085}] [expr {$tap_x2 - $w / 2}] [expr {$tap_y + 0.085}]
paint_rect locali $tap_x1 [expr {$tap_y - 0.2}] $tap_x2 [expr {$tap_y + 0.2}]

# risers: the pair's drains next to the cascodes, d1 from the cascodes to the mirror bar, out on the
# right, vcb on the left over the bias devices
riser x1 [list [track_y drains1 x1] [track_y drains2 x1] [track_y drains3 x1]] [expr {$cascode_cx - 2.0}]
riser x2 [list [track_y drains1 x2] [track_y drains2 x2] [track_y drains3 x2]] [expr {$cascode_cx + 2.0}]
riser inp [list [track_y gates inp] [track_y drains1 inp]] [expr {$nmos_cx - 12.0}]
riser inn [list [track_y gates inn] [track_y drains1 inn]] [expr {$nmos_cx - 6.0}]
set d1_x [riser d1 [list [track_y drains3 d1] [track_y pshared d1]] $pmos_cx]
set out_x [riser out [list [track_y drains3 out] [track_y pshared out]] [expr {$pmos_x2 - 3.0}]]
riser vcb [list [track_y drains2 vcb] [track_y drains3 vcb] [track_y bias vcb]] [expr {$nmos_x1 + 6.0}]

# bias and tail columns
foreach channel {gates drains1 drains2 drains3} {
    land tail [track_y $channel tail]
}
land en_b [track_y drains2 en_b]
land en [track_y cgates en]
foreach channel {pshared cgates bias} {
    land casc [track_y $channel casc]
}

# inputs straight to the left edge
foreach net {inp inn} {
    reach $net [track_y gates $net] 0.4
}

# compensation mim right of the pmos rows; out leaves the riser on metal4 under it to the right edge
set out_y [track_y drains3 out]
set half [expr {$line_width / 2}]
set m $plate_margin
set cap_x [expr {max($pmos_x2, $out_x + 1.0) + 1.0 + $m}]
set cap_y [expr {$out_y + $half + 1.0 + $m}]
draw_unit $cap_x $cap_y $cap_w $cap_l out
set strap_x [expr {$cap_x + $cap_w / 2.0}]
set right [expr {$cap_x + $cap_w + $m}]
paint_net metal4 out [expr {$strap_x - $strap_width / 2}] [expr {$out_y - $half}] [expr {$strap_x + $strap_width / 2}] [expr {$cap_y + 1.0}]
paint_net metal4 out [expr {$out_x - 0.4}] [expr {$out_y - $half}] $right [expr {$out_y + $half}]
via3 out $out_x $out_y

# vss: a metal3 strap from the bottom edge up the nmos ring's right side to the mim's plate
set strap_x1 [expr {$nmos_x2 - $w}]
set vss_pad [list $strap_x1 0 $right [expr {$cap_y - $m}]]
paint_net metal3 vss {*}$vss_pad
paint_net metal4 vss $strap_x1 0 $right 2.0
set ties [lmap channel {drains2 drains3} {track_y $channel vss}]
for {set y [expr {$y0 + 1.5}]} {$y < $nmos_top - 1.5} {set y [expr {$y + 3.0}]} {
    # the vss ties already join the ring here, and a via beside them would leave a metal2 notch
    if {[tcl::mathfunc::min {*}[lmap tie $ties {expr {abs($y - $tie)}}]] < 1.0} continue
    via1 vss [expr {$nmos_x2 - $w / 2}] $y
    via2 vss [expr {$nmos_x2 - $w / 2}] $y
}
for {set x [expr {$strap_x1 + 1.0}]} {$x < $right - 0.8} {set x [expr {$x + 1.6}]} {
    via3 vss $x 1.0
}

# vdd: a metal3 stub from the top channel to a metal4 pad on the top edge
set top [expr {max($ring_top + $o, $cap_y + $cap_l + $m)}]
set vdd_x [expr {$pmos_x1 + $o + $w + 2.0}]
paint_net metal3 vdd [expr {$vdd_x - $riser_width / 2}] [expr {[track_y bias vdd] - 0.3}] [expr {$vdd_x + $riser_width / 2}] $top
via2 vdd $vdd_x [track_y bias vdd]
via3 vdd $vdd_x [expr {$top - 1.0}]
set vdd_pad [list [expr {$vdd_x - 0.4}] [expr {$top - 2.0}] [expr {$vdd_x + 10.0}] $top]
paint_net metal4 vdd {*}$vdd_pad

paint_tracks
paint_vias

foreach net $column_nets {
    set x [column_x $net]
    set high [expr {[tcl::mathfunc::max {*}$column_reach($net)] + 0.4}]
    paint_net metal3 $net [expr {$x - $column_width / 2}] 0 [expr {$x + $column_width / 2}] $high
}

foreach {layer space} {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3} {
    check_spacing $layer $space
}

# ports on the edges, labelled in the schematic's order
set pins [dict create \
    vdd [list metal4 $vdd_pad inout power] \
    vss [list metal4 [list $strap_x1 0 $right 1.0] inout ground] \
    out [list metal4 [list [expr {$right - 1.0}] [expr {$out_y - $half}] $right [expr {$out_y + $half}]] output analog]]
foreach net {inp inn} {
    set y [track_y gates $net]
    dict set pins $net [list metal2 [list 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]] input analog]
}
foreach net $column_nets {
    set x [column_x $net]
    set direction [expr {$net in {en en_b} ? "input" : "inout"}]
    set use [expr {$net in {en en_b} ? "signal" : "analog"}]
    dict set pins $net [list metal3 [list [expr {$x - 0.4}] 0 [expr {$x + 0.4}] 1.0] $direction $use]
}
make_pins $pins {vdd vss inp inn out tail casc en en_b}

finish_cell pemgmc_buffer
quit -noprompt
