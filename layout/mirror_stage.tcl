# Mirror stage, one cell of a nine-stage line, drawn by make layout from the project root

# device sizes, as in cells/mirror_stage.sch
set gate 0.15
set select_p 0.42
set select_n 0.42
set forward_p 1.13
set forward_n 0.77
set turn_p 1.99
set turn_n_in 1.02
set turn_n_sel 1.43
set return_p 7.27
set return_n 2.83
set load_p 4.15
set load_n 1.8

# the return NAND is folded into two fingers of each device
set return_p_finger [expr {$return_p / 2}]
set return_n_finger [expr {$return_n / 2}]

# Two tiers share the vdd rail: the forward tier (turnaround NAND, select inverter, forward NAND)
# below it and the return tier (return NAND, gate load) above, mirrored. Each tier has its n
# row and p row on either side of a channel of three metal1 tracks. The forward chain runs in the
# lower channel and the return chain in the upper one, so neither couples to the other, and the
# cell is half as wide as a single tier of all five gates, whose wiring set u 10 % higher.

# along x
set wide_gap 0.54       ;# a strap into the channel passes a gate contact there at li spacing
set rail_gap 0.40       ;# source on a rail, strapped away from the channel
set island_gap 0.34
set edge_gap 0.30
set jog_inset 0.25
set strap 0.17

# along y
set tap_height 0.34
set rail_width 0.54
set well_past_tap 0.20
set track_width 0.32
set track_pitch 0.50
set track_inset 0.45    ;# gate contacts clear the diffusion of both rows
set channel [expr {2 * $track_inset + 2 * $track_pitch}]
set tap_gap 0.35
set dummy_gap 0.90      ;# the dummy gate contacts between the return NAND's p row and the vdd rail
set mid_gap 0.75        ;# the ret_mid strap and the dummy gate contacts past its n row

set low_tap_bottom $well_past_tap
set low_tap_top [expr {$low_tap_bottom + $tap_height}]
set forward_n_edge [expr {$low_tap_top + $tap_gap + max($turn_n_sel, $turn_n_in, $select_n, $forward_n)}]
set forward_p_edge [expr {$forward_n_edge + $channel}]
set vdd_tap_bottom [expr {$forward_p_edge + max($turn_p, $select_p, $forward_p) + $tap_gap}]
set vdd_tap_top [expr {$vdd_tap_bottom + $tap_height}]
set return_p_edge [expr {$vdd_tap_top + max($return_p_finger + $dummy_gap, $load_p + $tap_gap)}]
set return_n_edge [expr {$return_p_edge + $channel}]
set high_tap_bottom [expr {$return_n_edge + max($return_n_finger + $mid_gap, $load_n + $tap_gap)}]
set high_tap_top [expr {$high_tap_bottom + $tap_height}]
set cell_top [expr {$high_tap_top + $well_past_tap}]

# tracks, from the n row of each tier toward its p row, each named by its first net; the forward
# tier's carry in and the fwd port, turn and sel_n, sel and fwd
set track(in) [expr {$forward_n_edge + $track_inset}]
set track(turn) [expr {$track(in) + $track_pitch}]
set track(sel) [expr {$track(turn) + $track_pitch}]
set track(ret) [expr {$return_n_edge - $track_inset}]
set track(return_turn) [expr {$track(ret) - $track_pitch}]
set track(ret_in) [expr {$track(return_turn) - $track_pitch}]

# one tier at a time: where each row meets the channel, and which way it grows
proc tier {name} {
    global p_edge p_dir n_edge n_dir vdd_rail vss_rail
    global forward_p_edge forward_n_edge return_p_edge return_n_edge
    global vdd_tap_bottom vdd_tap_top low_tap_top high_tap_bottom
    if {$name eq "forward"} {
        lassign [list $forward_p_edge 1 $forward_n_edge -1 $vdd_tap_bottom $low_tap_top] \
            p_edge p_dir n_edge n_dir vdd_rail vss_rail
    } else {
        lassign [list $return_p_edge -1 $return_n_edge 1 $vdd_tap_top $high_tap_bottom] \
            p_edge p_dir n_edge n_dir vdd_rail vss_rail
    }
}

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc centre_rect {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc vertical_li {x y1 y2} {
    global strap
    rect li [expr {$x - $strap / 2}] $y1 [expr {$x + $strap / 2}] $y2
}

proc li_to_metal1 {x y} {
    centre_rect li $x $y 0.17 0.35
    centre_rect mcon $x $y 0.17 0.17
    centre_rect m1 $x $y 0.26 0.32
}

proc metal1_to_metal2 {x y} {
    centre_rect m1 $x $y 0.26 0.32
    centre_rect via1 $x $y 0.26 0.26
    centre_rect m2 $x $y 0.26 0.32
}

proc track {net x1 x2} {
    global track track_width
    rect m1 $x1 [expr {$track($net) - $track_width / 2}] $x2 [expr {$track($net) + $track_width / 2}]
}

# a row of the present tier: {edge at the channel, far edge}
proc row {type width} {
    global p_edge p_dir n_edge n_dir
    if {$type eq "p"} { return [list $p_edge [expr {$p_edge + $p_dir * $width}]] }
    return [list $n_edge [expr {$n_edge + $n_dir * $width}]]
}

# diffusion contact over a row, inset from its edges; li passes its ends by 0.08
proc contact {type x width} {
    lassign [row $type $width] near far
    set inset [expr {$type eq "p" ? 0.09 : 0.06}]
    set bottom [expr {min($near, $far) + $inset}]
    set top [expr {max($near, $far) - $inset}]
    rect [expr {$type eq "p" ? "pdc" : "ndc"}] [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    vertical_li $x [expr {$bottom - 0.08}] [expr {$top + 0.08}]
}

# y moved by distance the way a row grows; straps start 0.3 inside a row, on its contact's li
proc step {type y distance} {
    global p_dir n_dir
    return [expr {$y + ($type eq "p" ? $p_dir : $n_dir) * $distance}]
}

# a source strapped from the far edge of its row to the tier's rail
proc to_rail {type x width} {
    global vdd_rail vss_rail
    lassign [row $type $width] near far
    vertical_li $x [step $type $far -0.30] [expr {$type eq "p" ? $vdd_rail : $vss_rail}]
}

# a drain strapped from the channel edge of its row to a track
proc to_track {type x net} {
    global track
    lassign [row $type 0] near
    vertical_li $x [step $type $near 0.30] $track($net)
    li_to_metal1 $x $track($net)
}

# a drain strapped across the channel from one row to the other
proc across {x} {
    global p_edge n_edge
    vertical_li $x [step n $n_edge 0.30] [step p $p_edge 0.30]
}

# poly contact on a gate column in the channel, up to its track
proc gate_contact {x net} {
    global track
    set y $track($net)
    centre_rect poly $x $y 0.27 0.35
    centre_rect pc $x $y 0.17 0.17
    li_to_metal1 $x $y
}

# One island of the present tier: gaps is the width of each diffusion gap from left to right,
# one more than the gates, and each gate is {p_width n_width lvt}. A gate's diffusion takes half
# of each inner gap, so where neighbours differ in width the step lies mid-gap. Returns
# {gap_centres gate_centres}.
proc island {x gaps gates} {
    global gate
    set centres {}
    set lefts {}
    foreach width $gaps {
        lappend centres [expr {$x + $width / 2}]
        set x [expr {$x + $width + $gate}]
        lappend lefts [expr {$x - $gate}]
    }
    set lefts [lrange $lefts 0 end-1]
    set last [expr {[llength $gates] - 1}]
    set k 0
    foreach left $lefts device $gates {
        lassign $device p_width n_width lvt
        set before [lindex $gaps $k]
        set after [lindex $gaps [expr {$k + 1}]]
        set from [expr {$left - ($k == 0 ? $before : $before / 2)}]
        set to [expr {$left + $gate + ($k == $last ? $after : $after / 2)}]
        lassign [row p $p_width] p_near p_far
        lassign [row n $n_width] n_near n_far
        rect pdiff $from $p_near $to $p_far
        rect ndiff $from $n_near $to $n_far
        set low [expr {min($p_far, $n_far) - 0.13}]
        set high [expr {max($p_far, $n_far) + 0.13}]
        rect poly $left $low [expr {$left + $gate}] $high
        if {$lvt} {
            rect nfetlvt $left $n_near [expr {$left + $gate}] $n_far
        }
        incr k
    }
    set gate_centres {}
    foreach left $lefts { lappend gate_centres [expr {$left + $gate / 2}] }
    return [list $centres $gate_centres]
}

file mkdir build/layout
cd build/layout

# load would read a cell left by an earlier build and paint over it, so start from none
file delete -force mirror_stage.mag
load mirror_stage -force

# forward tier
tier forward
set x $edge_gap

# turnaround NAND: in beside turn in the stack, sel on the rail
set gaps [list $wide_gap $wide_gap $rail_gap]
set devices [list [list $turn_p $turn_n_in 1] [list $turn_p $turn_n_sel 1]]
lassign [island $x $gaps $devices] centres gates
lassign $centres c0 c1 c2
foreach c $centres { contact p $c $turn_p }
contact n $c0 $turn_n_in
contact n $c2 $turn_n_sel
to_rail p $c0 $turn_p
to_rail p $c2 $turn_p
to_rail n $c2 $turn_n_sel
to_track n $c0 turn
to_track p $c1 turn
gate_contact [lindex $gates 0] in
gate_contact [lindex $gates 1] sel
set turn_from $c0
set turn_sel [lindex $gates 1]
set x [expr {$c2 + $rail_gap / 2 + $island_gap}]
set sel_x [expr {$x - $island_gap / 2}]

# select inverter, static: a plain nfet
set gaps [list $rail_gap $wide_gap]
lassign [island $x $gaps [list [list $select_p $select_n 0]]] centres gates
lassign $centres c0 c1
foreach c $centres {
    contact p $c $select_p
    contact n $c $select_n
}
to_rail p $c0 $select_p
to_rail n $c0 $select_n
across $c1
li_to_metal1 $c1 $track(turn)
gate_contact [lindex $gates 0] sel
set sel_n_from $c1
set select_gate [lindex $gates 0]
set x [expr {$c1 + $wide_gap / 2 + $island_gap}]

# forward NAND: in beside fwd in the stack, sel_n on the rail
set gaps [list $rail_gap $wide_gap $wide_gap]
set devices [list [list $forward_p $forward_n 1] [list $forward_p $forward_n 1]]
lassign [island $x $gaps $devices] centres gates
lassign $centres c0 c1 c2
foreach c $centres { contact p $c $forward_p }
contact n $c0 $forward_n
contact n $c2 $forward_n
to_rail p $c0 $forward_p
to_rail p $c2 $forward_p
to_rail n $c0 $forward_n
to_track p $c1 sel
to_track n $c2 sel
gate_contact [lindex $gates 0] turn
gate_contact [lindex $gates 1] in
set fwd_from $c1
set sel_n_to [lindex $gates 0]
set forward_in [lindex $gates 1]
set forward_right [expr {$c2 + $wide_gap / 2}]

# return tier
tier return
set x $edge_gap

# return NAND: gates t ri ri t between shorted dummies, so both pfet pairs share the vdd
# contacts and both nfet stacks the vss ones; ret_mid is strapped past the n row
set gaps [list $rail_gap $rail_gap $wide_gap $wide_gap $wide_gap $rail_gap $rail_gap]
set folded [list $return_p_finger $return_n_finger 1]
lassign [island $x $gaps [list $folded $folded $folded $folded $folded $folded]] centres gates
set return_centres $centres
set return_gates $gates
foreach c $centres {
    contact p $c $return_p_finger
    contact n $c $return_n_finger
}
foreach k {0 1 3 5 6} { to_rail p [lindex $centres $k] $return_p_finger }
foreach k {0 1 5 6} { to_rail n [lindex $centres $k] $return_n_finger }
to_track p [lindex $centres 2] ret
to_track p [lindex $centres 4] ret
to_track n [lindex $centres 3] ret
lassign [row n $return_n_finger] near far
set mid_strap [expr {$far + 0.35}]
foreach k {2 4} { vertical_li [lindex $centres $k] $far $mid_strap }
rect li [expr {[lindex $centres 2] - $strap / 2}] [expr {$mid_strap - $strap / 2}] \
    [expr {[lindex $centres 4] + $strap / 2}] [expr {$mid_strap + $strap / 2}]
foreach k {1 2 3 4} net {return_turn ret_in ret_in return_turn} {
    gate_contact [lindex $gates $k] $net
}

# dummies: cut in the channel, each half tied with its gaps to its own rail past the row
foreach k {0 5} outer {0 6} inner {1 5} {
    set cx [lindex $gates $k]
    set left [expr {$cx - $gate / 2}]
    set right [expr {$cx + $gate / 2}]
    box values ${left}um [expr {$return_p_edge + 0.13}]um ${right}um [expr {$return_n_edge - 0.13}]um
    erase poly
    foreach type {p n} width [list $return_p_finger $return_n_finger] dir [list -1 1] {
        lassign [row $type $width] near far
        set pad [expr {$far + $dir * 0.375}]
        rect poly $left $near $right [expr {$far + $dir * 0.55}]
        centre_rect poly $cx $pad 0.27 0.35
        centre_rect pc $cx $pad 0.17 0.17
        set ends [lsort -real [list [lindex $centres $outer] [lindex $centres $inner]]]
        rect li [expr {[lindex $ends 0] - $strap / 2}] [expr {$far + $dir * 0.20}] \
            [expr {[lindex $ends 1] + $strap / 2}] [expr {$far + $dir * 0.55}]
    }
}
set x [expr {[lindex $centres end] + $rail_gap / 2 + $island_gap}]

# gate load on ret_in, both sides of each device on its rail
set gaps [list $wide_gap $rail_gap]
lassign [island $x $gaps [list [list $load_p $load_n 1]]] centres gates
lassign $centres c0 c1
foreach c $centres {
    contact p $c $load_p
    contact n $c $load_n
    to_rail p $c $load_p
    to_rail n $c $load_n
}
gate_contact [lindex $gates 0] ret_in
set load_right [expr {$c1 + $rail_gap / 2}]

# the fwd jog keeps li spacing from the forward NAND's last strap
set cell_right [expr {max($forward_right - $wide_gap / 2 + 2 * $strap + $jog_inset, $load_right + $edge_gap)}]

# rails and taps, to both edges so that stages abut
proc tap_rail {tap contact bottom} {
    global cell_right tap_height rail_width
    set low 0.20
    set high [expr {$cell_right - 0.20}]
    rect $tap $low $bottom $high [expr {$bottom + $tap_height}]
    rect $contact [expr {$low + 0.13}] [expr {$bottom + 0.085}] [expr {$high - 0.13}] \
        [expr {$bottom + $tap_height - 0.085}]
    rect li $low $bottom $high [expr {$bottom + $tap_height}]
    rect mcon [expr {$low + 0.13}] [expr {$bottom + 0.085}] [expr {$high - 0.13}] \
        [expr {$bottom + $tap_height - 0.085}]
    set rail_bottom [expr {$bottom - ($rail_width - $tap_height) / 2}]
    rect m1 0 $rail_bottom $cell_right [expr {$rail_bottom + $rail_width}]
    return [expr {$bottom + $tap_height / 2}]
}
set vss_low [tap_rail psubdiff psc $low_tap_bottom]
set vdd_middle [tap_rail nsubdiff nsc $vdd_tap_bottom]
set vss_high [tap_rail psubdiff psc $high_tap_bottom]
rect nwell 0 [expr {$forward_p_edge - 0.30}] $cell_right [expr {$return_p_edge + 0.30}]

# the two vss rails joined inside the cell
set vss_x [expr {$cell_right - 0.60}]
rect m2 [expr {$vss_x - 0.13}] [expr {$vss_low - 0.16}] [expr {$vss_x + 0.13}] [expr {$vss_high + 0.16}]
metal1_to_metal2 $vss_x $vss_low
metal1_to_metal2 $vss_x $vss_high

# tracks; each port reaches its edge on the track that its neighbour meets
set left_jog $jog_inset
set right_jog [expr {$cell_right - $jog_inset}]
set turn_x [lindex $return_gates 1]
track in 0 $forward_in
track in $right_jog $cell_right
track turn $turn_from $turn_x
track turn $sel_n_from $sel_n_to
track sel $turn_sel $select_gate
track sel $fwd_from $right_jog
track ret $left_jog [lindex $return_centres 4]
track return_turn $turn_x [lindex $return_gates 4]
track ret_in 0 $left_jog
track ret_in [lindex $return_gates 2] $cell_right

# fwd drops to the in track at the right edge, ret to the ret_in track at the left
vertical_li $right_jog $track(in) $track(sel)
li_to_metal1 $right_jog $track(in)
li_to_metal1 $right_jog $track(sel)
vertical_li $left_jog $track(ret_in) $track(ret)
li_to_metal1 $left_jog $track(ret_in)
li_to_metal1 $left_jog $track(ret)

# turn climbs to the return tier on metal2, and sel comes up on metal2 from the lower edge
metal1_to_metal2 $turn_x $track(turn)
metal1_to_metal2 $turn_x $track(return_turn)
rect m2 [expr {$turn_x - 0.13}] $track(turn) [expr {$turn_x + 0.13}] $track(return_turn)
metal1_to_metal2 $sel_x $track(sel)
rect m2 [expr {$sel_x - 0.13}] 0 [expr {$sel_x + 0.13}] $track(sel)

# ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
proc track_pin {name net x1 x2 index} {
    global track track_width
    pin $name metal1 $x1 [expr {$track($net) - $track_width / 2}] $x2 \
        [expr {$track($net) + $track_width / 2}] $index
}
track_pin in in 0 0.14 1
track_pin fwd in [expr {$cell_right - 0.14}] $cell_right 2
track_pin ret_in ret_in [expr {$cell_right - 0.14}] $cell_right 3
track_pin ret ret_in 0 0.14 4
pin sel metal2 [expr {$sel_x - 0.13}] 0 [expr {$sel_x + 0.13}] 0.26 5
pin vdd metal1 0 [expr {$vdd_middle - $rail_width / 2}] 0.5 [expr {$vdd_middle + $rail_width / 2}] 6
pin vss metal1 0 [expr {$vss_low - $rail_width / 2}] 0.5 [expr {$vss_low + $rail_width / 2}] 7

# checks and output
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "mirror_stage: [format %.2f $cell_right] x [format %.2f $cell_top] um, $errors DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
}
save mirror_stage
gds write mirror_stage.gds
if {$errors > 0} { exit 1 }
quit -noprompt
