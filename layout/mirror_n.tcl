# NMOS mirror

set cell mirror_n

# Offsets in the kit's drawings
set finger_end 5.29
set finger_contact 5.03
set finger_gate 1.275
set finger_pad 1.39
set finger_side 1.44
set switch_offset 0.155
set switch_gate 0.485
set switch_pad 0.145
set cascode_source 1.29
set cascode_top 2.655
set cascode_pad 2.505
set plate_half_width 5.93
set plate_half_height 5.2
set top_plate_half_height 4.805
set n_shift 0.155
set p_shift 0.18
set n_gate_offset 0.275
set p_gate_offset 0.32
set contact_offset 0.145
set cc_half_width 8.93
set cc_half_height 8.2
set cc_plate_half_height 8.0

# Floorplan
# The pair's gate centers lie on x = 0 to 5 pitches at y = 0. The drain buses run above the
# switch row and the clock buses below it, and na and nb cross no wire of drain_a or
# drain_b.
set pitch 3.2
set guard_margin 0.6
set cap_dx 6.15
set switch_y -8.1
set bus_y [dict create drain_b -6.55 drain_a -7.25 na [expr {$switch_y - 0.9}] nb [expr {$switch_y - 1.6}]]
set foot_y [expr {$switch_y - 2.3}]
set io_y [expr {$foot_y - 0.7}]
set cascode_y [expr {$io_y - 0.5 - $cascode_top}]
set gate_y [expr {$cascode_y - $cascode_pad - 0.49}]
set ring_bottom [expr {$gate_y - 0.85}]
set in_x -2.9

# Floorplan of the regulation amplifier below the core
# Rows of devices run across the cell with their gates horizontal, NMOS in the core's
# substrate and PMOS in one n-well below. Values are gate centers.
set amp_half_width 11.0
set row_y [dict create \
    bias_upper -19.0 bias_lower -21.1 floor_sink -22.9 small -24.4 load_in -25.7 load_out -27.4 \
    helpers -30.7 input -33.9 tail -36.2 floor -39.9]
set n_ring_bottom -28.1
set p_ring_top -28.9
set p_ring_bottom -42.3
set well_margin 0.265
set cc_pad_clearance 1.36
set vss_bar_y -23.75
set vdd_bar_y -32.1
set tail_bar_y -35.3
set track_x [dict create \
    drain_in 6.0 drain_out 10.0 floor 14.5 replica 0.155 disabled 17.205 bias_en 17.62 \
    bias_casc -3.78]
set disabled_y -23.35
set shield_y $switch_y

proc um {value} {
    return [format %.3fum $value]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_square {layer x y half} {
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc paint_via1 {x y} {
    paint_square m1 $x $y 0.16
    paint_square m2 $x $y 0.16
    paint_square via1 $x $y 0.13
}

proc paint_via2 {x y} {
    paint_square m2 $x $y 0.19
    paint_square m3 $x $y 0.3
    paint_square via2 $x $y 0.14
}

proc paint_via3 {x y} {
    paint_square m3 $x $y 0.3
    paint_square m4 $x $y 0.3
    paint_square via3 $x $y 0.16
}

proc draw_device {name generator parameters} {
    load $name
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc place {name orientation x y} {
    box values 0 0 0 0
    getcell $name {*}$orientation child 0 0 parent [um $x] [um $y]
}

proc tap_ring {x y width height parameters} {
    box values [um $x] [um $y] [um $x] [um $y]
    sky130::guard_ring $width $height $parameters
}

proc pin {name index layer x y} {
    paint_square $layer $x $y 0.1
    label $name c $layer
    port make $index
}

proc label_net {name layer x y} {
    paint_square $layer $x $y 0.1
    label $name c $layer
}

proc paint_mcon {x y} {
    paint_square li $x $y 0.085
    paint_square mcon $x $y 0.085
    paint_square m1 $x $y 0.16
}

# Draw one amplifier device with a single gate contact
# side is 1 for a contact above the channel and -1 for one below.
proc draw_mos {name generator kind w l side} {
    global device
    draw_device $name $generator [list w $w l $l nf 1 guard 0 \
        topc [expr {$side > 0}] botc [expr {$side < 0}]]
    dict set device $name [dict create kind $kind w $w l $l side $side]
}

# Place an amplifier device by the center of its gate and note its terminals
# The kit draws a single-contact device off its origin, and h or 180 puts the drain on the
# right.
proc place_mos {name drawing orientation x y} {
    global device mos n_shift p_shift n_gate_offset p_gate_offset contact_offset
    set shape [dict get $device $drawing]
    set kind [dict get $shape kind]
    set half_w [expr {[dict get $shape w] / 2.0}]
    set half_l [expr {[dict get $shape l] / 2.0}]
    set side [dict get $shape side]
    set flip_x [expr {$orientation in {h 180} ? 1 : -1}]
    set flip_y [expr {$orientation in {v 180} ? -1 : 1}]
    set shift [expr {$kind eq "n" ? $n_shift : $p_shift}]
    set offset [expr {$kind eq "n" ? $n_gate_offset : $p_gate_offset}]
    place $drawing $orientation $x [expr {$y + $flip_y * $side * $shift}]
    set column [expr {$half_l + $contact_offset}]
    dict set mos $name [dict create x $x y $y half_w $half_w half_l $half_l \
        drain [expr {$x + $flip_x * $column}] source [expr {$x - $flip_x * $column}] \
        gate [expr {$y + $flip_y * $side * ($half_w + $offset)}]]
}

proc mos_get {name key} {
    global mos
    return [dict get $mos $name $key]
}

# Merge the facing gate contacts of two stacked rows
proc merge_gates {upper lower} {
    set top [expr {[mos_get $upper gate] + 0.115}]
    set bottom [expr {[mos_get $lower gate] - 0.115}]
    set half [expr {[mos_get $upper half_l] - 0.02}]
    paint_rect m1 [expr {[mos_get $upper x] - $half}] $bottom [expr {[mos_get $upper x] + $half}] $top
}

# Tie a drain column to the gate contact beside it
proc tie_diode {name} {
    set x [mos_get $name drain]
    set y [mos_get $name y]
    set gate [mos_get $name gate]
    set side [expr {$x < [mos_get $name x] ? 1 : -1}]
    set edge [expr {[mos_get $name x] - $side * ([mos_get $name half_l] - 0.02)}]
    set toward [expr {$gate > $y ? 1 : -1}]
    paint_rect m1 [expr {$x - $side * 0.115}] [expr {$y + $toward * ([mos_get $name half_w] - 0.1)}] \
        [expr {$edge + $side * 0.05}] [expr {$gate + $toward * 0.115}]
}

# Draw each device once
# Every pair finger, switch and cascode is an instance of one drawing, which keeps equal
# devices identical whatever the wiring.
draw_device ${cell}_finger sky130_fd_pr__nfet_01v8_lvt {w 2 l 10 nf 1 guard 0}
draw_device ${cell}_switch sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
draw_device ${cell}_cascode sky130_fd_pr__nfet_01v8 {w 5 l 1 nf 2 guard 0 topc 0 botc 1}
draw_device ${cell}_mim sky130_fd_pr__cap_mim_m3_1 {w 10 l 10}
draw_device ${cell}_cc sky130_fd_pr__cap_mim_m3_1 {w 16 l 16}
set device [dict create]
draw_mos ${cell}_bias_leg sky130_fd_pr__nfet_01v8 n 1 20 -1
draw_mos ${cell}_load sky130_fd_pr__nfet_01v8 n 0.6 20 -1
draw_mos ${cell}_replica sky130_fd_pr__nfet_01v8_lvt n 0.42 10 -1
draw_mos ${cell}_clamp sky130_fd_pr__nfet_01v8 n 0.42 1 1
draw_mos ${cell}_enable_n sky130_fd_pr__nfet_01v8 n 0.42 0.5 -1
draw_mos ${cell}_cascode_bias sky130_fd_pr__pfet_01v8 p 2 4 1
draw_mos ${cell}_replica_load sky130_fd_pr__pfet_01v8 p 1 4 1
draw_mos ${cell}_enable_p sky130_fd_pr__pfet_01v8 p 0.84 0.5 1
draw_mos ${cell}_input sky130_fd_pr__pfet_01v8 p 2 8 1
draw_mos ${cell}_tail sky130_fd_pr__pfet_01v8 p 1 20 -1
draw_mos ${cell}_floor sky130_fd_pr__pfet_01v8 p 4 20 -1

load $cell
snap internal

# Place the pair as MDL MA1 MB1 MB2 MA2 MDR
# Each finger is turned so that its gate runs vertically, with the upper end on vss and the
# lower end on its drain.
for {set k 0} {$k < 6} {incr k} {
    place ${cell}_finger 90 [expr {$k * $pitch}] 0
    set x$k [expr {$k * $pitch}]
}
set columns [list $x1 $x2 $x3 $x4]
set middle [expr {2.5 * $pitch}]

# Place the crossbar under the pair fingers
# Each switch sits under the finger whose drain it passes, and the right half is the mirror
# image of the left, so A and B reach drain_in and drain_out alike.
place ${cell}_switch 90 [expr {$x1 + $switch_offset}] $switch_y
place ${cell}_switch 90 [expr {$x2 + $switch_offset}] $switch_y
place ${cell}_switch 90h [expr {$x3 - $switch_offset}] $switch_y
place ${cell}_switch 90h [expr {$x4 - $switch_offset}] $switch_y

# Place the cascodes, MCI on the left and MCO on the right
set xci [expr {($x1 + $x2) / 2.0}]
set xco [expr {($x3 + $x4) / 2.0}]
place ${cell}_cascode {} $xci $cascode_y
place ${cell}_cascode {} $xco $cascode_y

# Place CMI over the left half and CM over the right half
# Their bottom-plate contacts face each other 0.44 um apart, above the 0.4 um that wide m3
# needs.
place ${cell}_mim {} [expr {$middle - $cap_dx}] 0
place ${cell}_mim h [expr {$middle + $cap_dx}] 0

# Draw the tap rings
# The pair ring and the ring around the crossbar and cascodes share one side. Only the top
# side carries m1, and wires cross the other sides on m1.
set ring_parameters [dict merge $sky130::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub viagt 100}]
set ring_width [expr {$x5 + 2 * ($finger_side + $guard_margin)}]
set ring_top [expr {$finger_end + $guard_margin}]
tap_ring $middle 0 $ring_width [expr {2 * $ring_top}] $ring_parameters
tap_ring $middle [expr {($ring_bottom - $ring_top) / 2.0}] $ring_width \
    [expr {-$ring_bottom - $ring_top}] [dict merge $ring_parameters {viagt 0}]

# Tie the dummies and the upper finger ends to the ring
foreach x [list $x0 $x5] {
    paint_rect m1 [expr {$x - $finger_pad}] [expr {-$finger_end}] [expr {$x + $finger_pad}] $ring_top
}
foreach x $columns {
    paint_rect m1 [expr {$x - 1.0}] $finger_contact [expr {$x + 1.0}] $ring_top
}

# Join the pair gates on in
paint_rect m2 [expr {$in_x - 0.15}] -0.2 [expr {$x4 + 1.5}] 0.2
foreach x $columns {
    paint_via1 [expr {$x - $finger_gate}] 0
    paint_via1 [expr {$x + $finger_gate}] 0
}

# Run the drains down to the switches
foreach x $columns net {drain_a drain_b drain_b drain_a} {
    paint_rect m1 [expr {$x - 0.15}] [expr {-$finger_contact - 0.07}] [expr {$x + 0.15}] \
        [expr {$switch_y + 0.2}]
    paint_via1 $x [dict get $bus_y $net]
}

# Run the switch gates down to na and nb
foreach x $columns side {1 1 -1 -1} net {na nb na nb} {
    set stub [expr {$x + $side * $switch_gate}]
    paint_rect m1 [expr {$stub - 0.115}] [expr {$switch_y + $switch_pad}] [expr {$stub + 0.115}] \
        [expr {[dict get $bus_y $net] - 0.16}]
    paint_via1 $stub [dict get $bus_y $net]
}

# Lay the four buses at equal lengths
# drain_a and drain_b each span all four columns and load the two drains alike.
dict for {net y} $bus_y {
    paint_rect m2 [expr {$x1 - 0.3}] [expr {$y - 0.2}] [expr {$x4 + 0.3}] [expr {$y + 0.2}]
}

# Join the switches to the cascode sources
foreach xc [list $xci $xco] left [list $x1 $x3] right [list $x2 $x4] {
    foreach x [list $left $right] side {-1 1} {
        set source [expr {$xc + $side * $cascode_source}]
        paint_rect m1 [expr {$x - 0.15}] [expr {$foot_y - 0.16}] [expr {$x + 0.15}] [expr {$switch_y - 0.2}]
        paint_rect m1 [expr {$x + $side * 0.15}] [expr {$foot_y - 0.16}] \
            [expr {$source - $side * 0.115}] [expr {$foot_y + 0.16}]
        paint_rect m1 [expr {$source - 0.115}] [expr {$cascode_y + $cascode_top - 0.05}] \
            [expr {$source + 0.115}] [expr {$foot_y + 0.16}]
        paint_via1 $x $foot_y
    }
    paint_rect m2 [expr {$left - 0.16}] [expr {$foot_y - 0.2}] [expr {$right + 0.16}] [expr {$foot_y + 0.2}]
}

# Bring in and out to the cell sides
set out_x [expr {2 * $middle - $in_x}]
foreach xc [list $xci $xco] edge [list $in_x $out_x] {
    paint_rect m1 [expr {$xc - 0.115}] [expr {$cascode_y + $cascode_top - 0.05}] [expr {$xc + 0.115}] $io_y
    paint_via1 $xc $io_y
    paint_rect m2 $xc [expr {$io_y - 0.15}] $edge [expr {$io_y + 0.15}]
    paint_square m2 $edge $io_y 0.15
}
paint_rect m2 [expr {$in_x - 0.15}] $io_y [expr {$in_x + 0.15}] 0.2

# Join each cascode's gate fingers and lift them to m3
foreach xc [list $xci $xco] side {1 -1} {
    paint_rect m1 [expr {$xc - 1.125}] [expr {$gate_y - 0.245}] [expr {$xc + 1.125}] \
        [expr {$cascode_y - $cascode_pad}]
    paint_via1 [expr {$xc - $side * 0.45}] $gate_y
    paint_rect m2 [expr {$xc - 0.61}] [expr {$gate_y - 0.19}] [expr {$xc + 0.61}] [expr {$gate_y + 0.19}]
    paint_via2 [expr {$xc + $side * 0.35}] $gate_y
}

# Run the bottom plates to the cascode gates
set plate_edge [expr {$cap_dx + $plate_half_width}]
foreach xc [list $xci $xco] side {1 -1} {
    set edge [expr {$middle - $side * $plate_edge}]
    paint_rect m3 $edge [expr {$gate_y - 0.3}] [expr {$edge + $side * 0.6}] [expr {-$plate_half_height + 0.2}]
    paint_rect m3 $edge [expr {$gate_y - 0.3}] [expr {$xc + $side * 0.35}] [expr {$gate_y + 0.3}]
}

# Bring the top plates down to drain_in and drain_out
foreach xc [list $xci $xco] {
    paint_via2 $xc $foot_y
    paint_via3 $xc $foot_y
    paint_rect m4 [expr {$xc - 0.3}] [expr {$foot_y - 0.3}] [expr {$xc + 0.3}] [expr {-$top_plate_half_height + 0.1}]
}

# Shield drain_a from the na bus
# A grounded m2 line between the drain buses and the clock buses takes up the fringe field
# that coupled na into drain_a alone. It is grounded on the ring's left side.
set shield_left [expr {$middle - $ring_width / 2.0}]
paint_rect m2 $shield_left [expr {$shield_y - 0.15}] [expr {$x4 + 0.3}] [expr {$shield_y + 0.15}]
paint_mcon $shield_left $shield_y
paint_via1 $shield_left $shield_y

# Place the amplifier's NMOS rows
# MG1 and MG2, and MLI and MLO, face each other with their gate contacts, which merge.
# MLI and MLO run in the same direction, so they match.
set left [expr {$middle - $amp_half_width}]
set right [expr {$middle + $amp_half_width}]
place_mos MG1 ${cell}_bias_leg {} $middle [dict get $row_y bias_upper]
place_mos MG2 ${cell}_bias_leg 180 $middle [dict get $row_y bias_lower]
place_mos MFL ${cell}_bias_leg 180 $middle [dict get $row_y floor_sink]
place_mos MPD ${cell}_clamp h -1.5 [dict get $row_y small]
place_mos MRE ${cell}_replica {} 5.3 [dict get $row_y small]
place_mos MPDIN ${cell}_enable_n {} 17.6 [dict get $row_y small]
place_mos MLI ${cell}_load {} $middle [dict get $row_y load_in]
place_mos MLO ${cell}_load v $middle [dict get $row_y load_out]

# Place the amplifier's PMOS rows
# MIN and MIO sit side by side in the same direction, as do MRD and MRT. MIN's source lies
# under MRT's drain, and MIO mirrors MIN's place about the axis.
place_mos MGP ${cell}_cascode_bias {} 0.0 [dict get $row_y helpers]
place_mos MRD ${cell}_replica_load {} 4.87 [dict get $row_y helpers]
place_mos MRT ${cell}_replica_load {} 9.74 [dict get $row_y helpers]
place_mos MPDIP ${cell}_enable_p {} 17.6 [dict get $row_y helpers]
place_mos MIN ${cell}_input {} [expr {[mos_get MRT drain] - 4.0 - $contact_offset}] [dict get $row_y input]
place_mos MIO ${cell}_input {} [expr {2 * $middle - [mos_get MIN x]}] [dict get $row_y input]
place_mos MFT ${cell}_tail h $middle [dict get $row_y tail]
place_mos MFD ${cell}_floor v $middle [dict get $row_y floor]

# Draw the amplifier's tap rings and n-well
# The NMOS ring shares its top side with the core's ring. Both rings carry m1 on their
# left and right sides, where the row ends reach their supply.
set amp_ring [dict merge $ring_parameters {viagt 0 viagl 100 viagr 100}]
tap_ring $middle [expr {($ring_bottom + $n_ring_bottom) / 2.0}] [expr {2 * $amp_half_width}] \
    [expr {$ring_bottom - $n_ring_bottom}] $amp_ring
set well_ring [dict merge $sky130::ruleset \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagt 0 viagb 0 viagl 100 viagr 100}]
tap_ring $middle [expr {($p_ring_top + $p_ring_bottom) / 2.0}] [expr {2 * $amp_half_width}] \
    [expr {$p_ring_top - $p_ring_bottom}] $well_ring
paint_rect nwell [expr {$left - $well_margin}] [expr {$p_ring_bottom - $well_margin}] \
    [expr {$right + $well_margin}] [expr {$p_ring_top + $well_margin}]

# Tie the row ends to their ring sides
foreach {name terminal edge} {
    MG2 source left MFL source left MPD source left MLI source right MLO source right
    MFT source left MFD source right
} {
    set x [mos_get $name $terminal]
    set y [mos_get $name y]
    paint_rect m1 [set $edge] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

# Join the bias leg gates on bias_casc and tie MG1 as a diode
merge_gates MG1 MG2
tie_diode MG1

# Join MG1 to MG2 on bias_stack
paint_via1 [mos_get MG1 source] [mos_get MG1 y]
paint_via1 [mos_get MG2 drain] [mos_get MG2 y]
paint_rect m2 [expr {[mos_get MG1 source] - 0.15}] [mos_get MG2 y] \
    [expr {[mos_get MG1 source] + 0.15}] [mos_get MG1 y]

# Bring bias_casc down the left edge to MG1 and MGP
set bias_line [dict get $track_x bias_casc]
paint_rect m3 [expr {$bias_line - 0.3}] [expr {$gate_y - 0.3}] [expr {$bias_line + 0.3}] \
    [expr {[mos_get MGP y] - 0.3}]
paint_via1 [mos_get MG1 drain] [mos_get MG1 y]
paint_via2 [mos_get MG1 drain] [mos_get MG1 y]
paint_rect m3 $bias_line [expr {[mos_get MG1 y] - 0.15}] [mos_get MG1 drain] [expr {[mos_get MG1 y] + 0.15}]
paint_via2 $bias_line [mos_get MGP y]
paint_rect m2 $bias_line [expr {[mos_get MGP y] - 0.15}] [mos_get MGP drain] [expr {[mos_get MGP y] + 0.15}]
paint_via1 [mos_get MGP drain] [mos_get MGP y]

# Run the floor from MFL's drain to the MFT and MFD gates
set floor_x [dict get $track_x floor]
paint_rect m1 $floor_x [expr {[mos_get MFL y] - 0.16}] [mos_get MFL drain] [expr {[mos_get MFL y] + 0.16}]
paint_via1 $floor_x [mos_get MFL y]
merge_gates MFT MFD
tie_diode MFD
set floor_gate [expr {([mos_get MFT gate] + [mos_get MFD gate]) / 2.0}]
paint_rect m2 [expr {$floor_x - 0.15}] $floor_gate [expr {$floor_x + 0.15}] [mos_get MFL y]
paint_via1 $floor_x $floor_gate

# Ground the sources in the middle of the small row through a short vss bar
paint_rect m1 [mos_get MRE source] [expr {$vss_bar_y - 0.15}] $right [expr {$vss_bar_y + 0.15}]
foreach name {MRE MPDIN} {
    set x [mos_get $name source]
    paint_rect m1 [expr {$x - 0.115}] [mos_get $name y] [expr {$x + 0.115}] $vss_bar_y
}

# Extend in down to MPD's drain and on to MRE's gate
set small_y [dict get $row_y small]
paint_rect m2 [expr {$in_x - 0.15}] [expr {$small_y - 0.15}] [expr {$in_x + 0.15}] $io_y
paint_rect m2 $in_x [expr {$small_y - 0.15}] [mos_get MPD drain] [expr {$small_y + 0.15}]
paint_via1 [mos_get MPD drain] $small_y
set clamp_drain [mos_get MPD drain]
paint_rect m1 [expr {$clamp_drain - 0.115}] [expr {[mos_get MRE gate] - 0.115}] \
    [expr {$clamp_drain + 0.115}] $small_y
paint_rect m1 [expr {$clamp_drain - 0.115}] [expr {[mos_get MRE gate] - 0.115}] \
    [expr {[mos_get MRE x] - 4.9}] [expr {[mos_get MRE gate] + 0.115}]

# Run disabled from MPDIN's drain to MPD's gate on m3 and to MPDIP's drain on m2
set disabled_x [dict get $track_x disabled]
paint_via1 [mos_get MPD x] [mos_get MPD gate]
paint_via2 [mos_get MPD x] [mos_get MPD gate]
paint_via1 $disabled_x $small_y
paint_via2 $disabled_x $small_y
paint_rect m3 [expr {[mos_get MPD x] - 0.3}] [expr {$disabled_y - 0.15}] [expr {$disabled_x + 0.15}] \
    [expr {$disabled_y + 0.15}]
paint_rect m3 [expr {[mos_get MPD x] - 0.3}] [mos_get MPD gate] [expr {[mos_get MPD x] + 0.3}] $disabled_y
paint_rect m3 [expr {$disabled_x - 0.15}] $small_y [expr {$disabled_x + 0.15}] $disabled_y
paint_rect m2 [expr {$disabled_x - 0.1}] [mos_get MPDIP y] [expr {$disabled_x + 0.1}] $small_y
paint_via1 $disabled_x [mos_get MPDIP y]

# Run bias_en between the enable gates
set enable_x [dict get $track_x bias_en]
set enable_pad [expr {[mos_get MPDIN gate] - 0.3}]
paint_rect m1 [expr {$enable_x - 0.16}] [expr {$enable_pad - 0.16}] [expr {$enable_x + 0.16}] [mos_get MPDIN gate]
paint_via1 $enable_x $enable_pad
paint_rect m2 [expr {$enable_x - 0.1}] [mos_get MPDIP gate] [expr {$enable_x + 0.1}] $enable_pad
paint_via1 $enable_x [mos_get MPDIP gate]

# Run replica from MRE's drain to the MRD and MRT gates
set replica_x [dict get $track_x replica]
set replica_gate [mos_get MRD gate]
paint_via1 $replica_x $small_y
paint_rect m2 [expr {$replica_x - 0.15}] [expr {$replica_gate - 0.15}] [expr {$replica_x + 0.15}] $small_y
paint_rect m2 $replica_x [expr {$replica_gate - 0.15}] [expr {[mos_get MRD x] - 1.5}] [expr {$replica_gate + 0.15}]
paint_via1 [expr {[mos_get MRD x] - 1.5}] $replica_gate
paint_rect m1 [expr {[mos_get MRD x] + 1.9}] [expr {$replica_gate - 0.115}] \
    [expr {[mos_get MRT x] - 1.9}] [expr {$replica_gate + 0.115}]
tie_diode MRD

# Join the load gates on amp_mirror and tie MLI as a diode
merge_gates MLI MLO
tie_diode MLI
set mirror_gate [expr {([mos_get MLI gate] + [mos_get MLO gate]) / 2.0}]
paint_via1 [mos_get MIN drain] $mirror_gate
paint_rect m2 [expr {[mos_get MIN drain] - 0.15}] [mos_get MIN y] \
    [expr {[mos_get MIN drain] + 0.15}] $mirror_gate
paint_via1 [mos_get MIN drain] [mos_get MIN y]

# Run reg from MLO's drain to MIO's drain and up to a pad for the CC top plate
# The pad is m3 that is not CC's, so it keeps 1.34 um from CC's top plate (capm.11).
set reg_x [mos_get MIO drain]
set cc_y [expr {$p_ring_bottom - $well_margin + $cc_half_height}]
set reg_pad_y [expr {$cc_y + $cc_plate_half_height + $cc_pad_clearance + 0.3}]
paint_rect m1 [mos_get MLO drain] [expr {[mos_get MLO y] - 0.16}] $reg_x [expr {[mos_get MLO y] + 0.16}]
paint_via1 $reg_x [mos_get MLO y]
paint_rect m2 [expr {$reg_x - 0.15}] [mos_get MIO y] [expr {$reg_x + 0.15}] $reg_pad_y
paint_via1 $reg_x [mos_get MIO y]
paint_via2 $reg_x $reg_pad_y
paint_via3 $reg_x $reg_pad_y

# Run drain_in and drain_out from the cascode sources to the input pair gates
foreach net {drain_in drain_out} name {MIN MIO} {
    set x [dict get $track_x $net]
    paint_rect m2 [expr {$x - 0.15}] [mos_get $name gate] [expr {$x + 0.15}] $foot_y
    paint_via1 $x [mos_get $name gate]
}

# Tie the PMOS sources to the vdd bar
paint_rect m1 $left [expr {$vdd_bar_y - 0.15}] $right [expr {$vdd_bar_y + 0.15}]
foreach name {MGP MRD MRT MPDIP} {
    set x [mos_get $name source]
    paint_rect m1 [expr {$x - 0.115}] $vdd_bar_y [expr {$x + 0.115}] [mos_get $name y]
}

# Join amp_tail from MRT, the input pair and MFT
paint_via1 [mos_get MRT drain] [mos_get MRT y]
paint_rect m2 [expr {[mos_get MRT drain] - 0.15}] [mos_get MIN y] \
    [expr {[mos_get MRT drain] + 0.15}] [mos_get MRT y]
paint_via1 [mos_get MIN source] [mos_get MIN y]
paint_rect m1 [expr {[mos_get MIN source] - 0.115}] [expr {$tail_bar_y - 0.15}] \
    [expr {[mos_get MFT drain] + 0.115}] [expr {$tail_bar_y + 0.15}]
foreach name {MIN MIO} {
    set x [mos_get $name source]
    paint_rect m1 [expr {$x - 0.115}] $tail_bar_y [expr {$x + 0.115}] [mos_get $name y]
}
set x [mos_get MFT drain]
paint_rect m1 [expr {$x - 0.115}] [mos_get MFT y] [expr {$x + 0.115}] $tail_bar_y

# Place CC over the PMOS rows at the foot of the cell
# Its top plate rises on m4 to the reg pad above it, and its bottom plate reaches the NMOS
# ring through a tab at the MLO source.
place ${cell}_cc {} $middle $cc_y
paint_rect m4 [expr {$reg_x - 0.3}] [expr {$cc_y + $cc_plate_half_height - 0.4}] \
    [expr {$reg_x + 0.3}] [expr {$reg_pad_y + 0.3}]
set tab_x [expr {$right - 0.4}]
paint_rect m3 [expr {$middle + $cc_half_width - 0.2}] [expr {[mos_get MLO y] - 0.3}] \
    [expr {$tab_x + 0.3}] [expr {[mos_get MLO y] + 0.3}]
paint_via2 $tab_x [mos_get MLO y]
paint_via1 $tab_x [mos_get MLO y]
paint_rect m1 [mos_get MLO source] [expr {[mos_get MLO y] - 0.16}] $right [expr {[mos_get MLO y] + 0.16}]

# Label the ports in the schematic's order
pin vdd 1 m1 [expr {$middle - 3.0}] $vdd_bar_y
pin vss 2 m1 $middle $ring_top
pin in 3 m2 $in_x -4.0
pin out 4 m2 $out_x $io_y
pin vbn 5 m1 $middle [mos_get MFL gate]
pin vbp 6 m1 [mos_get MGP x] [mos_get MGP gate]
pin na 7 m2 [expr {$x1 - 0.2}] [dict get $bus_y na]
pin nb 8 m2 [expr {$x4 + 0.2}] [dict get $bus_y nb]
pin reg 9 m2 $reg_x [expr {$reg_pad_y - 0.5}]
pin casc 10 m3 [expr {$middle + $plate_edge - 0.3}] $io_y
pin bias_en 11 m2 $enable_x [expr {[mos_get MPDIP gate] + 1.0}]

# Name the inner nets for probes
label_net drain_in m2 [expr {$x1 + 0.6}] $foot_y
label_net drain_out m2 [expr {$x4 - 0.6}] $foot_y
label_net bias_casc m3 $bias_line $io_y

# Write the GDS
select top cell
gds write $cell
quit -noprompt
