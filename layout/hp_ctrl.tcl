# hp_ctrl: the kit's gates of cells/hp_ctrl.spice in one row between taps

addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# Coordinates below are taken from the row's origin, the lower left corner
# of the west tap. The n-well overhangs the row by 0.19 um and the rails by
# 0.24 um, so the row sits at this offset and the cell's corner is at (0, 0).
set row_x 0.19
set row_y 0.24

proc rect {layer x1 y1 x2 y2} {
    global row_x row_y
    set left [format %.3fum [expr {min($x1, $x2) + $row_x}]]
    set right [format %.3fum [expr {max($x1, $x2) + $row_x}]]
    set bottom [format %.3fum [expr {min($y1, $y2) + $row_y}]]
    set top [format %.3fum [expr {max($y1, $y2) + $row_y}]]
    box $left $bottom $right $top
    paint $layer
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Via1 with metal1 grown along x and metal2 along y, for vertical metal2
proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc column {x y1 y2} {
    rect m2 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc place {cell name x} {
    global row_x row_y
    getcell $cell child 0 0 parent [format %.3fum [expr {$x + $row_x}]] [format %.3fum $row_y]
    identify $name
}

load hp_ctrl -force
drc off
snap internal

# row
set tap sky130_fd_sc_hd__tapvpwrvgnd_1
set and3_x {2.76 5.06 7.36}
set inv_x 9.66
set row_width 11.5

place $tap tap_west 0
place sky130_fd_sc_hd__and2_1 xsel3 0.46
foreach name {xsel2 xsel1 xsel0} x $and3_x {
    place sky130_fd_sc_hd__and3_1 $name $x
}
place sky130_fd_sc_hd__inv_2 xen_b $inv_x
place $tap tap_east 11.04

set bottom -0.24
set top 2.96
set west -0.19
set east [expr {$row_width + 0.19}]

# EN: metal1 bus above the ground rail, fed from the bottom edge at the and2
set en_x 0.76
set en_bus_low 0.38
set en_bus_high 0.61
set inv_a_x [expr {$inv_x + 0.27}]
rect m1 [expr {$en_x - 0.16}] $en_bus_low [expr {$inv_a_x + 0.145}] $en_bus_high
rect m1 [expr {$en_x - 0.16}] $en_bus_low [expr {$en_x + 0.16}] 1.315
mcon $en_x 1.2
via1 $en_x 0.51
column $en_x $bottom 0.51
foreach x $and3_x {
    set a_x [expr {$x + 0.36}]
    rect m1 [expr {$a_x - 0.145}] $en_bus_low [expr {$a_x + 0.145}] 0.835
    mcon $a_x 0.72
}
rect m1 [expr {$inv_a_x - 0.145}] $en_bus_low [expr {$inv_a_x + 0.145}] 1.315
mcon $inv_a_x 1.2

# RANGE: metal2 up over the and2's B pin to a metal1 bus under the power rail
set range_x 1.625
set range_y 2.21
mcon $range_x 1.2
via1 $range_x 1.2
via1 $range_x $range_y
column $range_x $bottom $range_y
set last_b [expr {[lindex $and3_x end] + 1.105}]
rect m1 [expr {$range_x - 0.16}] 2.08 [expr {$last_b + 0.145}] 2.34
foreach x $and3_x {
    mcon [expr {$x + 1.105}] $range_y
}

# CODE2..CODE0 straight up to each and3's C pin
set code_y 0.985
foreach x $and3_x {
    set c_x [expr {$x + 1.31}]
    mcon $c_x $code_y
    via1 $c_x $code_y
    column $c_x $bottom $code_y
}

# outputs straight up to the top edge
set outputs [list [list 2.55 1.65]]
foreach x $and3_x {
    lappend outputs [list [expr {$x + 2.13}] 1.6]
}
lappend outputs [list [expr {$inv_x + 0.69}] 1.8]
foreach output $outputs {
    lassign $output x y
    mcon $x $y
    via1 $x $y
    column $x $y $top
}

# rails out to the cell's west and east edges
rect m1 $west $bottom $east 0.24
rect m1 $west 2.48 $east $top

# ports
set edge 0.3
foreach name {EN RANGE CODE2 CODE1 CODE0} \
        x [list $en_x $range_x {*}[lmap x $and3_x {expr {$x + 1.31}}]] {
    pin $name m2 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] [expr {$bottom + $edge}]
}
foreach name {SEL3 SEL2 SEL1 SEL0 EN_B} output $outputs {
    set x [lindex $output 0]
    pin $name m2 [expr {$x - 0.13}] [expr {$top - $edge}] [expr {$x + 0.13}] $top
}
pin VDD m1 $west 2.48 $east $top
pin VSS m1 $west $bottom $east 0.24

# Save the top cell alone. The kit's cells are read from the PDK, and
# writeall would write them back there.
save hp_ctrl
gds write hp_ctrl.gds
quit -noprompt
