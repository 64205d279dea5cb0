# hp_frontend: the six drawn leaves, the straps between them and the supply ring

addpath .
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
load hp_frontend -force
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

# A wire of the given width through a list of points, turning at right
# angles; each corner is squared off by the next segment. Nothing is drawn
# outside the die.
proc wire {layer width args} {
    global die_width die_height
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} break
        set left [expr {max(min($x1, $x2) - $half, 0)}]
        set bottom [expr {max(min($y1, $y2) - $half, 0)}]
        set right [expr {min(max($x1, $x2) + $half, $die_width)}]
        set top [expr {min(max($y1, $y2) + $half, $die_height)}]
        rect $layer $left $bottom $right $top
    }
}

# Via stack centred on (x, y) from metal level `from` up to level `to`
# (1 = metal1). Each contact area is large enough for the upper metal's
# minimum width unless a size is given, and both metals overhang it by
# 0.1 um, since Magic's own contact area leaves too little enclosure on a
# large cut array.
proc stack {x y from to {size 0}} {
    set types {1 via1 2 via2 3 via3 4 via4}
    set sizes {1 0.4 2 0.4 3 0.5 4 1.6}
    for {set level $from} {$level < $to} {incr level} {
        set half [expr {($size > 0 ? $size : [dict get $sizes $level]) / 2.0}]
        rect [dict get $types $level] [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
        set pad [expr {$half + 0.1}]
        foreach metal [list $level [expr {$level + 1}]] {
            rect [metal $metal] [expr {$x - $pad}] [expr {$y - $pad}] \
                [expr {$x + $pad}] [expr {$y + $pad}]
        }
    }
}

proc metal {level} {
    return "metal$level"
}

# A plain label on an inner net, so that the hierarchical extraction that
# reads the wire loads finds the top level's share of it by name
proc name_net {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Ports of a leaf, read from its saved view: name -> {layer x1 y1 x2 y2} in
# the leaf's own um. Point labels have a zero-size box.
proc read_ports {cell} {
    global ports
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch [lindex $words 0] {
            rlabel {
                lassign $words - layer x1 y1 x2 y2 - name
            }
            flabel {
                lassign $words - layer x1 y1 x2 y2
                set name [lindex $words end]
            }
            default continue
        }
        set ports($cell,$name) [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}]]
    }
    close $file
}

# Move the selection by (dx, dy).
proc nudge {dx dy} {
    if {$dx != 0} {
        move [expr {$dx > 0 ? "e" : "w"}] [um [expr {abs($dx)}]]
    }
    if {$dy != 0} {
        move [expr {$dy > 0 ? "n" : "s"}] [um [expr {abs($dy)}]]
    }
}

# the selection's bounding box in um
proc bbox_um {} {
    return [lmap v [select bbox] {expr {$v * 0.005}}]
}

# Bring a leaf into the macro and select it.
proc pick {cell} {
    getcell $cell child 0um 0um parent 0um 0um
    identify x$cell
    select cell x$cell
}

# Move the selected leaf so that the lower left corner of its bounding box
# is at (x, y), check that it landed there, and return that box.
proc land {cell x y} {
    lassign [bbox_um] x1 y1
    nudge [expr {$x - $x1}] [expr {$y - $y1}]
    set box [bbox_um]
    select clear
    lassign $box x1 y1
    if {abs($x1 - $x) > 0.001 || abs($y1 - $y) > 0.001} {
        error "$cell landed at ($x1, $y1), not ($x, $y)"
    }
    return $box
}

# Place a leaf with the lower left corner of its bounding box at (x, y) and
# keep that box in the macro's um, its offset and its ports.
proc place {cell x y} {
    global origin frame
    pick $cell
    lassign [bbox_um] x1 y1 x2 y2
    set origin($cell) [list [expr {$x - $x1}] [expr {$y - $y1}]]
    set frame($cell) [list $x $y [expr {$x + $x2 - $x1}] [expr {$y + $y2 - $y1}]]
    land $cell $x $y
    read_ports $cell
}

# Place a leaf upside down with the lower left corner of its bounding box
# at (x, y), so that ports on its own north edge face south.
proc place_flipped {cell x y} {
    global flipped frame
    pick $cell
    lassign [bbox_um] own_x1 own_y1 own_x2 own_y2
    upsidedown
    set frame($cell) [land $cell $x $y]
    set flipped($cell) [list [expr {$x - $own_x1}] [expr {$y + $own_y2}]]
    read_ports $cell
}

# a point of a leaf in the macro's um
proc at {cell x y} {
    global origin flipped
    if {[info exists flipped($cell)]} {
        lassign $flipped($cell) dx top
        return [list [expr {$x + $dx}] [expr {$top - $y}]]
    }
    lassign $origin($cell) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# a port's box in the macro's um, and its centre
proc port_box {cell name} {
    global ports
    lassign $ports($cell,$name) layer x1 y1 x2 y2
    return [list {*}[at $cell $x1 $y1] {*}[at $cell $x2 $y2]]
}

proc port_x {cell name} {
    lassign [port_box $cell $name] x1 y1 x2 y2
    return [expr {($x1 + $x2) / 2.0}]
}

proc port_y {cell name} {
    lassign [port_box $cell $name] x1 y1 x2 y2
    return [expr {($y1 + $y2) / 2.0}]
}

# edges of a placed leaf: west, south, east, north
proc edge {cell side} {
    global frame
    return [lindex $frame($cell) [lsearch {west south east north} $side]]
}

# Move a placed leaf and its recorded frame.
proc shift {cell dx dy} {
    global origin frame
    select cell x$cell
    nudge $dx $dy
    select clear
    lassign $origin($cell) x y
    set origin($cell) [list [expr {$x + $dx}] [expr {$y + $dy}]]
    lassign $frame($cell) x1 y1 x2 y2
    set frame($cell) [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# floorplan

set die_width 1e6
set die_height 1e6

# The ring holds VSS outside and VDD inside, both on metal5. The leaves
# keep 6 um from the ring for the supply stacks and the edge pins.
set ring 4
set ring_gap 2
set core 16

drc off
snap internal

place hp_bias $core $core
set bias_top [edge hp_bias north]

# Channel H1 above hp_bias carries the bias lines and the enables up to the
# TIA and east to the buffer and decoder.
set h1_height 18
place hp_tia $core [expr {$bias_top + $h1_height}]

# hp_gain sits east of the TIA with TOUT level on both sides; channel V1
# between them carries VBN, VBP, EN_B and EN up to their ports.
set v1_width 16
place hp_gain [expr {[edge hp_tia east] + $v1_width}] 0
shift hp_gain 0 [expr {[port_y hp_tia TOUT] - [port_y hp_gain TOUT]}]

# Channel V2 east of hp_bias and hp_gain carries GOUT, the enables and VBF
# down to the bank's switch edge, the buffer and the decoder, and OUT, RANGE
# and RANGE_W between the south edge and hp_servo.
set v2_width 26
set column_x [expr {max([edge hp_bias east], [edge hp_gain east]) + $v2_width}]
foreach {net offset} {RANGE_W -21 RANGE -19 OUT -17 GOUT -15 EN_B -13 EN -11 VBF -9 EN_DLY_B -7} {
    set v2($net) [expr {$column_x + $offset}]
}

# The buffer and the decoder share one row under the bank. The channel below
# the row feeds the buffer's bias and enable and the decoder's inputs; the
# one above it holds GOUT and the selects on the bank's switch edge.
set row_y [expr {$core + 12}]
place hp_buffer $column_x $row_y
place hp_ctrl [expr {[edge hp_buffer east] + 10}] $row_y
set row_top [expr {max([edge hp_buffer north], [edge hp_ctrl north])}]
place hp_bank $column_x [expr {$row_top + 16}]

# hp_servo lies upside down over the TIA and the gain, its ports facing
# channel H2 below it, so that IIN's strap to the TIA stays short.
set lower_top [expr {max([edge hp_tia north], [edge hp_bank north], [edge hp_gain north])}]
set h2_height 24
place_flipped hp_servo $core [expr {$lower_top + $h2_height}]

# EN's port stands over its V2 column, which keeps the other ports' drops
# clear of the columns.
set shift [expr {$v2(EN) - [port_x hp_servo EN]}]
select cell xhp_servo
nudge $shift 0
select clear
lset flipped(hp_servo) 0 [expr {[lindex $flipped(hp_servo) 0] + $shift}]
lassign $frame(hp_servo) x1 y1 x2 y2
set frame(hp_servo) [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]

set width [expr {[edge hp_bank east] + $core}]
set height [expr {max($lower_top, [edge hp_servo north]) + $core}]
set die_width $width
set die_height $height

# supply ring, metal5

proc band {inset layer} {
    global width height ring
    set outer $inset
    set inner [expr {$inset + $ring}]
    rect $layer $outer $outer [expr {$width - $outer}] $inner
    rect $layer $outer [expr {$height - $inner}] [expr {$width - $outer}] [expr {$height - $outer}]
    rect $layer $outer $outer $inner [expr {$height - $outer}]
    rect $layer [expr {$width - $inner}] $outer [expr {$width - $outer}] [expr {$height - $outer}]
}

band 0 metal5
band [expr {$ring + $ring_gap}] metal5
set vss_west [expr {$ring / 2.0}]
set vdd_west [expr {$ring + $ring_gap + $ring / 2.0}]
set vss_east [expr {$width - $vss_west}]
set vdd_east [expr {$width - $vdd_west}]
set vss_south $vss_west
set vdd_south $vdd_west
set vss_north [expr {$height - $vss_west}]
set vdd_north [expr {$height - $vdd_west}]

# Channel H2 under hp_servo: port stubs, a VDD bar on metal5 between the
# ring's sides, a VSS bar on metal4 to the ring's west side, then one
# metal4 run for each signal.
set servo_bottom [edge hp_servo south]
set servo_stub_y [expr {$servo_bottom - 1.5}]
set vdd_bar_y [expr {$servo_bottom - 4.5}]
set vss_bar_y [expr {$servo_bottom - 8.5}]
foreach {net offset} {IIN 12 VBF 14 OUT 16 RANGE 18 RANGE_W 20 EN 22} {
    set h2($net) [expr {$servo_bottom - $offset}]
}
rect metal5 [expr {$ring + $ring_gap}] [expr {$vdd_bar_y - 1.5}] \
    [expr {$width - $ring - $ring_gap}] [expr {$vdd_bar_y + 1.5}]

# Rails of a leaf that run to a ring band: extend the rail on its own metal
# to the band's centre and stack up to metal5 there.
proc rail_to {cell name level band_x} {
    lassign [port_box $cell $name] x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    if {$band_x < $x1} {
        rect [metal $level] [expr {$band_x - 0.5}] $y1 [expr {$x1 + 0.5}] $y2
    } else {
        rect [metal $level] [expr {$x2 - 0.5}] $y1 [expr {$band_x + 0.5}] $y2
    }
    stack $band_x $y $level 5
}

# A metal3 strap from a point down or up to a ring band on the south or
# north side, through the other band, and up to metal5 there.
proc strap_to {x y band_y width} {
    wire metal3 $width $x $y $x $band_y
    stack $x $band_y 3 5 [expr {max($width, 1.7)}]
}

# supplies

rail_to hp_bias VSS 1 $vss_west
rail_to hp_bias VDD 1 $vdd_west
rail_to hp_tia VSS 1 $vss_west

# hp_tia and hp_gain join VDD on a metal5 spine in channel V1 that runs up
# to the ring.
set v1_x [edge hp_tia east]
set spine_x [expr {$v1_x + 12}]
rail_to hp_tia VDD 1 $spine_x
rail_to hp_gain VDD 1 $spine_x
wire metal5 2.0 $spine_x [port_y hp_gain VDD] $spine_x $vdd_bar_y

# hp_gain's VSS is its resistor ring, reached beside the west dummy unit.
lassign [at hp_gain -13.3 0.4] x y
stack $x $y 1 3
wire metal3 0.8 $x $y $x $vss_bar_y
stack $x $vss_bar_y 3 4 0.8

# hp_servo's supplies down its port trunks to the bars
set x [port_x hp_servo VDD]
wire metal4 1.0 $x $servo_bottom $x $vdd_bar_y
stack $x $vdd_bar_y 4 5 1.6
set x [port_x hp_servo VSS]
wire metal4 1.0 $x $servo_bottom $x $vss_bar_y
wire metal4 2.0 $vss_west $vss_bar_y [expr {$x + 0.5}] $vss_bar_y
stack $vss_west $vss_bar_y 4 5 1.6

# The bank's rails run out of its east side to the ring.
foreach name {VSS VDD} level {1 2} band_x [list $vss_east $vdd_east] {
    lassign [port_box hp_bank $name] x1 y1 x2 y2
    lassign [at hp_bank 74 0] rail_end
    set y [expr {$name eq "VSS" ? [lindex [at hp_bank 0 -15.5] 1] : [lindex [at hp_bank 0 -17.0] 1]}]
    rect [metal $level] $rail_end [expr {$y - 0.3}] [expr {$band_x + 0.5}] [expr {$y + 0.3}]
    stack $band_x $y $level 5
}

# The buffer's supply straps sit next to it in channel V2. MCS mirrors MBF
# five to one, so its VDD path is short and wide to keep its source drop
# well under a millivolt at 300 uA.
foreach name {VSS VDD} offset {-4.5 -1.75} strap_width {1.5 2.0} band_y [list $vss_south $vdd_south] {
    lassign [port_box hp_buffer $name] x1 y1 x2 y2
    set x [expr {$column_x + $offset}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$x - 0.5}] $y1 [expr {$x1 + 0.5}] $y2
    stack $x $y 1 3 $strap_width
    strap_to $x $y $band_y $strap_width
}

# the decoder's rails, east of it
foreach name {VDD VSS} offset {3.0 5.5} band_y [list $vdd_south $vss_south] {
    lassign [port_box hp_ctrl $name] x1 y1 x2 y2
    set x [expr {[edge hp_ctrl east] + $offset}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect metal1 [expr {$x2 - 0.5}] $y1 [expr {$x + 0.5}] $y2
    stack $x $y 1 3
    strap_to $x $y $band_y 0.8
}

# signal straps: metal3 runs north and south, metal4 east and west

# Up from a port on a leaf's north or south edge (metal2) to a via2 at
# height y, then metal3 on to height `to`.
proc riser {cell name y to} {
    set x [port_x $cell $name]
    lassign [port_box $cell $name] x1 y1 x2 y2
    set edge_y [expr {$y > $y2 ? $y1 : $y2}]
    wire metal2 0.26 $x $edge_y $x $y
    stack $x $y 2 3
    wire metal3 0.4 $x $y $x $to
    return $x
}

# a metal4 run at height y between two metal3 columns, with its via3s
proc run {y x1 x2} {
    wire metal4 0.6 $x1 $y $x2 $y
    stack $x1 $y 3 4
    stack $x2 $y 3 4
}

proc column {x y1 y2} {
    wire metal3 0.4 $x $y1 $x $y2
}

# channel H1 tracks and channel V1 and V2 columns
set h1_y [expr {$bias_top + 1.0}]
foreach {net offset} {VBN 2.5 VBP 4.5 EN_B 6.5 EN 8.5 VBF 10.5 EN_DLY_B 12.5} {
    set track($net) [expr {$bias_top + $offset}]
}
foreach {net offset} {VBN 3 VBP 5 EN_B 7 EN 9} {
    set v1($net) [expr {$v1_x + $offset}]
}
set sel_y [expr {$row_top + 2.5}]
foreach {net offset} {GOUT 0 EN_B 2 SEL3 4 SEL2 6 SEL1 8 SEL0 10} {
    set channel($net) [expr {$sel_y + $offset}]
}
foreach {net offset} {VBF -3 ENABLE -5 EN -7 RANGE_W -9 OUT -11} {
    set low($net) [expr {$row_y + $offset}]
}

# The buffer's pull-down follows EN_DLY_B where hp_bias makes it.
set buffer_enable [lindex [lsearch -inline -all -regexp [array names ports hp_buffer,*] {EN}] 0]
set buffer_enable [lindex [split $buffer_enable ,] 1]
set enable_net [expr {[info exists ports(hp_bias,EN_DLY_B)] ? "EN_DLY_B" : "EN_B"}]

# bias lines up out of hp_bias
foreach net [list VBN VBP EN_B EN VBF {*}[expr {$enable_net eq "EN_DLY_B" ? "EN_DLY_B" : ""}]] {
    set bias_x($net) [riser hp_bias $net $h1_y $track($net)]
}

foreach net [array names bias_x] {
    name_net $net metal4 $bias_x($net) $track($net)
}

# VBN and VBP up channel V1 into hp_tia; VBN is reached inside the cell
run $track(VBN) $bias_x(VBN) $v1(VBN)
lassign [at hp_tia 45.4 14.615] x y
stack $x $y 2 4
column $v1(VBN) $track(VBN) $y
run $y $x $v1(VBN)

run $track(VBP) $bias_x(VBP) $v1(VBP)
set y [port_y hp_tia VBP]
column $v1(VBP) $track(VBP) $y
wire metal2 0.36 [expr {[edge hp_tia east] - 0.5}] $y $v1(VBP) $y
stack $v1(VBP) $y 2 3

# EN_B: hp_bias, hp_tia on V1, and down V2 to the decoder
run $track(EN_B) $bias_x(EN_B) $v2(EN_B)
stack $v1(EN_B) $track(EN_B) 3 4
set y [port_y hp_tia EN_B]
column $v1(EN_B) $track(EN_B) $y
wire metal2 0.36 [expr {[edge hp_tia east] - 0.5}] $y $v1(EN_B) $y
stack $v1(EN_B) $y 2 3

# EN: hp_bias, hp_gain on V1, and down V2 to the decoder and the pin
run $track(EN) $bias_x(EN) $v2(EN)
stack $v1(EN) $track(EN) 3 4
set y [port_y hp_gain EN]
column $v1(EN) $track(EN) $y
wire metal2 0.36 $v1(EN) $y [expr {[edge hp_gain west] + 0.3}] $y
stack $v1(EN) $y 2 3

# TOUT straight across V1, onto hp_gain's metal1 pad
set y [port_y hp_tia TOUT]
set x [expr {[edge hp_gain west] + 1.0}]
wire metal2 0.6 [expr {[edge hp_tia east] - 0.5}] $y $x $y
stack $x $y 1 2
name_net TOUT metal2 [expr {[edge hp_tia east] + 2.0}] $y

# VBF and the buffer's enable down V2 and under the row to hp_buffer
run $track(VBF) $bias_x(VBF) $v2(VBF)
column $v2(VBF) $track(VBF) $low(VBF)
set x [riser hp_buffer VBF [expr {$row_y - 1.0}] $low(VBF)]
run $low(VBF) $v2(VBF) $x

if {$enable_net eq "EN_DLY_B"} {
    run $track(EN_DLY_B) $bias_x(EN_DLY_B) $v2(EN_DLY_B)
    set enable_x $v2(EN_DLY_B)
    column $enable_x $track(EN_DLY_B) $low(ENABLE)
} else {
    set enable_x $v2(EN_B)
}
set x [riser hp_buffer $buffer_enable [expr {$row_y - 1.0}] $low(ENABLE)]
run $low(ENABLE) $enable_x $x

# EN_B down V2 to the select channel and over to the decoder's output
set bottom [expr {$enable_net eq "EN_B" ? $low(ENABLE) : $channel(EN_B)}]
column $v2(EN_B) $track(EN_B) $bottom
set ctrl_top [edge hp_ctrl north]
set x [riser hp_ctrl EN_B [expr {$ctrl_top + 0.8}] $channel(EN_B)]
run $channel(EN_B) $v2(EN_B) $x

# the decoder's inputs down to pins on the south edge; EN also runs under
# the row from V2
column $v2(EN) $track(EN) $low(EN)
set ctrl_bottom [edge hp_ctrl south]
foreach name {EN CODE2 CODE1 CODE0} drop {0.8 0.8 0.8 0.8} {
    set x [riser hp_ctrl $name [expr {$ctrl_bottom - $drop}] 0]
    pin $name metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 1.0
    if {$name eq "EN"} {
        run $low(EN) $v2(EN) $x
    }
}

# GOUT: east out of hp_gain, down V2 to the buffer, and under the bank to
# its branch line
set y [port_y hp_gain GOUT]
set x [expr {[edge hp_gain east] + 1.5}]
wire metal2 0.4 [expr {[edge hp_gain east] - 0.2}] $y $x $y
stack $x $y 2 4
run $y $x $v2(GOUT)
set y [port_y hp_buffer GOUT]
column $v2(GOUT) [lindex [split [port_y hp_gain GOUT]] 0] $y
stack $v2(GOUT) $y 2 3
wire metal2 0.6 $v2(GOUT) $y [expr {[edge hp_buffer west] + 0.3}] $y
lassign [at hp_bank 9.5 -5.4] x y
run $channel(GOUT) $v2(GOUT) $x
name_net GOUT metal4 $v2(GOUT) $channel(GOUT)
column $x $channel(GOUT) $y
stack $x $y 2 3 0.5

# selects, each from the decoder's north edge up to its track and over to
# its switch stub on the bank's south edge
foreach name {SEL3 SEL2 SEL1 SEL0} drop {0.8 0.8 0.8 2.0} reach {12.0 31.0 50.5 70.5} {
    set x [riser hp_ctrl $name [expr {$ctrl_top + $drop}] $channel($name)]
    lassign [at hp_bank $reach -7.4] stub_x stub_y
    run $channel($name) $x $stub_x
    name_net $name metal4 $x $channel($name)
    column $stub_x $channel($name) $stub_y
    stack $stub_x $stub_y 2 3 0.5
}

# pins on the west edge: IIN with FB joined inside hp_tia's west edge, and
# IREF
lassign [at hp_tia 11.9 20.0] x y
stack $x $y 3 4
lassign [at hp_tia 0.5 20.0] fb_x
stack $fb_x $y 2 4
set west_x [expr {$core - 3.0}]
set iin_y $y
run $y $x $west_x
wire metal3 0.6 $west_x $y 0 $y
pin IIN metal3 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]

set y [port_y hp_bias IREF]
wire metal2 0.3 [expr {[edge hp_bias west] + 0.3}] $y $west_x $y
stack $west_x $y 2 3
wire metal3 0.6 $west_x $y 0 $y
pin IREF metal3 0 [expr {$y - 0.3}] 1.0 [expr {$y + 0.3}]

# VFINE from the bank's riser east to the edge
lassign [at hp_bank 118.0 23.0] x y
set east_x [expr {$width - $core + 3.0}]
run $y $x $east_x
wire metal3 0.6 $east_x $y $width $y
pin VFINE metal3 [expr {$width - 1.0}] [expr {$y - 0.3}] $width [expr {$y + 0.3}]

# OUT east out of the buffer and down to the south edge
lassign [port_box hp_buffer OUT] x1 y1 x2 y2
set y [expr {($y1 + $y2) / 2.0}]
set x [expr {$x2 + 2.0}]
set out_x $x
wire metal2 0.6 [expr {$x2 - 0.3}] $y $x $y
stack $x $y 2 3
wire metal3 0.6 $x $y $x 0
pin OUT metal3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.0

# hp_servo's signals: a stub and a drop from each port to its run in H2
proc servo_drop {net} {
    global servo_stub_y h2
    set x [port_x hp_servo $net]
    lassign [port_box hp_servo $net] x1 y1 x2 y2
    wire metal4 0.46 $x [expr {min($y1, $y2)}] $x $servo_stub_y
    stack $x $servo_stub_y 3 4
    column $x $servo_stub_y $h2($net)
    return $x
}

# IIN from the TIA's west column up and east to the servo
set x [servo_drop IIN]
column $west_x $iin_y $h2(IIN)
run $h2(IIN) $west_x $x

# VBF and EN up their V2 columns
foreach net {VBF EN} {
    set x [servo_drop $net]
    column $v2($net) $track($net) $h2($net)
    run $h2($net) $v2($net) $x
}

# OUT under the row from its pin strap to V2, and up
set x [servo_drop OUT]
column $v2(OUT) $low(OUT) $h2(OUT)
run $h2(OUT) $v2(OUT) $x
run $low(OUT) $out_x $v2(OUT)

# The RANGE pin sits at the foot of its V2 column and feeds hp_servo, which
# passes it on as RANGE_W to the decoder's RANGE input.
set x [servo_drop RANGE]
column $v2(RANGE) 0 $h2(RANGE)
run $h2(RANGE) $v2(RANGE) $x
pin RANGE metal3 [expr {$v2(RANGE) - 0.2}] 0 [expr {$v2(RANGE) + 0.2}] 1.0

set x [servo_drop RANGE_W]
set ctrl_range_x [riser hp_ctrl RANGE [expr {$ctrl_bottom - 2.0}] $low(RANGE_W)]
column $v2(RANGE_W) $low(RANGE_W) $h2(RANGE_W)
run $h2(RANGE_W) $v2(RANGE_W) $x
run $low(RANGE_W) $v2(RANGE_W) $ctrl_range_x
name_net RANGE_W metal4 $v2(RANGE_W) $h2(RANGE_W)

# supply pins on the north edge: VSS on its band, VDD brought out on metal4
set x [expr {$width / 2.0}]
pin VSS metal5 [expr {$x - 5.0}] [expr {$height - $ring}] [expr {$x + 5.0}] $height
set x [expr {$x + 20.0}]
wire metal4 2.0 $x $vdd_north $x $height
stack $x $vdd_north 4 5 2.0
pin VDD metal4 [expr {$x - 1.0}] [expr {$height - 1.0}] [expr {$x + 1.0}] $height

# write

select top cell
save hp_frontend
gds write hp_frontend.gds
lef write hp_frontend.lef -hide
puts [format "hp_frontend: %.1f x %.1f um" $width $height]
quit -noprompt
