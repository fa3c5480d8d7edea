# Swap phase driver

set cell swap_driver

# Offsets in the kit's drawings
# A device drawn with one gate contact has its diffusion off the origin by these amounts.
set n_shift -0.155
set p_shift 0.18
set contact_offset 0.145
set n_gate_offset 0.275
set p_gate_offset 0.32
set diff_overhang 0.29

# Floorplan
# NMOS sit on the vss rail and PMOS hang from the vdd rail. Their gate contacts face the
# channel between the rows, where phase, delayed and the outputs run on m2.
set gap 0.5
set margin 0.35
set vss_y 0.0
set n_bottom 0.6
set track_y [dict create phase 2.15 local 2.65 delayed 3.15]
set well_bottom 2.65
set p_top 5.6
set vdd_y 6.2
set well_top 6.65
set rail_half 0.24
set tap_half 0.25

# Columns from left to right, each an NMOS and a PMOS as width and length in um
set columns {
    buffer_1 {0.42 0.5} {0.84 0.5}
    buffer_2 {0.42 0.5} {0.84 0.5}
    delay_1 {0.42 12} {0.42 4.5}
    delay_2 {0.42 12} {0.42 4.5}
    delay_3 {0.42 1} {0.42 1}
    delay_4 {0.42 0.5} {0.84 0.5}
    inverter_a {0.42 0.5} {0.84 0.5}
    nand_1 {0.84 0.5} {0.84 0.5}
    nand_2 {0.84 0.5} {0.84 0.5}
    nor_1 {0.42 0.5} {1.68 0.5}
    nor_2 {0.42 0.5} {1.68 0.5}
    inverter_b {0.42 0.5} {0.84 0.5}
}

proc um {value} {
    return [format %.3fum $value]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc paint_via1 {x y} {
    paint_rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc device_name {type size} {
    global cell
    lassign $size width length
    return [string map {. p} ${cell}_${type}_w${width}_l${length}]
}

# Draw each device size once, gate contact toward the channel
proc draw_device {type size} {
    set name [device_name $type $size]
    if {[cellname list exists $name] != 0} {
        return $name
    }
    lassign $size width length
    set generator sky130::sky130_fd_pr__${type}_01v8
    set top [expr {$type eq "nfet"}]
    load $name
    box values 0 0 0 0
    ${generator}_draw [dict merge [${generator}_defaults] \
        [list w $width l $length nf 1 guard 0 topc $top botc [expr {1 - $top}]]]
    return $name
}

# Paint a tap strip under its rail
# The strip stops 0.2 um short of the cell's sides, so the well encloses the n-tap.
proc paint_tap {diffusion contact width y} {
    global tap_half rail_half
    set x1 0.2
    set x2 [expr {$width - 0.2}]
    paint_rect $diffusion $x1 [expr {$y - $tap_half}] $x2 [expr {$y + $tap_half}]
    paint_rect li [expr {$x1 + 0.12}] [expr {$y - 0.165}] [expr {$x2 - 0.12}] [expr {$y + 0.165}]
    paint_rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    paint_rect mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    paint_rect m1 0 [expr {$y - $rail_half}] $width [expr {$y + $rail_half}]
}

proc pin {name index layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# Column geometry
# Side -1 is a device's left contact and 1 its right one.
proc column {name} {
    global column_data
    return [dict get $column_data $name]
}

proc device_x {name type} {
    set data [column $name]
    if {$type eq "nfet"} {
        return [dict get $data x]
    }
    return [expr {[dict get $data x] + [dict get $data offset]}]
}

proc contact_x {name type side} {
    global contact_offset
    set length [lindex [dict get [column $name] $type] 1]
    return [expr {[device_x $name $type] + $side * ($length / 2.0 + $contact_offset)}]
}

proc n_gate_y {name} {
    global n_bottom n_gate_offset
    return [expr {$n_bottom + [lindex [dict get [column $name] nfet] 0] + $n_gate_offset}]
}

proc diffusion_span {name type} {
    global n_bottom p_top
    set width [lindex [dict get [column $name] $type] 0]
    if {$type eq "nfet"} {
        return [list $n_bottom [expr {$n_bottom + $width}]]
    }
    return [list [expr {$p_top - $width}] $p_top]
}

# Run a source to its rail
proc to_rail {name type side} {
    global vss_y vdd_y
    set x [contact_x $name $type $side]
    lassign [diffusion_span $name $type] bottom top
    if {$type eq "nfet"} {
        paint_rect m1 [expr {$x - 0.115}] $vss_y [expr {$x + 0.115}] $top
    } else {
        paint_rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $vdd_y
    }
}

# Run a drain into the channel and return the x of its stub
# The stub steps out by 0.08 um, because straight up it would pass the gate contact's m1 at
# 0.05 um. Its center stays on the 5 nm grid, or Magic finds no room for a via cut there.
proc drain_stub {name type side y} {
    set x [contact_x $name $type $side]
    lassign [diffusion_span $name $type] bottom top
    set inner [expr {$x - $side * 0.015}]
    set outer [expr {$x + $side * 0.195}]
    if {$type eq "nfet"} {
        paint_rect m1 $inner $bottom $outer $y
    } else {
        paint_rect m1 $inner $y $outer $top
    }
    return [expr {$x + $side * 0.09}]
}

# Join the NMOS and PMOS drains on one side of a column
proc drain_pair {name side} {
    global p_top
    set x [drain_stub $name nfet $side $p_top]
    drain_stub $name pfet $side $p_top
    return $x
}

# Join both gates of a column over the PMOS and return its x
proc gate {name} {
    global p_top p_gate_offset
    set x [device_x $name pfet]
    set top [expr {$p_top - [lindex [dict get [column $name] pfet] 0] - $p_gate_offset}]
    paint_rect m1 [expr {$x - 0.115}] [n_gate_y $name] [expr {$x + 0.115}] $top
    return $x
}

# Join a column's output to the next column's gates and return the x of their join
# The link runs level with the NMOS gate contact, 0.16 um above that column's source contact.
proc link {left right} {
    set x [drain_pair $left 1]
    set y [n_gate_y $right]
    set length [lindex [dict get [column $right] nfet] 1]
    set end [expr {[device_x $right nfet] - $length / 2.0 + 0.1}]
    paint_rect m1 [expr {$x - 0.105}] [expr {$y - 0.115}] $end [expr {$y + 0.115}]
    return [gate $right]
}

# Join a right contact to the next column's left contact
proc jumper {left right type} {
    lassign [diffusion_span $left $type] bottom top
    paint_rect m1 [expr {[contact_x $left $type 1] - 0.115}] $bottom \
        [expr {[contact_x $right $type -1] + 0.115}] $top
}

# Drop vias on a track and run it between them
proc track {name args} {
    global track_y
    set y [dict get $track_y $name]
    foreach x $args {
        paint_via1 $x $y
    }
    paint_rect m2 [expr {[tcl::mathfunc::min {*}$args] - 0.16}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$args] + 0.16}] [expr {$y + 0.16}]
}

# Draw the devices
puts "$cell: drawing the devices"
foreach {name nfet pfet} $columns {
    draw_device nfet $nfet
    draw_device pfet $pfet
}

load $cell
snap internal

# Place the columns
# A shorter PMOS sits at the right end of its column, so both drains line up with the next
# column's gate and the output runs no further than the gap between the columns.
set x $margin
set column_data [dict create]
foreach {name nfet pfet} $columns {
    set half [expr {max([lindex $nfet 1], [lindex $pfet 1]) / 2.0 + $diff_overhang}]
    set x [expr {$x + $half}]
    set offset [expr {max(0, [lindex $nfet 1] - [lindex $pfet 1]) / 2.0}]
    dict set column_data $name [dict create x $x offset $offset nfet $nfet pfet $pfet]
    box values 0 0 0 0
    getcell [device_name nfet $nfet] child 0 0 parent [um $x] \
        [um [expr {$n_bottom + [lindex $nfet 0] / 2.0 - $n_shift}]]
    box values 0 0 0 0
    getcell [device_name pfet $pfet] child 0 0 parent [um [expr {$x + $offset}]] \
        [um [expr {$p_top - [lindex $pfet 0] / 2.0 - $p_shift}]]
    set x [expr {$x + $half + $gap}]
}
set width [expr {$x - $gap + $margin}]

# Draw the well and the tap strips
paint_rect nwell 0 $well_bottom $width $well_top
paint_tap psd psc $width $vss_y
paint_tap nsd nsc $width $vdd_y

# Tie the sources to the rails
puts "$cell: wiring [dict size $column_data] columns"
foreach name {buffer_1 buffer_2 delay_1 delay_2 delay_3 delay_4 nor_1 inverter_b} {
    to_rail $name nfet -1
    to_rail $name pfet -1
}
foreach name {inverter_a nand_2} {
    to_rail $name nfet 1
    to_rail $name pfet 1
}
to_rail nand_1 pfet 1
to_rail nor_2 nfet -1

# Join the series pairs on nand_mid and nor_mid
jumper nand_1 nand_2 nfet
jumper nor_1 nor_2 pfet

# Wire the input buffer and the delay chain
# Each stage feeds the next on m1 alone, which keeps wiring off the slow delay nodes.
set local [dict get $track_y local]
set swap_x [gate buffer_1]
track local $swap_x
link buffer_1 buffer_2
link delay_1 delay_2
link delay_2 delay_3
link delay_3 delay_4
track phase [link buffer_2 delay_1] [gate nand_1] [gate nor_1]
track delayed [drain_pair delay_4 1] [gate nand_2] [gate nor_2]

# Wire the NAND and NOR to their inverters
# The NOR half mirrors the NAND half with NMOS and PMOS exchanged, so na and pb reach their
# inverters through the same length of track.
set na_x [gate inverter_a]
set pb_x [gate inverter_b]
track local $na_x [drain_pair nand_1 -1] [drain_stub nand_2 pfet -1 $local]
track local [drain_stub nor_1 nfet 1 $local] [drain_pair nor_2 1] $pb_x
set pa_x [drain_pair inverter_a -1]
set nb_x [drain_pair inverter_b 1]
track local $pa_x
track local $nb_x

# Label the ports in the schematic's order
pin vdd 1 m1 [expr {$width / 2.0}] $vdd_y
pin vss 2 m1 [expr {$width / 2.0}] $vss_y
pin swap 3 m2 $swap_x $local
pin na 4 m2 $na_x $local
pin nb 5 m2 $nb_x $local
pin pa 6 m2 $pa_x $local
pin pb 7 m2 $pb_x $local

# Write the GDS
select top cell
puts [format "%s: writing %s.gds, %.3f um by %.3f um" $cell $cell \
    [magic::i2u [box width]] [magic::i2u [box height]]]
gds write $cell
quit -noprompt
