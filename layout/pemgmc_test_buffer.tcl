# device sizes, as in the schematic
# follower: wide, so that 40 ua leaves it in weak inversion and tail above 0.19 v
set follower_w 160
set follower_l 0.25
set follower_fingers 16
# tail switch
set switch_w 8
set switch_l 0.15
set switch_fingers 2

# routing grid
set track_pitch 0.6
set track_width 0.3
set riser_width 0.4
set finger_space 0.4
set row_margin 0.5
set ring_width 0.85
set ring_space 0.5

# the switch's out and tail strips lie closer than two via pads allow on neighbouring tracks
set drain_pitch 0.8

source [file join [file dirname [info script]] draw.tcl]

start_cell pemgmc_test_buffer

foreach {kind model w l} [list \
    follower sky130_fd_pr__nfet_01v8_lvt [expr {$follower_w / double($follower_fingers)}] $follower_l \
    switch sky130_fd_pr__nfet_01v8 [expr {$switch_w / double($switch_fingers)}] $switch_l] {
    set cells($kind,below) [generate $model w $w l $l nf 1 guard 0 botc 1 topc 0]
    set shape($kind,below) [measure $cells($kind,below) below]
}

# one row: the follower's fingers, then the tail switch on the out side of the last one
set row {}
for {set finger 0} {$finger < $follower_fingers} {incr finger} {
    lappend row [list follower out inp vdd]
}
for {set finger 0} {$finger < $switch_fingers} {incr finger} {
    lappend row [list switch out en tail]
}

set margin [expr {$ring_width + $ring_space}]
set width [expr {[row_width $row below] + 2 * $margin}]
set cx [expr {$width / 2}]
set top [stack $cx $margin [list \
    [list channel gates [list [list inp en]]] \
    [list row $row below] \
    [list channel drains [list out [list vdd tail]] $drain_pitch]]]
set height [expr {$top + $margin}]

draw_ring psubdiff psubdiffcont 0 0 $width $height

# inp enters on the left edge, the others leave on the right one
reach inp [track_y gates inp] 0.4
foreach {net channel} {en gates out drains tail drains} {
    reach $net [track_y $channel $net] [expr {$width - 0.4}]
}

# vdd rises to the top edge, vss drops from the ring to the bottom edge
set vdd_y [track_y drains vdd]
set vdd_x [riser vdd [list $vdd_y] $cx]
paint_net metal3 vdd [expr {$vdd_x - 0.4}] $vdd_y [expr {$vdd_x + 0.4}] $height
set vss_x $cx
set vss_y [expr {$ring_width / 2}]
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
    vdd [list metal3 [list [expr {$vdd_x - 0.4}] [expr {$height - 1.0}] [expr {$vdd_x + 0.4}] $height] inout power] \
    vss [list metal3 [list [expr {$vss_x - 0.4}] 0 [expr {$vss_x + 0.4}] 0.8] inout ground]]
foreach {net channel edge direction use} {
    inp gates 0 input analog
    out drains right output analog
    tail drains right inout analog
    en gates right input signal
} {
    set y [track_y $channel $net]
    set x1 [expr {$edge eq "right" ? $width - 1.0 : 0}]
    dict set pins $net [list metal2 [list $x1 [expr {$y - 0.15}] [expr {$x1 + 1.0}] [expr {$y + 0.15}]] $direction $use]
}
make_pins $pins {vdd vss inp out tail en}

finish_cell pemgmc_test_buffer
quit -noprompt
