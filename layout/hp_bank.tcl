# hp_bank: 4 x 4 common-centroid MIM array with varactors, switches below

set kit sky130::sky130_fd_pr__

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via {layer x y {wx 0.5} {wy 0.5}} {
    rect $layer [expr {$x - $wx/2}] [expr {$y - $wy/2}] [expr {$x + $wx/2}] [expr {$y + $wy/2}]
}

proc vbar {layer x y1 y2 {width 0.5}} {
    rect $layer [expr {$x - $width/2}] $y1 [expr {$x + $width/2}] $y2
}

proc hbar {layer y x1 x2 {width 0.5}} {
    rect $layer $x1 [expr {$y - $width/2}] $x2 [expr {$y + $width/2}]
}

# The generators place a device by its fixed bounding box, so we move
# each one afterwards until the centre of its bounding box is at (x, y).
# Every device used here is symmetric about its own origin.
proc device {type name x y args} {
    global kit
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell $kit$type $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) / 2.0 * 0.005}]
    set dy [expr {$y - ($y1 + $y2) / 2.0 * 0.005}]
    move to [expr {$x1 * 0.005 + $dx}]um [expr {$y1 * 0.005 + $dy}]um
    select clear
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.5u 0 0 0 c $layer
    port make
}

load hp_bank -force
drc off
snap internal

# Array pitch and channels
set pitch_x 29.0
set pitch_y 27.0
set track_pitch 1.2
set device_y -11.0
set strap_x0 [expr {4 * $pitch_x + 2.0}]
set strap_pitch 1.5

# channel track and right-hand strap of each net, from the bottom of a channel
set nets {VFINE B3 B2 B1 B0}
proc track_y {y0 net} {
    global nets track_pitch
    expr {$y0 + 21.2 + [lsearch $nets $net] * $track_pitch}
}
proc strap_x {net} {
    global nets strap_x0 strap_pitch
    expr {$strap_x0 + [lsearch $nets $net] * $strap_pitch}
}

# Common-centroid placement, rows from the top (X is the dummy)
set plan {
    {B3 B2 B1 B3}
    {B3 B0 B3 B2}
    {B2 B3 X  B3}
    {B3 B1 B2 B3}
}

# Each unit has its varactor to the left of the MIM. The top plate and
# the varactor well meet at one via stack in the varactor column.
proc unit {index net x0 y0} {
    set xv [expr {$x0 + 2.5}]
    set yv [expr {$y0 + 10.2}]
    set xs [expr {$xv + 1.0}]
    device cap_mim_m3_1 C$index [expr {$x0 + 16.43}] $yv w 20 l 20
    device cap_var_lvt CV$index $xv $yv w 10 l 2.5 guard 0

    # The generated well encloses the gate contacts by 15 nm only, and
    # varac.5 asks for 0.15 um, so the well is extended here.
    rect nwell [expr {$xv - 1.915}] [expr {$yv - 5.6}] [expr {$xv + 1.915}] [expr {$yv + 5.6}]

    # top plate to the varactor well
    rect m4 [expr {$xs - 0.3}] [expr {$yv - 0.5}] [expr {$x0 + 6.5}] [expr {$yv + 0.5}]
    via via1 $xs $yv
    via via2 $xs $yv
    via via3 $xs $yv

    if {$net eq "X"} {
        # dummy: every terminal on VSS
        vbar m3 $xs [expr {$y0 + 0.5}] $yv
        rect m1 [expr {$xv - 1.705}] [expr {$yv + 4.8}] [expr {$xv + 1.705}] [expr {$yv + 5.3}]
        return
    }
    set vfine_y [track_y $y0 VFINE]
    vbar m1 [expr {$xv - 1.0}] [expr {$yv + 5.2}] [expr {$vfine_y + 0.25}] 0.4
    via via1 [expr {$xv - 1.0}] $vfine_y
    set branch_y [track_y $y0 $net]
    vbar m3 $xs $yv [expr {$branch_y + 0.25}]
    via via2 $xs $branch_y
}

for {set row 0} {$row < 4} {incr row} {
    set y0 [expr {(3 - $row) * $pitch_y}]
    for {set col 0} {$col < 4} {incr col} {
        set net [lindex $plan $row $col]
        set x0 [expr {$col * $pitch_x}]
        if {$net eq "X"} {
            unit D0 X $x0 $y0
        } else {
            lappend units($net) [list $x0 $y0]
        }
    }

    # VSS band under the row, channel tracks above it
    hbar m3 [expr {$y0 + 0.5}] -3.0 [expr {3 * $pitch_x + 27.36}] 1.0
    foreach net $nets {
        set first [lsearch [lindex $plan $row] $net]
        if {$net eq "VFINE"} {
            set start 1.2
        } elseif {$first < 0} {
            continue
        } else {
            set start [expr {$first * $pitch_x + 3.2}]
        }
        set y [track_y $y0 $net]
        hbar m2 $y $start [expr {[strap_x $net] + 0.3}] 0.6
        via via2 [strap_x $net] $y
    }
}

# Schematic order of the units: C0..C7 on B3, C8..C11 on B2, C12, C13 on B1, C14 on B0
set index 0
foreach net {B3 B2 B1 B0} {
    foreach place $units($net) {
        unit $index $net {*}$place
        incr index
    }
}

# Straps joining the channels at the right edge
set top_y [expr {3 * $pitch_y}]
vbar m3 [strap_x VFINE] [track_y 0 VFINE] [expr {[track_y $top_y VFINE] + 0.3}] 0.6
pin VFINE m3 [strap_x VFINE] [track_y 0 VFINE]

# Edge lines above the device row
set line_y [dict create SEL 3.6 SELB 4.6 GOUT 5.6 B0 6.6 B1 7.6 B2 8.6 B3 9.6]
proc line {name} {
    global line_y device_y
    expr {$device_y + [dict get $line_y $name]}
}
foreach net {B3 B2 B1 B0} {
    vbar m3 [strap_x $net] [expr {[line $net] - 0.3}] [expr {[track_y $top_y $net] + 0.3}] 0.6
    via via2 [strap_x $net] [line $net]
}

# Small device with one finger: source tied to the guard ring, drain and
# gate brought up in metal 1 to the lines above.
proc small {type name x y drain_line gate_line} {
    device $type $name $x $y w 0.42 l 0.15 nf 1 viagl 100
    set gate_y [expr {$type eq "pfet_01v8" ? 0.415 : 0.37}]
    rect m1 [expr {$x - 0.8}] [expr {$y - 0.21}] [expr {$x - 0.2}] [expr {$y + 0.21}]
    rect m1 [expr {$x + 0.2}] [expr {$y - 0.21}] [expr {$x + 1.4}] [expr {$y + 0.21}]
    vbar m1 [expr {$x + 1.25}] [expr {$y - 0.21}] [expr {[line $drain_line] + 0.25}] 0.3
    via via1 [expr {$x + 1.25}] [line $drain_line] 0.3 0.4
    vbar m1 $x [expr {$y + $gate_y}] [expr {[line $gate_line] + 0.25}] 0.29
    via via1 $x [line $gate_line] 0.29 0.4

    # The unused bottom gate contact is below the metal 1 minimum area on
    # its own, so it gets a little more metal.
    rect m1 [expr {$x - 0.145}] [expr {$y - $gate_y - 0.4}] [expr {$x + 0.145}] [expr {$y - $gate_y}]
}

# Branch k at the array's bottom edge: switch Mk, hold-down MDk and the
# inverter MIkN/MIkP, with the branch line and GOUT above them.
proc branch {k x width fingers} {
    global device_y
    set y $device_y
    set half [expr {$width / 2.0}]
    set ring_x [expr {$fingers * 0.24 + 0.485}]
    set vss_y [expr {$y - 4.5}]
    set vdd_y [expr {$y - 6.0}]

    # switch: odd stripes to GOUT, even stripes to the branch
    device nfet_01v8 M$k $x $y w $width l 0.15 nf $fingers viagl 100
    set gout_x [expr {$x + $ring_x + 1.2}]
    set node_x [expr {$x - $ring_x - 1.2}]
    for {set i 0} {$i <= $fingers} {incr i} {
        set stripe_x [expr {$x + ($i - $fingers / 2.0) * 0.48}]
        if {$i % 2} {
            via via1 $stripe_x [expr {$y + $width / 4.0}] 0.26 0.4
        } else {
            via via1 $stripe_x [expr {$y - $width / 4.0}] 0.26 0.4
        }
    }
    hbar m2 [expr {$y + $width / 4.0}] [expr {$x - ($fingers / 2.0 - 1) * 0.48 - 0.13}] [expr {$gout_x + 0.25}] 0.4
    hbar m2 [expr {$y - $width / 4.0}] [expr {$node_x - 0.25}] [expr {$x + $fingers * 0.24 + 0.13}] 0.4
    via via2 $gout_x [expr {$y + $width / 4.0}]
    vbar m3 $gout_x [expr {$y + $width / 4.0}] [expr {[line GOUT] + 0.25}]
    via via2 $gout_x [line GOUT]
    via via2 $node_x [expr {$y - $width / 4.0}]
    vbar m3 $node_x [expr {$y - $width / 4.0}] [expr {[line B$k] + 0.25}]
    via via2 $node_x [line B$k]

    # gates: contacts alternate top and bottom, joined on the right
    set join_x [expr {$x + $ring_x + 0.4}]
    set top_y [expr {$y + $half + 0.275}]
    set bottom_y [expr {$y - $half - 0.275}]
    set first [expr {$x + (1.5 - $fingers / 2.0) * 0.48 - 0.145}]
    rect m1 $first [expr {$top_y - 0.115}] [expr {$join_x + 0.15}] [expr {$top_y + 0.115}]
    set first [expr {$x + (0.5 - $fingers / 2.0) * 0.48 - 0.145}]
    rect m1 $first [expr {$bottom_y - 0.115}] [expr {$join_x + 0.15}] [expr {$bottom_y + 0.115}]
    vbar m1 $join_x [expr {$bottom_y - 0.115}] [expr {[line SEL] + 0.25}] 0.3
    via via1 $join_x [line SEL] 0.3 0.4

    # switch body to the VSS rail
    vbar m1 [expr {$x - $ring_x - 0.085}] $vss_y [expr {$y - $half - 0.7}] 0.23

    # hold-down and inverter
    set hold_x [expr {$x + $ring_x + 3.0}]
    set inv_n_x [expr {$hold_x + 3.0}]
    set inv_p_x [expr {$inv_n_x + 3.2}]
    small nfet_01v8 MD$k $hold_x $y B$k SELB
    small nfet_01v8 MI${k}N $inv_n_x $y SELB SEL
    small pfet_01v8 MI${k}P $inv_p_x $y SELB SEL
    foreach device_x [list $hold_x $inv_n_x] {
        vbar m1 [expr {$device_x - 0.79}] $vss_y [expr {$y - 0.9}] 0.23
    }
    via via1 [expr {$inv_p_x - 0.79}] $y 0.26 0.4
    vbar m2 [expr {$inv_p_x - 0.79}] $vdd_y $y 0.4

    # local select lines
    hbar m2 [line SEL] [expr {$join_x - 0.2}] [expr {$inv_p_x + 0.2}]
    hbar m2 [line SELB] [expr {$hold_x - 0.2}] [expr {$inv_p_x + 1.45}]
    pin SEL$k m2 [expr {$inv_p_x - 1.6}] [line SEL]
    return $gout_x
}

# finger width and count of each switch
set group_pitch 20.0
set sizes {3 {4 8} 2 {4 4} 1 {4 2} 0 {2 2}}
set group 0
set gout_xs {}
foreach {k size} $sizes {
    set x [expr {3.5 + $group * $group_pitch}]
    lappend gout_xs [branch $k $x {*}$size]
    set node_x($k) [expr {$x - [lindex $size 1] * 0.24 - 0.485 - 1.2}]
    incr group
}
foreach k {3 2 1 0} {
    hbar m2 [line B$k] [expr {$node_x($k) - 0.25}] [expr {[strap_x B$k] + 0.3}]
}

# GOUT line across the four switches
set last_x [expr {3.5 + 3 * $group_pitch + 12.0}]
hbar m2 [line GOUT] [expr {[lindex $gout_xs 0] - 0.25}] [expr {[lindex $gout_xs end] + 0.25}]
pin GOUT m2 [expr {[lindex $gout_xs 0] + 2.0}] [line GOUT]

# Supply rails, VSS joined to the row bands by a strap on the left
set vss_y [expr {$device_y - 4.5}]
set vdd_y [expr {$device_y - 6.0}]
hbar m1 $vss_y -3.0 $last_x 0.6
hbar m2 $vdd_y 0.0 $last_x 0.6
vbar m3 -2.5 [expr {$vss_y - 0.3}] [expr {$top_y + 1.0}] 1.0
via via1 -2.5 $vss_y
via via2 -2.5 $vss_y
pin VSS m1 -1.0 $vss_y
pin VDD m2 1.0 $vdd_y

# Write
select top cell
writeall force
gds write hp_bank.gds
quit -noprompt
