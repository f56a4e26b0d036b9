# Phase interpolator in 16 mirrored slices, drawn by make layout from the project root

set slices 16

# device sizes, as in cells/interpolator.sch
set gate 0.15
set p_width 1.55
set n_width 0.60
set inverter_width 0.42

# slice along x: vdd/vss | a | pa | blend | out | blend_n | pb | b | vdd/vss
set contact_gap 0.36    ;# contacted source or drain between two gates
set node_gap 0.30       ;# pa, pb, na, nb carry no contact
set out_gap 0.60        ;# out contact between the blend gates
set pitch [expr {$contact_gap + 4 * $gate + 2 * $node_gap + $out_gap}] ;# 2.16 um, the same for every slice
set column(1) [expr {$contact_gap / 2}]
set column(2) [expr {$column(1) + $gate + $node_gap}]
set column(3) [expr {$column(2) + $gate + $out_gap}]
set column(4) [expr {$column(3) + $gate + $node_gap}]
set out_x [expr {$column(2) + $gate + $out_gap / 2}]

# rows along y, bottom to top: vdd tap, inverter p, inverter n, vss tap, lvt n, p, vdd tap
set tap_height 0.34     ;# one row of tap contacts
set tap_gap 0.90        ;# leaves room for the dummy gate contacts beside each row
set rail_width 0.54     ;# covers the tap and its mcon row
set inverter_middle 1.60 ;# blend gate contact and blend_n jog
set middle 4.70         ;# bridges, input buses and shields between the lvt n row and the p row
set bus_width 0.30      ;# one via high
set shield_width 0.14   ;# vss between a and b
set strap 0.17          ;# li straps at minimum width
set margin 1.90         ;# rails and wells past the end dummies
set well_past_tap 0.20  ;# nwell enclosure of the tap is 0.18

set low_tap_bottom $well_past_tap
set inverter_p_bottom [expr {$low_tap_bottom + $tap_height + $tap_gap}]
set inverter_p_top [expr {$inverter_p_bottom + $inverter_width}]
set inverter_n_bottom [expr {$inverter_p_top + $inverter_middle}]
set inverter_n_top [expr {$inverter_n_bottom + $inverter_width}]
set vss_tap_bottom [expr {$inverter_n_top + $tap_gap}]
set n_bottom [expr {$vss_tap_bottom + $tap_height + $tap_gap}]
set n_top [expr {$n_bottom + $n_width}]
set p_bottom [expr {$n_top + $middle}]
set p_top [expr {$p_bottom + $p_width}]
set high_tap_bottom [expr {$p_top + $tap_gap}]
set cell_top [expr {$high_tap_bottom + $tap_height + $well_past_tap}]

# The summing node runs as two buses outside the rows, one below the lvt n row and one above the
# p row, joined past the last slice, so that no input wire crosses it or runs beside it. a and b
# run on metal2 over a vss plane of metal1. A drop in li that passes under the other input's bus
# is shielded from it by the plane, and a vss li line runs between the two drops of odd columns.
set out_low [expr {$n_bottom - 0.64}]
set out_high [expr {$p_top + 0.26}]

# levels inside the middle, from the lvt n row up
set bridge_height 0.35
set blend_contact [expr {$n_top + 0.375}] ;# low, so blend's metal2 stays clear of the buses
set lower_bridge [expr {$n_top + 0.35}]
set upper_bridge [expr {$p_bottom - 0.35 - $bridge_height}]
set plane_bottom [expr {$lower_bridge + $bridge_height + 0.13}]
set plane_top [expr {$upper_bridge - 0.13}]
set b_bus $plane_bottom
set a_bus [expr {$plane_top - $bus_width - 0.10}] ;# lowered until its load matches b's
set shield [expr {($plane_bottom + $plane_top - $shield_width) / 2}]

set x_low [expr {-$margin}]
set x_high [expr {$slices * $pitch + $margin}]

# drawing helpers
proc rect {layer x1 y1 x2 y2} {
    set left [expr {min($x1, $x2)}]
    set right [expr {max($x1, $x2)}]
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# x in a slice's own frame, flipped for odd slices so that neighbours share their ends
proc place {origin flip x} {
    global pitch
    if {$flip} { return [expr {$origin + $pitch - $x}] }
    return [expr {$origin + $x}]
}

proc slice_rect {layer origin flip x1 y1 x2 y2} {
    rect $layer [place $origin $flip $x1] $y1 [place $origin $flip $x2] $y2
}

proc centre_rect {layer x y width height} {
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

# poly contact with its li pad
proc poly_contact {x y} {
    centre_rect pc $x $y 0.17 0.17
    centre_rect li $x $y 0.17 0.35
}

# li up to metal1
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

# li up to metal2
proc li_to_metal2 {x y} {
    li_to_metal1 $x $y
    metal1_to_metal2 $x $y
}

# diffusion contact over a row, inset from its edges; li must pass its ends by 0.08 (li.5)
proc diffusion_contact {type x bottom top inset} {
    rect $type [expr {$x - 0.085}] [expr {$bottom + $inset}] [expr {$x + 0.085}] [expr {$top - $inset}]
    rect li [expr {$x - 0.085}] [expr {$bottom + $inset - 0.08}] [expr {$x + 0.085}] \
        [expr {$top - $inset + 0.08}]
}

file mkdir build/layout
cd build/layout

# load would read a cell left by an earlier build and paint over it, so start from none
file delete -force interpolator.mag
load interpolator -force

# rails and taps
proc tap_rail {tap contact bottom} {
    global x_low x_high tap_height rail_width
    set low [expr {$x_low + 0.2}]
    set high [expr {$x_high - 0.2}]
    rect $tap $low $bottom $high [expr {$bottom + $tap_height}]
    rect $contact [expr {$low + 0.13}] [expr {$bottom + 0.085}] [expr {$high - 0.13}] \
        [expr {$bottom + $tap_height - 0.085}]
    rect li $low $bottom $high [expr {$bottom + $tap_height}]
    rect mcon [expr {$low + 0.13}] [expr {$bottom + 0.085}] [expr {$high - 0.13}] \
        [expr {$bottom + $tap_height - 0.085}]
    set rail_bottom [expr {$bottom - ($rail_width - $tap_height) / 2}]
    rect m1 $x_low $rail_bottom $x_high [expr {$rail_bottom + $rail_width}]
}
tap_rail nsubdiff nsc $low_tap_bottom
tap_rail psubdiff psc $vss_tap_bottom
tap_rail nsubdiff nsc $high_tap_bottom

rect nwell $x_low 0 $x_high [expr {$inverter_p_top + 0.40}]
rect nwell $x_low [expr {$p_bottom - 0.40}] $x_high $cell_top

# the two vdd rails joined past the rows
set low_rail_middle [expr {$low_tap_bottom + $tap_height / 2}]
set high_rail_middle [expr {$high_tap_bottom + $tap_height / 2}]
foreach x [list [expr {$x_low + 0.2}] [expr {$x_high - 0.2}]] {
    rect m2 [expr {$x - 0.2}] [expr {$low_rail_middle - 0.16}] [expr {$x + 0.2}] [expr {$high_rail_middle + 0.16}]
    metal1_to_metal2 $x $low_rail_middle
    metal1_to_metal2 $x $high_rail_middle
}

# vss plane and shield, tied to the vss tap before the first slice
set bus_start [expr {$x_low + 0.55}] ;# clear of the vdd strap on metal2
set bus_end [expr {$slices * $pitch + 0.60}]
rect m1 $x_low $plane_bottom $bus_end $plane_top
set tie [expr {$x_low + 0.40}]
rect li [expr {$tie - $strap / 2}] $vss_tap_bottom [expr {$tie + $strap / 2}] [expr {$plane_bottom + 0.20}]
li_to_metal1 $tie [expr {$plane_bottom + 0.20}]
rect m2 $bus_start $shield $bus_end [expr {$shield + $shield_width}]
set x [expr {$bus_start + 0.20}]
set y [expr {$shield + $shield_width / 2}]
centre_rect m1 $x $y 0.32 0.26
centre_rect via1 $x $y 0.26 0.26
centre_rect m2 $x $y 0.32 0.26

# input buses
foreach y [list $b_bus $a_bus] {
    rect m2 $bus_start $y $bus_end [expr {$y + $bus_width}]
}
set a_drop [expr {$a_bus + $bus_width / 2}]
set b_drop [expr {$b_bus + $bus_width / 2}]

# a drop in li to its bus, through a hole in the plane
proc drop {x from to} {
    global strap
    rect li [expr {$x - $strap / 2}] $from [expr {$x + $strap / 2}] $to
    box values [expr {$x - 0.27}]um [expr {$to - 0.30}]um [expr {$x + 0.27}]um [expr {$to + 0.30}]um
    erase m1
    li_to_metal2 $x $to
}

# out buses, joined past the last slice
set out_join [expr {$x_high - 0.60}]
foreach y [list $out_low $out_high] {
    rect m1 0 $y $x_high [expr {$y + $bus_width}]
    li_to_metal1 $out_join [expr {$y + $bus_width / 2}]
}
rect li [expr {$out_join - $strap / 2}] [expr {$out_low + $bus_width / 2}] [expr {$out_join + $strap / 2}] \
    [expr {$out_high + $bus_width / 2}]

# main rows: one diffusion each, from end dummy to end dummy
set row_start [expr {-($contact_gap / 2 + $gate + $contact_gap)}]
set row_end [expr {$slices * $pitch - $row_start}]
rect pdiff $row_start $p_bottom $row_end $p_top
rect ndiff $row_start $n_bottom $row_end $n_top

# slices
for {set k 0} {$k < $slices} {incr k} {
    set origin [expr {$k * $pitch}]
    set flip [expr {$k % 2}]

    # stubs of the input gates, cut between the rows, and the blend gates running through
    foreach c {1 4} {
        set left $column($c)
        set right [expr {$left + $gate}]
        slice_rect poly $origin $flip $left $upper_bridge $right [expr {$p_top + 0.13}]
        slice_rect poly $origin $flip $left [expr {$n_bottom - 0.13}] $right \
            [expr {$lower_bridge + $bridge_height}]
    }
    foreach c {2 3} {
        set left $column($c)
        set right [expr {$left + $gate}]
        slice_rect poly $origin $flip $left [expr {$n_bottom - 0.13}] $right [expr {$p_top + 0.13}]
        slice_rect poly $origin $flip [expr {$left - 0.06}] [expr {$blend_contact - 0.175}] \
            [expr {$right + 0.06}] [expr {$blend_contact + 0.175}]
    }
    foreach c {1 2 3 4} {
        slice_rect nfetlvt $origin $flip $column($c) $n_bottom [expr {$column($c) + $gate}] $n_top
    }

    # out: contacts in both rows, each strapped out to its own bus
    set x [place $origin $flip $out_x]
    diffusion_contact pdc $x $p_bottom $p_top 0.09
    diffusion_contact ndc $x $n_bottom $n_top 0.06
    rect li [expr {$x - $strap / 2}] [expr {$p_bottom + 0.06}] [expr {$x + $strap / 2}] \
        [expr {$out_high + $bus_width / 2}]
    rect li [expr {$x - $strap / 2}] [expr {$out_low + $bus_width / 2}] [expr {$x + $strap / 2}] \
        [expr {$n_top - 0.06}]
    li_to_metal1 $x [expr {$out_high + $bus_width / 2}]
    li_to_metal1 $x [expr {$out_low + $bus_width / 2}]

    # blend and blend_n: contacts on the gates, metal2 down to the inverter
    foreach c {2 3} {
        set x [place $origin $flip [expr {$column($c) + $gate / 2}]]
        poly_contact $x $blend_contact
        li_to_metal2 $x $blend_contact
    }
}

# shared sources, bridges over the input stubs, input drops
for {set j 0} {$j <= $slices} {incr j} {
    set x [expr {$j * $pitch}]
    diffusion_contact pdc $x $p_bottom $p_top 0.09
    diffusion_contact ndc $x $n_bottom $n_top 0.06
    rect li [expr {$x - $strap / 2}] [expr {$p_bottom + 0.06}] [expr {$x + $strap / 2}] $high_tap_bottom
    rect li [expr {$x - $strap / 2}] [expr {$vss_tap_bottom + $tap_height}] [expr {$x + $strap / 2}] \
        [expr {$n_top - 0.06}]

    # at the ends a bridge has one arm only
    set reach [expr {$column(1) + $gate}]
    set left [expr {$j == 0 ? $x - 0.135 : $x - $reach}]
    set right [expr {$j == $slices ? $x + 0.135 : $x + $reach}]
    rect poly $left $upper_bridge $right [expr {$upper_bridge + $bridge_height}]
    rect poly $left $lower_bridge $right [expr {$lower_bridge + $bridge_height}]
    set upper [expr {$upper_bridge + $bridge_height / 2}]
    set lower [expr {$lower_bridge + $bridge_height / 2}]
    poly_contact $x $upper
    poly_contact $x $lower

    if {$j % 2 == 0} {
        # a above, b below: straight drops
        drop $x $upper $a_drop
        drop $x $lower $b_drop
    } else {
        # b above and a below: the two drops pass each other on either side of a vss line
        set b_x [expr {$x - 0.35}]
        set a_x [expr {$x + 0.35}]
        rect li [expr {$b_x - $strap / 2}] [expr {$upper - $strap / 2}] $x [expr {$upper + $strap / 2}]
        drop $b_x $upper $b_drop
        rect li $x [expr {$lower - $strap / 2}] [expr {$a_x + $strap / 2}] [expr {$lower + $strap / 2}]
        drop $a_x $lower $a_drop
        rect li [expr {$x - $strap / 2}] [expr {$lower + 0.35}] [expr {$x + $strap / 2}] [expr {$upper - 0.35}]
        li_to_metal1 $x [expr {$shield + $shield_width / 2}]
    }
}

# end dummies of the main rows: gate, source and drain on the rail
foreach {x side} [list 0 -1 [expr {$slices * $pitch}] 1] {
    set gate_x [expr {$x + $side * ($contact_gap / 2 + $gate / 2)}]
    set end_x [expr {$x + $side * ($contact_gap / 2 + $gate + $contact_gap / 2)}]
    diffusion_contact pdc $end_x $p_bottom $p_top 0.09
    diffusion_contact ndc $end_x $n_bottom $n_top 0.06

    centre_rect poly $gate_x [expr {($p_top + 0.55 + $p_bottom - 0.13) / 2}] $gate \
        [expr {$p_top + 0.55 - $p_bottom + 0.13}]
    centre_rect poly $gate_x [expr {$p_top + 0.375}] 0.27 0.35
    centre_rect pc $gate_x [expr {$p_top + 0.375}] 0.17 0.17
    rect li [expr {$end_x - $side * $strap / 2}] [expr {$p_bottom + 0.06}] \
        [expr {$x + $side * $strap / 2}] $high_tap_bottom

    centre_rect poly $gate_x [expr {($n_bottom - 0.55 + $n_top + 0.13) / 2}] $gate \
        [expr {$n_top + 0.13 - $n_bottom + 0.55}]
    centre_rect nfetlvt $gate_x [expr {($n_bottom + $n_top) / 2}] $gate $n_width
    centre_rect poly $gate_x [expr {$n_bottom - 0.375}] 0.27 0.35
    centre_rect pc $gate_x [expr {$n_bottom - 0.375}] 0.17 0.17
    rect li [expr {$end_x - $side * $strap / 2}] [expr {$vss_tap_bottom + $tap_height}] \
        [expr {$x + $side * $strap / 2}] [expr {$n_top - 0.06}]
}

# inverters, one island a slice, with a dummy island past each end
set island_left 0.27
set island_right 1.30
set source_x 0.45
set drain_x 1.10
set blend_x [expr {$column(2) + $gate / 2}]
set blend_n_x [expr {$column(3) + $gate / 2}]
set gate_contact [expr {$inverter_p_top + 0.525}]
set drain_jog [expr {$inverter_p_top + 1.00}]

for {set k -1} {$k <= $slices} {incr k} {
    set origin [expr {$k * $pitch}]
    set flip [expr {($k + 2) % 2}]
    set dummy [expr {$k < 0 || $k == $slices}]

    slice_rect pdiff $origin $flip $island_left $inverter_p_bottom $island_right $inverter_p_top
    slice_rect ndiff $origin $flip $island_left $inverter_n_bottom $island_right $inverter_n_top
    foreach x [list $source_x $drain_x] {
        set x [place $origin $flip $x]
        diffusion_contact pdc $x $inverter_p_bottom $inverter_p_top 0.04
        diffusion_contact ndc $x $inverter_n_bottom $inverter_n_top 0.04
    }
    set gate_left $column(2)
    set gate_right [expr {$gate_left + $gate}]

    # sources to the rails
    slice_rect li $origin $flip [expr {$source_x - $strap / 2}] [expr {$low_tap_bottom + $tap_height}] \
        [expr {$source_x + $strap / 2}] [expr {$inverter_p_top - 0.04}]
    slice_rect li $origin $flip [expr {$source_x - $strap / 2}] [expr {$inverter_n_bottom + 0.04}] \
        [expr {$source_x + $strap / 2}] $vss_tap_bottom

    if {$dummy} {
        # each gate turned off by its own rail, drain on the rail too
        set x [place $origin $flip $blend_x]
        slice_rect poly $origin $flip $gate_left [expr {$inverter_p_bottom - 0.55}] $gate_right \
            [expr {$inverter_p_top + 0.13}]
        centre_rect poly $x [expr {$inverter_p_bottom - 0.375}] 0.27 0.35
        centre_rect pc $x [expr {$inverter_p_bottom - 0.375}] 0.17 0.17
        slice_rect li $origin $flip [expr {$source_x - $strap / 2}] [expr {$low_tap_bottom + $tap_height}] \
            [expr {$drain_x + $strap / 2}] [expr {$inverter_p_bottom - 0.20}]
        slice_rect li $origin $flip [expr {$drain_x - $strap / 2}] [expr {$inverter_p_bottom - 0.20}] \
            [expr {$drain_x + $strap / 2}] [expr {$inverter_p_top - 0.04}]

        slice_rect poly $origin $flip $gate_left [expr {$inverter_n_bottom - 0.13}] $gate_right \
            [expr {$inverter_n_top + 0.55}]
        centre_rect poly $x [expr {$inverter_n_top + 0.375}] 0.27 0.35
        centre_rect pc $x [expr {$inverter_n_top + 0.375}] 0.17 0.17
        slice_rect li $origin $flip [expr {$source_x - $strap / 2}] [expr {$inverter_n_top + 0.20}] \
            [expr {$drain_x + $strap / 2}] $vss_tap_bottom
        slice_rect li $origin $flip [expr {$drain_x - $strap / 2}] [expr {$inverter_n_bottom + 0.04}] \
            [expr {$drain_x + $strap / 2}] [expr {$inverter_n_top + 0.20}]
        continue
    }

    # gate: blend from the metal2 line, which goes on to the cell's lower edge for the port
    slice_rect poly $origin $flip $gate_left [expr {$inverter_p_bottom - 0.13}] $gate_right \
        [expr {$inverter_n_top + 0.13}]
    slice_rect poly $origin $flip [expr {$gate_left - 0.06}] [expr {$gate_contact - 0.175}] \
        [expr {$gate_right + 0.06}] [expr {$gate_contact + 0.175}]
    set x [place $origin $flip $blend_x]
    poly_contact $x $gate_contact
    li_to_metal2 $x $gate_contact
    rect m2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] $blend_contact

    # drain: blend_n up to the gates of its slice
    slice_rect li $origin $flip [expr {$drain_x - $strap / 2}] [expr {$inverter_p_bottom + 0.04}] \
        [expr {$drain_x + $strap / 2}] [expr {$inverter_n_top - 0.04}]
    slice_rect li $origin $flip $drain_x [expr {$drain_jog - $strap / 2}] $blend_n_x \
        [expr {$drain_jog + $strap / 2}]
    set x [place $origin $flip $blend_n_x]
    li_to_metal2 $x $drain_jog
    rect m2 [expr {$x - 0.13}] $drain_jog [expr {$x + 0.13}] $blend_contact
}

# ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}
set edge [expr {$bus_start + 0.3}]
pin a metal2 $bus_start $a_bus $edge [expr {$a_bus + $bus_width}] 1
pin b metal2 $bus_start $b_bus $edge [expr {$b_bus + $bus_width}] 2
for {set k 0} {$k < $slices} {incr k} {
    set x [place [expr {$k * $pitch}] [expr {$k % 2}] $blend_x]
    pin "blend\[$k\]" metal2 [expr {$x - 0.13}] 0 [expr {$x + 0.13}] 0.26 [expr {18 - $k}]
}
set edge [expr {$x_high - 0.5}]
pin out metal1 $edge $out_high $x_high [expr {$out_high + $bus_width}] 19
set rail_bottom [expr {$high_tap_bottom - ($rail_width - $tap_height) / 2}]
pin vdd metal1 $x_low $rail_bottom [expr {$x_low + 0.5}] [expr {$rail_bottom + $rail_width}] 20
set rail_bottom [expr {$vss_tap_bottom - ($rail_width - $tap_height) / 2}]
pin vss metal1 $x_low $rail_bottom [expr {$x_low + 0.5}] [expr {$rail_bottom + $rail_width}] 21

# checks and output
select top cell
drc style drc(full)
drc check
drc catchup
set errors [drc list count total]
puts "interpolator: [format %.2f [expr {$x_high - $x_low}]] x [format %.2f $cell_top] um, $errors DRC errors"
foreach {why boxes} [drc listall why] {
    puts "  $why ([llength $boxes])"
}
save interpolator
gds write interpolator.gds
if {$errors > 0} { exit 1 }
quit -noprompt
