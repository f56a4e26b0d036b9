# Line B offset, two inverters on one island, drawn by make from the project root

# device sizes, as in cells/line_offset.sch
set gate 0.15
set first_p 3.5
set first_n 0.82
set second_p 3.4
set second_n 0.88

# along x: mid drain | first gate | shared sources | second gate | out drain
set drain_gap 0.30      ;# narrow, since drain area loads mid and out
set contact_shift 0.115 ;# each gate contact sits off its gate, toward the sources, so that the
                        ;# drain strap beside it keeps li spacing
set source_gap 0.50     ;# each device passes its gate by 0.25 before the step to the other width
set edge_gap 0.30
set strap 0.17

# along y, bottom to top: vss tap, n row, channel of two metal1 tracks, p row, vdd tap
set tap_height 0.34
set tap_gap 0.35
set rail_width 0.54
set well_past_tap 0.20
set track_width 0.32
set track_pitch 0.56    ;# the two gate contacts' poly pads are diagonal neighbours
set track_inset 0.37    ;# gate contacts clear the diffusion of both rows and the li of their contacts

set vss_tap_bottom $well_past_tap
set n_edge [expr {$vss_tap_bottom + $tap_height + $tap_gap + max($first_n, $second_n)}]
set p_edge [expr {$n_edge + 2 * $track_inset + $track_pitch}]
set vdd_tap_bottom [expr {$p_edge + max($first_p, $second_p) + $tap_gap}]
set cell_top [expr {$vdd_tap_bottom + $tap_height + $well_past_tap}]

# in and out share the lower track, mid takes the upper one
set track(in) [expr {$n_edge + $track_inset}]
set track(mid) [expr {$track(in) + $track_pitch}]

set left_gate [expr {$edge_gap + $drain_gap}]
set right_gate [expr {$left_gate + $gate + $source_gap}]
set mid_x [expr {$edge_gap + $drain_gap / 2}]
set source_x [expr {$left_gate + $gate + $source_gap / 2}]
set out_x [expr {$right_gate + $gate + $drain_gap / 2}]
set cell_right [expr {$right_gate + $gate + $drain_gap + $edge_gap}]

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

proc gate_contact {x net} {
    global track
    centre_rect poly $x $track($net) 0.27 0.35
    centre_rect pc $x $track($net) 0.17 0.17
    li_to_metal1 $x $track($net)
}

proc track {net x1 x2} {
    global track track_width
    rect m1 $x1 [expr {$track($net) - $track_width / 2}] $x2 [expr {$track($net) + $track_width / 2}]
}

# diffusion contact over a row of the given width, inset from its edges; li passes its ends by 0.08
proc contact {type x width} {
    global p_edge n_edge
    if {$type eq "p"} {
        set bottom [expr {$p_edge + 0.09}]
        set top [expr {$p_edge + $width - 0.09}]
        rect pdc [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    } else {
        set bottom [expr {$n_edge - $width + 0.06}]
        set top [expr {$n_edge - 0.06}]
        rect ndc [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    }
    vertical_li $x [expr {$bottom - 0.08}] [expr {$top + 0.08}]
}

file mkdir build/layout
cd build/layout

# load would read a cell left by an earlier build and paint over it, so start from none
file delete -force line_offset.mag
load line_offset -force

# the island: each device's diffusion ends mid-way across the shared source gap
set source_step [expr {$left_gate + $gate + $source_gap / 2}]
rect pdiff $edge_gap $p_edge $source_step [expr {$p_edge + $first_p}]
rect pdiff $source_step $p_edge [expr {$cell_right - $edge_gap}] [expr {$p_edge + $second_p}]
rect ndiff $edge_gap [expr {$n_edge - $first_n}] $source_step $n_edge
rect ndiff $source_step [expr {$n_edge - $second_n}] [expr {$cell_right - $edge_gap}] $n_edge

foreach x [list $left_gate $right_gate] p [list $first_p $second_p] n [list $first_n $second_n] {
    rect poly $x [expr {$n_edge - $n - 0.13}] [expr {$x + $gate}] [expr {$p_edge + $p + 0.13}]
    rect nfetlvt $x [expr {$n_edge - $n}] [expr {$x + $gate}] $n_edge
}

# contacts; the shared source takes the narrower device's width
contact p $mid_x $first_p
contact n $mid_x $first_n
contact p $source_x [expr {min($first_p, $second_p)}]
contact n $source_x [expr {min($first_n, $second_n)}]
contact p $out_x $second_p
contact n $out_x $second_n

# sources out to the rails, drains across the channel
vertical_li $source_x [expr {$p_edge + min($first_p, $second_p) - 0.30}] $vdd_tap_bottom
vertical_li $source_x [expr {$vss_tap_bottom + $tap_height}] [expr {$n_edge - min($first_n, $second_n) + 0.30}]
vertical_li $mid_x [expr {$n_edge - 0.30}] [expr {$p_edge + 0.30}]
vertical_li $out_x [expr {$n_edge - 0.30}] [expr {$p_edge + 0.30}]

# gates and tracks
set left_gate_x [expr {$left_gate + $gate / 2}]
set right_gate_x [expr {$right_gate + $gate / 2}]
set in_contact [expr {$left_gate_x + $contact_shift}]
set mid_contact [expr {$right_gate_x - $contact_shift}]
gate_contact $in_contact in
gate_contact $mid_contact mid
li_to_metal1 $mid_x $track(mid)
li_to_metal1 $out_x $track(in)
track in 0 $in_contact
track mid $mid_x $mid_contact
track in $out_x $cell_right

# rails and taps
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
set vss_middle [tap_rail psubdiff psc $vss_tap_bottom]
set vdd_middle [tap_rail nsubdiff nsc $vdd_tap_bottom]
rect nwell 0 [expr {$p_edge - 0.30}] $cell_right $cell_top

# ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
set half_track [expr {$track_width / 2}]
pin in metal1 0 [expr {$track(in) - $half_track}] 0.14 [expr {$track(in) + $half_track}] 1
pin out metal1 [expr {$cell_right - 0.14}] [expr {$track(in) - $half_track}] $cell_right \
    [expr {$track(in) + $half_track}] 2
pin vdd metal1 0 [expr {$vdd_middle - $rail_width / 2}] 0.5 [expr {$vdd_middle + $rail_width / 2}] 3
pin vss metal1 0 [expr {$vss_middle - $rail_width / 2}] 0.5 [expr {$vss_middle + $rail_width / 2}] 4

# checks and output
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "line_offset: [format %.2f $cell_right] x [format %.2f $cell_top] um, $errors DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
}
save line_offset
gds write line_offset.gds
if {$errors > 0} { exit 1 }
quit -noprompt
