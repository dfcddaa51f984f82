# device sizes, as in the schematic
# input switches: in and test_in alike, the nmos small to keep the gate kick off fin
set input_nw 2
set input_nl 0.15
set input_pw 3
set input_pl 0.35
# pad switch in 5 um fingers
set pad_nw 40
set pad_nl 0.15
set pad_nfingers 8
set pad_pw 80
set pad_pl 0.35
set pad_pfingers 16
# tune switch
set tune_nw 2
set tune_nl 0.15
set tune_pw 6
set tune_pl 0.35
set tune_pfingers 2
# inverters and enable stacks: minimum, the pmos 0.35 um long because at 0.15 um it leaks 20 na at ff_hot
set logic_w 0.42
set logic_nl 0.15
set logic_pl 0.35

# routing grid
set track_pitch 0.6
set track_width 0.3
set riser_width 0.4
set finger_space 0.4
set row_margin 0.5
set ring_width 0.85
set ring_space 0.5
set well_overlap 0.4
set region_gap 1.8

# nmos strips of one finger lie 0.44 um apart, closer than two via pads allow on neighbouring tracks,
# and between the pmos rows a strip of one row would meet a strip of the other
set strip_pitch 0.8
# nmos fingers and the risers beside them share one pitch; pmos fingers sit on a wider one so that
# their wells merge
set column_pitch 1.13
set pmos_pitch 1.3
# pad switch pmos fingers in the first pmos row; the rest go in the second, shifted by half a pitch
# so that each of its strips lies over a strip of the first row on the same net or a nearer track
set pad_first_row 4
set pmos_shift [expr {$pmos_pitch / 2}]

source [file join [file dirname [info script]] draw.tcl]

start_cell pemgmc_test_mux

set devices [dict create \
    ninput [list sky130_fd_pr__nfet_01v8_lvt $input_nw $input_nl] \
    pinput [list sky130_fd_pr__pfet_01v8_lvt $input_pw $input_pl] \
    npad [list sky130_fd_pr__nfet_01v8_lvt [expr {$pad_nw / double($pad_nfingers)}] $pad_nl] \
    ppad [list sky130_fd_pr__pfet_01v8_lvt [expr {$pad_pw / double($pad_pfingers)}] $pad_pl] \
    ntune [list sky130_fd_pr__nfet_01v8_lvt $tune_nw $tune_nl] \
    ptune [list sky130_fd_pr__pfet_01v8_lvt [expr {$tune_pw / double($tune_pfingers)}] $tune_pl] \
    nlogic [list sky130_fd_pr__nfet_01v8 $logic_w $logic_nl] \
    plogic [list sky130_fd_pr__pfet_01v8 $logic_w $logic_pl]]
generate_devices $devices

# a metal3 riser at a fixed x, landing on the tracks at ys, optionally stretched to low or high
proc column {net x ys {low ""} {high ""}} {
    foreach y $ys {
        via2 $net $x $y
    }
    if {$low eq ""} {
        set low [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    }
    if {$high eq ""} {
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    }
    set half [expr {$::riser_width / 2}]
    paint_net metal3 $net [expr {$x - $half}] $low [expr {$x + $half}] $high
}

set o $well_overlap
set w $ring_width
set margin [expr {$w + $ring_space}]

# input gates: the in and test_in switches mirrored about the fin track, test_in's below and in's
# above, so that both paths see the same wiring to fin; both pmos in wells of their own outside
# the nmos pair, risers to the left for the inputs and gate lines, fin's riser to the right
set route_in_b_x [expr {$o + $margin + 0.45}]
set route_in_x [expr {$route_in_b_x + $column_pitch}]
set inputs_x [expr {$route_in_x + $column_pitch}]
set input_cx [expr {$inputs_x + 1.4}]
set fin_x [expr {$input_cx + 1.3}]
set input_w [expr {$fin_x + 0.6 + $margin + $o}]

set low_top [stack $input_cx [expr {$o + $margin}] [list \
    [list channel low_gates [list route_in route_in_b]] \
    [list row [list [list pinput test_in route_in_b fin]] below] \
    [list channel low_sides [list test_in fin]]]]
set low_ring_top [expr {$low_top + $margin}]
set pair_y0 [expr {$low_ring_top + $o + $region_gap}]
set pair_top [stack $input_cx [expr {$pair_y0 + $margin}] [list \
    [list channel test_gates [list route_in]] \
    [list row [list [list ninput test_in route_in fin]] below] \
    [list channel axis [list test_in fin in] $strip_pitch] \
    [list row [list [list ninput in route_in_b fin]] above] \
    [list channel in_gates [list route_in_b]]]]
set pair_ring_top [expr {$pair_top + $margin}]
set high_y0 [expr {$pair_ring_top + $region_gap}]
set high_top [stack $input_cx [expr {$high_y0 + $o + $margin}] [list \
    [list channel high_sides [list fin in]] \
    [list row [list [list pinput in route_in fin]] above] \
    [list channel high_gates [list route_in]]]]
set high_ring_top [expr {$high_top + $margin}]
set input_top [expr {$high_ring_top + $o}]

paint_rect nwell 0 0 $input_w [expr {$low_ring_top + $o}]
draw_ring nsubdiff nsubdiffcont $o $o [expr {$input_w - $o}] $low_ring_top
draw_ring psubdiff psubdiffcont $o $pair_y0 [expr {$input_w - $o}] $pair_ring_top
paint_rect nwell 0 $high_y0 $input_w $input_top
draw_ring nsubdiff nsubdiffcont $o [expr {$high_y0 + $o}] [expr {$input_w - $o}] $high_ring_top

column route_in_b $route_in_b_x [list [track_y low_gates route_in_b] [track_y in_gates route_in_b]]
column route_in $route_in_x [list [track_y low_gates route_in] [track_y test_gates route_in] [track_y high_gates route_in]]
column in $inputs_x [list [track_y axis in] [track_y high_sides in]]
column test_in $inputs_x [list [track_y low_sides test_in] [track_y axis test_in]]
reach in [track_y axis in] 0.4
reach test_in [track_y axis test_in] 0.4

# switches and logic: one nmos row and two pmos rows; the nmos row's first slot is left empty for
# the route_in riser, and every logic riser stands on a finger's centre line
set switch_x0 [expr {$input_w + $region_gap}]
set nmos_row [list {} \
    [list nlogic vss route_in route_in_b] \
    [list nlogic vss en out_stack] \
    [list nlogic out_stack route_out route_out_b] \
    [list nlogic vss route_out_b out_on] \
    [list nlogic vss route_tune_b tune_on] \
    [list nlogic vss en tune_stack] \
    [list nlogic tune_stack route_tune route_tune_b] \
    [list ntune test_out tune_on itune]]
for {set finger 0} {$finger < $pad_nfingers} {incr finger} {
    lappend nmos_row [list npad test_out out_on tbuf]
}
set pmos_first [list \
    [list plogic vdd route_in route_in_b] \
    [list plogic vdd en route_out_b] \
    [list plogic vdd route_out route_out_b] \
    [list plogic vdd route_out_b out_on] \
    [list plogic vdd route_tune_b tune_on] \
    [list plogic vdd en route_tune_b] \
    [list plogic vdd route_tune route_tune_b]]
for {set finger 0} {$finger < $tune_pfingers} {incr finger} {
    lappend pmos_first [list ptune test_out route_tune_b itune]
}
set pmos_second {}
for {set finger 0} {$finger < $pad_pfingers} {incr finger} {
    if {$finger < $pad_first_row} {
        lappend pmos_first [list ppad test_out route_out_b tbuf]
    } else {
        lappend pmos_second [list ppad test_out route_out_b tbuf]
    }
}

set switch_inner [tcl::mathfunc::max [row_width $nmos_row below $column_pitch] \
    [expr {[row_width $pmos_first below $pmos_pitch] + 2 * $o}] \
    [expr {[row_width $pmos_second above $pmos_pitch] + 2 * $o}]]
set switch_x1 [expr {$switch_x0 + $switch_inner + 2 * $margin}]
set cx [expr {($switch_x0 + $switch_x1) / 2}]
set slots [llength $nmos_row]
proc slot_x {slot} {
    return [expr {$::cx + ($slot - ($::slots - 1) / 2.0) * $::column_pitch}]
}

set nmos_top [stack $cx [expr {$o + $margin}] [list \
    [list channel ngates [list [list route_in route_out_b route_tune] [list route_in_b route_out tune_on] en out_on \
        route_tune_b]] \
    [list row $nmos_row below $column_pitch] \
    [list channel nsides [list test_out [list route_in_b route_out_b tune_on route_tune_b tbuf] \
        [list out_stack out_on tune_stack itune] vss] $strip_pitch]]]
set nmos_ring_top [expr {$nmos_top + $margin}]
set pmos_y0 [expr {$nmos_ring_top + $region_gap}]
set pmos_top [stack $cx [expr {$pmos_y0 + $o + $margin}] [list \
    [list channel pgates [list [list route_in route_out_b] en [list route_out route_tune_b] route_tune]] \
    [list row $pmos_first below $pmos_pitch] \
    [list channel psides [list [list route_in_b out_on route_tune_b] [list route_out_b tune_on itune] vdd test_out tbuf] \
        $strip_pitch] \
    [list row $pmos_second above $pmos_pitch $pmos_shift] \
    [list channel pgates2 [list route_out_b]]]]
set pmos_ring_top [expr {$pmos_top + $margin}]
set switch_top [expr {$pmos_ring_top + $o}]

draw_ring psubdiff psubdiffcont $switch_x0 $o $switch_x1 $nmos_ring_top
paint_rect nwell $switch_x0 $pmos_y0 $switch_x1 $switch_top
draw_ring nsubdiff nsubdiffcont [expr {$switch_x0 + $o}] [expr {$pmos_y0 + $o}] [expr {$switch_x1 - $o}] $pmos_ring_top
tie vss [track_y nsides vss] $switch_x0 $switch_x1
tie vdd [track_y psides vdd] [expr {$switch_x0 + $o}] [expr {$switch_x1 - $o}]

# logic risers; those of the route and enable inputs and the gated outputs run down to their pins
set bottom_pins {route_in route_out route_tune en out_on tune_on}
foreach {net slot ys} [list \
    route_in 0 [list [track_y ngates route_in] [track_y pgates route_in]] \
    route_in_b 1 [list [track_y ngates route_in_b] [track_y nsides route_in_b] [track_y psides route_in_b]] \
    en 2 [list [track_y ngates en] [track_y pgates en]] \
    route_out 3 [list [track_y ngates route_out] [track_y pgates route_out]] \
    route_out_b 4 [list [track_y ngates route_out_b] [track_y nsides route_out_b] [track_y pgates route_out_b] \
        [track_y psides route_out_b] [track_y pgates2 route_out_b]] \
    out_on 5 [list [track_y ngates out_on] [track_y nsides out_on] [track_y psides out_on]] \
    tune_on 6 [list [track_y ngates tune_on] [track_y nsides tune_on] [track_y psides tune_on]] \
    route_tune 7 [list [track_y ngates route_tune] [track_y pgates route_tune]] \
    route_tune_b 8 [list [track_y ngates route_tune_b] [track_y nsides route_tune_b] [track_y pgates route_tune_b] \
        [track_y psides route_tune_b]]] {
    if {$net in $bottom_pins} {
        column $net [slot_x $slot] $ys 0
    } else {
        column $net [slot_x $slot] $ys
    }
}

# switch risers between the nmos and pmos sides, and the switch pins on the right edge
foreach {net offset} {itune 1.95 test_out 3.1 tbuf 4.4} {
    column $net [expr {[slot_x 8] + $offset}] [list [track_y nsides $net] [track_y psides $net]]
    reach $net [track_y nsides $net] [expr {$switch_x1 - 0.4}]
}

# fin: its riser joins the three fin tracks and climbs to a line over the pmos ring's top side,
# which shields it on its way to the right edge
set fin_y [expr {$pmos_ring_top - $w / 2}]
column fin $fin_x [list [track_y low_sides fin] [track_y axis fin] [track_y high_sides fin] $fin_y]
reach fin $fin_y [expr {$switch_x1 - 0.4}]

# supplies: a vdd strap in the gap joins both input wells to the pmos ring, a vss link joins the
# rings of the nmos pair and the nmos row
set strap_x [expr {$input_w + $region_gap / 2}]
set ring_x [expr {$input_w - $o - $w / 2}]
set low_ring_y [expr {$low_ring_top - $w / 2}]
set high_ring_y [expr {$high_y0 + $o + $w / 2}]
foreach y [list $low_ring_y $high_ring_y] {
    via1 vdd $ring_x $y
}
column vdd $strap_x [list $low_ring_y $high_ring_y [track_y psides vdd]]
set link_y [expr {$pair_y0 + $w / 2}]
via1 vss $ring_x $link_y
via1 vss [expr {$switch_x0 + $w / 2}] $link_y

set cell_top [expr {max($input_top, $switch_top)}]
set vdd_x [expr {$o + $margin}]
set vdd_y [expr {$high_ring_top - $w / 2}]
via1 vdd $vdd_x $vdd_y
via2 vdd $vdd_x $vdd_y
paint_net metal3 vdd [expr {$vdd_x - 0.4}] [expr {$vdd_y - 0.3}] [expr {$vdd_x + 0.4}] $cell_top
set vss_x [expr {[slot_x 8] + 3.1}]
set vss_y [expr {$o + $w / 2}]
via1 vss $vss_x $vss_y
via2 vss $vss_x $vss_y
paint_net metal3 vss [expr {$vss_x - 0.4}] 0 [expr {$vss_x + 0.4}] [expr {$vss_y + 0.3}]

paint_tracks
paint_vias

foreach {layer space} {metal1 0.14 metal2 0.14 metal3 0.3} {
    check_spacing $layer $space
}

# ports on the edges, labelled in the schematic's order
set pins [dict create \
    vdd [list metal3 [list [expr {$vdd_x - 0.4}] [expr {$cell_top - 1.0}] [expr {$vdd_x + 0.4}] $cell_top] inout power] \
    vss [list metal3 [list [expr {$vss_x - 0.4}] 0 [expr {$vss_x + 0.4}] 0.8] inout ground]]
foreach {net y} [list in [track_y axis in] test_in [track_y axis test_in]] {
    dict set pins $net [list metal2 [list 0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]] input analog]
}
foreach {net y direction} [list fin $fin_y output tbuf [track_y nsides tbuf] input itune [track_y nsides itune] inout \
    test_out [track_y nsides test_out] inout] {
    dict set pins $net [list metal2 [list [expr {$switch_x1 - 1.0}] [expr {$y - 0.15}] $switch_x1 [expr {$y + 0.15}]] \
        $direction analog]
}
foreach {net slot direction} {route_in 0 input route_out 3 input route_tune 7 input en 2 input out_on 5 output \
    tune_on 6 output} {
    set x [slot_x $slot]
    dict set pins $net [list metal3 [list [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0] $direction signal]
}
make_pins $pins {vdd vss in test_in fin tbuf itune test_out route_in route_out route_tune en out_on tune_on}

finish_cell pemgmc_test_mux
quit -noprompt
