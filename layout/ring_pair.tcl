# GEOMETRY
set W 8.0          ;# cell pitch
set H 6.93         ;# cell height, vss rail at 0, vring rail at H
set stages 11
set row_a 6        ;# stages 0..5 run to the right in row A, 6..10 come back in row B

# link tracks and cross-couplings, cell frame
set track_a 2.0    ;# left spine to the next left gate
set track_b_in 2.5 ;# last stretch into the right gate
set track_b 3.0    ;# right spine to the next cell
set hop_a 3.5      ;# right spine to the left latch gate (bottom bar)
set hop_b 4.56     ;# left spine to the right latch gate (top bar)
set ctrl_y [expr {$H - 0.54}]

# device centres, left half; the right half is the mirror about W/2
set spine 3.65     ;# left spine centre
set nmos_x 3.295
set nmos_y 0.9
set latch_l 1.5
set latch_x [expr {3.43 - $latch_l / 2}] ;# drain contact on the spine
set latch_y 4.03
set aux_w 0.96
set aux_x 3.255
set aux_y [expr {$ctrl_y - 0.32 - $aux_w / 2}]
set gate_jog 3.0   ;# left gate via, moved off the spine's via
set jog_b 0.3      ;# where a right link drops from track_b to track_b_in
set hop_up 3.35    ;# where a right link climbs to metal3 to pass both spines

# BASIC DRAWING
# A transform maps cell coordinates into the cell being edited:
# {dx dy flip}, flip 0 keeps the cell as drawn, 1 turns it by 180 degrees.
set xf {0 0 0}

# coordinates in um, snapped to the 5 nm grid
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc place_point {x y} {
    lassign $::xf dx dy flip
    if {$flip} { return [list [expr {$dx + $::W - $x}] [expr {$dy - $y}]] }
    return [list [expr {$dx + $x}] [expr {$dy + $y}]]
}

proc setbox {x1 y1 x2 y2} {
    lassign [place_point $x1 $y1] ax ay
    lassign [place_point $x2 $y2] bx by
    set xl [grid [expr {min($ax, $bx)}]]
    set xh [grid [expr {max($ax, $bx)}]]
    set yl [grid [expr {min($ay, $by)}]]
    set yh [grid [expr {max($ay, $by)}]]
    box values ${xl}um ${yl}um ${xh}um ${yh}um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# wire of width w between two points on one axis
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } else {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    }
}

# via1 with its metal extended along y (vertical) or x
proc via1 {x y {dir y}} {
    if {$dir eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
        rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# via2 and via3 stacked, with metal3 of the minimum area between
proc via23 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# m1 rail over a tap strip; type psc (substrate) or nsc (well)
proc tap_rail {contact x1 x2 y} {
    rect m1 $x1 [expr {$y - 0.24}] $x2 [expr {$y + 0.24}]
    set diff [expr {$contact eq "psc" ? "psd" : "nsd"}]
    rect $diff [expr {$x1 + 0.2}] [expr {$y - 0.125}] [expr {$x2 - 0.2}] [expr {$y + 0.125}]
    rect li [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.4}] [expr {$y - 0.085}] [expr {$x2 - 0.4}] [expr {$y + 0.085}]
}

# DEVICES
# Drawn by the kit's generators, one cell each, with the block's own guard
# ring in place of a ring per device.
proc device {name kind w l top bottom} {
    load $name -silent
    box values 0 0 0 0
    set params [sky130::${kind}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params topc $top
    dict set params botc $bottom
    sky130::${kind}_draw $params
    save $name
}

device ring_nin sky130_fd_pr__nfet_01v8 1 0.15 1 0
device ring_latch_bottom sky130_fd_pr__pfet_01v8 0.42 $latch_l 0 1
device ring_latch_top sky130_fd_pr__pfet_01v8 0.42 $latch_l 1 0
device ring_aux sky130_fd_pr__pfet_01v8_lvt $aux_w 0.5 1 0

# DELAY CELL
# Two mirrored halves, each an input NMOS, a latch PMOS and an auxiliary PMOS
# on one output spine. The cross-couplings are drawn per stage, not here.
load ring_cell -silent
set xf {0 0 0}

foreach side {0 1} {
    # mirror x about the cell centre for the right half
    set m [expr {$side ? -1 : 1}]
    set o [expr {$side ? $W : 0}]
    proc hx {x} "return \[expr {$o + $m * \$x}\]"

    # A generator with one gate contact centres the device, not the gate.
    # Each latch keeps only the contact its cross-coupling lands on.
    getcell ring_nin child 0 0 parent [grid [hx $nmos_x]]um [grid [expr {$nmos_y + 0.155}]]um
    if {$side} {
        getcell ring_latch_top child 0 0 parent [grid [hx $latch_x]]um [grid [expr {$latch_y + 0.18}]]um
    } else {
        getcell ring_latch_bottom child 0 0 parent [grid [hx $latch_x]]um [grid [expr {$latch_y - 0.18}]]um
    }
    getcell ring_aux child 0 0 parent [grid [hx $aux_x]]um [grid [expr {$aux_y + 0.18}]]um

    # output spine: input drain, latch drain, auxiliary drain
    rect m1 [hx [expr {$spine - 0.07}]] [expr {$nmos_y - 0.5}] [hx [expr {$spine + 0.07}]] [expr {$aux_y + $aux_w / 2}]

    # sources to the rails
    rect m1 [hx [expr {$nmos_x - 0.335}]] 0 [hx [expr {$nmos_x - 0.105}]] [expr {$nmos_y - 0.4}]
    rect m1 [hx [expr {$latch_x - $latch_l / 2 - 0.26}]] $latch_y [hx [expr {$latch_x - $latch_l / 2 - 0.12}]] $H
    rect m1 [hx [expr {$aux_x - 0.51}]] $aux_y [hx [expr {$aux_x - 0.37}]] $H

    # auxiliary gate onto the control line
    rect m1 [hx [expr {$aux_x - 0.23}]] [expr {$ctrl_y - 0.13}] [hx [expr {$aux_x + 0.23}]] [expr {$ctrl_y + 0.13}]
    via1 [hx $aux_x] $ctrl_y x
}

# input gates, each jogged off its spine at the contact and up to its track
set gate_top [expr {$nmos_y + 0.66}]
foreach x [list $nmos_x [expr {$W - $nmos_x}]] via_x [list $gate_jog [expr {$W - $gate_jog}]] y [list $track_a $track_b_in] {
    rect m1 [expr {min($x, $via_x) - 0.145}] $gate_top [expr {max($x, $via_x) + 0.145}] [expr {$gate_top + 0.3}]
    rect m1 [expr {$via_x - 0.145}] $gate_top [expr {$via_x + 0.145}] [expr {$y + 0.18}]
    via1 $via_x $y
}

# spine vias of the outgoing links, offset away from the input gates
via1 [expr {$spine + 0.11}] $track_a x
via1 [expr {$W - $spine - 0.11}] $track_b x

# control line; rails, taps and wells belong to the ring, since rows overlap
wire m2 0.14 0 $ctrl_y $W $ctrl_y
save ring_cell

# RING
# One ring in one cell, drawn for ring_p and placed mirrored for ring_n.
# Row A holds stages 0..5 (cell frame as drawn), row B stages 10..6 turned by
# 180 degrees under it, half a pitch in from each end, so the turn (5 to 6)
# and the wrap (10 to 0) are alike.
proc stage_origin {k} {
    if {$k < $::row_a} { return [list [expr {$k * $::W}] 0 0] }
    set column [expr {$::stages - 1 - $k}]
    return [list [expr {($column + 0.5) * $::W}] 0 1]
}

# Each cell's left spine ("a") and right spine ("b") carry tp/tpb in turn, so
# every link runs a to a and b to b without a crossing; the schematic's
# crossed wrap falls out of the odd stage count.
proc spine_net {ring k side} {
    set true [expr {($k % 2 == 0) == ($side eq "b")}]
    return [expr {$true ? "t${ring}$k" : "t${ring}b$k"}]
}

load ring_half -silent
for {set k 0} {$k < $stages} {incr k} {
    lassign [stage_origin $k] x0 y0 flip
    set xf [list $x0 $y0 $flip]
    if {$flip} {
        getcell ring_cell child 0 0 parent [grid [expr {$x0 + $W}]]um 0um 180
    } else {
        getcell ring_cell child 0 0 parent [grid $x0]um 0um
    }

    # cross-couplings: right spine to the left latch gate, left spine to the right one
    via1 [expr {$latch_x + $latch_l / 2 - 0.23}] $hop_a x
    via1 [expr {$W - $spine - 0.11}] $hop_a x
    wire m2 0.14 [expr {$latch_x + $latch_l / 2 - 0.23}] $hop_a [expr {$W - $spine - 0.11}] $hop_a
    via1 [expr {$spine + 0.11}] $hop_b x
    via1 [expr {$W - $latch_x - $latch_l / 2 + 0.23}] $hop_b x
    wire m2 0.14 [expr {$spine + 0.11}] $hop_b [expr {$W - $latch_x - $latch_l / 2 + 0.23}] $hop_b
}

# right link over both spines of its cell on metal3
proc right_hop {x1 x2 y} {
    via2 $x1 $y
    wire m3 0.3 $x1 $y $x2 $y
    via2 $x2 $y
}

# in-row links, stage k to k+1, in the frame of stage k
set xf {0 0 0}
for {set k 0} {$k < $stages - 1} {incr k} {
    if {$k == $row_a - 1} continue
    lassign [stage_origin $k] x0 y0 flip
    set xf [list $x0 $y0 $flip]
    wire m2 0.14 [expr {$spine + 0.11}] $track_a [expr {$W + $gate_jog}] $track_a
    wire m2 0.14 [expr {$W - $spine - 0.11}] $track_b [expr {$W + $jog_b}] $track_b
    wire m2 0.14 [expr {$W + $jog_b}] $track_b [expr {$W + $jog_b}] $track_b_in
    wire m2 0.14 [expr {$W + $jog_b}] $track_b_in [expr {$W + $hop_up}] $track_b_in
    right_hop [expr {$W + $hop_up}] [expr {2 * $W - $gate_jog}] $track_b_in
}

# turn, stage 5 (row A) to stage 6 (row B), in the frame of stage 5
set xf [list [expr {($row_a - 1) * $W}] 0 0]
set turn_a [expr {$spine + 0.25}]
set turn_b [expr {$W - 2.1}]
wire m2 0.14 [expr {$spine + 0.11}] $track_a $turn_a $track_a
wire m2 0.14 $turn_a $track_a $turn_a [expr {-$track_a}]
wire m2 0.14 $turn_a [expr {-$track_a}] [expr {$W / 2 - $gate_jog}] [expr {-$track_a}]
wire m2 0.14 [expr {$W - $spine - 0.11}] $track_b $turn_b $track_b
wire m2 0.14 $turn_b $track_b $turn_b [expr {-$track_b}]
wire m2 0.14 $turn_b [expr {-$track_b}] [expr {$W / 2 - $jog_b}] [expr {-$track_b}]
wire m2 0.14 [expr {$W / 2 - $jog_b}] [expr {-$track_b}] [expr {$W / 2 - $jog_b}] [expr {-$track_b_in}]
wire m2 0.14 [expr {$W / 2 - $jog_b}] [expr {-$track_b_in}] [expr {$W / 2 - $hop_up}] [expr {-$track_b_in}]
right_hop [expr {$W / 2 - $hop_up}] [expr {$gate_jog - $W / 2}] [expr {-$track_b_in}]

# wrap, stage 10 (row B) to stage 0 (row A), in the frame of stage 0
set xf {0 0 0}
set from_a [expr {$W / 2 + $W - $spine - 0.11}]
set from_b [expr {$W / 2 + $spine + 0.11}]
set wrap_a $gate_jog
set wrap_b [expr {$gate_jog - 0.4}]
wire m2 0.14 $from_a [expr {-$track_a}] $wrap_a [expr {-$track_a}]
wire m2 0.14 $wrap_a [expr {-$track_a}] $wrap_a $track_a
wire m2 0.14 $wrap_a $track_a $gate_jog $track_a
wire m2 0.14 $from_b [expr {-$track_b}] $wrap_b [expr {-$track_b}]
wire m2 0.14 $wrap_b [expr {-$track_b}] $wrap_b $track_b_in
wire m2 0.14 $wrap_b $track_b_in $hop_up $track_b_in
right_hop $hop_up [expr {$W - $gate_jog}] $track_b_in

# TAP STUBS
# Every node leaves on metal4 straight up to the top edge from its outgoing
# link, with a vss metal4 line between any two neighbouring stubs. Row B's
# stubs rise between row A's metal3 crossings, and stage 5 takes its taps
# from the turn.
set top_edge [expr {$H + 1.3}]
# Each stub is {x y tail}: the via on the link at (x, y), and metal4 on to
# the tail as well. A right link couples 0.3 fF to the next stage against
# 0.1 fF for a left one, so the tails leave every left-spine net about 0.2 fF
# heavier than its complement. With equal totals the crossings still moved by
# 0.07 V with the rising net. Row A's tails run over the rail, row B's over
# the stage's own right latch, and stage 5's along the end of stage 6.
set stub_a {7.0 2.0 -0.5}
set stub_b {9.0 2.5 2.5}
set stub_row_b_a {6.4 2.0 5.3}
set stub_row_b_b {9.0 2.5 2.5}
proc stub_place {k side} {
    if {$k == $::row_a - 1} {
        if {$side eq "a"} { return [list $::turn_a [expr {-$::track_a}] -5.2] }
        return [list $::turn_b $::track_b_in $::track_b_in]
    }
    if {$k < $::row_a} { return [set ::stub_$side] }
    if {$side eq "b" && $k == $::stages - 1} {
        return [list [expr {1.5 * $::W - $::wrap_b}] $::track_b_in $::track_b_in]
    }
    return [set ::stub_row_b_$side]
}

# stubs in the ring's own frame
set stubs {}
for {set k 0} {$k < $stages} {incr k} {
    lassign [stage_origin $k] x0 y0 flip
    foreach side {a b} {
        set xf [list $x0 $y0 $flip]
        lassign [stub_place $k $side] x y tail
        via23 $x $y
        lassign [place_point $x $y] gx gy
        lassign [place_point $x $tail] tx ty
        lappend stubs $gx
        set xf {0 0 0}
        wire m4 0.3 $gx [expr {min($gy, $ty)}] $gx [expr {$top_edge - 0.15}]
    }
}

# metal4 shields between the stubs, tied to a vss bar on metal3 along the top
set xf {0 0 0}
set shield_x0 -0.5
set shield_x1 [expr {$row_a * $W + 0.8}]
set shield_y0 [expr {-$H - 0.2}]
set bar_y [expr {$H + 0.8}]
wire m3 0.4 [expr {$shield_x0 + 0.2}] $bar_y [expr {$shield_x1 - 0.05}] $bar_y
set stub_xs [lsort -real $stubs]
set shield_xs [list [expr {[lindex $stub_xs 0] - 1.0}] [expr {[lindex $stub_xs end] + 1.1}]]
foreach left [lrange $stub_xs 0 end-1] right [lrange $stub_xs 1 end] {
    lappend shield_xs [expr {($left + $right) / 2.0}]
}
foreach x $shield_xs {
    wire m4 0.3 $x [expr {$shield_y0 + 0.15}] $x [expr {$top_edge - 0.15}]
    setbox [expr {$x - 0.16}] [expr {$bar_y - 0.16}] [expr {$x + 0.16}] [expr {$bar_y + 0.16}]
    sky130::via3_draw
}

# vss on metal2 over the rail between the rows, inside the wrap and the turn
wire m2 0.3 [expr {$wrap_a + 0.6}] 0 [expr {($row_a - 1) * $W + $turn_a - 0.6}] 0
for {set x [expr {$wrap_a + 1.0}]} {$x < ($row_a - 1) * $W + $turn_a - 0.6} {set x [expr {$x + $W}]} {
    via1 $x 0 x
}

# rails, taps and wells of both rows
set xf {0 0 0}
set row_b_start [expr {$W / 2}]
set row_b_end [expr {($row_a - 0.5) * $W}]
tap_rail psc 0 [expr {$row_a * $W}] 0
tap_rail nsc 0 [expr {$row_a * $W}] $H
tap_rail nsc $row_b_start $row_b_end [expr {-$H}]
rect nwell 0 1.74 [expr {$row_a * $W}] [expr {$H + 0.35}]
rect nwell $row_b_start [expr {-$H - 0.35}] $row_b_end -1.74

save ring_half

# RING PAIR
# ring_p as drawn, ring_n its mirror image under it, so that the two rings
# take the same columns and their rows B face each other across the vdd rails.
# The taps of ring_p leave at the top edge, those of ring_n at the bottom.
load ring_pair -silent
set xf {0 0 0}
set half_width [expr {$row_a * $W}]
set rail_gap 2.5   ;# room for the vss shield between the two row B vdd rails
set axis [expr {-$H - $rail_gap / 2}]
set bottom_edge [expr {2 * $axis - $top_edge}]
set shield_in [expr {$half_width + 0.8}]
set ctrlp_x [expr {$half_width + 1.6}]
set vdd_x [expr {$half_width + 2.4}]
set ctrln_x [expr {$half_width + 3.2}]
set shield_out [expr {$half_width + 4.0}]
getcell ring_half child 0 0 parent 0um 0um
getcell ring_half child 0 0 parent 0um [grid [expr {2 * $axis}]]um v

# mirror of a height about the axis between the halves
proc mirror {y} { return [expr {2 * $::axis - $y}] }

# CHANNEL
# Metal3 lines on the right, edge to edge: vss shield, ctrlp, vdd, ctrln, vss
# shield. Each control line runs only from its own rows to its own edge.
foreach x [list $shield_in $vdd_x $shield_out] {
    wire m3 0.3 $x [expr {$bottom_edge + 0.15}] $x [expr {$top_edge - 0.15}]
}
wire m3 0.3 $ctrlp_x [expr {-$ctrl_y - 0.3}] $ctrlp_x [expr {$top_edge - 0.15}]
wire m3 0.3 $ctrln_x [expr {$bottom_edge + 0.15}] $ctrln_x [expr {[mirror [expr {-$ctrl_y}]] + 0.3}]

# the inner shield again on metal4, beside the last stubs of both rings
wire m4 0.3 $shield_in [expr {$bottom_edge + 0.15}] $shield_in [expr {$top_edge - 0.15}]
foreach y [list $H 0 [expr {-$H}] [mirror [expr {-$H}]] [mirror 0] [mirror $H]] {
    setbox [expr {$shield_in - 0.16}] [expr {$y - 0.16}] [expr {$shield_in + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# VSS SHIELD
# The two rows B face each other across their vdd rails. Their same-index
# nodes coupled 0.013 to 0.028 fF with the rails 0.7 um apart, so the rails
# are 2.5 um apart with a substrate tap and vss lines on metal1 and metal2
# between.
tap_rail psc $row_b_start $row_b_end $axis
wire m1 0.3 -1.0 $axis [expr {$shield_out + 1.0}] $axis
wire m2 0.3 -1.0 $axis $shield_out $axis
for {set x [expr {$row_b_start + 1.0}]} {$x < $row_b_end} {set x [expr {$x + $W}]} {
    via1 $x $axis x
}
via2 $shield_in $axis
via2 $shield_out $axis

# supply rails of all four rows out to the channel
foreach y [list 0 [mirror 0]] {
    wire m1 0.48 -1.0 $y [expr {$shield_out + 1.0}] $y
    stack $shield_in $y
    stack $shield_out $y
}
foreach y [list $H [mirror $H]] {
    wire m1 0.48 $half_width $y $vdd_x $y
    stack $vdd_x $y
}
foreach y [list [expr {-$H}] [mirror [expr {-$H}]]] {
    wire m1 0.48 $row_b_end $y $vdd_x $y
    stack $vdd_x $y
}

# control lines of all four rows out to their channel line
foreach y [list $ctrl_y [expr {-$ctrl_y}]] {
    set from [expr {$y > 0 ? $half_width : $row_b_end}]
    wire m2 0.14 $from $y $ctrlp_x $y
    via2 $ctrlp_x $y
    wire m2 0.14 $from [mirror $y] $ctrln_x [mirror $y]
    via2 $ctrln_x [mirror $y]
}

# GUARD RING
# One substrate ring round both rings, on vss through the rails.
set ring_x0 -1.0
set ring_x1 [expr {$shield_out + 1.0}]
set ring_top [expr {$top_edge - 0.5}]
box values [grid $ring_x0]um [grid [mirror $ring_top]]um [grid $ring_x1]um [grid $ring_top]um
sky130::subconn_guard_draw
foreach x [list $ring_x0 $ring_x1] {
    foreach y [list 0 $axis [mirror 0]] {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

# PORTS
# Labels in the schematic's names, ring_p's taps and ctrlp at the top edge,
# ring_n's at the bottom: taps on metal4, the other lines on metal3.
set port_index 0
proc port_label {name x y} {
    box values [grid [expr {$x - 0.15}]]um [grid [expr {$y - 0.15}]]um [grid [expr {$x + 0.15}]]um [grid [expr {$y + 0.15}]]um
    label $name c [expr {[string match t* $name] ? "m4" : "m3"}]
    port make [incr ::port_index]
}

set top [expr {$top_edge - 0.15}]
set bottom [expr {$bottom_edge + 0.15}]
port_label ctrlp $ctrlp_x $top
port_label ctrln $ctrln_x $bottom
for {set k 0} {$k < $stages} {incr k} {
    lassign [stage_origin $k] x0 y0 flip
    set xf [list $x0 $y0 $flip]
    foreach side {a b} {
        lassign [place_point [lindex [stub_place $k $side] 0] 0] gx gy
        port_label [spine_net p $k $side] $gx $top
        port_label [spine_net n $k $side] $gx $bottom
    }
}
set xf {0 0 0}
port_label vring $vdd_x $top
port_label vss $shield_in $top

save ring_pair
gds write ring_pair.gds
quit -noprompt
