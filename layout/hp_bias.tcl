# hp_bias layout: kit generators, wired on m1 to m4

load hp_bias -force
cellname delete (UNNAMED)
units internal

# geometry helpers, all in um

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# a via of at least the minimum size, centred on (x, y)
proc via {kind x y {width 0} {height 0}} {
    set x [expr {round($x * 200) / 200.0}]
    set y [expr {round($y * 200) / 200.0}]
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set width [expr {max($width, $least) / 2.0}]
    set height [expr {max($height, $least) / 2.0}]
    box [um [expr {$x - $width}]] [um [expr {$y - $height}]] \
        [um [expr {$x + $width}]] [um [expr {$y + $height}]]
    sky130::${kind}_draw
}

# via1, via2 and via3 on one spot, from m1 up to m4, with an m3 pad
# large enough for the m3 minimum area
proc stack {x y} {
    foreach kind {via1 via2 via3} {
        via $kind $x $y
    }
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a generated device with its origin at (x, y), turned a quarter
# clockwise if asked. Every device used here is symmetric about its origin.
proc place {name device x y sizes {turn 0}} {
    global dev
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$sizes
    select cell $name
    if {$turn} {
        clockwise 90
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x1 + $x2) * 0.0025}]
    set dy [expr {$y - ($y1 + $y2) * 0.0025}]
    move to [um [expr {$x1 * 0.005 + $dx}]] [um [expr {$y1 * 0.005 + $dy}]]
    select clear
    set dev($name) [dict create device $device cx $x cy $y {*}$sizes]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc is_pmos {name} {
    return [string match *pfet* [get $name device]]
}

# one-finger MOS: side is -1 for the left diffusion column or the bottom
# gate contact, 1 for the right column or the top contact
proc column {name side} {
    return [expr {[get $name cx] + $side * ([get $name l] / 2.0 + 0.145)}]
}

# diffusion column k of a multi-finger MOS, from 0 at the west end to nf
proc finger {name k} {
    return [expr {[get $name cx] + ($k - [get $name nf] / 2.0) * ([get $name l] + 0.29)}]
}

proc gate_row {name side} {
    set offset [expr {[is_pmos $name] ? 0.32 : 0.275}]
    return [expr {[get $name cy] + $side * ([get $name w] / 2.0 + $offset)}]
}

# guard ring tap centre lines, of a MOS or a resistor
proc ring {name side} {
    set device [get $name device]
    set l [get $name l]
    if {[string match *res_high_po_0p69 $device]} {
        set half_x 0.91
        set half_y [expr {$l / 2.0 + 2.645}]
    } elseif {[string match *res_high_po_1p41 $device]} {
        set half_x 1.27
        set half_y [expr {$l / 2.0 + 2.645}]
    } else {
        set half_x [expr {[get $name nf] * ($l + 0.29) / 2.0 + 0.57}]
        set half_y [expr {[get $name w] / 2.0 + ([is_pmos $name] ? 0.83 : 0.785)}]
    }
    switch $side {
        left   {return [expr {[get $name cx] - $half_x}]}
        right  {return [expr {[get $name cx] + $half_x}]}
        bottom {return [expr {[get $name cy] - $half_y}]}
        top    {return [expr {[get $name cy] + $half_y}]}
    }
}

# centre of a resistor's end contact, side 1 at the top
proc head {name side} {
    return [expr {[get $name cy] + $side * ([get $name l] / 2.0 + 0.9975)}]
}

# mcon row along one side of a guard ring, from one coordinate to another
proc ring_contact {name side from to} {
    set centre [ring $name $side]
    if {$side in {top bottom}} {
        box [um $from] [um [expr {$centre - 0.085}]] [um $to] [um [expr {$centre + 0.085}]]
    } else {
        box [um [expr {$centre - 0.085}]] [um $from] [um [expr {$centre + 0.085}]] [um $to]
    }
    sky130::mcon_draw
}

# local interconnect from one diffusion column of a one-finger device to
# the guard ring on the same side
proc tie_source {name side} {
    set x [column $name $side]
    set cy [get $name cy]
    set edge [ring $name [expr {$side < 0 ? "left" : "right"}]]
    rect li [expr {$x - $side * 0.085}] [expr {$cy - 0.085}] [expr {$edge + $side * 0.085}] [expr {$cy + 0.085}]
}

# A small gate contact is under the m1 minimum area on its own, so it
# gets a wider pad.
proc gate_pad {name side} {
    set y [gate_row $name $side]
    set x [get $name cx]
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.115}] [expr {$x + 0.3}] [expr {$y + 0.115}]
    return $y
}

# cell outline and rails

set cell_right 151.3
set cell_top 106.6
set vss_top 0.9
set vdd_bottom 105.75
set ring_low 0.73

# VBN, VBF and VBP leave on the top edge in that order, VBN and VBP under
# the TIA's own pins
set vbn_x 45.65
set vbf_pin 47.5
set vbp_pin 49.0
set vbp_track 100.0
set vbf_track 101.0
set track_end [expr {$vbp_pin + 0.2}]

# mirror row
#
# MNP, MBN and MNF share one top line, so that their top gate contacts
# form one IREF bar. MNF (W = 96 um in one finger) reaches down to the
# VSS rail, MNP and MBN leave room for the resistors below them.
set mirror_top 98.3
set mirror_sizes {l 8 nf 1 guard 1}
foreach {name x w} {mnp 5.3 16 mbn 15.6 16 mnf 25.9 96} {
    place $name sky130_fd_pr__nfet_01v8 $x [expr {$mirror_top - $w / 2.0 - 0.785}] \
        [list w $w {*}$mirror_sizes]
}

# source resistors side by side, RREF in the middle
foreach {name device x l} {
    rsp sky130_fd_pr__res_high_po_0p69 7.6 60
    rref sky130_fd_pr__res_high_po_0p69 10.3 60
    rsf sky130_fd_pr__res_high_po_1p41 13.5 20.3
} {
    place $name $device $x [expr {$ring_low + $l / 2.0 + 2.645}] [list l $l guard 1]
}

# RF as one strip between MNF and CFB
place rf sky130_fd_pr__res_high_po_0p69 32.405 [expr {$ring_low + 50 + 2.645}] {l 100 guard 1}

# CFB, its plate edge 1.34 um clear of the VBN landing beside RF
set cfb_x [expr {34.1 + 45.73}]
place cfb sky130_fd_pr__cap_mim_m3_1 $cfb_x 46.4 {w 90 l 90 wmax 90 lmax 90}
set plate_left [expr {$cfb_x - 45.535}]
set plate_top [expr {46.4 + 44.805}]
set m3_left [expr {$cfb_x - 45.93}]
set m3_right [expr {$cfb_x + 45.93}]
set m3_bottom [expr {46.4 - 45.2}]
set m3_top [expr {46.4 + 45.2}]

# PMOS diodes under the VDD rail: MBP, and MBF turned on its side.
# MBF is two fingers of 12 um with the drain between them, so each source
# row feeds one finger, as in MCS. One 24 um finger puts about 200 Ohm
# between its source and the VDD pin in a resistance extraction.
set pmos_ring 106.0
place mbp sky130_fd_pr__pfet_01v8_lvt 2.2 [expr {$pmos_ring - 1.13}] {w 0.6 l 0.35 nf 1 guard 1}
set mbf_x 17.2
set mbf_y [expr {$pmos_ring - 2.86}]
place mbf sky130_fd_pr__pfet_01v8_lvt $mbf_x $mbf_y {w 12 l 2 nf 2 guard 1} 1

# enable switches along the top edge, over CFB
set switch_ring 93.6
place msh sky130_fd_pr__nfet_01v8 35.8 [expr {$switch_ring + 1.785}] {w 2 l 0.15 nf 1 guard 1}
place mpdn sky130_fd_pr__nfet_01v8 38.4 [expr {$switch_ring + 1.285}] {w 1 l 0.15 nf 1 guard 1}
set pullup_y [expr {98.5 - 1.33}]
place mpuf sky130_fd_pr__pfet_01v8 41.2 $pullup_y {w 1 l 0.15 nf 1 guard 1}
place mpup sky130_fd_pr__pfet_01v8 44.0 $pullup_y {w 1 l 0.15 nf 1 guard 1}
rect nwell 41.2 [expr {$pullup_y - 1.595}] 44.0 [expr {$pullup_y + 1.595}]

# Delay and precharge logic in the band over CFB: PMOS with their rings
# under the VDD rail, NMOS on the switch row, a routing channel between.
set logic_top 106.0
proc pmos_y {w} {
    global logic_top
    return [expr {$logic_top - $w / 2.0 - 0.83}]
}
set nmos_y [expr {$switch_ring + 1.285}]
foreach {pname nname x} {mpi1 mni1 50.78 mpi2 mni2 54.0} {
    place $pname sky130_fd_pr__pfet_01v8 $x [pmos_y 2] {w 2 l 0.15 nf 1 guard 1}
    place $nname sky130_fd_pr__nfet_01v8 $x $nmos_y {w 1 l 0.15 nf 1 guard 1}
}
place mdly sky130_fd_pr__pfet_01v8_lvt 57.4 [pmos_y 0.42] {w 0.42 l 2 nf 1 guard 1}
place mrst sky130_fd_pr__nfet_01v8 57.4 $nmos_y {w 1 l 0.15 nf 1 guard 1}
place mgs sky130_fd_pr__pfet_01v8_lvt 61.0 [pmos_y 1] {w 1 l 0.35 nf 1 guard 1}
place mgd sky130_fd_pr__nfet_01v8 61.0 $nmos_y {w 1 l 0.15 nf 1 guard 1}
place mge sky130_fd_pr__nfet_01v8 64.0 $nmos_y {w 1 l 0.15 nf 1 guard 1}
place mrf sky130_fd_pr__pfet_01v8_lvt 68.0 [pmos_y 4] {w 4 l 0.35 nf 1 guard 1}
rect nwell 49.725 102.075 62.155 [expr {$logic_top + 0.265}]

# replica mirror: MPR, MCP on its side, MPV and MNV, one well for the PMOS
place mpr sky130_fd_pr__pfet_01v8_lvt 72.0 [pmos_y 10] {w 10 l 2 nf 1 guard 1}
set mcp_x 85.4
set mcp_y [expr {$logic_top - 6.295}]
place mcp sky130_fd_pr__pfet_01v8_lvt $mcp_x $mcp_y {w 20 l 2 nf 5 guard 1} 1
place mpv sky130_fd_pr__pfet_01v8_lvt 99.0 [pmos_y 10] {w 10 l 0.35 nf 1 guard 1}
place mnv sky130_fd_pr__nfet_01v8 102.0 [expr {$switch_ring + 5.785}] {w 10 l 0.15 nf 1 guard 1}
rect nwell 66.845 93.145 100.155 [expr {$logic_top + 0.265}]

# MNR, RNR and the replica's ten units of RREF under CFB, its bottom plate
# shielding them from VBN; MREP beside CFB under CDLY
place mnr sky130_fd_pr__nfet_01v8 69.855 [expr {$ring_low + 8.785}] {w 16 l 8 nf 1 guard 1}
set units {rnr}
for {set k 0} {$k < 10} {incr k} {
    lappend units rrep$k
}
set x 78.0
foreach name $units {
    place $name sky130_fd_pr__res_high_po_0p69 $x [expr {$ring_low + 32.645}] {l 60 guard 1}
    set x [expr {$x + 2.7}]
}
place mrep sky130_fd_pr__nfet_01v8 138.3 [expr {$ring_low + 40.785}] {w 80 l 8 nf 2 guard 1}

# CDLY in the east strip. Its plate keeps 1.34 um from CFB's m3, which
# Magic's capm.11 counts as unrelated metal.
set cdly_x 139.0
set cdly_y 94.7
place cdly sky130_fd_pr__cap_mim_m3_1 $cdly_x $cdly_y {w 22 l 22}

# supplies

# VSS rail over the bottom taps of MNF and the resistors
rect m1 0 0 $cell_right $vss_top
foreach name {mnf rsp rref rsf rf} {
    ring_contact $name bottom [expr {[ring $name left] + 0.3}] [expr {[ring $name right] - 0.3}]
}
foreach name {rsp rref rsf} {
    set x [get $name cx]
    rect m1 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [head $name -1]
}

# MNP and MBN rings: a bar along their bottom taps to MNF's left tap
set bar_y [ring mbn bottom]
foreach name {mnp mbn} {
    ring_contact $name bottom [expr {[ring $name left] + 0.3}] [expr {[ring $name right] - 0.3}]
}
ring_contact mnf left [expr {$ring_low + 0.3}] [expr {$bar_y + 0.1}]
rect m1 [expr {[ring mnf left] - 0.115}] 0 [expr {[ring mnf left] + 0.115}] [expr {$bar_y + 0.115}]
rect m1 [ring mnp left] [expr {$bar_y - 0.115}] [ring mnf left] [expr {$bar_y + 0.115}]

# CFB's bottom plate down to the rail through a strip of m3 below it
rect m3 $m3_left 0.15 $m3_right $m3_bottom
rect m2 $m3_left 0.15 $m3_right 0.85
box [um [expr {$m3_left + 0.3}]] [um 0.3] [um [expr {$m3_right - 0.3}]] [um 0.7]
paint via2
box [um [expr {$m3_left + 0.3}]] [um 0.32] [um [expr {$m3_right - 0.3}]] [um 0.68]
paint via1

# VDD rail over the top taps of the PMOS diodes
rect m1 0 $vdd_bottom $cell_right $cell_top
ring_contact mbp top [expr {[get mbp cx] - 0.4}] [expr {[get mbp cx] + 0.4}]
box [um [expr {$mbf_x - 6.3}]] [um [expr {$pmos_ring - 0.085}]] \
    [um [expr {$mbf_x + 6.3}]] [um [expr {$pmos_ring + 0.085}]]
sky130::mcon_draw

# mirror row

# IREF bar over the top gate contacts, as far as RF
set iref_y [gate_row mbn 1]
set rf_x [get rf cx]
rect m1 0.2 [expr {$iref_y - 0.115}] [expr {$rf_x + 0.295}] [expr {$iref_y + 0.115}]

# MBN as the diode
set x [column mbn 1]
rect m1 [expr {$x - 0.115}] [expr {[get mbn cy] + 7.5}] [expr {$x + 0.115}] $iref_y

# SP and SR down to the heads of RSP and RREF
foreach {name side res} {mnp 1 rsp mbn -1 rref} {
    set x [column $name $side]
    set device_y [expr {[get $name cy] - 7.0}]
    set res_y [head $res 1]
    via via1 $x $device_y
    via via1 [get $res cx] $res_y
    rect m2 [expr {$x - 0.13}] $res_y [expr {$x + 0.13}] $device_y
    rect m2 [get $res cx] [expr {$res_y - 0.13}] $x [expr {$res_y + 0.13}]
}

# SF across to the head of RSF
set x [column mnf -1]
set y [head rsf 1]
via via1 $x $y
via via1 [get rsf cx] $y
rect m2 [get rsf cx] [expr {$y - 0.13}] $x [expr {$y + 0.13}]

# PMOS diodes

# VBP: MNP's drain up to MBP, whose gate and drain meet below its ring
set vbp_x [column mnp -1]
set mbp_drain [column mbp -1]
set mbp_gate [gate_row mbp -1]
set drop_y 103.6
via via1 $vbp_x [expr {[get mnp cy] + 7.5}]
rect m2 [expr {$vbp_x - 0.13}] [expr {[get mnp cy] + 7.5}] [expr {$vbp_x + 0.13}] $drop_y
via via1 $vbp_x $drop_y
rect m1 [expr {$vbp_x - 0.18}] 103.3 [expr {$mbp_drain + 0.115}] [expr {$mbp_gate + 0.115}]
rect m1 [expr {$mbp_drain - 0.115}] [expr {$mbp_gate - 0.115}] [expr {[get mbp cx] + 0.155}] [expr {$mbp_gate + 0.115}]
rect m1 [expr {$mbp_drain - 0.115}] $mbp_gate [expr {$mbp_drain + 0.115}] [expr {[get mbp cy] - 0.25}]
rect m1 [expr {[get mbp cx] - 0.3}] [expr {[gate_row mbp 1] - 0.115}] \
    [expr {[get mbp cx] + 0.3}] [expr {[gate_row mbp 1] + 0.115}]
tie_source mbp 1
via via2 $vbp_x $vbp_track
rect m3 [expr {$vbp_x - 0.2}] [expr {$vbp_track - 0.2}] $track_end [expr {$vbp_track + 0.2}]

# VBF: MNF's drain up to MBF's middle row, MBF's gates tied to it at the
# east end
set vbf_x [column mnf 1]
set mbf_drain $mbf_y
set mbf_source [expr {$mbf_y + 2.29}]
set mbf_lower [expr {$mbf_y - 2.29}]
set mbf_gate [expr {$mbf_x + 6.32}]
via via1 $vbf_x [expr {[get mnf cy] + 47.5}]
rect m2 [expr {$vbf_x - 0.13}] [expr {[get mnf cy] + 47.5}] [expr {$vbf_x + 0.13}] $mbf_drain
rect m2 [expr {$mbf_x + 7.6}] [expr {$mbf_drain - 0.13}] [expr {$vbf_x + 0.13}] [expr {$mbf_drain + 0.13}]
via via1 [expr {$mbf_x + 7.6}] $mbf_drain
rect m1 [expr {$mbf_x + 5.9}] [expr {$mbf_drain - 0.115}] [expr {$mbf_x + 7.7}] [expr {$mbf_drain + 0.115}]
rect m1 [expr {$mbf_gate - 0.115}] [expr {$mbf_y - 2.0}] [expr {$mbf_gate + 0.115}] [expr {$mbf_y + 2.0}]
rect m1 [expr {$mbf_x - 6.0}] [expr {$mbf_source - 0.1}] [expr {$mbf_x + 6.0}] $vdd_bottom

# both source rows strapped to the rail on m2
foreach y [list $mbf_source $mbf_lower] {
    box [um [expr {$mbf_x - 5.6}]] [um [expr {$y - 0.13}]] [um [expr {$mbf_x + 5.6}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}
box [um [expr {$mbf_x - 5.6}]] [um [expr {$vdd_bottom + 0.1}]] [um [expr {$mbf_x + 5.6}]] [um [expr {$cell_top - 0.1}]]
sky130::via1_draw
rect m2 [expr {$mbf_x - 5.7}] [expr {$mbf_lower - 0.2}] [expr {$mbf_x + 5.7}] [expr {$cell_top - 0.05}]
via via2 $vbf_x $vbf_track
rect m3 [expr {$vbf_x - 0.2}] [expr {$vbf_track - 0.2}] [expr {$vbf_pin + 0.2}] [expr {$vbf_track + 0.2}]

# enable switches

# NMOS switches: the VSS rail is at the far edge, so their rings go down
# to an m3 tongue of CFB's bottom plate instead
foreach name {msh mpdn} {
    set x [get $name cx]
    set y [ring $name bottom]
    ring_contact $name bottom [expr {$x - 0.4}] [expr {$x + 0.4}]
    rect m1 [expr {$x - 0.2}] 92.85 [expr {$x + 0.2}] $y
    via via1 $x 93.05
    via via2 $x 93.05
    rect m3 [expr {$x - 0.3}] [expr {$m3_top - 0.1}] [expr {$x + 0.3}] 93.3
    set gate [gate_pad $name 1]
    gate_pad $name -1
    via via1 $x $gate
    rect m2 [expr {$x - 0.13}] $gate [expr {$x + 0.13}] $cell_top
}
tie_source msh 1
tie_source mpdn -1

# m3 lanes east to the logic band: IREF, RFT and EN_B
set iref_lane 101.75
set rft_lane 102.5
set en_b_lane 103.25

# MSH drain to the IREF bar and up to the IREF lane
set x [column msh -1]
set y [expr {[get msh cy] - 0.5}]
set iref_x 35.0
via via1 $x $y
rect m2 [expr {$iref_x - 0.13}] [expr {$y - 0.13}] $x [expr {$y + 0.13}]
rect m2 [expr {$iref_x - 0.13}] [expr {$y - 0.13}] [expr {$iref_x + 0.13}] $iref_lane
rect m2 $rf_x [expr {$iref_y - 0.13}] [expr {$iref_x + 0.13}] [expr {$iref_y + 0.13}]
via via1 $rf_x $iref_y
via via2 $iref_x $iref_lane

# RFT from the head of RF down to its lane
set head_y [expr {[head rf 1] + 0.3}]
rect m1 [expr {$rf_x - 0.18}] [head rf 1] [expr {$rf_x + 0.18}] $head_y
via via1 $rf_x $head_y
rect m2 [expr {$rf_x - 0.13}] $rft_lane [expr {$rf_x + 0.13}] $head_y
via via2 $rf_x $rft_lane

# EN_B from MPDN's gate riser
via via2 [get mpdn cx] $en_b_lane

# MPDN drain straight up to VBN on m4
set x [column mpdn 1]
stack $x [get mpdn cy]
set vbn_top 104.5
rect m4 [expr {$x - 0.3}] [expr {$plate_top - 0.4}] [expr {$vbn_x + 0.3}] [expr {[get mpdn cy] + 0.4}]
rect m4 [expr {$vbn_x - 0.3}] [expr {$plate_top - 0.4}] [expr {$vbn_x + 0.3}] [expr {$vbn_top + 0.3}]
via via3 $vbn_x $vbn_top
via via2 $vbn_x $vbn_top
rect m3 [expr {$vbn_x - 0.25}] [expr {$vbn_top - 0.25}] [expr {$vbn_x + 0.25}] [expr {$vbn_top + 0.25}]
rect m2 [expr {$vbn_x - 0.15}] $vbn_top [expr {$vbn_x + 0.15}] $cell_top

# PMOS pull-ups: rings up to the VDD rail, drains to the VBF and VBP tracks
foreach {name track} [list mpuf $vbf_track mpup $vbp_track] {
    set x [get $name cx]
    set y [get $name cy]
    ring_contact $name top [expr {$x - 0.4}] [expr {$x + 0.4}]
    rect m1 [expr {$x - 0.8}] [expr {[ring $name top] - 0.115}] [expr {$x - 0.3}] $vdd_bottom
    tie_source $name -1
    gate_pad $name -1
    set gate [gate_pad $name 1]
    via via1 $x $gate
    rect m2 [expr {$x - 0.13}] $gate [expr {$x + 0.13}] $cell_top
    set drain [column $name 1]
    set out [expr {$x + 1.3}]
    via via1 $drain [expr {$y - 0.2}]
    rect m2 $drain [expr {$y - 0.33}] [expr {$out + 0.13}] [expr {$y - 0.07}]
    rect m2 [expr {$out - 0.13}] [expr {$y - 0.33}] [expr {$out + 0.13}] $track
    via via2 $out $track
}

# VBN from the foot of RF into CFB's top plate
set foot_y [head rf -1]
stack $rf_x $foot_y
rect m4 [expr {$rf_x - 0.3}] [expr {$foot_y - 0.5}] [expr {$plate_left + 0.5}] [expr {$foot_y + 0.5}]

# delay and precharge logic

# An NMOS ring in the band reaches VSS through an m3 tongue of CFB's
# bottom plate, as the enable switches do.
proc vss_tongue {name} {
    global m3_top
    set x [get $name cx]
    ring_contact $name bottom [expr {$x - 0.4}] [expr {$x + 0.4}]
    rect m1 [expr {$x - 0.2}] 92.85 [expr {$x + 0.2}] [ring $name bottom]
    via via1 $x 93.05
    via via2 $x 93.05
    rect m3 [expr {$x - 0.3}] [expr {$m3_top - 0.1}] [expr {$x + 0.3}] 93.3
}

proc vdd_tie {name} {
    set x [get $name cx]
    ring_contact $name top [expr {$x - 0.4}] [expr {$x + 0.4}]
}

# m1 along a gate contact row from the gate to x, with a via1 there
proc gate_tap {name side x} {
    set y [gate_row $name $side]
    rect m1 [expr {min($x, [get $name cx]) - 0.18}] [expr {$y - 0.115}] \
        [expr {max($x, [get $name cx]) + 0.18}] [expr {$y + 0.115}]
    via via1 $x $y
    return $y
}

proc vline {layer x y1 y2} {
    rect $layer [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc hline {layer y x1 x2} {
    rect $layer $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

foreach name {mni1 mni2 mrst mgd mge mnv} {
    vss_tongue $name
}
foreach name {mpi1 mpi2 mdly mgs mrf mpr mpv} {
    vdd_tie $name
    gate_pad $name 1
}
foreach name {mni1 mni2 mrst mgd mge} {
    gate_pad $name -1
}
gate_pad mnv 1
foreach name {mpi1 mni1 mpi2 mni2 mdly mrst mgd mge mpr} {
    tie_source $name -1
}

# channel lanes on m1
set dly_lane 97.0
set en_dly_b_lane 97.8
set gate_lane 98.6

# EN_DLY_B: both drains of the first inverter, straight up to its port
set en_dly_b_x [column mni1 1]
via via1 $en_dly_b_x [get mni1 cy]
via via1 $en_dly_b_x [get mpi1 cy]
vline m2 $en_dly_b_x [expr {[get mni1 cy] - 0.18}] $cell_top
via via1 $en_dly_b_x $en_dly_b_lane

# DLY into the first inverter's gates
set x [expr {[get mni1 cx] - 1.0}]
vline m2 $x [gate_tap mni1 1 $x] [gate_tap mpi1 -1 $x]
via via1 $x $dly_lane
hline m1 $dly_lane [expr {$x - 0.18}] [expr {[column mdly 1] + 0.18}]

# EN_DLY_B into the second inverter, PRE_B out of it
set x [expr {[get mni2 cx] - 1.0}]
vline m2 $x [gate_tap mni2 1 $x] [gate_tap mpi2 -1 $x]
via via1 $x $en_dly_b_lane
set pre_b_x [column mni2 1]
via via1 $pre_b_x [get mni2 cy]
via via1 $pre_b_x [get mpi2 cy]
vline m2 $pre_b_x [expr {[get mni2 cy] - 0.18}] [expr {[get mpi2 cy] + 0.18}]
via via1 $pre_b_x $gate_lane

# DLY: MDLY and MRST drains, and CDLY's top plate on m4
set x [column mrst 1]
via via1 $x [get mrst cy]
vline m2 $x [expr {[get mrst cy] - 0.18}] $dly_lane
via via1 $x $dly_lane
set dly_x [column mdly 1]
via via1 $dly_x [get mdly cy]
vline m2 $dly_x $dly_lane [expr {[get mdly cy] + 0.18}]
stack $dly_x $dly_lane
rect m4 [expr {$dly_x - 0.3}] [expr {$dly_lane - 0.3}] [expr {$cdly_x - 10.0}] [expr {$dly_lane + 0.3}]

# VBF on to MDLY's gate, EN_B to MRST's
rect m3 $vbf_pin [expr {$vbf_track - 0.2}] [expr {[get mdly cx] + 0.2}] [expr {$vbf_track + 0.2}]
set x [get mdly cx]
set y [gate_row mdly -1]
via via1 $x $y
vline m2 $x $vbf_track $y
via via2 $x $vbf_track
rect m3 [get mpdn cx] [expr {$en_b_lane - 0.15}] [expr {[get mge cx] - 1.0}] [expr {$en_b_lane + 0.15}]
foreach name {mrst mge} {
    set x [expr {[get $name cx] - 1.0}]
    vline m2 $x [gate_tap $name 1 $x] $en_b_lane
    via via2 $x $en_b_lane
}

# PRE_B into MGS and MGD, and on m3 east to MPV
set x [expr {[get mgd cx] - 1.0}]
set pre_b_lane 93.85
vline m2 $x $pre_b_lane [gate_tap mgs -1 $x]
gate_tap mgd 1 $x
via via1 $x $gate_lane
hline m1 $gate_lane [expr {$pre_b_x - 0.18}] [expr {$x + 0.18}]
via via2 $x $pre_b_lane
set pre_b_end [expr {[get mpv cx] - 1.1}]
rect m3 $x [expr {$pre_b_lane - 0.15}] $pre_b_end [expr {$pre_b_lane + 0.15}]
via via2 $pre_b_end $pre_b_lane
vline m2 $pre_b_end $pre_b_lane [gate_tap mpv -1 $pre_b_end]

# NRG: MGS, MGD and MGE drains and MNR's gate
set x [column mgd 1]
via via1 $x [get mgd cy]
via via1 [column mgs 1] [get mgs cy]
rect m2 [expr {$x - 0.18}] [expr {[get mgd cy] - 0.18}] [expr {[column mgs 1] + 0.18}] [expr {[get mgs cy] + 0.18}]
via via1 $x $gate_lane
set nrg_x [get mnr cx]
hline m1 $gate_lane [expr {$x - 0.18}] [expr {$nrg_x + 0.18}]
set x [column mge 1]
via via1 $x [get mge cy]
vline m2 $x [expr {[get mge cy] - 0.18}] $gate_lane
via via1 $x $gate_lane
set y [gate_pad mnr 1]
via via1 $nrg_x $y
vline m2 $nrg_x $y $gate_lane
via via1 $nrg_x $gate_lane

# IREF into MGS and MRF, RFT into MRF
set x [column mgs -1]
via via1 $x [get mgs cy]
vline m2 $x $iref_lane [expr {[get mgs cy] + 0.18}]
via via2 $x $iref_lane
rect m3 $iref_x [expr {$iref_lane - 0.15}] [column mrf -1] [expr {$iref_lane + 0.15}]
via via1 [column mrf -1] $iref_lane
via via2 [column mrf -1] $iref_lane
rect m3 $rf_x [expr {$rft_lane - 0.15}] [column mrf 1] [expr {$rft_lane + 0.15}]
via via1 [column mrf 1] $rft_lane
via via2 [column mrf 1] $rft_lane

# EN_DLY_B into MRF's gate and on m3 east to MNV's
set x [get mrf cx]
set en_dly_b_lane3 93.0
set y [gate_row mrf -1]
via via1 $x $y
vline m2 $x $en_dly_b_lane3 $y
via via1 $x $en_dly_b_lane
hline m1 $en_dly_b_lane [expr {$en_dly_b_x - 0.18}] [expr {$x + 0.18}]
via via2 $x $en_dly_b_lane3
set x [expr {[get mnv cx] - 1.1}]
rect m3 [get mrf cx] [expr {$en_dly_b_lane3 - 0.15}] $x [expr {$en_dly_b_lane3 + 0.15}]
via via2 $x $en_dly_b_lane3
vline m2 $x $en_dly_b_lane3 [gate_tap mnv -1 $x]

# PD: MPR as the diode, into MCP's west gate contacts and down to MNR's drain
set pd_y 98.0
set x [column mpr 1]
set y [gate_row mpr -1]
rect m1 [expr {[get mpr cx] - 0.3}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {[get mpr cy] - 4.5}]
set gate_x [expr {$mcp_x - 10.32}]
rect m1 [expr {$gate_x - 0.115}] [expr {$mcp_y - 5.725}] [expr {$gate_x + 0.115}] [expr {$mcp_y + 5.725}]
hline m1 $pd_y $x [expr {$gate_x + 0.115}]
set pd_x [column mnr 1]
via via1 $pd_x [expr {[get mnr cy] + 6.5}]
vline m2 $pd_x [expr {[get mnr cy] + 6.5}] $pd_y
via via1 $pd_x $pd_y

# MCP on its side: rows 0, 2 and 4 (from the top) to VDD, 1, 3 and 5 to REP
set mcp_row {}
for {set k 0} {$k <= 5} {incr k} {
    lappend mcp_row [expr {$mcp_y + (2.5 - $k) * 2.29}]
}
box [um [expr {$mcp_x - 10.0}]] [um [expr {$logic_top - 0.085}]] [um [expr {$mcp_x + 10.0}]] [um [expr {$logic_top + 0.085}]]
sky130::mcon_draw
rect m1 [expr {$mcp_x - 10.0}] [lindex $mcp_row 0] [expr {$mcp_x + 10.0}] $vdd_bottom
set vdd_y [expr {($vdd_bottom + $cell_top) / 2.0}]
foreach x {76.5 79.5 82.5} {
    foreach k {0 2 4} {
        via via1 $x [lindex $mcp_row $k]
    }
    via via1 $x $vdd_y
    vline m2 $x [expr {[lindex $mcp_row 4] - 0.18}] [expr {$vdd_y + 0.18}]
}
set rep_y 100.0
foreach x {86.5 90.5 94.0} {
    foreach k {1 3 5} {
        via via1 $x [lindex $mcp_row $k]
    }
    vline m2 $x [expr {[lindex $mcp_row 5] - 0.18}] [expr {[lindex $mcp_row 1] + 0.18}]
}

# REP: MCP's drains, MPV and MNV, and MREP as the diode
set rep_join [expr {([column mpv 1] + [column mnv -1]) / 2.0}]
hline m1 $rep_y [column mpv 1] [column mnv -1]
via via1 $rep_join $rep_y
set rep_x [finger mrep 1]
hline m2 $rep_y 86.37 [expr {$rep_x + 0.13}]
set y [gate_row mrep 1]
rect m1 [expr {$rep_x - 0.3}] [expr {[get mrep cy] + 39.9}] [expr {$rep_x + 0.3}] [expr {$y + 0.115}]
via via1 $rep_x [expr {[get mrep cy] + 38.5}]
vline m2 $rep_x [expr {[get mrep cy] + 38.5}] $rep_y

# VBN: MPV's west and MNV's east columns down to CFB's top plate
foreach {name side y} {mpv -1 96.0 mnv 1 95.0} {
    set x [column $name $side]
    stack $x $y
    rect m4 [expr {$x - 0.3}] [expr {$plate_top - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

# SNR: MNR's source to the head of RNR
set x [column mnr -1]
set y [head rnr 1]
via via1 $x [expr {[get mnr cy] + 6.5}]
vline m2 $x [expr {[get mnr cy] + 6.5}] $y
via via1 $x $y
hline m1 $y $x [get rnr cx]

# SREP: MREP's sources to the heads of the ten units
set y [head rrep0 1]
for {set k 0} {$k < 10} {incr k} {
    via via1 [get rrep$k cx] $y
}
foreach k {0 2} {
    via via1 [finger mrep $k] $y
}
rect m2 [expr {[get rrep0 cx] - 0.2}] [expr {$y - 0.2}] [expr {[finger mrep 2] + 0.2}] [expr {$y + 0.2}]

# feet and rings of MNR, MREP and the units on the VSS rail
foreach name [list mnr mrep {*}$units] {
    ring_contact $name bottom [expr {[ring $name left] + 0.3}] [expr {[ring $name right] - 0.3}]
}
foreach name $units {
    set x [get $name cx]
    rect m1 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] [head $name -1]
}

# CDLY's bottom plate from its east contact strip down to the VSS rail
set x [expr {$cdly_x + 11.67}]
rect m4 [expr {$x - 0.24}] 0.15 [expr {$x + 0.24}] [expr {$cdly_y - 10.0}]
foreach kind {via1 via2 via3} {
    via $kind $x 0.45
}
rect m3 [expr {$x - 0.3}] 0.15 [expr {$x + 0.3}] 0.75

# ports

via via2 $vbf_pin $vbf_track
rect m2 [expr {$vbf_pin - 0.15}] $vbf_track [expr {$vbf_pin + 0.15}] $cell_top
via via2 $vbp_pin $vbp_track
rect m2 [expr {$vbp_pin - 0.15}] $vbp_track [expr {$vbp_pin + 0.15}] $cell_top
via via1 0.5 $iref_y

set edge [expr {$cell_top - 0.4}]
pin VSS m1 0 0 $cell_right $vss_top
pin VDD m1 0 $vdd_bottom $cell_right $cell_top
pin IREF m2 0 [expr {$iref_y - 0.15}] 0.66 [expr {$iref_y + 0.15}]
pin EN_B m2 [expr {[get msh cx] - 0.13}] $edge [expr {[get mpdn cx] + 0.13}] $cell_top
pin EN m2 [expr {[get mpuf cx] - 0.13}] $edge [expr {[get mpup cx] + 0.13}] $cell_top
pin VBF m2 [expr {$vbf_pin - 0.15}] $edge [expr {$vbf_pin + 0.15}] $cell_top
pin VBN m2 [expr {$vbn_x - 0.15}] $edge [expr {$vbn_x + 0.15}] $cell_top
pin VBP m2 [expr {$vbp_pin - 0.15}] $edge [expr {$vbp_pin + 0.15}] $cell_top
pin EN_DLY_B m2 [expr {$en_dly_b_x - 0.15}] $edge [expr {$en_dly_b_x + 0.15}] $cell_top

select top cell
writeall force
gds write hp_bias.gds
quit -noprompt
