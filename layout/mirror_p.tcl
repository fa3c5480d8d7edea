# PMOS mirror

# Critical pair from left to right, name and width in um
# MA1 and MA2 drive drain_a, MB1 and MB2 drive drain_b, and the dummies tie every terminal to vdd.
set pair {
    MDL 12
    MA1 12
    MB1 12
    MB2 12
    MA2 12
    MDR 12
}

# Floorplan of the core in um, x = 0 on the axis of symmetry and y = 0 at the foot of the pair's gates
set pitch 7.0
set ring_left -21.6
set ring_right 21.6
set ring_bottom -1.3
set ring_top 13.2
set switch_y 15.0
set cascode_x 4.0
set cascode_y 19.0
set cap_x 7.0
set cap_y 6.0
set gate_hop 5.4

# Floorplan of the amplifier above the core
# The long devices sit in two columns, mirrored about the axis, with their drains on the inside.
# The PMOS zone shares the core's n-well, and the NMOS zone has a p-tap ring of its own.
set column_x 10.85
set pmos_ring_bottom 22.25
set pmos_ring_top 29.16
set pmos_rows {24.0 26.5 28.21}
set nmos_ring_bottom 29.86
set nmos_ring_top 40.26
set nmos_rows {31.56 34.06 37.56}
set pair_x 4.6
set tail_x 11.9
set replica_x 16.9
set bias_x -14.0
set riser_x 2.9
set corner_y 16.6
set replica_device_x 17.4
set clamp_x -19.0
set pole_x -12.45
set pole_y 31.58

# Offsets of the kit's device geometry in um
set finger_stripe 3.145
set finger_gate_half 2.98
set finger_gate_offset 0.18
set finger_contact_y -0.32
set switch_contact 0.48
set switch_gate 0.24
set switch_gate_contact 0.53
set cascode_contact 1.29
set cascode_gate 0.645
set cascode_gate_contact 2.32

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# An isolated m3 landing must meet the 0.24 um2 minimum area, so the pad is 0.6 um square.
proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Drop from m3 to m1
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Paint a horizontal wire between two x positions in either order
proc run {layer xa xb y half} {
    rect $layer [expr {$xa - $half}] [expr {$y - $half}] [expr {$xb + $half}] [expr {$y + $half}]
    rect $layer [expr {$xb - $half}] [expr {$y - $half}] [expr {$xa + $half}] [expr {$y + $half}]
}

# Paint a vertical wire between two y positions in either order
proc rise {layer x ya yb half} {
    rect $layer [expr {$x - $half}] [expr {$ya - $half}] [expr {$x + $half}] [expr {$yb + $half}]
}

# Paint a small square under each label, because a label on metal of a subcell falls to space.
proc pin {name layer x y index} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Draw one kit device in a cell of its own, at the cell's origin
proc device {cell generator parameters} {
    load $cell
    box values 0 0 0 0
    set defaults [sky130::sky130_fd_pr__${generator}_defaults]
    sky130::sky130_fd_pr__${generator}_draw [dict merge $defaults $parameters]
}

proc place {cell x y {orientation ""}} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
}

# Draw a tap ring of the given diffusion around a box centred on the cell's origin
# Only the left and right sides carry m1. Vias on the bottom and top sides would meet those of
# the other sides at the corners, and wires cross those sides in m1.
proc tap_ring {cell width height diffusion contact well} {
    load $cell
    box values 0 0 0 0
    tech unlock *
    set ring [dict merge $sky130::ruleset [list \
        plus_diff_type $diffusion plus_contact_type $contact sub_type $well \
        viagl 100 viagr 100 viagb 0 viagt 0]]
    sky130::guard_ring $width $height $ring
    tech revert
}

# Column of a device's source or drain, half length and centre of its gate contact strips
# A device drawn with both gate contacts is centred on its channel.
proc column {length} {
    return [expr {$length / 2.0 + 0.145}]
}

proc strip_half {length} {
    return [expr {$length / 2.0 - 0.02}]
}

proc strip {kind width} {
    if {$kind eq "p"} {
        return [expr {$width / 2.0 + 0.32}]
    }
    return [expr {$width / 2.0 + 0.275}]
}

# Join a gate strip that ends at x_end to a source or drain column at x_column
proc tie {x_end x_column y_strip y_column} {
    set side [expr {$x_column > $x_end ? 1 : -1}]
    rect m1 $x_end [expr {$y_strip - 0.115}] [expr {$x_column + $side * 0.115}] [expr {$y_strip + 0.115}]
    rect m1 [expr {$x_column - 0.115}] $y_strip [expr {$x_column + 0.115}] $y_column
}

# Build the device cells
# The pair fingers carry their gate contact at the bottom only, so that a finger of any width
# keeps its gate contact on the common gate bus.
puts "mirror_p: drawing the devices"
set widths {}
foreach {name width} $pair {
    if {$width ni $widths} {
        lappend widths $width
        device mirror_p_pair_w$width pfet_01v8_lvt \
            [list w $width l 6 nf 1 guard 0 topc 0 botc 1]
    }
}
device mirror_p_switch pfet_01v8 {w 0.42 l 0.15 nf 2 guard 0}
device mirror_p_cascode pfet_01v8 {w 4 l 1 nf 2 guard 0}
device mirror_p_cap cap_mim_m3_1 {w 10 l 10}
device mirror_p_pole_cap cap_mim_m3_1 {w 16 l 16}
device mirror_p_load pfet_01v8_lvt {w 0.42 l 20 nf 1 guard 0}
device mirror_p_casc_bias pfet_01v8 {w 1 l 20 nf 1 guard 0}
device mirror_p_floor_source pfet_01v8 {w 2 l 20 nf 1 guard 0}
device mirror_p_replica pfet_01v8_lvt {w 1.2 l 6 nf 1 guard 0}
device mirror_p_clamp pfet_01v8 {w 0.42 l 1 nf 1 guard 0}
device mirror_p_input nfet_01v8 {w 2 l 8 nf 1 guard 0}
device mirror_p_unit nfet_01v8 {w 1 l 4 nf 1 guard 0}
device mirror_p_fold nfet_01v8 {w 0.6 l 20 nf 1 guard 0}
device mirror_p_floor_diode nfet_01v8 {w 4 l 20 nf 1 guard 0}
device mirror_p_floor_tail nfet_01v8 {w 1 l 20 nf 1 guard 0}

# Draw the rings
set ring_width [expr {$ring_right - $ring_left}]
tap_ring mirror_p_ring $ring_width [expr {$ring_top - $ring_bottom}] nsd nsc nwell
tap_ring mirror_p_pmos_ring $ring_width [expr {$pmos_ring_top - $pmos_ring_bottom}] nsd nsc nwell
tap_ring mirror_p_nmos_ring $ring_width [expr {$nmos_ring_top - $nmos_ring_bottom}] psd psc pwell

puts "mirror_p: placing and wiring the core"
load mirror_p
place mirror_p_ring 0 [expr {($ring_top + $ring_bottom) / 2.0}]

# Place the pair in A B B A between dummies
# The kit centers each finger's gate 0.18 um above the cell's origin.
set index 0
foreach {name width} $pair {
    set x [expr {($index - 2.5) * $pitch}]
    place mirror_p_pair_w$width $x [expr {$width / 2.0 - $finger_gate_offset}]
    dict set finger $name $x
    incr index
}

# Tie the dummies to vdd
set gate_bottom [expr {$finger_contact_y - 0.115}]
set gate_top [expr {$finger_contact_y + 0.115}]
foreach name {MDL MDR} {
    set x [dict get $finger $name]
    set half [expr {$finger_stripe + 0.115}]
    rect m1 [expr {$x - $half}] $gate_bottom [expr {$x + $half}] 12.0
    via1 $x 1.5
}

# Join the gates on in
set gate_left [expr {[dict get $finger MA1] - $finger_gate_half}]
set gate_right [expr {[dict get $finger MA2] + $finger_gate_half}]
rect m1 $gate_left $gate_bottom $gate_right $gate_top

# Join the sources on the vdd bus
rect m2 [expr {$ring_left - 0.2}] 1.2 [expr {$ring_right + 0.2}] 1.8
foreach {name side} {MA1 -1 MB1 -1 MB2 1 MA2 1} {
    via1 [expr {[dict get $finger $name] + $side * $finger_stripe}] 1.5
}
foreach x [list $ring_left $ring_right] {
    via1 $x 1.5
}

# Join the A drains and bring them up to the crossbar
set drain_a [expr {[dict get $finger MA2] - $finger_stripe}]
run m2 -$drain_a $drain_a 2.9 0.3
foreach x [list -$drain_a $drain_a] {
    via1 $x 2.9
    rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] [expr {$switch_y + 0.1}]
}

# Join the B drains in the middle and bring them up
set drain_b [expr {[dict get $finger MB2] - $finger_stripe}]
rect m1 [expr {-$drain_b - 0.115}] 0 [expr {$drain_b + 0.115}] [expr {$switch_y + 0.1}]

# Place the crossbar
# Each switch cell holds two fingers whose gate contacts alternate, the left one at the bottom
# (pa) and the right one at the top (pb). The left cell passes drain_a and drain_b to drain_in,
# the right one to drain_out, so drain_a lands on both outer ends and drain_b on both inner ones.
place mirror_p_switch -$cascode_x $switch_y
place mirror_p_switch $cascode_x $switch_y
set outer [expr {$cascode_x + $switch_contact}]
set inner [expr {$cascode_x - $switch_contact}]
run m1 -$drain_a -$outer $switch_y 0.1
run m1 $outer $drain_a $switch_y 0.1
run m1 -$inner $inner $switch_y 0.1

# Run the phases across both switch cells
set pa_y [expr {$switch_y - $switch_gate_contact}]
set pb_y [expr {$switch_y + $switch_gate_contact}]
set pa_left [expr {-$cascode_x - $switch_gate}]
set pa_right [expr {$cascode_x - $switch_gate}]
via1 $pa_left $pa_y
via1 $pa_right $pa_y
run m2 $pa_left $pa_right $pa_y 0.13
rect m1 [expr {-$cascode_x + $switch_gate - 0.145}] [expr {$pb_y - 0.115}] \
    [expr {$cascode_x + $switch_gate + 0.145}] [expr {$pb_y + 0.115}]

# Place the cascodes above the crossbar
place mirror_p_cascode -$cascode_x $cascode_y
place mirror_p_cascode $cascode_x $cascode_y
set gate_y [expr {$cascode_y + $cascode_gate_contact}]
set bus_y [expr {$cascode_y - 1.0}]
foreach side {-1 1} {
    set x [expr {$side * $cascode_x}]

    # Join both gate contacts at the top
    set half [expr {$cascode_gate + 0.48}]
    rect m1 [expr {$x - $half}] [expr {$gate_y - 0.115}] [expr {$x + $half}] [expr {$gate_y + 0.115}]

    # Join both sources and the crossbar's middle terminal
    via1 [expr {$x - $cascode_contact}] $bus_y
    via1 [expr {$x + $cascode_contact}] $bus_y
    via1 $x $switch_y
    rect m2 [expr {$x - 0.13}] [expr {$switch_y - 0.18}] [expr {$x + 0.13}] [expr {$bus_y + 0.13}]
}

# Bring the output cascode's drain up for its label
rect m1 [expr {$cascode_x - 0.115}] [expr {$cascode_y - 2.0}] [expr {$cascode_x + 0.115}] [expr {$cascode_y + 2.0}]

# Place the capacitors over the pair, mirrored
place mirror_p_cap -$cap_x $cap_y
place mirror_p_cap $cap_x $cap_y h

foreach side {-1 1} {
    # Bring the bottom plate up to the cascode gate
    set column [expr {$side * 9.0}]
    set landing [expr {$side * ($cascode_x + $cascode_gate)}]
    set hop [expr {$side * $gate_hop}]
    rect m3 [expr {$column - 0.2}] 11.0 [expr {$column + 0.2}] [expr {$gate_y + 0.165}]
    run m3 $column $hop $gate_y 0.165
    via2 $hop $gate_y
    via1 $landing $gate_y
    run m2 $landing $hop $gate_y 0.13

    # Bring the top plate to the source bus
    set column [expr {$side * 11.0}]
    set hop [expr {$side * 10.4}]
    rect m4 [expr {$column - 0.2}] 10.6 [expr {$column + 0.2}] [expr {$bus_y + 0.165}]
    via3 $column $bus_y
    run m3 $column $hop $bus_y 0.3
    via2 $hop $bus_y
    run m2 $hop [expr {$side * ($cascode_x - $cascode_contact)}] $bus_y 0.13
}

# Return the input cascode's drain to the pair's gates down the axis
# The same m2 line carries in to the clamp and the replica in the top corners.
set in_y [expr {$cascode_y + 1.0}]
via1 -$cascode_x $in_y
via2 0 $in_y
run m2 [expr {$clamp_x + [column 1]}] $replica_device_x $in_y 0.13
rect m3 -0.2 [expr {$finger_contact_y - 0.165}] 0.2 [expr {$in_y + 0.165}]
via1 -0.6 $finger_contact_y
via2 0 $finger_contact_y
run m2 -0.6 0 $finger_contact_y 0.13

puts "mirror_p: placing the amplifier"

# Place the clamp and the replica in the core's top corners
# Both sources reach the ring's sides through the vdd risers below.
place mirror_p_clamp $clamp_x $corner_y
place mirror_p_replica $replica_device_x $corner_y
set clamp_source [expr {$clamp_x - [column 1]}]
set clamp_drain [expr {$clamp_x + [column 1]}]
set replica_drain [expr {$replica_device_x - [column 6]}]
set replica_source [expr {$replica_device_x + [column 6]}]
run m1 $ring_left $clamp_source $corner_y 0.2
run m1 $replica_source $ring_right $corner_y 0.2
via1 $clamp_drain $corner_y
rise m2 $clamp_drain $corner_y $in_y 0.13
set replica_gate_y [expr {$corner_y + [strip p 1.2]}]
via1 $replica_device_x $replica_gate_y
rise m2 $replica_device_x $replica_gate_y $in_y 0.13

# Carry vdd up both sides of the core to the PMOS ring
foreach x [list $ring_left $ring_right] {
    rect m1 [expr {$x - 0.115}] [expr {$ring_top - 0.2}] [expr {$x + 0.115}] [expr {$pmos_ring_bottom + 0.2}]
}

# Place the PMOS zone and its ring
place mirror_p_pmos_ring 0 [expr {($pmos_ring_top + $pmos_ring_bottom) / 2.0}]
lassign $pmos_rows bias_row mirror_row diode_row
set pmos_devices [list \
    mirror_p_casc_bias -1 $bias_row 1 \
    mirror_p_floor_source 1 $bias_row 2 \
    mirror_p_load -1 $mirror_row 0.42 \
    mirror_p_load 1 $mirror_row 0.42 \
    mirror_p_load -1 $diode_row 0.42 \
    mirror_p_load 1 $diode_row 0.42]
set inside [expr {$column_x - [column 20]}]
set outside [expr {$column_x + [column 20]}]
set strip_end [expr {$column_x - [strip_half 20]}]
foreach {cell side y width} $pmos_devices {
    place $cell [expr {$side * $column_x}] $y

    # Tie the source to the ring's side
    set half [expr {min($width / 2.0, 0.2)}]
    rect m1 [expr {$side * ($outside - 0.115)}] [expr {$y - $half}] \
        [expr {$side * ($ring_right + 0.115)}] [expr {$y + $half}]
}

# Make MG1 a diode on bias_casc
tie -$strip_end -$inside [expr {$bias_row + [strip p 1]}] $bias_row

# Make MDS and MDK diodes, and give MOS and MOK their gates
foreach side {-1 1} {
    set diode_strip [expr {$diode_row - [strip p 0.42]}]
    set mirror_strip [expr {$mirror_row + [strip p 0.42]}]
    tie [expr {$side * $strip_end}] [expr {$side * $inside}] $diode_strip $diode_row
    set x [expr {$side * ($strip_end + 0.6)}]
    rect m1 [expr {$x - 0.115}] [expr {$mirror_strip - 0.115}] [expr {$x + 0.115}] [expr {$diode_strip + 0.115}]
}

# Cover the core and the PMOS zone with one n-well
rect nwell [expr {$ring_left - 0.265}] [expr {$ring_bottom - 0.27}] \
    [expr {$ring_right + 0.265}] [expr {$pmos_ring_top + 0.265}]

# Place the NMOS zone and its ring
place mirror_p_nmos_ring 0 [expr {($nmos_ring_top + $nmos_ring_bottom) / 2.0}]
lassign $nmos_rows input_row fold_row floor_row
place mirror_p_unit $bias_x $input_row
place mirror_p_input -$pair_x $input_row
place mirror_p_input $pair_x $input_row
place mirror_p_unit $tail_x $input_row
place mirror_p_unit $replica_x $input_row
foreach {cell side y width} [list \
    mirror_p_fold -1 $fold_row 0.6 \
    mirror_p_fold 1 $fold_row 0.6 \
    mirror_p_floor_diode -1 $floor_row 4 \
    mirror_p_floor_tail 1 $floor_row 1] {
    place $cell [expr {$side * $column_x}] $y

    # Tie the source to the ring's side
    set half [expr {min($width / 2.0, 0.2)}]
    rect m1 [expr {$side * ($outside - 0.115)}] [expr {$y - $half}] \
        [expr {$side * ($ring_right + 0.115)}] [expr {$y + $half}]
}

# Tie the sources of MGN and MRD to the ring
set bias_source [expr {$bias_x - [column 4]}]
set bias_drain [expr {$bias_x + [column 4]}]
set replica_unit_drain [expr {$replica_x - [column 4]}]
set replica_unit_source [expr {$replica_x + [column 4]}]
run m1 $ring_left $bias_source $input_row 0.2
run m1 $replica_unit_source $ring_right $input_row 0.2

# Tie the source of MRT to the ring in m2
# It is boxed in by the gate strips of MRT and MRD, so it leaves through a via.
set tail_drain [expr {$tail_x - [column 4]}]
set tail_source [expr {$tail_x + [column 4]}]
via1 $tail_source $input_row
via1 $ring_right $input_row
run m2 $tail_source $ring_right $input_row 0.13

# Make MRD a diode on replica and give MRT its gate
set unit_strip [expr {$input_row - [strip n 1]}]
set unit_end [expr {$tail_x + [strip_half 4]}]
set replica_end [expr {$replica_x - [strip_half 4]}]
tie $replica_end $replica_unit_drain $unit_strip [expr {$input_row - 0.4}]
run m1 $unit_end $replica_end $unit_strip 0.115

# Join the sources of MIN and MIO on amp_tail with the drain of MRT
set input_drain [expr {$pair_x - [column 8]}]
set input_source [expr {$pair_x + [column 8]}]
set tail_y [expr {$input_row + 0.64}]
run m1 $input_source $tail_drain $input_row 0.2
via1 -$input_drain $tail_y
via1 $input_source $tail_y
run m2 -$input_drain $input_source $tail_y 0.13

# Make MNF a diode on amp_fold and give MNO its gate
set fold_strip [expr {$fold_row + [strip n 0.6]}]
tie $strip_end $inside $fold_strip $fold_row
run m1 -$strip_end $strip_end $fold_strip 0.115

# Make MFD a diode on floor and give MFT its gate
set floor_strip [expr {$floor_row - [strip n 4]}]
set floor_tail_strip [expr {$floor_row - [strip n 1]}]
tie -$strip_end -$inside $floor_strip [expr {$floor_row - 1.5}]
rect m1 [expr {-$inside - 0.115}] [expr {$floor_tail_strip - 0.115}] \
    [expr {$strip_end + 0.03}] [expr {$floor_tail_strip + 0.115}]

puts "mirror_p: wiring the amplifier"

# Connect amp_source from MDS to MIN
set landing_y [expr {$input_row - 0.66}]
via1 -$inside $diode_row
via1 -$input_source $landing_y
run m2 -$inside -$input_source $diode_row 0.13
rise m2 -$input_source $diode_row $landing_y 0.13

# Connect amp_sink from MDK to MIO
via1 $inside $diode_row
via1 $input_drain $landing_y
rect m2 [expr {$input_drain - 0.13}] [expr {$diode_row - 0.13}] [expr {$inside + 0.13}] [expr {$landing_y + 0.13}]

# Connect bias_casc from MG1 to MGN and down to the input cascode's gate
via1 -$inside $bias_row
via1 $bias_drain $input_row
run m2 -$inside $bias_drain $bias_row 0.13
rise m2 $bias_drain $bias_row $input_row 0.13
rise m2 -$gate_hop $gate_y $bias_row 0.13

# Connect reg from MOS to MNO and amp_fold from MOK to MNF in m3
foreach side {-1 1} {
    set x [expr {$side * $inside}]
    set riser [expr {$side * 1.4}]
    foreach y [list $mirror_row $fold_row] {
        via1 $x $y
        via2 $riser $y
        run m2 $x $riser $y 0.13
    }
    rise m3 $riser $mirror_row $fold_row 0.15
}

# Connect floor from MFL to MFD up the axis
foreach {x y} [list $inside $bias_row -$inside $floor_row] {
    via1 $x $y
    via2 0 $y
    run m2 $x 0 $y 0.13
}
rise m3 0 $bias_row $floor_row 0.15

# Connect amp_tail from MFT down to the input pair's sources
set tail_riser 2.5
via1 $inside $floor_row
run m2 $inside $tail_riser $floor_row 0.13
rise m2 $tail_riser $tail_y $floor_row 0.13

# Bring drain_in and drain_out up to the input pair's gates
set input_strip [expr {$input_row - [strip n 2]}]
foreach side {-1 1} {
    set x [expr {$side * $riser_x}]
    via2 $x $bus_y
    stack $x $input_strip
    rise m3 $x $bus_y $input_strip 0.15
}

# Bring replica from MRE up to the gate of MRD
set replica_turn 29.5
set replica_strip [expr {$input_row + [strip n 1]}]
stack $replica_drain $corner_y
stack $replica_x $replica_strip
rise m3 $replica_drain $corner_y $replica_turn 0.15
run m3 $replica_drain $replica_x $replica_turn 0.15
rise m3 $replica_x $replica_turn $replica_strip 0.15

# Place CC over the left half, turned so that its bottom plate contact is on top
# Every m3 wire that is not a plate must stay 1.34 um from the MIM layer, so the capacitor keeps
# clear of the core's bias_casc hop and of the drain_in riser.
place mirror_p_pole_cap $pole_x $pole_y 90

# Tie the bottom plate to vdd on the PMOS ring's side
set plate_y 25.0
rect m3 [expr {$ring_left - 0.19}] [expr {$plate_y - 0.2}] [expr {$pole_x - 8.0}] [expr {$plate_y + 0.2}]
via2 $ring_left $plate_y
via1 $ring_left $plate_y

# Bring the top plate to the reg riser
set top_plate_y 30.0
rect m4 [expr {$pole_x + 7.0}] [expr {$top_plate_y - 0.3}] -1.4 [expr {$top_plate_y + 0.3}]
via3 -1.4 $top_plate_y

# Label the ports in the schematic's order
set bias_strip [expr {$input_row + [strip n 1]}]
pin vdd metal2 [expr {$ring_left + 0.5}] 1.5 1
pin vss metal1 $ring_left [expr {($nmos_ring_top + $nmos_ring_bottom) / 2.0}] 2
pin in metal1 [expr {$gate_left + 0.5}] $finger_contact_y 3
pin out metal1 $cascode_x $cascode_y 4
pin vbn metal1 $bias_x $bias_strip 5
pin vbp metal1 [expr {$column_x + 5.0}] [expr {$bias_row + [strip p 2]}] 6
pin pa metal2 0 $pa_y 7
pin pb metal1 0 $pb_y 8
pin reg metal3 -1.4 [expr {($mirror_row + $fold_row) / 2.0}] 9
pin casc metal1 [expr {$cascode_x - $cascode_gate}] $gate_y 10
pin bias_en metal1 $clamp_x [expr {$corner_y + [strip p 0.42]}] 11

puts "mirror_p: writing mirror_p.gds"
gds write mirror_p
quit -noprompt
