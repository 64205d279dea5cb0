# hp_tia layout: kit generators, wired on m1 to m4

load hp_tia -force
cellname delete (UNNAMED)
units internal

# geometry helpers, all in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a via of at least the minimum size, centred on (x, y)
proc via {kind x y {width 0} {height 0}} {
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set width [expr {max($width, $least) / 2.0}]
    set height [expr {max($height, $least) / 2.0}]
    box [um [expr {$x - $width}]] [um [expr {$y - $height}]] \
        [um [expr {$x + $width}]] [um [expr {$y + $height}]]
    sky130::${kind}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Place a generated device with the lower left corner of its bounding box
# at (x, y), or its upper left corner when anchor is "top", and keep its
# box and sizes for the wiring below.
proc place {name device x y sizes {turn 0} {anchor bottom}} {
    global dev
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$sizes
    select cell $name
    if {$turn} {
        clockwise 90
    }
    lassign [box values] x1 y1 x2 y2
    if {$anchor eq "top"} {
        set y [expr {$y - ($y2 - $y1) * 0.005}]
    }
    move to [um $x] [um $y]
    lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
    select clear
    set dev($name) [dict create device $device x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] nf 1 {*}$sizes]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc is_pmos {name} {
    return [string match *pfet* [get $name device]]
}

# The generator stretches gates under 0.185 um to that length and rounds
# the contact offsets to the 5 nm grid, so an L = 0.15 finger pitch is 0.48.
proc pitch {name} {
    return [expr {max([get $name l], 0.19) + 0.29}]
}

proc column {name k} {
    return [expr {[get $name cx] + ($k - [get $name nf] / 2.0) * [pitch $name]}]
}

proc gate_x {name k} {
    return [expr {[column $name $k] + [pitch $name] / 2.0}]
}

# side is 1 for the top contact row and -1 for the bottom one
proc gate_row {name side} {
    set offset [expr {[is_pmos $name] ? 0.32 : 0.275}]
    return [expr {[get $name cy] + $side * ([get $name w] / 2.0 + $offset)}]
}

# guard ring tap centre lines
proc ring {name side} {
    set inset [expr {[is_pmos $name] ? 0.265 : 0.21}]
    switch $side {
        left   {return [expr {[get $name x1] + $inset}]}
        right  {return [expr {[get $name x2] - $inset}]}
        bottom {return [expr {[get $name y1] + $inset}]}
        top    {return [expr {[get $name y2] - $inset}]}
    }
}

# m2 strap with a via on every other source/drain column, from y1 to y2
# about the device centre
proc strap {name parity y1 y2} {
    set nf [get $name nf]
    set bottom [expr {[get $name cy] + $y1}]
    set top [expr {[get $name cy] + $y2}]
    set last [expr {$nf - ($nf + $parity) % 2}]
    rect m2 [expr {[column $name $parity] - 0.13}] $bottom [expr {[column $name $last] + 0.13}] $top
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via via1 [column $name $k] [expr {($bottom + $top) / 2.0}] 0.26 [expr {$top - $bottom - 0.1}]
    }
    return [expr {($bottom + $top) / 2.0}]
}

# m1 bar over one row of gate contacts, from x1 to x2
proc gate_bar {name side x1 x2} {
    set y [gate_row $name $side]
    rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    return $y
}

# m3 rung between two m2 levels
proc rung {x y1 y2} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via via2 $x $y1
    via via2 $x $y2
}

# local interconnect from the source column of a one-finger device to
# its guard ring
proc tie_source {name} {
    set x [column $name 1]
    set cy [get $name cy]
    rect li [expr {$x - 0.085}] [expr {$cy - 0.085}] [expr {[ring $name right] + 0.085}] [expr {$cy + 0.085}]
}

# mcon row along one side of a guard ring, under an m1 rail
proc ring_contact {name side from to} {
    set centre [ring $name $side]
    if {$side in {top bottom}} {
        box [um $from] [um [expr {$centre - 0.085}]] [um $to] [um [expr {$centre + 0.085}]]
    } else {
        box [um [expr {$centre - 0.085}]] [um $from] [um [expr {$centre + 0.085}]] [um $to]
    }
    sky130::mcon_draw
}

# placement

set stack_x 12.9
set right_x [expr {$stack_x + 33.2}]

# Cf at the bottom left and Rt above it, with a dummy strip on each side
place cf sky130_fd_pr__cap_mim_m3_1 1.2 1.2 {w 8 l 8}
place rt sky130_fd_pr__res_high_po_1p41 [expr {[get cf cx] - 3.37}] [expr {[get cf y2] + 2.8}] \
    {l 20.4 nx 3 guard 1}

# NMOS strip: MN2 over MN1, with RDEG turned on its side next to MN1
place rdeg sky130_fd_pr__res_high_po_5p73 [expr {$stack_x + 5.5}] 0.8 {l 12 guard 1} 1
place mn2 sky130_fd_pr__nfet_01v8 $stack_x [expr {[get rdeg y2] + 0.1}] \
    {w 5 l 1 nf 24 guard 1}
place mn1 sky130_fd_pr__nfet_01v8_lvt $stack_x [expr {[get mn2 y1] - 0.1}] \
    {w 5 l 0.15 nf 8 guard 1} 0 top

# PMOS stack in one n-well: MP1 over MP2, MPU1 beside MP2
place mp2 sky130_fd_pr__pfet_01v8_lvt [expr {$stack_x + 2.21}] [expr {[get mn2 y2] + 2.0}] \
    {w 10 l 0.35 nf 30 guard 1}
place mpu1 sky130_fd_pr__pfet_01v8 $stack_x [get mp2 y2] {w 1 l 0.15 nf 1 guard 1} 0 top
place mp1 sky130_fd_pr__pfet_01v8_lvt $stack_x [expr {[get mp2 y2] + 0.1}] \
    {w 5 l 0.6 nf 30 guard 1}

# EN inverter and TOUT pull-up on the right
place min sky130_fd_pr__nfet_01v8 [expr {$right_x + 0.055}] 1.6 {w 0.5 l 0.15 nf 1 guard 1}
place mip sky130_fd_pr__pfet_01v8 $right_x [expr {[get min y2] + 0.8}] {w 1 l 0.15 nf 1 guard 1}
place mpu2 sky130_fd_pr__pfet_01v8 $right_x [expr {[get mip y2] + 0.1}] {w 1 l 0.15 nf 1 guard 1}

# Each generated device has its own guard ring and cut arrays, so rings
# that touch are kept 0.1 um apart and the n-well is closed over the gaps.
rect nwell [get mpu1 x2] [get mpu1 y1] [get mp2 x1] [get mpu1 y2]
rect nwell [get mp1 x1] [get mp2 y2] [get mp1 x2] [get mp1 y1]
rect nwell [get mip x1] [get mip y2] [get mip x2] [get mpu2 y1]

set right_edge [expr {$right_x + 3.6}]
set top_edge [expr {[get mp1 y2] + 1.8}]

# supplies

# VSS rail on m1 over the bottom taps
rect m1 0 0 $right_edge [expr {[ring rdeg bottom] + 0.145}]
ring_contact rdeg bottom [expr {[get rdeg x1] + 0.4}] [expr {[get rdeg x2] - 0.4}]
foreach name {mn1 min} {
    rect m1 [get $name x1] 0 [get $name x2] [expr {[ring $name bottom] + 0.145}]
    ring_contact $name bottom [expr {[get $name x1] + 0.3}] [expr {[get $name x2] - 0.3}]
}
set x [ring rt left]
rect m1 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] [expr {[ring rt bottom] + 0.6}]
ring_contact rt left [expr {[ring rt bottom] - 0.085}] [expr {[ring rt bottom] + 0.6}]

# VDD rail on m1 over MP1's top tap, with a drop to the right-hand wells
set vdd_y [ring mp1 top]
rect m1 [get mp1 x1] [expr {$vdd_y - 0.145}] [expr {$right_x + 2.2}] [expr {$top_edge - 0.6}]
ring_contact mp1 top [expr {[get mp1 x1] + 0.4}] [expr {[get mp1 x2] - 0.4}]
set x [ring mpu2 right]
rect m1 [expr {$x - 0.15}] [expr {[get mip cy] - 0.6}] [expr {$x + 0.15}] $vdd_y
ring_contact mpu2 right [expr {[get mpu2 cy] - 0.6}] [ring mpu2 top]
ring_contact mip right [expr {[get mip cy] - 0.6}] [ring mip top]

# m1 bands joining the facing ring sides of the stacks
rect m1 [expr {[get mp1 x1] + 0.4}] [expr {[ring mp2 top] - 0.115}] \
    [expr {[get mp2 x2] - 0.4}] [expr {[ring mp1 bottom] + 0.115}]
ring_contact mp1 bottom [expr {[get mp1 x1] + 0.4}] [expr {[get mp2 x2] - 0.4}]
ring_contact mp2 top [expr {[get mp2 x1] + 0.4}] [expr {[get mp2 x2] - 0.4}]
ring_contact mpu1 top [expr {[get mpu1 x1] + 0.4}] [expr {[get mpu1 x2] - 0.4}]
rect m1 [expr {[get mn1 x1] + 0.4}] [expr {[ring mn1 top] - 0.115}] \
    [expr {[get mn1 x2] - 0.4}] [expr {[ring mn2 bottom] + 0.115}]
ring_contact mn1 top [expr {[get mn1 x1] + 0.4}] [expr {[get mn1 x2] - 0.4}]
ring_contact mn2 bottom [expr {[get mn1 x1] + 0.4}] [expr {[get mn1 x2] - 0.4}]

foreach name {mpu1 mip mpu2 min} {
    tie_source $name
}

# dummy strips of Rt: both heads to the ring, 1 um past the body
set head [expr {[get rt l] / 2.0 + 1.0}]
foreach side {-1 1} {
    foreach end {-1 1} {
        set x1 [expr {[ring rt [expr {$side < 0 ? "left" : "right"}]] + $side * 0.085}]
        set x2 [expr {[get rt cx] + $side * 2.3}]
        set y [expr {[get rt cy] + $end * $head}]
        rect li [expr {min($x1, $x2)}] [expr {$y - 0.4}] [expr {max($x1, $x2)}] [expr {$y + 0.4}]
    }
}

# MP1: sources to VDD, drains to XP
set mp1_vdd [strap mp1 0 0.25 2.45]
set mp1_xp [strap mp1 1 -2.45 -0.25]
for {set k 4} {$k <= 28} {incr k 6} {
    set x [column mp1 $k]
    rect m2 [expr {$x - 0.13}] $mp1_vdd [expr {$x + 0.13}] [expr {$vdd_y + 0.3}]
    via via1 $x [expr {$vdd_y + 0.3}]
}

# MP2: XP on the even columns, TOUT on the odd ones
set mp2_xp [strap mp2 0 0.25 4.95]
set mp2_tout [strap mp2 1 -4.95 -0.25]

# MN2: TOUT on the odd columns, XN on the even ones
set mn2_tout [strap mn2 1 0.25 2.45]
set mn2_xn [strap mn2 0 -2.45 -0.25]

# MN1: XM on the odd columns, VSS on the even ones
set mn1_xm [strap mn1 1 0.25 2.45]
set mn1_vss [strap mn1 0 -2.45 -0.25]
foreach k {2 6} {
    set x [column mn1 $k]
    rect m2 [expr {$x - 0.13}] 1.0 [expr {$x + 0.13}] $mn1_vss
    via via1 $x 1.2
}

# XP and TOUT rungs through the stack
set tout_y [expr {[get mn2 y2] + 1.0}]
for {set x [expr {$stack_x + 4.0}]} {$x < [column mp2 28]} {set x [expr {$x + 3.0}]} {
    rung $x $mp2_xp $mp1_xp
    rung $x $mn2_tout $mp2_tout
    via via2 $x $tout_y
}

# XN to the right end of RDEG, XM to its left end
set xn_x [expr {[get rdeg x2] - 1.9}]
foreach x [list [expr {$xn_x - 0.6}] [expr {$xn_x + 0.6}]] {
    rung $x [get rdeg cy] $mn2_xn
    via via1 $x [get rdeg cy]
}
set xm_x [expr {[get rdeg x1] + 1.9}]
rect m2 [column mn1 7] [expr {$mn1_xm - 1.1}] [expr {$xm_x + 0.2}] [expr {$mn1_xm + 1.1}]
via via1 $xm_x $mn1_xm 0.26 2.0

# gates

# IIN: m3 trunk on the left of the stack, m2 stubs to MP1, MPU1 and MN1
set trunk_x [expr {$stack_x - 1.0}]
set mp1_gate [gate_bar mp1 1 [expr {[get mp1 x1] + 0.3}] [gate_x mp1 29]]
set mn1_top [gate_bar mn1 1 [expr {[column mn1 0] - 0.65}] [gate_x mn1 7]]
set mn1_bottom [gate_bar mn1 -1 [expr {[column mn1 0] - 0.65}] [gate_x mn1 7]]
set x [expr {[column mn1 0] - 0.53}]
via via1 $x $mn1_top
via via1 $x $mn1_bottom
rect m2 [expr {$x - 0.13}] $mn1_bottom [expr {$x + 0.13}] $mn1_top
via via1 [expr {[get mp1 x1] + 0.45}] $mp1_gate
via via1 [column mpu1 0] [get mpu1 cy]
foreach {x y} [list $x [get mn1 cy] [column mpu1 0] [get mpu1 cy] [expr {[get mp1 x1] + 0.45}] $mp1_gate] {
    rect m2 [expr {$trunk_x - 0.3}] [expr {$y - 0.18}] $x [expr {$y + 0.18}]
    via via2 $trunk_x $y
}
rect m3 [expr {$trunk_x - 0.3}] [expr {[get mn1 cy] - 0.3}] [expr {$trunk_x + 0.3}] [expr {$mp1_gate + 0.3}]

# unused contact rows get a bar or pad as well, for the m1 minimum area
gate_bar mp2 1 [gate_x mp2 0] [gate_x mp2 29]
foreach {name side} {mpu1 -1 mip 1 mpu2 1 min -1} {
    gate_bar $name $side [expr {[get $name cx] - 0.21}] [expr {[get $name cx] + 0.21}]
}

# VBP on MP2's bottom row, VBN on MN2's top row, both out to the right
set vbp_y [gate_bar mp2 -1 [gate_x mp2 0] [expr {[get mp2 x2] - 0.25}]]
via via1 [expr {[get mp2 x2] - 0.45}] $vbp_y
rect m2 [expr {[get mp2 x2] - 0.6}] [expr {$vbp_y - 0.18}] $right_edge [expr {$vbp_y + 0.18}]
set vbn_y [gate_bar mn2 1 [gate_x mn2 0] [expr {[get mn2 x2] - 0.25}]]
via via1 [expr {[get mn2 x2] - 0.4}] $vbn_y
rect m2 [expr {[get mn2 x2] - 0.55}] [expr {$vbn_y - 0.18}] [expr {[get mn2 x2] + 0.3}] [expr {$vbn_y + 0.18}]

# TOUT bus in the gap between the PMOS and NMOS strips
rect m2 [expr {[get rt cx] - 0.15}] [expr {$tout_y - 0.6}] $right_edge [expr {$tout_y + 0.6}]

# Rt and Cf: TOUT at the bottom of Rt next to Cf's top plate
set rt_bottom [expr {[get rt cy] - $head}]
set rt_top [expr {[get rt cy] + $head}]
via via1 [get rt cx] $rt_bottom 0.26 1.6
# the TOUT m3 landing keeps 1.34 um from the MIM
set join_y [expr {[get cf y2] + 1.7}]
rect m2 [expr {[get rt cx] - 0.15}] [expr {$join_y - 0.2}] [expr {[get rt cx] + 0.45}] $tout_y
set plate_x [expr {[get cf cx] - 1.5}]
rect m4 [expr {$plate_x - 0.8}] [expr {[get cf y2] - 1.0}] [expr {$plate_x + 0.8}] [expr {$join_y + 0.3}]
rect m3 [expr {$plate_x - 0.4}] [expr {$join_y - 0.3}] [expr {[get rt cx] + 0.45}] [expr {$join_y + 0.3}]
via via3 $plate_x $join_y
via via2 [get rt cx] $join_y

# FB from the top of Rt down the left edge to Cf's bottom plate
via via1 [get rt cx] $rt_top 0.26 1.6
rect m2 0.2 [expr {$rt_top - 0.3}] [expr {[get rt cx] + 0.15}] [expr {$rt_top + 0.3}]
rect m2 0.2 [expr {[get cf cy] - 0.3}] 0.8 [expr {$rt_top + 0.3}]
rect m3 0.2 [expr {[get cf cy] - 0.5}] [expr {[get cf x1] + 0.4}] [expr {[get cf cy] + 0.5}]
via via2 0.5 [get cf cy]

# EN inverter: gates tied on m1, drains on m2, EN on to the pull-ups
set centre [get mip cx]
set drain_x [column mip 0]
rect m1 [expr {$centre - 0.145}] [gate_row min 1] [expr {$centre + 0.145}] [gate_row mip -1]
set enb_y [expr {[get min y2] + 0.25}]
rect m1 $centre [expr {$enb_y - 0.13}] [expr {$centre + 0.6}] [expr {$enb_y + 0.13}]
via via1 [expr {$centre + 0.45}] $enb_y
rect m2 [expr {$centre + 0.32}] [expr {$enb_y - 0.18}] $right_edge [expr {$enb_y + 0.18}]
via via1 $drain_x [get min cy]
via via1 $drain_x [get mip cy]
via via1 $centre [gate_row mpu2 -1]
rect m2 [expr {$drain_x - 0.13}] [get min cy] [expr {$drain_x + 0.13}] [expr {[gate_row mpu2 -1] + 0.18}]
rect m2 [expr {$drain_x - 0.13}] [expr {[gate_row mpu2 -1] - 0.18}] [expr {$centre + 0.13}] [expr {[gate_row mpu2 -1] + 0.18}]

# MPU2 drain up to the TOUT bus
via via1 $drain_x [get mpu2 cy]
rect m2 [expr {$drain_x - 0.13}] [expr {[get mpu2 cy] - 0.18}] [expr {$drain_x + 0.13}] $tout_y

# EN on m3 up the right edge, over the top and down to MPU1's gate
set en_y [expr {$enb_y + 0.5}]
set en_x [expr {$right_edge - 0.6}]
set mpu1_gate [gate_row mpu1 1]
set top_y [expr {$top_edge - 0.35}]
via via2 $drain_x $en_y
rect m3 [expr {$drain_x - 0.2}] [expr {$en_y - 0.2}] [expr {$en_x + 0.2}] [expr {$en_y + 0.2}]
rect m3 [expr {$en_x - 0.2}] [expr {$en_y - 0.2}] [expr {$en_x + 0.2}] [expr {$top_y + 0.2}]
rect m3 [expr {[get mpu1 cx] - 0.2}] [expr {$top_y - 0.2}] [expr {$en_x + 0.2}] [expr {$top_y + 0.2}]
rect m3 [expr {[get mpu1 cx] - 0.2}] $mpu1_gate [expr {[get mpu1 cx] + 0.2}] [expr {$top_y + 0.2}]
via via1 [get mpu1 cx] $mpu1_gate
via via2 [get mpu1 cx] $mpu1_gate

# ports

pin VSS m1 0 0 $right_edge 0.6
pin VDD m1 [get mp1 x1] [expr {$top_edge - 1.1}] [expr {$right_x + 2.2}] [expr {$top_edge - 0.6}]
pin IIN m3 [expr {$trunk_x - 0.3}] [get mn1 cy] [expr {$trunk_x + 0.3}] [expr {[get mn1 cy] + 2.0}]
pin FB m2 0.2 [get cf y2] 0.8 [expr {[get cf y2] + 2.0}]
pin TOUT m2 [expr {$right_edge - 1.0}] [expr {$tout_y - 0.6}] $right_edge [expr {$tout_y + 0.6}]
pin VBP m2 [expr {$right_edge - 1.0}] [expr {$vbp_y - 0.18}] $right_edge [expr {$vbp_y + 0.18}]
pin VBN m2 [get mn2 x2] [expr {$vbn_y - 0.18}] [expr {[get mn2 x2] + 0.3}] [expr {$vbn_y + 0.18}]
pin EN_B m2 [expr {$right_edge - 1.0}] [expr {$enb_y - 0.18}] $right_edge [expr {$enb_y + 0.18}]

select top cell
writeall force
gds write hp_tia.gds
quit -noprompt
