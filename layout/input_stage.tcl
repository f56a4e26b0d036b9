# Input stage, two clocked inverters on one output, drawn by make layout from the project root

# device sizes, as in cells/input_stage.sch
set gate 0.15
set data_p 5.91
set data_n 1.89
set enable_p 6.9
set enable_n 2.1
set small 0.42
set tie_length 0.15
set short_length $gate

# One tier: n rows below a channel of six metal1 tracks, p rows above. The legs share one island,
# with out in its middle gap, so the two legs' enable devices share one drain of each type. The tie
# and holder of each leg's x node sit on one gate column on that leg's own side, so x1 and x2 run
# alike and neither passes out. The pfet partners of the enable nfets, the rest pull-up with its
# NAND and the enable inverters follow to the right. y1 and y2 run on metal2 over the n row and x1
# and x2 over the p row, so no inner node runs beside the channel's tracks.

# along x
set wide_gap 0.54       ;# a strap into the channel passes a gate contact there at li spacing
set rail_gap 0.40
set inner_gap 0.34      ;# contact and via pickup only
set step_gap 0.50       ;# each device passes its gate by 0.25 before the step to the other width
set bare_gap 0.34       ;# no contact
set island_gap 0.34
set edge_gap 0.30
set strap 0.17

# along y
set tap_height 0.34
set tap_gap 0.35
set rail_width 0.54
set well_past_tap 0.20
set track_width 0.32
set out_width 0.17      ;# narrow, so out takes less from the tracks beside it
set track_pitch 0.50
set track_inset 0.45

set vss_tap_bottom $well_past_tap
set n_edge [expr {$vss_tap_bottom + $tap_height + $tap_gap + $enable_n}]
set p_edge [expr {$n_edge + 2 * $track_inset + 5 * $track_pitch}]
set vdd_tap_bottom [expr {$p_edge + $enable_p + $tap_gap}]
set cell_top [expr {$vdd_tap_bottom + $tap_height + $well_past_tap}]

# tracks from the n row up: enable, alt_enable, alt, in and alt_enable_n, enable_n, out. out runs
# next to the p rows with the static enable_n between it and both inputs, since an off leg's input
# toggles beside it through every read. An enable's track lies at least two below its inverse's,
# so the split poly columns of the enable devices keep their contacts apart.
foreach net {en aen alt in en_n out} k {0 1 2 3 4 5} {
    set track($net) [expr {$n_edge + $track_inset + $k * $track_pitch}]
}
set track(aen_n) $track(in)
set track(rest) $track(alt)

# metal2 runs of y1 and y2 over the legs' n row
set cross(y1) [expr {$n_edge - 1.0}]
set cross(y2) [expr {$n_edge - 1.6}]
set partner_middle [expr {$p_edge + $small / 2}]
set tie_middle [expr {$n_edge - $small / 2}]

# metal2 runs of x1 and x2 over the legs' p row
set cross(x1) [expr {$p_edge + 1.0}]
set cross(x2) [expr {$p_edge + 1.0}]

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

proc metal2 {x1 y1 x2 y2} {
    rect m2 [expr {min($x1, $x2) - 0.13}] [expr {min($y1, $y2) - 0.13}] \
        [expr {max($x1, $x2) + 0.13}] [expr {max($y1, $y2) + 0.13}]
}

proc track {net x1 x2 {width 0.32}} {
    global track
    rect m1 $x1 [expr {$track($net) - $width / 2}] $x2 [expr {$track($net) + $width / 2}]
}

# a row's far edge from the channel
proc far {type width} {
    global p_edge n_edge
    return [expr {$type eq "p" ? $p_edge + $width : $n_edge - $width}]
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

# a source strapped from the far edge of its row to the rail
proc to_rail {type x width} {
    global vdd_tap_bottom vss_tap_bottom tap_height
    if {$type eq "p"} {
        vertical_li $x [expr {[far p $width] - 0.30}] $vdd_tap_bottom
    } else {
        vertical_li $x [expr {$vss_tap_bottom + $tap_height}] [expr {[far n $width] + 0.30}]
    }
}

# a drain strapped from the channel edge of its row to a track
proc to_track {type x net} {
    global p_edge n_edge track
    set from [expr {$type eq "p" ? $p_edge + 0.30 : $n_edge - 0.30}]
    vertical_li $x $from $track($net)
    li_to_metal1 $x $track($net)
}

# a drain strapped across the channel, picked up on a track
proc across {x net} {
    global p_edge n_edge track
    vertical_li $x [expr {$n_edge - 0.30}] [expr {$p_edge + 0.30}]
    li_to_metal1 $x $track($net)
}

# a diffusion node strapped across the channel from its n row to its p row, with no track
proc bridge {x} {
    global p_edge n_edge
    vertical_li $x [expr {$n_edge - 0.30}] [expr {$p_edge + 0.30}]
}

# poly contact on a gate column in the channel
proc gate_contact {x net} {
    global track
    centre_rect poly $x $track($net) 0.27 0.35
    centre_rect pc $x $track($net) 0.17 0.17
    li_to_metal1 $x $track($net)
}

# One island: gaps is the width of each diffusion gap from left to right, one more than the gates,
# and each gate is {p_width n_width p_net n_net}. A width of 0 leaves that row out. A gate whose
# rows share a net is one poly column with its contact on that net's track. Otherwise each row's
# poly ends at the contact on its own net's track. A gate's diffusion takes half of each inner
# gap, so where neighbours differ in width the step lies mid-gap. Returns {gap_centres gate_centres}.
proc island {x gaps gates} {
    global gate track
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
    set gate_centres {}
    foreach left $lefts device $gates {
        lassign $device p_width n_width p_net n_net
        set before [lindex $gaps $k]
        set after [lindex $gaps [expr {$k + 1}]]
        set from [expr {$left - ($k == 0 ? $before : $before / 2)}]
        set to [expr {$left + $gate + ($k == $last ? $after : $after / 2)}]
        set right [expr {$left + $gate}]
        set centre [expr {$left + $gate / 2}]
        lappend gate_centres $centre
        if {$p_width > 0} {
            rect pdiff $from [far p 0] $to [far p $p_width]
        }
        if {$n_width > 0} {
            rect ndiff $from [far n 0] $to [far n $n_width]
        }
        if {$p_width > 0 && $n_width > 0 && $p_net eq $n_net} {
            rect poly $left [expr {[far n $n_width] - 0.13}] $right [expr {[far p $p_width] + 0.13}]
            gate_contact $centre $p_net
        } else {
            if {$p_width > 0} {
                rect poly $left $track($p_net) $right [expr {[far p $p_width] + 0.13}]
                gate_contact $centre $p_net
            }
            if {$n_width > 0} {
                rect poly $left [expr {[far n $n_width] - 0.13}] $right $track($n_net)
                gate_contact $centre $n_net
            }
        }
        if {$n_width > 0} {
            rect nfetlvt $left [far n 0] $right [far n $n_width]
        }
        incr k
    }
    return [list $centres $gate_centres]
}

file mkdir build/layout
cd build/layout

# load would read a cell left by an earlier build and paint over it, so start from none
file delete -force input_stage.mag
load input_stage -force

# tie and holder of x1, left of the legs: vdd | enable | x1 over y1 | enable | x1, one gate column as
# long as the tie, so x1 reaches them without passing out
set x $edge_gap
set gate $tie_length
lassign [island $x [list $rail_gap $wide_gap] [list [list $small $small en en]]] centres gates
set gate $short_length
lassign $centres h0 h1
lassign $gates hold_gate
contact p $h0 $small
contact n $h0 $small
to_rail p $h0 $small
contact p $h1 $small
contact n $h1 $small
bridge $h1
set hold_right [expr {$h1 + $wide_gap / 2}]

# the two legs: vdd | in | x1 | enable_n | out | alt_enable_n | x2 | alt | vdd over
# vss | in | y1 | enable | out | alt_enable | y2 | alt | vss
set x [expr {$hold_right + $island_gap}]
set gaps [list $rail_gap $step_gap $wide_gap $step_gap $rail_gap]
set devices [list [list $data_p $data_n in in] [list $enable_p $enable_n en_n en] \
    [list $enable_p $enable_n aen_n aen] [list $data_p $data_n alt alt]]
lassign [island $x $gaps $devices] centres gates
lassign $centres g0 g1 g2 g3 g4
foreach c [list $g0 $g4] {
    contact p $c $data_p
    contact n $c $data_n
    to_rail p $c $data_p
    to_rail n $c $data_n
}
foreach c [list $g1 $g3] {
    contact p $c $data_p
    contact n $c $data_n
}
contact p $g2 $enable_p
contact n $g2 $enable_n
across $g2 out
lassign $gates in_gate en_gate aen_gate alt_gate
set legs_right [expr {$g4 + $rail_gap / 2}]

# tie and holder of x2, right of the legs: x2 | alt_enable | vdd over x2 | alt_enable | y2
set x [expr {$legs_right + $island_gap}]
set gate $tie_length
lassign [island $x [list $wide_gap $rail_gap] [list [list $small $small aen aen]]] centres gates
set gate $short_length
lassign $centres t0 t1
contact p $t0 $small
contact n $t0 $small
bridge $t0
contact p $t1 $small
contact n $t1 $small
to_rail p $t1 $small
set tie_right [expr {$t1 + $rail_gap / 2}]

# pfet partners, p only: y1 | enable_n | out | alt_enable_n | y2
set x [expr {$tie_right + $island_gap}]
set gaps [list $inner_gap $wide_gap $inner_gap]
set devices [list [list $small 0 en_n -] [list $small 0 aen_n -]]
lassign [island $x $gaps $devices] centres gates
lassign $centres k0 k1 k2
foreach c $centres { contact p $c $small }
to_track p $k1 out
set pass_right [expr {$k2 + $inner_gap / 2}]

# y1 and y2 from the legs' n row to the ties and the partners on metal2 over the n row. y1 passes
# x2's tie, so y2 rises from its own run to that tie on metal1.
foreach net {y1 y2} from [list $g1 $g3] to [list $k0 $k2] {
    li_to_metal1 $from $cross($net)
    metal1_to_metal2 $from $cross($net)
    li_to_metal1 $to $partner_middle
    metal1_to_metal2 $to $partner_middle
    metal2 $to $cross($net) $to $partner_middle
}
metal2 $h0 $cross(y1) $k0 $cross(y1)
metal2 $g3 $cross(y2) $k2 $cross(y2)
li_to_metal1 $h0 $tie_middle
metal1_to_metal2 $h0 $tie_middle
metal2 $h0 $cross(y1) $h0 $tie_middle
li_to_metal1 $t1 $tie_middle
rect m1 [expr {$t1 - 0.13}] $cross(y2) [expr {$t1 + 0.13}] $tie_middle
metal1_to_metal2 $t1 $cross(y2)

# x1 and x2 from the legs' p row out to their holders on metal2 over the p row
foreach net {x1 x2} from [list $g1 $g3] to [list $h1 $t0] {
    li_to_metal1 $from $cross($net)
    metal1_to_metal2 $from $cross($net)
    li_to_metal1 $to $partner_middle
    metal1_to_metal2 $to $partner_middle
    metal2 $from $cross($net) $to $cross($net)
    metal2 $to $cross($net) $to $partner_middle
}

# rest pull-up and the NAND that drives it, p: out | rest_n | vdd | enable_n | rest_n | alt_enable_n
# | vdd, n under the last two gates: rest_n | enable_n | rest_m | alt_enable_n | vss. The NAND's n
# rest_n reaches the pull-up's gate contact straight up its own column.
set x [expr {$pass_right + $island_gap}]
set gaps [list $wide_gap $rail_gap $wide_gap $rail_gap]
set devices [list [list $small 0 rest -] [list $small 0 en_n -] [list $small 0 aen_n -]]
lassign [island $x $gaps $devices] centres gates
lassign $centres q0 q1 q2 q3
lassign $gates rest_gate
foreach c $centres { contact p $c $small }
to_track p $q0 out
to_rail p $q1 $small
to_track p $q2 rest
to_rail p $q3 $small
set nand_gap [expr {2 * $rail_gap + $gate}]
set x [expr {$rest_gate - $nand_gap / 2}]
set gaps [list $nand_gap $wide_gap $rail_gap]
set devices [list [list 0 $small - en_n] [list 0 $small - aen_n]]
lassign [island $x $gaps $devices] centres gates
lassign $centres m0 m1 m2
contact n $m0 $small
to_track n $m0 rest
contact n $m2 $small
to_rail n $m2 $small
set rest_right [expr {$q3 + $rail_gap / 2}]

# enable inverters on one island: enable_n | enable | vdd, vss | alt_enable | alt_enable_n
set x [expr {$rest_right + $island_gap}]
set gaps [list $wide_gap $rail_gap $wide_gap]
set devices [list [list $small $small en en] [list $small $small aen aen]]
lassign [island $x $gaps $devices] centres gates
lassign $centres e0 e1 e2
foreach c $centres {
    contact p $c $small
    contact n $c $small
}
to_rail p $e1 $small
to_rail n $e1 $small
across $e0 en_n
across $e2 aen_n
set cell_right [expr {$e2 + $wide_gap / 2 + $edge_gap}]

# tracks; in and alt reach the left edge and enable and alt_enable the right one, while out stops at
# the rest pull-up, its last drain, to keep its wiring short
track in 0 $in_gate
track alt 0 $alt_gate
track en $hold_gate $cell_right
track aen $aen_gate $cell_right
track out $g2 $q0 $out_width
track rest $rest_gate $q2
track en_n $en_gate $e0
track aen_n $aen_gate $e2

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
proc track_pin {name net x1 x2 index} {
    global track track_width
    pin $name metal1 $x1 [expr {$track($net) - $track_width / 2}] $x2 \
        [expr {$track($net) + $track_width / 2}] $index
}
set edge [expr {$cell_right - 0.14}]
track_pin in in 0 0.14 1
track_pin enable en $edge $cell_right 2
track_pin alt alt 0 0.14 3
track_pin alt_enable aen $edge $cell_right 4
track_pin out out [expr {$q0 - 0.13}] [expr {$q0 + 0.13}] 5
pin vdd metal1 0 [expr {$vdd_middle - $rail_width / 2}] 0.5 [expr {$vdd_middle + $rail_width / 2}] 6
pin vss metal1 0 [expr {$vss_middle - $rail_width / 2}] 0.5 [expr {$vss_middle + $rail_width / 2}] 7

# checks and output
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "input_stage: [format %.2f $cell_right] x [format %.2f $cell_top] um, $errors DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
}
save input_stage
gds write input_stage.gds
if {$errors > 0} { exit 1 }
quit -noprompt
