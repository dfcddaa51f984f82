# device sizes, as in the schematic
# units: 2/5 um, long so that their mismatch stays under the trim step
set unit_w 2
set unit_l 5
# cascodes in 3 um fingers: 5 for the reference, 2 for each tail, 12 for each bias group
set cascode_w 3
set cascode_l 0.5
# trim switches
set switch_w 1
set switch_l 0.5
# output and test buffer tail sinks, 4 um fingers as in the schematic
set sink_w 4
set sink_l 0.5
# vcasc capacitor, 1 pF
set cap_w 22

# routing grid
set track_pitch 0.6
set track_width 0.3
set riser_width 0.4
set finger_space 0.6
set row_margin 0.3
set ring_width 0.85
set ring_space 0.6
set region_gap 1.0

# unit array: 17 x 17 units in a ring of dummies, one column to the next 5.88 um
# a metal3 riser takes one of six slots 0.9 um apart in its column, so that its via2 pads clear
# the risers beside it
set unit_pitch 5.88
set slot_pitch 0.9
set slots 6

# long lines on metal4, and the pins
set line_width 0.8
set plate_margin 1.2
set strap_width 1.2

source [file join [file dirname [info script]] draw.tcl]

start_cell pemgmc_trim_dac

# device cells
set devices [dict create \
    unit [list sky130_fd_pr__nfet_01v8 $unit_w $unit_l] \
    cascode [list sky130_fd_pr__nfet_01v8_lvt $cascode_w $cascode_l] \
    switch [list sky130_fd_pr__nfet_01v8 $switch_w $switch_l] \
    diode [list sky130_fd_pr__nfet_01v8_lvt 0.42 20] \
    ndiode [list sky130_fd_pr__nfet_01v8 1 20] \
    nlvt [list sky130_fd_pr__nfet_01v8_lvt $sink_w $sink_l] \
    n1 [list sky130_fd_pr__nfet_01v8 1 0.5] \
    n2 [list sky130_fd_pr__nfet_01v8 2 0.5] \
    nhalf [list sky130_fd_pr__nfet_01v8 0.5 0.5] \
    nsmall [list sky130_fd_pr__nfet_01v8 0.42 0.5] \
    punit [list sky130_fd_pr__pfet_01v8 1 4] \
    pdiode [list sky130_fd_pr__pfet_01v8_lvt 1 10] \
    p1 [list sky130_fd_pr__pfet_01v8 1 0.5] \
    psmall [list sky130_fd_pr__pfet_01v8 0.42 0.5]]
generate_devices $devices

# unit array pattern, bottom row first; every unit at (r, c) has its twin at (16 - r, 16 - c), and
# tail1 and tail2 are mirror images across the middle column, so each group and each bit is
# centred on the middle unit
# R reference, A tail1, B tail2, U itune, Y C K bias groups (pgate, vcp, bcasc), digits the trim
# bits, D dummy; rows 4 and 12 and the middle row carry itune, whose gates are on ubias
set pattern {
    {R A R B R Y A3 A D B B3 Y R A R B R}
    {R B R A R Y A3 B D A B3 Y R B R A R}
    {R A R B R C B3 A R B A3 C R A R B R}
    {R B R A R C B3 B D A A3 C R B R A R}
    {U U U U U U U U U U U U U U U U U}
    {R A R B R K A2 R R R B2 K R A R B R}
    {R B R A R K B2 R D R A2 K R B R A R}
    {R A R B R Y A1 R A0 R B1 K R A R B R}
    {U3 U3 U3 U3 U U2 U2 U1 U0 U1 U2 U2 U U3 U3 U3 U3}
    {R B R A R D B1 R B0 R A1 C R B R A R}
    {R A R B R K A2 R D R B2 K R A R B R}
    {R B R A R K B2 R D R A2 K R B R A R}
    {U U U U U U U U U U U U U U U U U}
    {R A R B R C A3 A D B B3 C R A R B R}
    {R B R A R C A3 B R A B3 C R B R A R}
    {R A R B R Y B3 A D B A3 Y R A R B R}
    {R B R A R Y B3 B D A A3 Y R B R A R}
}
set names {R rmid A tamid B tbmid U tumid Y ymid C cpmid K bcmid D vss}
foreach {prefix mid} {A tad B tbd U tud} {
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend names $prefix$bit $mid$bit
    }
}

proc drain_net {token} {
    return [dict get $::names $token]
}

proc gate_net {token} {
    if {$token eq "D"} {
        return vss
    }
    return [expr {[string index $token 0] eq "U" ? "ubias" : "iref"}]
}

# array grid: rows and columns 0 and 18 are the dummy ring, channel k lies under row k and holds
# vss, the drains of row k - 1 and the gates of row k, bottom to top
set unit [dict get $shape(unit,below)]
set unit_h [expr {[dict get $unit ury] - [dict get $unit lly]}]
set channel_h [expr {3 * $track_pitch}]
set row_pitch [expr {$channel_h + $unit_h + 2 * $row_margin}]
set grid 19
set ring_x1 0.5
set ring_y1 0.5
set inset [expr {$ring_width + $ring_space}]
set array_x0 [expr {$ring_x1 + $inset - [dict get $unit llx]}]
set array_y0 [expr {$ring_y1 + $inset}]

proc column_x {column} {
    return [expr {$::array_x0 + $column * $::unit_pitch}]
}

proc track {channel slot} {
    return [expr {$::array_y0 + $channel * $::row_pitch + ($slot + 0.5) * $::track_pitch}]
}

proc token_at {row column} {
    if {$row in {0 18} || $column in {0 18}} {
        return D
    }
    return [lindex $::pattern $row-1 $column-1]
}

# units, every one with its drain on the right
for {set row 0} {$row < $grid} {incr row} {
    set origin_y [expr {$array_y0 + $row * $row_pitch + $channel_h + $row_margin - [dict get $unit lly]}]
    for {set column 0} {$column < $grid} {incr column} {
        set x [column_x $column]
        set token [token_at $row $column]
        box 0 0 0 0
        getcell $cells(unit,below) child 0 0 parent [um $x] [um $origin_y]
        set drain [drain_net $token]
        foreach {net side slot} [list vss left 0 $drain right [expr {$token eq "D" ? 0 : 1}]] {
            set strip_x [expr {$x + [dict get $unit $side]}]
            set y [track [expr {$row + 1}] $slot]
            paint_net metal1 $net [expr {$strip_x - 0.13}] [expr {$origin_y + [dict get $unit strip_y1]}] \
                [expr {$strip_x + 0.13}] [expr {$y + 0.32}]
            via1 $net $strip_x $y
        }
        set gate [gate_net $token]
        set y [track $row [expr {$gate eq "vss" ? 0 : 2}]]
        paint_net metal1 $gate [expr {$x - 0.13}] [expr {$y - 0.32}] [expr {$x + 0.13}] \
            [expr {$origin_y + [dict get $unit gate_y]}]
        via1 $gate $x $y
    }
}

# substrate taps on li along the middle of a channel, under its tracks, so that no device lies more
# than a few microns from a tap; their ends join the ring
proc tap_strip {y x1 x2} {
    paint_rect psubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    paint_rect psubdiffcont [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    paint_rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# tap ring, with every vss track tied to both sides
set ring_x2 [expr {[column_x 18] + [dict get $unit urx] + $inset}]
set ring_y2 [expr {[track 19 2] + 0.3 + $inset}]
draw_ring psubdiff psubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2
for {set channel 0} {$channel < 20} {incr channel} {
    tie vss [track $channel 0] $ring_x1 $ring_x2
    tap_strip [expr {[track $channel 1] - 0.3}] [expr {$ring_x1 + 0.5}] [expr {$ring_x2 - 0.5}]
}

# runs of one net along each drain and gate track, as {row first last}
array set runs {}
for {set row 1} {$row < 18} {incr row} {
    foreach kind {drain gate} {
        set last ""
        for {set column 1} {$column < 18} {incr column} {
            set net [${kind}_net [token_at $row $column]]
            if {$net eq "vss"} {
                set last ""
                continue
            }
            if {$net eq $last} {
                lset runs($kind,$net) end 2 $column
            } else {
                lappend runs($kind,$net) [list $row $column $column]
            }
            set last $net
        }
    }
}

# risers: for each net the columns that reach most of its runs, the emptiest first, each in a free
# slot of its column; a riser lands on every run of its net that its column crosses
set collector_tracks {vss iref ubias rmid tamid tad3 tad2 tad1 tad0 tbmid tbd3 tbd2 tbd1 tbd0 tumid tud3 tud2 tud1 tud0 \
    ymid cpmid bcmid itune pgate vcp bcasc tail1 tail2}

# the lowest free slot whose neighbours land neither on a track next to one of its own in the array
# nor on a collector track next to its own, so that their via2 pads clear each other
proc free_slot {column net ys} {
    set track [lsearch $::collector_tracks $net]
    for {set slot 0} {$slot < $::slots} {incr slot} {
        if {[dict exists $::used($column) $slot]} continue
        set clear 1
        foreach side {-1 1} {
            set other [expr {$slot + $side}]
            if {![dict exists $::used($column) $other]} continue
            lassign [dict get $::used($column) $other] other_net other_ys
            if {abs([lsearch $::collector_tracks $other_net] - $track) < 2} {
                set clear 0
            }
            foreach y $ys {
                foreach other_y $other_ys {
                    if {abs($y - $other_y) < 0.65} {
                        set clear 0
                    }
                }
            }
        }
        if {$clear} {
            return $slot
        }
    }
    error "column $column has no slot left for $net"
}

array set used {}
set array_risers {}
foreach key [lsort [array names runs]] {
    lassign [split $key ,] kind net
    set open $runs($key)
    while {[llength $open]} {
        set best 0
        for {set column 1} {$column < 18} {incr column} {
            set count 0
            foreach run $open {
                lassign $run - first last
                if {$first <= $column && $column <= $last} {
                    incr count
                }
            }
            if {![info exists used($column)]} {
                set used($column) {}
            }
            set score [expr {$count ? 100 * $count - [dict size $used($column)] : 0}]
            if {$score > $best} {
                lassign [list $score $column] best chosen
            }
        }
        set ys {}
        set rest {}
        foreach run $runs($key) {
            lassign $run row first last
            if {$first <= $chosen && $chosen <= $last} {
                lappend ys [expr {$kind eq "drain" ? [track [expr {$row + 1}] 1] : [track $row 2]}]
            }
        }
        set slot [free_slot $chosen $net $ys]
        lappend used($chosen) $slot [list $net $ys]
        set x [expr {[column_x $chosen] + [dict get $unit right] - $slot * $slot_pitch}]
        foreach run $open {
            lassign $run row first last
            if {$first > $chosen || $chosen > $last} {
                lappend rest $run
            }
        }
        set open $rest
        lappend array_risers [list $net $x $ys]
    }
}

# centroids of tail1 and tail2, all units and at code 7, against the reference's
proc centroid {tokens} {
    lassign {0 0 0} count sum_x sum_y
    for {set row 1} {$row < 18} {incr row} {
        for {set column 1} {$column < 18} {incr column} {
            if {[token_at $row $column] in $tokens} {
                incr count
                set sum_x [expr {$sum_x + [column_x $column]}]
                set sum_y [expr {$sum_y + $row * $::row_pitch}]
            }
        }
    }
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}
lassign [centroid R] reference_x reference_y
foreach {name tokens} {tail1 {A A0 A1 A2 A3} tail2 {B B0 B1 B2 B3} "tail1 at code 7" {A A0 A1 A2} \
        "tail2 at code 7" {B B0 B1 B2}} {
    lassign [centroid $tokens] x y
    set dx [expr {$x - $reference_x}]
    set dy [expr {$y - $reference_y}]
    puts [format "%s centroid against the reference: dx %.3f um, dy %.3f um, %.3f um in all" \
        $name $dx $dy [expr {hypot($dx, $dy)}]]
}

# rows over the array: cascodes and switches, the long diodes, the small nmos devices; an empty track
# (gap) keeps the strips of two rows that face one channel from meeting
# fingers are {kind source gate drain}
set cascode_fingers {}
foreach {name source gate drain count} {rc rmid vcb iref 5 ta tamid vcasc tail1 2 tb tbmid vcasc tail2 2 \
        tu tumid vcasc itune 2 y ymid iref pgate 12 cp cpmid iref vcp 12 bc bcmid iref bcasc 12} {
    set finger($name) [list cascode $source $gate $drain]
}

# bias cascodes interleaved on both sides of the tail cascodes, the reference cascode at the centre
set bias_half {}
for {set i 0} {$i < 3} {incr i} {
    lappend bias_half $finger(y) $finger(cp) $finger(bc) $finger(bc) $finger(cp) $finger(y)
}
set middle [list $finger(rc) $finger(rc) $finger(ta) $finger(tb) $finger(tu) $finger(rc) \
    $finger(tu) $finger(tb) $finger(ta) $finger(rc) $finger(rc)]
set switches_left {}
set switches_right {}
for {set bit 3} {$bit >= 0} {incr bit -1} {
    lappend switches_left [list switch tad$bit trim$bit tamid] [list switch tbd$bit trim$bit tbmid]
    lappend switches_right [list switch tud$bit trim$bit tumid]
}
set cascode_row [concat $switches_left [with_dummies vss [concat $bias_half $middle $bias_half]] $switches_right]

set diode_row {}
foreach device {{diode vss vcasc vcasc} {diode vss vcasc vcasc} {diode vss vcasc vcasc} {diode vss vcb vcb} \
        {ndiode vss vcn vcn}} {
    lappend diode_row $device
}
set small_row {
    {nlvt vss vbig bmid} {nlvt bmid vcb vbig}
    {nhalf vss route_out route_out_b} {n1 tbias route_out vbig} {n1 vss route_out_b tbias}
    {nhalf vss route_tune route_tune_b} {n1 ubias route_tune iref} {n1 vss route_tune_b ubias}
    {nhalf vss en en_b} {n2 vss en_b iref} {nsmall vss en_b vcasc} {nsmall vss en_b vbig}
    {nsmall vss en_b vcn} {nsmall vss en_b vcb}
}

set cx [expr {($ring_x1 + $ring_x2) / 2}]
set nmos_y1 [expr {$ring_y2 + $region_gap}]
set nmos_top [stack $cx [expr {$nmos_y1 + $inset}] [list \
    [list channel collector $collector_tracks] \
    [list row $cascode_row above] \
    [list channel upper {trim3 trim2 trim1 trim0 iref vss vcasc vcb vcn}] \
    [list row $diode_row below] \
    [list channel diodes {vss vcn vcb vcasc}] \
    [list channel middle {gap vss vcn vcb vcasc ubias iref tbias bmid vbig route_out_b route_tune_b en_b}] \
    [list row $small_row above] \
    [list channel lower {vss route_out route_out_b route_tune route_tune_b en en_b vcb vbig tbias}]]]

# tail sinks of the two buffers: multi-finger devices, each strip down or up to its track and the
# gate contacts joined by a metal1 bar
proc channel {name y tracks} {
    set slot 0
    foreach net $tracks {
        set ::channel_y($name,$net) [expr {$y + ($slot + 0.5) * $::track_pitch}]
        incr slot
    }
    return [expr {$y + $slot * $::track_pitch}]
}

set strip_pitch 0.79
proc draw_sink {x origin_y fingers gates source gate drain side_channel gate_channel} {
    set cell [generate sky130_fd_pr__nfet_01v8_lvt w $::sink_w l $::sink_l nf $fingers guard 0 \
        botc [expr {$gates eq "below"}] topc [expr {$gates eq "above"}]]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x] [um $origin_y]
    set sign [expr {$gates eq "above" ? 1 : -1}]
    set half [expr {$fingers * $::strip_pitch / 2}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set net [expr {$strip % 2 ? $drain : $source}]
        set strip_x [expr {$x - $half + $strip * $::strip_pitch}]
        set y [track_y $side_channel $net]
        set end [expr {$origin_y - $sign * ($::sink_w / 2 + 0.155)}]
        if {$gates eq "above"} {
            lassign [list [expr {$y - 0.32}] [expr {$end + 0.3}]] y1 y2
        } else {
            lassign [list [expr {$end - 0.3}] [expr {$y + 0.32}]] y1 y2
        }
        paint_net metal1 $net [expr {$strip_x - 0.13}] $y1 [expr {$strip_x + 0.13}] $y2
        via1 $net $strip_x $y
    }
    set bar_y [expr {$origin_y + $sign * ($::sink_w / 2 + 0.12)}]
    paint_net metal1 $gate [expr {$x - $half + 0.165}] [expr {$bar_y - 0.115}] [expr {$x + $half - 0.165}] [expr {$bar_y + 0.115}]
    set y [track_y $gate_channel $gate]
    # stubs every eighth finger counted from the middle one, offset by four between rows whose gate
    # tracks share a channel
    set first [expr {$gates eq "above" ? 0 : 4}]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        if {($finger - ($fingers - 1) / 2 - $first) % 8} continue
        set gate_x [expr {$x - $half + ($finger + 0.5) * $::strip_pitch}]
        paint_net metal1 $gate [expr {$gate_x - 0.13}] [expr {min($y, $bar_y) - 0.32}] [expr {$gate_x + 0.13}] \
            [expr {max($y, $bar_y) + 0.32}]
        via1 $gate $gate_x $y
    }
    return [expr {2 * $half + 0.3}]
}

# sinks in facing pairs round a channel of vss, the middle node and the output: the test buffer's
# in two rows of 55 fingers, the output buffer's in one of 15 under three of 15; the upper row of a
# pair puts its output strips where the lower has vss, so that facing strips are of one net or a
# track apart
set sink_h [expr {$sink_w + 0.57}]
set y $nmos_top
set rows {
    {s1 {vss ttmid ttail} {{55 tbias vss ttmid}} {{55 vcasc ttail ttmid}} s2 {vcasc vbig}}
    {s3 {vss btmid btail} {{15 vbig vss btmid}} {{15 vcasc btail btmid} {15 vcasc btail btmid} {15 vcasc btail btmid}}
        s4 {vcasc vss}}
}
set gate_channel lower
foreach row $rows {
    lassign $row name tracks low high next next_tracks
    set low_y [expr {$y + $row_margin + $sink_h / 2}]
    set side_y [expr {$low_y + $sink_h / 2 + $row_margin}]
    set high_y [expr {[channel $name $side_y $tracks] + $row_margin + $sink_h / 2}]
    foreach {list gates origin_y gch} [list $low below $low_y $gate_channel $high above $high_y $next] {
        if {$gates eq "above"} {
            set y [channel $next [expr {$high_y + $sink_h / 2 + $row_margin}] $next_tracks]
        }
        set width -0.6
        foreach device $list {
            set width [expr {$width + [lindex $device 0] * $strip_pitch + 0.9}]
        }
        set x [expr {$cx - $width / 2}]
        foreach device $list {
            lassign $device fingers gate source drain
            set step [expr {$fingers * $strip_pitch + 0.3}]
            draw_sink [expr {$x + $step / 2}] $origin_y $fingers $gates $source $gate $drain $name $gch
            set x [expr {$x + $step + 0.6}]
        }
    }
    set gate_channel $next
}
set sink_top $y

# nmos ring round the cascodes, the small devices and the sinks
set nmos_y2 [expr {$sink_top + $inset}]
draw_ring psubdiff psubdiffcont $ring_x1 $nmos_y1 $ring_x2 $nmos_y2
foreach {channel} {collector upper diodes middle lower s1 s3 s4} {
    tie vss [track_y $channel vss] $ring_x1 $ring_x2
}
foreach {channel first last} {collector vss tail2 upper trim3 vcn diodes vss vcasc middle vss en_b lower vss tbias \
        s1 vss ttail s2 vcasc vbig s3 vss btail s4 vcasc vss} {
    set y [expr {([track_y $channel $first] + [track_y $channel $last]) / 2}]
    tap_strip $y [expr {$ring_x1 + 0.5}] [expr {$ring_x2 - 0.5}]
}

# pmos bias units, interleaved between dummies, and below them the vcp diode and the pmos switches
set pmos {}
foreach name {pb pc pn pb pd pcb pc pd pb pn pc pb} {
    set drain [dict get {pb vbig pc vcasc pn vcn pd pgate pcb vcb} $name]
    lappend pmos [list punit vdd pgate $drain]
}
set pmos_row [with_dummies vdd $pmos]
set vbig_row [with_dummies vdd [lrepeat 12 [list punit vdd pgate vbig]]]
set pswitch_row {
    {pdiode vdd vcp vcp} {p1 vdd route_out route_out_b} {p1 vdd route_tune route_tune_b} {p1 vdd en en_b}
    {psmall vdd en pgate} {psmall vdd en vcp}
}
set o 0.4
set pmos_x1 $ring_x1
set pmos_w [expr {[row_width $pmos_row below] + 2 * ($inset + $o)}]
set pmos_y1 [expr {$nmos_y2 + $region_gap + $o}]
set pmos_cx [expr {$pmos_x1 + $pmos_w / 2}]
set pmos_top [stack $pmos_cx [expr {$pmos_y1 + $inset}] [list \
    [list channel p0 {vdd vbig}] \
    [list row $vbig_row above] \
    [list channel pgates {vdd pgate}] \
    [list row $pmos_row below] \
    [list channel pshared {vbig vcasc vcn vcb pgate vdd}] \
    [list channel pswitch {gap vdd pgate vcp route_out_b route_tune_b en_b}] \
    [list row $pswitch_row above] \
    [list channel ptop {vcp en route_out route_tune vdd}]]]
set pmos_y2 [expr {$pmos_top + $inset}]
set pmos_x2 [expr {$pmos_x1 + $pmos_w}]
paint_rect nwell [expr {$pmos_x1 - $o}] [expr {$pmos_y1 - $o}] [expr {$pmos_x2 + $o}] [expr {$pmos_y2 + $o}]
draw_ring nsubdiff nsubdiffcont $pmos_x1 $pmos_y1 $pmos_x2 $pmos_y2
foreach channel {p0 pgates pshared pswitch ptop} {
    tie vdd [track_y $channel vdd] $pmos_x1 $pmos_x2
}

# vcasc capacitor beside the pmos rows: metal3 plate on vss, capm under a narrow metal4 strap, as
# the core draws its units, so that magic adds no plate-to-plate capacitance over the capm
set m $plate_margin
set cap_x [expr {$ring_x2 - $m - $cap_w}]
set cap_y [expr {$nmos_y2 + $region_gap + $m}]
set strap_x [expr {$cap_x + $cap_w / 2}]
set half [expr {$strap_width / 2}]
draw_unit $cap_x $cap_y $cap_w $cap_w vcasc

# the strap runs down past the plate to vcasc's track under it, and the plate drops onto vss's
set vcasc_y [track_y s4 vcasc]
paint_net metal4 vcasc [expr {$strap_x - $half}] [expr {$vcasc_y - 0.4}] [expr {$strap_x + $half}] [expr {$cap_y + 1.0}]
via2 vcasc $strap_x $vcasc_y
via3 vcasc $strap_x $vcasc_y
set plate_x [expr {$cap_x - $m + 0.5}]
set vss_y [track_y s4 vss]
via2 vss $plate_x $vss_y
paint_net metal3 vss [expr {$plate_x - 0.2}] [expr {$vss_y - 0.3}] [expr {$plate_x + 0.2}] [expr {$cap_y - $m + 0.5}]

set cell_right [expr {$ring_x2 + 0.5}]
set cell_top [expr {max($pmos_y2 + $o, $cap_y + $cap_w + $m) + 0.5}]

# unit risers from the array to the collector
foreach riser $array_risers {
    lassign $riser net x ys
    set top [track_y collector $net]
    foreach y [concat $ys $top] {
        via2 $net $x $y
    }
    paint_net metal3 $net [expr {$x - $riser_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $riser_width / 2}] [expr {$top + 0.3}]
}

# risers from the collector up, in the dummy column where no unit riser runs
proc riser_at {net ys x} {
    foreach y $ys {
        via2 $net $x $y
    }
    set half [expr {$::riser_width / 2}]
    paint_net metal3 $net [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + $half}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
set x [expr {$ring_x1 + $inset + 0.4}]
foreach {net channels} {iref {collector upper middle} ubias {collector middle} pgate {collector pgates pshared pswitch} \
        vcp {collector pswitch ptop}} {
    riser_at $net [lmap channel $channels {track_y $channel $net}] $x
    set x [expr {$x + 1.2}]
}

# vss of the array joins vss of the rows over it at both sides
foreach x [list [expr {$ring_x1 + $inset + 0.4 + 4 * 1.2}] [expr {$ring_x2 - $inset - 0.4}]] {
    riser_at vss [list [track 19 0] [track_y collector vss]] $x
}

# risers between the channels, 6 um apart; those that reach the pmos rows stay clear of the capacitor
set x 12
foreach {net channels} {
    vcb {upper diodes middle lower pshared} vcn {upper diodes middle pshared} vbig {middle lower s2 p0 pshared}
    route_out_b {middle lower pswitch} route_tune_b {middle lower pswitch} en_b {middle lower pswitch}
    route_out {lower ptop} route_tune {lower ptop} en {lower ptop}
    vcasc {upper diodes middle s2 s4 pshared} tbias {middle lower}
} {
    riser_at $net [lmap channel $channels {track_y $channel $net}] $x
    set x [expr {$x + 6}]
}

# pins: tail1 and tail2 rise on metal4 from the collector to the top edge, and vcp, vcn, en_b and
# vdd on metal3 from the pmos channels
set half [expr {$line_width / 2}]
set pins {}
foreach {net x} [list tail1 [expr {$cx - 3}] tail2 [expr {$cx + 3}]] {
    set y [track_y collector $net]
    set x [lift $net $x $y]
    paint_net metal4 $net [expr {$x - $half}] [expr {$y - 0.4}] [expr {$x + $half}] $cell_top
    dict set pins $net [list metal4 [list [expr {$x - $half}] [expr {$cell_top - 1.0}] [expr {$x + $half}] $cell_top] output analog]
}
foreach {net channel x direction use} [list vcp ptop [expr {$ring_x1 + $inset + 4.0}] output analog \
        vcn pshared 18 output analog en_b pswitch 42 output signal vdd ptop 72 inout power] {
    set y [track_y $channel $net]
    if {$net eq "vdd"} {
        via2 vdd $x $y
    }
    set half_riser [expr {$riser_width / 2}]
    paint_net metal3 $net [expr {$x - $half_riser}] [expr {$y - 0.3}] [expr {$x + $half_riser}] $cell_top
    dict set pins $net [list metal3 [list [expr {$x - $half_riser}] [expr {$cell_top - 1.0}] [expr {$x + $half_riser}] $cell_top] \
        $direction $use]
}

# iref, the trim bits, the routes and en on the left edge; the buffers' tails, bcasc and itune on the right
foreach {net channel direction use} {iref collector input analog trim0 upper input signal trim1 upper input signal \
        trim2 upper input signal trim3 upper input signal route_out lower input signal route_tune lower input signal \
        en lower input signal} {
    set y [track_y $channel $net]
    reach $net $y 0.4
    dict set pins $net [list metal2 [list 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]] $direction $use]
}
foreach {net channel} {btail s3 ttail s1 bcasc collector itune collector} {
    set y [track_y $channel $net]
    reach $net $y [expr {$cell_right - 0.4}]
    dict set pins $net [list metal2 [list [expr {$cell_right - 1.0}] [expr {$y - 0.15}] $cell_right [expr {$y + 0.15}]] \
        output analog]
}

# vss on the bottom edge, from the array's lowest track
set y [track 0 0]
foreach x [list [expr {$cx - 1.0}] [expr {$cx + 1.0}]] {
    via2 vss $x $y
}
paint_net metal3 vss [expr {$cx - 2.0}] 0 [expr {$cx + 2.0}] [expr {$y + 0.3}]
dict set pins vss [list metal3 [list [expr {$cx - 2.0}] 0 [expr {$cx + 2.0}] 1.0] inout ground]

paint_tracks
paint_vias

foreach {layer space} {metal1 0.14 metal2 0.14 metal3 0.3 metal4 0.3} {
    check_spacing $layer $space
}

make_pins $pins {vdd vss iref trim0 trim1 trim2 trim3 route_out route_tune tail1 tail2 btail ttail itune vcp vcn bcasc en en_b}

# inner nets that the benches probe or give a first guess
foreach {net channel} {tamid collector tbmid collector btmid s3 pgate pgates vcb upper vcasc upper vbig middle} {
    set y [track_y $channel $net]
    box [um [expr {$cx - 0.2}]] [um [expr {$y - 0.1}]] [um [expr {$cx + 0.2}]] [um [expr {$y + 0.1}]]
    label $net c metal2
}

finish_cell pemgmc_trim_dac
quit -noprompt
