# Output stage, one inverter in two fingers a device, drawn by make layout from the project root

# device sizes, as in cells/output_stage.sch
set gate 0.15
set p_width 12.0
set n_width 6.56

# Two fingers a device share one drain between them, so out has a single contact strap. Any even
# count gives the same drain area, but more fingers add drains and the wiring that joins them.
set fingers 2
set p_finger [expr {$p_width / $fingers}]
set n_finger [expr {$n_width / $fingers}]

# along x: vss/vdd source | gate | out drain | gate | vss/vdd source
set source_gap 0.30
set drain_gap 0.30      ;# narrow, since drain area loads out
set contact_shift 0.115 ;# the gate contact sits off its gate, toward the source, so that the
                        ;# drain strap beside it keeps li spacing
set edge_gap 0.30
set strap 0.17

# along y, bottom to top: vss tap, n row, channel of two metal1 tracks, p row, vdd tap
set tap_height 0.34
set tap_gap 0.35
set rail_width 0.54
set well_past_tap 0.20
set track_width 0.32
set track_pitch 0.56
set track_inset 0.37    ;# the gate bar and its contact clear the diffusion and the li of both rows

set vss_tap_bottom $well_past_tap
set n_edge [expr {$vss_tap_bottom + $tap_height + $tap_gap + $n_finger}]
set p_edge [expr {$n_edge + 2 * $track_inset + $track_pitch}]
set vdd_tap_bottom [expr {$p_edge + $p_finger + $tap_gap}]
set cell_top [expr {$vdd_tap_bottom + $tap_height + $well_past_tap}]

# in on the lower track with the bar that joins both gates, out on the upper one
set track(in) [expr {$n_edge + $track_inset}]
set track(out) [expr {$track(in) + $track_pitch}]

set left_gate [expr {$edge_gap + $source_gap}]
set right_gate [expr {$left_gate + $gate + $drain_gap}]
set left_source_x [expr {$edge_gap + $source_gap / 2}]
set out_x [expr {$left_gate + $gate + $drain_gap / 2}]
set right_source_x [expr {$right_gate + $gate + $source_gap / 2}]
set cell_right [expr {$right_gate + $gate + $source_gap + $edge_gap}]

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
file delete -force output_stage.mag
load output_stage -force

# both rows, each one diffusion across its two fingers
rect pdiff $edge_gap $p_edge [expr {$cell_right - $edge_gap}] [expr {$p_edge + $p_finger}]
rect ndiff $edge_gap [expr {$n_edge - $n_finger}] [expr {$cell_right - $edge_gap}] $n_edge

foreach x [list $left_gate $right_gate] {
    rect poly $x [expr {$n_edge - $n_finger - 0.13}] [expr {$x + $gate}] [expr {$p_edge + $p_finger + 0.13}]
    rect nfetlvt $x [expr {$n_edge - $n_finger}] [expr {$x + $gate}] $n_edge
}

# contacts
foreach x [list $left_source_x $out_x $right_source_x] {
    contact p $x $p_finger
    contact n $x $n_finger
}

# sources out to the rails, the drain across the channel
foreach x [list $left_source_x $right_source_x] {
    vertical_li $x [expr {$p_edge + $p_finger - 0.30}] $vdd_tap_bottom
    vertical_li $x [expr {$vss_tap_bottom + $tap_height}] [expr {$n_edge - $n_finger + 0.30}]
}
vertical_li $out_x [expr {$n_edge - 0.30}] [expr {$p_edge + 0.30}]

# gates: a bar across the channel under the drain strap, contacted beside the left gate
set in_contact [expr {$left_gate + $gate / 2 - $contact_shift}]
rect poly [expr {$in_contact - 0.135}] [expr {$track(in) - 0.175}] [expr {$right_gate + $gate}] \
    [expr {$track(in) + 0.175}]
centre_rect pc $in_contact $track(in) 0.17 0.17
li_to_metal1 $in_contact $track(in)
li_to_metal1 $out_x $track(out)
track in 0 $in_contact
track out $out_x $cell_right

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
pin out metal1 [expr {$cell_right - 0.14}] [expr {$track(out) - $half_track}] $cell_right \
    [expr {$track(out) + $half_track}] 2
pin vdd metal1 0 [expr {$vdd_middle - $rail_width / 2}] 0.5 [expr {$vdd_middle + $rail_width / 2}] 3
pin vss metal1 0 [expr {$vss_middle - $rail_width / 2}] 0.5 [expr {$vss_middle + $rail_width / 2}] 4

# checks and output
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "output_stage: [format %.2f $cell_right] x [format %.2f $cell_top] um, $errors DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
}
save output_stage
gds write output_stage.gds
if {$errors > 0} { exit 1 }
quit -noprompt
