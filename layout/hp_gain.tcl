# hp_gain: Rs and RD units in one common-centroid row, M3 below in its own n-well

proc rect {layer x1 y1 x2 y2} {
    set left [format %.3fum [expr {min($x1, $x2)}]]
    set right [format %.3fum [expr {max($x1, $x2)}]]
    set bottom [format %.3fum [expr {min($y1, $y2)}]]
    set top [format %.3fum [expr {max($y1, $y2)}]]
    box $left $bottom $right $top
    paint $layer
}

# Via1 with its metal1 and metal2 grown to the end-of-line enclosure
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# The generators put the lower left corner of the guard ring's centre line
# at the box, so each device is placed from its centre and half that ring.
proc place {x y half_width half_height} {
    set left [format %.3fum [expr {$x - $half_width}]]
    set bottom [format %.3fum [expr {$y - $half_height}]]
    box $left $bottom $left $bottom
}

load hp_gain -force

# resistor row
#
# Fifteen res_high_po units at one pitch, a dummy (X) at each end. Both Rs
# (S) and RD (D) have their centroid on the middle unit.
set pattern {X D S D S D D S D D S D S D X}
set unit_pitch 1.89
set pad_half 0.655
set pad_inner 1.545
set pad_outer 3.65
set res_ring_x 14.5
set res_ring_y 4.245
set track_near 2.1
set track_far 3.1
set wire_half 0.2

proc unit_x {index} {
    global unit_pitch
    return [expr {($index - 7) * $unit_pitch}]
}

proc units_of {kind} {
    global pattern
    return [lreverse [lsearch -all -exact $pattern $kind]]
}

place 0 0 $res_ring_x $res_ring_y
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 xres w 1.41 l 3.2 nx 15 \
    guard 1 viagl 100 viagr 100

# Each string runs from east to west, joined in metal2 over the end pads on
# alternate sides (1 top, -1 bottom). Rs starts at VDD on top of unit 12 and
# ends at S5 below unit 2. RD starts at GOUT below unit 13 and ends at VSS
# below unit 1.
proc join_string {kind side track} {
    global wire_half
    set units [units_of $kind]
    foreach from [lrange $units 0 end-1] to [lrange $units 1 end] {
        set y [expr {$side * $track}]
        rect m2 [expr {[unit_x $from] + $wire_half}] [expr {$y - $wire_half}] \
            [expr {[unit_x $to] - $wire_half}] [expr {$y + $wire_half}]
        via1 [unit_x $from] $y
        via1 [unit_x $to] $y
        set side [expr {-$side}]
    }
}

join_string S -1 $track_far
join_string D 1 $track_near

# dummies covered in metal1 and tied to the guard ring (VSS)
foreach index [units_of X] {
    set x [unit_x $index]
    set ring [expr {$x < 0 ? -$res_ring_x : $res_ring_x}]
    rect m1 [expr {$x - $pad_half}] -$pad_outer [expr {$x + $pad_half}] $pad_outer
    rect m1 $ring -1.0 $x 1.0
}

# enable switch
#
# MEN stands west of the resistor row, between the bottom of RD (unit 1)
# and VSS. Its drains (columns 1 and 3) run east to unit 1 in metal2, its
# sources (0, 2, 4) drop onto its right-hand ring, which is tied to the
# resistor ring. The generator contacts alternate fingers at the top and
# the bottom, so both gate rows are joined on the west side.
set men_pitch 0.48
set men_half_width 1.795
set men_half_height 3.55
set men_x [expr {-$res_ring_x - 0.3 - $men_half_width}]
set men_y 0.0
set men_ring_right [expr {$men_x + $men_half_width - 0.21}]

box [format %.3fum [expr {$men_x - $men_half_width + 0.265}]] [format %.3fum [expr {$men_y - $men_half_height + 0.265}]] \
    [format %.3fum [expr {$men_x - $men_half_width + 0.265}]] [format %.3fum [expr {$men_y - $men_half_height + 0.265}]]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xmen w 5 l 0.15 nf 4 guard 1 viagr 100

proc men_column {index} {
    global men_x men_pitch
    return [expr {$men_x + ($index - 2) * $men_pitch}]
}

set drain_y -1.2
set source_y 1.2
rect m2 [expr {[men_column 1] - 0.16}] [expr {$drain_y - $wire_half}] \
    [expr {[unit_x 1] + 0.16}] [expr {$drain_y + $wire_half}]
foreach index {1 3} {
    via1 [men_column $index] $drain_y
}
via1 [unit_x 1] -2.6
rect m2 [expr {[unit_x 1] - $wire_half}] -2.6 [expr {[unit_x 1] + $wire_half}] $drain_y
rect m2 [expr {[men_column 0] - 0.16}] [expr {$source_y - $wire_half}] \
    [expr {$men_ring_right + 0.16}] [expr {$source_y + $wire_half}]
foreach index {0 2 4} {
    via1 [men_column $index] $source_y
}
via1 $men_ring_right $source_y
rect m1 [expr {$men_ring_right - 0.115}] [expr {$men_y - 0.15}] \
    [expr {-$res_ring_x + 0.115}] [expr {$men_y + 0.15}]

set men_gate_y [expr {$men_y + 2.5 + 0.275}]
set men_via_x [expr {$men_x - 1.4}]
foreach side {1 -1} {
    set y [expr {$men_y + $side * 2.775}]
    rect m1 [expr {$men_via_x - 0.14}] [expr {$y - 0.115}] \
        [expr {[men_column 4] - 0.24}] [expr {$y + 0.115}]
}
rect m1 [expr {$men_via_x - 0.14}] [expr {$men_y - 2.89}] \
    [expr {$men_via_x + 0.14}] [expr {$men_y + 2.89}]
via1 $men_via_x $men_gate_y

# M3
#
# nf = 30 in each of two rows (m = 2), the same 60 fingers of 5 um as the
# schematic. The device is shifted east so that its n-well stays clear of
# the west edge, where the TIA's well will sit.
set m3_x 3.0
set m3_y -13.015
set m3_ring_x 13.92
set m3_ring_y 6.42
set finger_pitch 0.89
set row_offset 3.09
set gate_pad_low 2.705
set gate_pad_high 2.935
set columns 31
set source_bar 4.59
set drain_bar 1.59
set edge_bar 14.1
set link_y -5.3
set tap_y [expr {$m3_y + $m3_ring_y}]

proc column_x {index} {
    global m3_x finger_pitch
    return [expr {$m3_x + ($index - 15) * $finger_pitch}]
}

place $m3_x $m3_y $m3_ring_x $m3_ring_y
magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt xm3 w 5 l 0.6 nf 30 m 2 \
    guard 1 viagt 100

# source and drain straps in metal2, sources outermost in each row
set west_x [expr {$m3_x - $edge_bar}]
set east_x [expr {$m3_x + $edge_bar}]
foreach row {1 -1} {
    set source_y [expr {$m3_y + $row * $source_bar}]
    set drain_y [expr {$m3_y + $row * $drain_bar}]
    rect m2 [expr {$west_x - $wire_half}] [expr {$source_y - $wire_half}] \
        [expr {[column_x 30] + $wire_half}] [expr {$source_y + $wire_half}]
    rect m2 [expr {[column_x 1] - $wire_half}] [expr {$drain_y - $wire_half}] \
        [expr {$east_x + $wire_half}] [expr {$drain_y + $wire_half}]
    for {set column 0} {$column < $columns} {incr column} {
        if {$column % 2 == 0} {
            via1 [column_x $column] $source_y
        } else {
            via1 [column_x $column] $drain_y
        }
    }
}
rect m2 [expr {$west_x - $wire_half}] [expr {$m3_y - $source_bar}] \
    [expr {$west_x + $wire_half}] [expr {$m3_y + $source_bar}]

# gate bars over the poly contact pads, joined on the west side
set gate_west [expr {$m3_x - 14.9}]
set gate_east [expr {[column_x 29] + $finger_pitch / 2 + 0.28}]
set outer_low [expr {$row_offset + $gate_pad_low}]
set outer_high [expr {$row_offset + $gate_pad_high}]
set inner [expr {$row_offset - $gate_pad_low}]
foreach {low high} [list $outer_low $outer_high -$inner $inner -$outer_high -$outer_low] {
    rect m1 $gate_west [expr {$m3_y + $low}] $gate_east [expr {$m3_y + $high}]
}
rect m1 $gate_west [expr {$m3_y - $outer_high}] [expr {$gate_west + 0.3}] \
    [expr {$m3_y + $outer_high}]

# S5: bottom of unit 2 down to the source strap, with the well tap on the way
set s5_x [unit_x 2]
rect m1 [expr {$s5_x - $wire_half}] [expr {$link_y - $wire_half}] \
    [expr {$s5_x + $wire_half}] -$pad_inner
via1 $s5_x $link_y
rect m2 [expr {$s5_x - $wire_half}] [expr {$m3_y + $source_bar}] \
    [expr {$s5_x + $wire_half}] $link_y
via1 $s5_x $tap_y

# GOUT: bottom of unit 13 over to the drain strap and out on the east side
set gout_x [unit_x 13]
set cell_east [expr {$east_x + 1.0}]
rect m1 [expr {$gout_x - $wire_half}] [expr {$link_y - $wire_half}] \
    [expr {$gout_x + $wire_half}] -$pad_inner
via1 $gout_x $link_y
rect m2 [expr {$gout_x - $wire_half}] [expr {$link_y - $wire_half}] \
    $cell_east [expr {$link_y + $wire_half}]
rect m2 [expr {$east_x - $wire_half}] [expr {$m3_y - $drain_bar}] \
    [expr {$east_x + $wire_half}] $link_y

# VDD rail along the top, fed to the top of unit 12
set cell_west [expr {$men_x - $men_half_width - 0.3}]
set vdd_x [unit_x 12]
rect m1 [expr {$vdd_x - $wire_half}] $pad_inner [expr {$vdd_x + $wire_half}] 5.0

# ports
pin TOUT m1 $cell_west [expr {$m3_y - $inner}] $gate_west [expr {$m3_y + $inner}]
pin GOUT m2 [expr {$cell_east - 0.4}] [expr {$link_y - $wire_half}] $cell_east [expr {$link_y + $wire_half}]
pin VDD m1 $cell_west 5.0 $cell_east 5.8
rect m2 $cell_west [expr {$men_gate_y - $wire_half}] $men_via_x [expr {$men_gate_y + $wire_half}]
pin EN m2 $cell_west [expr {$men_gate_y - $wire_half}] [expr {$cell_west + 0.4}] [expr {$men_gate_y + $wire_half}]
pin VSS m1 [expr {-$res_ring_x - 0.115}] -4.2 [expr {-$res_ring_x + 0.115}] 4.2

writeall force
gds write hp_gain.gds
quit -noprompt
