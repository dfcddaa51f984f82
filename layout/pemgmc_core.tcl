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
# mim unit: 1.25 pF
set unit_w 25
set unit_l 25

# routing grid
set track_pitch 0.6
set track_width 0.3
set column_pitch 0.8
set column_width 0.4
set finger_space 0.6
set row_margin 0.5
set ring_width 0.85

# deep n-well pocket of the input pair
set well_overlap 0.4
set tap_gap 0.5
set ota_gap 4.5

# mim array
set unit_gap 2.4
set plate_margin 1.2
set strap_width 1.2
set line_width 1.0

set output build/layout/pemgmc_core.gds
file mkdir [file dirname $output]

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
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

# one mim unit with its lower left corner at x y: metal3 plate, capm top plate, and a strip of
# mimcapcontact under a metal4 strap down the middle
# the strap covers a twentieth of the top plate, because magic counts metal4 over metal3 under capm
# as plate-to-plate capacitance that the capm shields in silicon
proc draw_unit {x y} {
    set w $::unit_w
    set l $::unit_l
    set m $::plate_margin
    set center [expr {$x + $w / 2.0}]
    set half [expr {$::strap_width / 2}]
    paint_rect metal3 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $w + $m}] [expr {$y + $l + $m}]
    paint_rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    paint_rect metal4 [expr {$center - $half - 0.005}] [expr {$y + 0.195}] [expr {$center + $half + 0.005}] [expr {$y + $l - 0.195}]
    paint_rect mimcc [expr {$center - $half}] [expr {$y + 0.2}] [expr {$center + $half}] [expr {$y + $l - 0.2}]
}

load pemgmc_core
box 0 0 1um 1um
set units_per_um [lindex [box values] 2]

# device cells
proc generate {device args} {
    box 0 0 0 0
    magic::gencell sky130::$device probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    return $cell
}

# measure where a transistor cell puts its source, drain and gate metal
proc measure {cell} {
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
    lassign [metal1_in [expr {$left - 0.005}] $lly [expr {$left + 0.005}] $ury] - strip_bottom
    lassign [metal1_in -0.005 $lly 0.005 [expr {$strip_bottom - 0.01}]] - gate_y1 - gate_y2
    select cell probe
    delete
    return [dict create llx $llx lly $lly urx $urx ury $ury left $left right [expr {($right_x1 + $right_x2) / 2}] \
        strip_bottom $strip_bottom gate_y [expr {($gate_y1 + $gate_y2) / 2}]]
}

# mirrors and cascodes in two fingers each for their abba rows
set common {nf 1 botc 1 topc 0 guard 0}
set cells(pair) [generate sky130_fd_pr__nfet_01v8 w [expr {$pair_w / double($pair_fingers)}] l $pair_l {*}$common]
set cells(pmirror) [generate sky130_fd_pr__pfet_01v8_lvt w [expr {$pmirror_w / 2.0}] l $pmirror_l {*}$common]
set cells(pcascode) [generate sky130_fd_pr__pfet_01v8_lvt w [expr {$pcascode_w / 2.0}] l $pcascode_l {*}$common]
set cells(nmirror) [generate sky130_fd_pr__nfet_01v8 w [expr {$nmirror_w / 2.0}] l $nmirror_l {*}$common]
set cells(ncascode) [generate sky130_fd_pr__nfet_01v8 w [expr {$ncascode_w / 2.0}] l $ncascode_l {*}$common]
set cells(pswitch) [generate sky130_fd_pr__pfet_01v8 w $switch_w l $switch_l {*}$common]
set cells(nswitch) [generate sky130_fd_pr__nfet_01v8 w $switch_w l $switch_l {*}$common]
foreach kind {pair pmirror pcascode nmirror ncascode pswitch nswitch} {
    set shape($kind) [measure $cells($kind)]
}

# columns: one m3 line for each net, right of the transistors
# the local nets of the two otas share a column slot, since the otas are stacked
set column_nets {d1 d2 d3 x1 x2 x3 x4 x5 x6 en en_b tail1 tail2 fin vcn vcp fout vdd mid vss}
set column_left 0
proc column_x {net} {
    set slot [lsearch $::column_nets [lindex [split $net .] end]]
    if {$slot < 0} {
        error "no column for $net"
    }
    return [expr {$::column_left + $slot * $::column_pitch}]
}

# every connection to a column: net -> list of y
array set column_reach {}
set tracks {}

# a channel of m2 tracks; returns net -> y
proc channel {y nets} {
    set result {}
    foreach net $nets {
        dict set result $net [expr {$y + ($::track_pitch / 2)}]
        set y [expr {$y + $::track_pitch}]
    }
    return $result
}

proc unique {items} {
    set result {}
    foreach item $items {
        if {$item ni $result} {
            lappend result $item
        }
    }
    return $result
}

# one row of fingers, each {kind source gate drain}, gates below and the rest above
# returns the row's top and right edge
proc draw_row {x y fingers} {
    set gate_nets [unique [lmap finger $fingers {lindex $finger 2}]]
    set side_nets {}
    foreach finger $fingers {
        lappend side_nets [lindex $finger 1] [lindex $finger 3]
    }
    set side_nets [unique $side_nets]

    set kind [lindex $fingers 0 0]
    set shape $::shape($kind)
    set pitch [expr {[dict get $shape urx] - [dict get $shape llx] + $::finger_space}]
    set gate_tracks [channel $y $gate_nets]
    set origin_y [expr {$y + [llength $gate_nets] * $::track_pitch + $::row_margin - [dict get $shape lly]}]
    set side_tracks [channel [expr {$origin_y + [dict get $shape ury] + $::row_margin}] $side_nets]
    set top [expr {$origin_y + [dict get $shape ury] + $::row_margin + [llength $side_nets] * $::track_pitch}]

    set seen {}
    set origin_x [expr {$x - [dict get $shape llx]}]
    foreach finger $fingers {
        lassign $finger kind source gate drain
        box 0 0 0 0
        getcell $::cells($kind) child 0 0 parent [um $origin_x] [um $origin_y]

        # every repeat of a device is flipped, so that an abba group is symmetric in current direction too
        dict incr seen $finger
        if {[dict get $seen $finger] % 2 == 0} {
            lassign [list $drain $source] source drain
        }
        foreach {net side} [list $source left $drain right] {
            set strip_x [expr {$origin_x + [dict get $shape $side]}]
            set track_y [dict get $side_tracks $net]
            paint_rect metal1 [expr {$strip_x - 0.13}] [expr {$origin_y + [dict get $shape strip_bottom]}] \
                [expr {$strip_x + 0.13}] [expr {$track_y + 0.2}]
            lappend ::tracks [list $net $strip_x $track_y]
        }
        set track_y [dict get $gate_tracks $gate]
        paint_rect metal1 [expr {$origin_x - 0.13}] [expr {$track_y - 0.2}] \
            [expr {$origin_x + 0.13}] [expr {$origin_y + [dict get $shape gate_y]}]
        lappend ::tracks [list $gate $origin_x $track_y]
        set origin_x [expr {$origin_x + $pitch}]
    }
    return [list $top [expr {$origin_x - $pitch + [dict get $shape urx]}]]
}

# rows stacked upwards from x y; returns their top and right edge
proc draw_rows {x y rows} {
    set right 0
    foreach row $rows {
        lassign [draw_row $x $y $row] y edge
        set right [expr {max($right, $edge)}]
    }
    return [list $y $right]
}

# a matched row between two dummies shorted to the rail
proc with_dummies {rail row} {
    set kind [lindex $row 0 0]
    set dummy [list $kind $rail $rail $rail]
    return [list $dummy {*}$row $dummy]
}

# tap ring on li and m1, tied to its net's column at the bottom right corner
proc draw_ring {diffusion contact x1 y1 x2 y2 net} {
    set w $::ring_width
    foreach side [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $side a b c d
        paint_rect $diffusion $a $b $c $d
        paint_rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
        paint_rect metal1 [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }

    # tap contacts near the outer edge, mcon near the inner one; the two may not overlap in magic
    set cut 0.085
    set start [expr {$w + 0.3}]
    foreach {outer sign} [list $y1 1 $y2 -1] {
        foreach {layer depth} [list $contact 0.3 mcon [expr {$w - 0.3}]] {
            set y [expr {$outer + $sign * $depth}]
            paint_rect $layer [expr {$x1 + $start}] [expr {$y - $cut}] [expr {$x2 - $start}] [expr {$y + $cut}]
        }
    }
    foreach {outer sign} [list $x1 1 $x2 -1] {
        foreach {layer depth} [list $contact 0.3 mcon [expr {$w - 0.3}]] {
            set x [expr {$outer + $sign * $depth}]
            paint_rect $layer [expr {$x - $cut}] [expr {$y1 + $start}] [expr {$x + $cut}] [expr {$y2 - $start}]
        }
    }
    lappend ::tracks [list $net [expr {$x2 - $w / 2}] [expr {$y1 + $w / 2}]]
}

proc paint_frame {layer x1 y1 x2 y2 width} {
    paint_rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    paint_rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    paint_rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    paint_rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# one ota: the pair in a p-well of its own on deep n-well, then the nmos rows in a substrate ring,
# then the pmos rows in an nwell ring; returns its top
proc draw_ota {name y inp inn out tail} {
    set d1 $name.d1
    set d2 $name.d2
    set d3 $name.d3
    foreach net {x1 x2 x3 x4 x5 x6} {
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
    set mpd1 [list pswitch vdd en $d1]
    set mpd2 [list pswitch vdd en $d2]
    set mnd3 [list nswitch vss en_b $d3]

    # input pair: abba between dummies on the tail, in a tail tap ring, inside an nwell ring on vdd
    set pair_row {}
    for {set finger 0} {$finger < 2 * $::pair_fingers} {incr finger} {
        lappend pair_row [expr {$finger % 4 in {0 3} ? $a : $b}]
    }
    set w $::ring_width
    set frame [expr {2 * $::well_overlap + $w}]
    set tap_left [expr {$frame + $::tap_gap}]
    set inner [expr {$tap_left + $w + 0.8}]
    lassign [draw_rows $inner [expr {$y + $inner}] [list [with_dummies $tail $pair_row]]] top right
    set tap_right [expr {$right + 0.8 + $w}]
    set tap_top [expr {$top + 0.8 + $w}]
    draw_ring psubdiff psubdiffcont $tap_left [expr {$y + $tap_left}] $tap_right $tap_top $tail
    set well_right [expr {$tap_right + $::tap_gap + $frame}]
    set well_top [expr {$tap_top + $::tap_gap + $frame}]
    paint_frame nwell 0 $y $well_right $well_top $frame
    set o $::well_overlap
    draw_ring nsubdiff nsubdiffcont $o [expr {$y + $o}] [expr {$well_right - $o}] [expr {$well_top - $o}] vdd
    paint_rect dnwell $o [expr {$y + $o}] [expr {$well_right - $o}] [expr {$well_top - $o}]
    set ota_right $well_right

    # nmos rows
    set bottom [expr {$well_top + 1.5}]
    set inner [expr {$w + 0.8}]
    set rows [list \
        [with_dummies vss [list $m7 $m8 $m8 $m7]] \
        [with_dummies vss [list $m7c $m8c $m8c $m7c]] \
        [list $mnd3]]
    lassign [draw_rows $inner [expr {$bottom + $inner}] $rows] top right
    set ring_right [expr {$right + 0.8 + $w}]
    set ring_top [expr {$top + 0.8 + $w}]
    draw_ring psubdiff psubdiffcont 0 $bottom $ring_right $ring_top vss
    set ota_right [expr {max($ota_right, $ring_right)}]

    # pmos rows
    set well_bottom [expr {$ring_top + 1.5}]
    set rows [list \
        [with_dummies vdd [list $m3c $m4c $m4c $m3c $m5c $m6c $m6c $m5c]] \
        [with_dummies vdd [list $m3 $m4 $m4 $m3 $m5 $m6 $m6 $m5]] \
        [list $mpd1 $mpd2]]
    lassign [draw_rows $inner [expr {$well_bottom + 0.4 + $inner}] $rows] top right
    set ring_right [expr {max($ota_right - 0.4, $right + 0.8 + $w)}]
    set ring_top [expr {$top + 0.8 + $w}]
    paint_rect nwell -0.4 $well_bottom [expr {$ring_right + 0.4}] [expr {$ring_top + 0.4}]
    draw_ring nsubdiff nsubdiffcont 0 [expr {$well_bottom + 0.4}] $ring_right $ring_top vdd
    set ::ota_right [expr {max($::ota_right, $ring_right + 0.4)}]
    return [expr {$ring_top + 0.4}]
}

# both otas, stacked; the gap keeps each pocket's deep n-well clear of the nwell below
set ota_right 0
set top [draw_ota ota1 0 fin fout mid tail1]
set top [draw_ota ota2 [expr {$top + $ota_gap}] mid fout fout tail2]
set ota_top $top
set column_left [expr {$ota_right + 1.5}]

# mim array: c2 in the middle four, c1 and the dummies on the ring
# the dummies at (row, column) (0,0), (1,3) and (3,1) put the c1 centroid half a unit off in each axis
# over nine units, the least that the grid allows: dx and dy 1.52 um, 2.15 um in all
set pitch_x [expr {$unit_w + $unit_gap}]
set pitch_y [expr {$unit_l + $unit_gap}]
set array_left [expr {[column_x vss] + 3.0}]
set array_bottom [expr {max(4.0, ($ota_top - 4 * $pitch_y) / 2)}]
set array_right [expr {$array_left + 4 * $pitch_x - $unit_gap}]
set array_top [expr {$array_bottom + 4 * $pitch_y - $unit_gap}]
set dummies {{0 0} {1 3} {3 1}}
set sums {c1 {0 0 0} c2 {0 0 0}}

# bottom plates: one m3 sheet, joined to the vss column
set m $plate_margin
paint_rect metal3 [expr {[column_x vss] - $column_width / 2}] [expr {$array_bottom - $m}] \
    [expr {$array_right + $m}] [expr {$array_top + $m}]
lappend column_reach(vss) [expr {$array_bottom - $m + 0.5}] [expr {$array_top + $m - 0.5}]

# top plates leave their unit along its strap, into a gap or past the array's edge, and no line of
# one capacitor passes over a unit of the other: c2 meets in the middle gap, c1 in the outer gaps
# and on buses above and below the array
set bus_low [expr {$array_bottom - $m - 1.0}]
set bus_high [expr {$array_top + $m + 1.0}]
set right_line [expr {$array_right + $m + 1.0}]
set lines {}
for {set row 0} {$row < 4} {incr row} {
    for {set col 0} {$col < 4} {incr col} {
        set x [expr {$array_left + $col * $pitch_x}]
        set y [expr {$array_bottom + $row * $pitch_y}]
        draw_unit $x $y
        set strap_x [expr {$x + $unit_w / 2.0}]
        set group [expr {$row in {1 2} && $col in {1 2} ? "c2" : "c1"}]
        set below [expr {$group eq "c2" ? $row == 2 : $row < 2}]
        set edge [expr {$below ? $y : $y + $unit_l}]
        set sign [expr {$below ? -1 : 1}]
        set inside [expr {$edge - $sign * 1.0}]

        # dummy: strap onto the bottom plate just past the edge
        if {[list $row $col] in $dummies} {
            paint_rect metal4 [expr {$strap_x - $strap_width / 2}] [expr {min($inside, $edge + $sign * 0.75)}] \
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
        paint_rect metal4 [expr {$strap_x - $strap_width / 2}] [expr {min($inside, $line_y)}] \
            [expr {$strap_x + $strap_width / 2}] [expr {max($inside, $line_y)}]
        set net [expr {$group eq "c2" ? "fout" : "mid"}]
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

# top-plate lines on m4: left ones run to their column, the right one to a riser up to the high bus
set half [expr {$line_width / 2}]
dict for {key xs} $lines {
    lassign $key net y side
    if {$side eq "right"} {
        paint_rect metal4 [tcl::mathfunc::min {*}$xs] [expr {$y - $half}] [expr {$right_line + $half}] [expr {$y + $half}]
        paint_rect metal4 [expr {$right_line - $half}] [expr {$y - $half}] [expr {$right_line + $half}] [expr {$bus_high + $half}]
        continue
    }
    set x [column_x $net]
    set far [tcl::mathfunc::max {*}$xs]
    if {$y == $bus_high} {
        set far $right_line
    }
    paint_rect metal4 [expr {$x - $half}] [expr {$y - $half}] [expr {$far + $strap_width / 2}] [expr {$y + $half}]
    paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.36}] [expr {$x + 0.16}] [expr {$y + 0.36}]
    lappend column_reach($net) $y
}

# tracks: m2 from the finger strips to the column, two via1 side by side at each strip, via2 at the column
set spans {}
foreach track $tracks {
    lassign $track net x y
    paint_rect metal1 [expr {$x - 0.32}] [expr {$y - 0.13}] [expr {$x + 0.32}] [expr {$y + 0.13}]
    paint_rect via1 [expr {$x - 0.29}] [expr {$y - 0.13}] [expr {$x + 0.29}] [expr {$y + 0.13}]
    set key [list $net $y]
    if {![dict exists $spans $key] || $x < [dict get $spans $key]} {
        dict set spans $key $x
    }
}
dict for {key x} $spans {
    lassign $key net y
    set column [column_x $net]
    paint_rect metal2 [expr {$x - 0.35}] [expr {$y - $track_width / 2}] [expr {$column + 0.2}] [expr {$y + $track_width / 2}]
    paint_rect via2 [expr {$column - 0.14}] [expr {$y - 0.14}] [expr {$column + 0.14}] [expr {$y + 0.14}]
    lappend column_reach($net) $y
}

# columns, one slot for each ota's local nets
foreach {net reach} [array get column_reach] {
    set x [column_x $net]
    paint_rect metal3 [expr {$x - $column_width / 2}] [expr {[tcl::mathfunc::min {*}$reach] - 0.45}] \
        [expr {$x + $column_width / 2}] [expr {[tcl::mathfunc::max {*}$reach] + 0.45}]
}

# ports, labelled on their columns in the schematic's order
set index 1
foreach net {vdd vss fin fout mid tail1 tail2 vcp vcn en en_b} {
    set x [column_x $net]
    set y [tcl::mathfunc::min {*}$column_reach($net)]
    box [um [expr {$x - 0.2}]] [um $y] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c metal3
    port make $index
    incr index
}

select top cell
lassign [selected_bbox] llx lly urx ury
puts [format "pemgmc_core: %.1f x %.1f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] \
    [expr {($urx - $llx) * ($ury - $lly)}]]
gds write $output
quit -noprompt
