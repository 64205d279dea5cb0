# hp_buffer layout: MF and MPD on the GOUT side, MCS on the OUT side

load hp_buffer -force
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
    set least [dict get {mcon 0.17 via1 0.26} $kind]
    set width [expr {max($width, $least) / 2.0}]
    set height [expr {max($height, $least) / 2.0}]
    box [um [expr {$x - $width}]] [um [expr {$y - $height}]] \
        [um [expr {$x + $width}]] [um [expr {$y + $height}]]
    sky130::${kind}_draw
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Place a generated device with the lower left corner of its bounding box
# (its well or ring) at (x, y), and keep its box and sizes for the wiring.
proc place {name device x y sizes} {
    global dev
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$device $name {*}$sizes
    select cell $name
    move to [um $x] [um $y]
    lassign [lmap value [box values] {expr {$value * 0.005}}] x1 y1 x2 y2
    select clear
    set dev($name) [dict create device $device x1 $x1 y1 $y1 x2 $x2 y2 $y2 \
        cx [expr {($x1 + $x2) / 2.0}] cy [expr {($y1 + $y2) / 2.0}] {*}$sizes]
}

proc get {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc is_pmos {name} {
    return [string match *pfet* [get $name device]]
}

proc pitch {name} {
    global dev
    if {[dict exists $dev($name) pitch]} {
        return [dict get $dev($name) pitch]
    }
    return [expr {[get $name l] + 0.29}]
}

# source/drain column k, from 0 at the west end to nf
proc column {name k} {
    return [expr {[get $name cx] + ($k - [get $name nf] / 2.0) * [pitch $name]}]
}

proc gate_x {name k} {
    return [expr {[column $name $k] + [pitch $name] / 2.0}]
}

# side is 1 for the top row of gate contacts and -1 for the bottom one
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

# m2 strap with a via on every other column, from y1 to y2 about the
# device centre; returns the strap's centre line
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

# m2 strap over the listed columns, with a via on each of them
proc strap_columns {name columns y1 y2} {
    set bottom [expr {[get $name cy] + $y1}]
    set top [expr {[get $name cy] + $y2}]
    rect m2 [expr {[column $name [lindex $columns 0]] - 0.13}] $bottom \
        [expr {[column $name [lindex $columns end]] + 0.13}] $top
    foreach k $columns {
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

# mcon row along one side of a guard ring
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

set rail 0.6
set well_gap 1.4

# MCS sets the height: its ring bottom runs under the VSS rail, its top
# ring under the VDD rail. MF sits in the top west corner in its own well,
# with MPD below it next to the OUT join.
place mf sky130_fd_pr__pfet_01v8_lvt 1.0 5.355 {w 5 l 0.38 nf 26 guard 1}

# MCS is six pairs of fingers, each pair a source, a drain and a source, with
# a dummy finger between pairs (source on both sides, so it carries nothing).
# Every source column then feeds one finger, and its diffusion contacts carry
# the same current per contact as MBF's in hp_bias (2.5 uA per um of width),
# so the contact drops of the mirror match at about 0.5 mV. Columns shared by
# two fingers put 1 mV across the contacts of the inner ones.
set mcs_pairs 6
place mcs sky130_fd_pr__pfet_01v8_lvt [expr {[get mf x2] + $well_gap}] 0.3 \
    [list w 10 l 2 nf [expr {3 * $mcs_pairs - 1}] guard 1]
set mcs_sources {}
set mcs_drains {}
for {set pair 0} {$pair < $mcs_pairs} {incr pair} {
    lappend mcs_sources [expr {3 * $pair}] [expr {3 * $pair + 2}]
    lappend mcs_drains [expr {3 * $pair + 1}]
}

# MPD sits east of MCS under the OUT strap, with OUT on its odd columns and
# VSS on its even ones. It must sink several mA for a fraction of a ns when
# the bank's branches pull GOUT down at EN rising in the narrow range.
place mpd sky130_fd_pr__nfet_01v8 [expr {[get mcs x2] + $well_gap}] 0.3 {w 4 l 0.15 nf 16 guard 1}

# The generator spaces 0.15 um gates 0.48 um apart to fit their contacts.
dict set dev(mpd) pitch 0.48

set east [expr {[get mpd x2] + 0.3}]
set vdd_bottom [expr {[ring mcs top] - 0.145}]
set north [expr {$vdd_bottom + 0.72}]
set vdd_y [expr {($vdd_bottom + $north) / 2.0}]
set vss_y [expr {$rail / 2.0}]

# supplies

rect m1 0 0 $east $rail
rect m1 0 $vdd_bottom $east $north
ring_contact mcs top [expr {[get mcs x1] + 0.4}] [expr {[get mcs x2] - 0.4}]

# MCS: the sources' strap runs on up to the VDD rail over its whole width,
# with a row of vias along the rail, and the drains take OUT
set mcs_first [column mcs 0]
set mcs_last [column mcs [get mcs nf]]
set mcs_vdd [strap_columns mcs $mcs_sources 0.25 4.95]
set mcs_out [strap_columns mcs $mcs_drains -4.85 -0.25]
rect m2 [expr {$mcs_first - 0.13}] $mcs_vdd [expr {$mcs_last + 0.13}] [expr {$vdd_y + 0.18}]
for {set x $mcs_first} {$x <= $mcs_last + 0.01} {set x [expr {$x + 0.5}]} {
    via via1 $x $vdd_y
}

# MF: OUT on the even columns, VSS on the odd ones down to the rail
set mf_out [strap mf 0 0.25 2.45]
set mf_vss [strap mf 1 -2.45 -0.25]
foreach k {1 7 13 19} {
    set x [column mf $k]
    rect m2 [expr {$x - 0.2}] [expr {$vss_y - 0.18}] [expr {$x + 0.2}] $mf_vss
    via via1 $x $vss_y
}

# OUT

# MF's sources and well, MCS's drains and MPD's drain meet on one m2 band
# in the gap between the two wells, and MCS's drain strap runs on to the
# east edge as the pin.
set join_west [expr {[get mf x2] - 0.63}]
set join_east [expr {[get mf x2] + 1.37}]
set out_bottom [expr {[get mcs cy] - 4.85}]
set out_top [expr {[get mcs cy] - 0.25}]
rect m2 $join_west $out_bottom $join_east [expr {[get mf cy] + 2.45}]
rect m2 [expr {[column mf 26] - 0.13}] [expr {[get mf cy] + 0.25}] $join_west [expr {[get mf cy] + 2.45}]
rect m2 $join_east $out_bottom [get mcs x2] $out_top
set out_low [expr {[get mpd cy] + 0.25}]
rect m2 [get mcs x2] $out_low $east $out_top

ring_contact mf right [expr {[get mf cy] - 2.6}] [expr {[get mf cy] + 2.6}]
foreach dy {-2.0 0.0 2.0} {
    via via1 [ring mf right] [expr {[get mf cy] + $dy}]
}

# MPD: drains up to the OUT strap, which narrows over it to clear the VSS
# strap of its sources; the sources go down to the rail, the ring under it
set mpd_out [strap mpd 1 0.25 1.9]
set mpd_vss [strap mpd 0 -1.9 -0.25]
foreach k {0 8 16} {
    set x [column mpd $k]
    rect m2 [expr {$x - 0.2}] [expr {$vss_y - 0.18}] [expr {$x + 0.2}] $mpd_vss
    via via1 $x $vss_y
}
ring_contact mpd bottom [expr {[get mpd x1] + 0.4}] [expr {[get mpd x2] - 0.4}]

# both rows of MPD's gate contacts, joined at the east end; EN_DLY_B leaves
# at the bottom edge between two source columns
set mpd_west_gate [expr {[gate_x mpd 0] - 0.1}]
set mpd_east_gate [expr {[column mpd 16] + 0.65}]
set mpd_top [gate_bar mpd 1 $mpd_west_gate $mpd_east_gate]
set mpd_bottom [gate_bar mpd -1 $mpd_west_gate $mpd_east_gate]
rect m1 [expr {$mpd_east_gate - 0.3}] [expr {$mpd_bottom - 0.115}] $mpd_east_gate [expr {$mpd_top + 0.115}]
set enable_x [gate_x mpd 4]
via via1 $enable_x $mpd_bottom
rect m2 [expr {$enable_x - 0.2}] 0 [expr {$enable_x + 0.2}] [expr {$mpd_bottom + 0.18}]

# gates

# GOUT: both rows of MF's gate contacts, joined outside its well
set gout_x 0.45
set mf_top [gate_bar mf 1 [expr {$gout_x - 0.15}] [expr {[gate_x mf 25] + 0.2}]]
set mf_bottom [gate_bar mf -1 [expr {$gout_x - 0.15}] [expr {[gate_x mf 25] + 0.2}]]
rect m1 [expr {$gout_x - 0.15}] [expr {$mf_bottom - 0.115}] [expr {$gout_x + 0.15}] [expr {$mf_top + 0.115}]
via via1 $gout_x [get mf cy]

# VBF: MCS's bottom row, down to the bottom edge; the top row gets a bar too
set vbf_x [gate_x mcs 0]
set last_gate [expr {[get mcs nf] - 1}]
gate_bar mcs 1 [gate_x mcs 0] [gate_x mcs $last_gate]
set vbf_y [gate_bar mcs -1 [gate_x mcs 0] [gate_x mcs $last_gate]]
via via1 $vbf_x $vbf_y
rect m2 [expr {$vbf_x - 0.2}] 0 [expr {$vbf_x + 0.2}] [expr {$vbf_y + 0.18}]

# ports

pin GOUT m2 0 [expr {[get mf cy] - 0.3}] [expr {$gout_x + 0.2}] [expr {[get mf cy] + 0.3}]
pin OUT m2 [expr {$east - 0.6}] $out_low $east $out_top
pin VBF m2 [expr {$vbf_x - 0.2}] 0 [expr {$vbf_x + 0.2}] 0.5
pin EN_DLY_B m2 [expr {$enable_x - 0.2}] 0 [expr {$enable_x + 0.2}] 0.5
pin VDD m1 0 $vdd_bottom $east $north
pin VSS m1 0 0 $east $rail

# The macro reads this cell's devices from their own views.
select top cell
writeall force
gds write hp_buffer.gds
quit -noprompt
