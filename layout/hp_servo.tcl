# hp_servo layout: kit devices in rows above the MIM plates, wired on m2 to
# m3 channel tracks and m4 trunks

load hp_servo -force
cellname delete (UNNAMED)
units internal

# geometry helpers, all in um

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {kind x y {width 0} {height 0}} {
    set least [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $kind]
    set width [expr {max($width, $least)}]
    set height [expr {max($height, $least)}]

    # Round the lower corner and add the size, so that a centre on a half
    # grid step cannot lose one step of the via's least size.
    set left [expr {round(($x - $width / 2.0) * 200) / 200.0}]
    set bottom [expr {round(($y - $height / 2.0) * 200) / 200.0}]
    box [um $left] [um $bottom] [um [expr {$left + $width}]] [um [expr {$bottom + $height}]]
    sky130::${kind}_draw
}

# devices from the schematic netlist

set netlist [open ../netlists/hp_servo.spice]
set text [read $netlist]
close $netlist
regsub -all {\n\+} $text " " text

set ports {}
foreach line [split $text \n] {
    if {[regexp {^\*\*\.subckt hp_servo (.*)$} $line -> names]} {
        set ports [regexp -all -inline {\S+} $names]
    }
    if {![string match X* $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set model [lsearch -inline -glob $words sky130_fd_pr__*]
    set count [lsearch $words $model]
    set name [string range [lindex $words 0] 1 end]
    set record [dict create model $model nets [lrange $words 1 [expr {$count - 1}]] nf 1]
    foreach key {L W nf} {
        if {[regexp " $key=(\[0-9.\]+)" $line -> value]} {
            dict set record [string tolower $key] $value
        }
    }
    set schematic($name) $record
}

# Each drawn item: kind (mos, res, cap), generator, parameters and its nets
# in terminal order (d g s; top end, bottom end; top plate, bottom plate).
proc item {drawn name args} {
    global schematic item drawn_devices
    if {$drawn eq "DUMMY"} {
        set length [expr {[llength $args] ? [lindex $args 0] : 20}]
        set width [expr {[llength $args] > 1 ? [lindex $args 1] : "0p69"}]
        set item($name) [dict create kind res device sky130_fd_pr__res_high_po_$width l $length nets {VSS VSS}]
        return $name
    }
    dict incr drawn_devices $drawn
    set record $schematic($drawn)
    set model [dict get $record model]
    set nets [dict get $record nets]
    set l [dict get $record l]
    if {[string match *res_high_po* $model]} {
        set width [string map {. p} [format %.2f [dict get $record w]]]
        set item($name) [dict create kind res device sky130_fd_pr__res_high_po_$width l $l \
            nets [lrange $nets 0 1]]
    } elseif {[string match *cap_mim* $model]} {
        set item($name) [dict create kind cap device $model l $l w [dict get $record w] nets $nets]
    } else {
        set nf [dict get $record nf]
        set w [expr {[dict get $record w] / $nf}]
        if {[llength $args]} {
            lassign $args w nf
        }
        set item($name) [dict create kind mos device $model l $l w $w nf $nf \
            nets [lrange $nets 0 2] pmos [string match *pfet* $model]]
    }
    return $name
}

proc items {args} {
    set names {}
    foreach name $args {
        lappend names [item $name $name]
    }
    return $names
}

# row plan, bottom to top

set cap_row [items CHN CHP CT CD CSD CPON]

set nmos_power [items MONPULL MONPC MONCOPY MOPCOPY MOPPC MOPPULL MLD1 MLD2 MSINK MPRN MPRPF \
    MBN MBCP MDCN MFNT MFN1 MFN2 MFPT MFP1 MFP2 MPUD MPUO MDT2 MD1 MD2 MSD]

set nmos_logic [items MCT MC1 MC2 MCR MTR MDET MWNN MRN MPNN MWPN MPPN \
    MCGNN MCGNOFF MCGPN MSDR MPUR MDR MPRNOFF \
    MI1N MI2N MI3N MI4N MIENN MIDETN MIDT1N MIDT2N MIPON1N MIPON2N MLE1NA MLE1NB MLE2NA MLE2NB MIRSTN \
    MGDNA MGDNB MIGDN MLD1NA MLD1NB MLD2NA MLD2NB MGWNA MGWNB MIGWN MGONA MGONB \
    MGRNA MGRNB MIGRN MGCNA MGCNB MIGCN MLP1NA MLP1NB MLP2NA MLP2NB \
    MGDRNA MGDRNB MGSNA MGSNB MIGSN]

set pmos_logic [items MTC MDETR MFNL1 MFNL2 MFPL1 MFPL2 MCL1 MCL2 MDL1 MDL2 \
    MWNP MPNP MWPP MRP MPPP MCGNP MCGPP MCGPOFF MSDS MPRPOFF MPRNF \
    MI1P MI2P MI3P MI4P MIENP MIDETP MIDT1P MIDT2P MIPON1P MIPON2P MPONS MPONP1 MPONP2 MLE1PA MLE1PB MLE2PA MLE2PB MIRSTP \
    MGDPA MGDPB MIGDP MLD1PA MLD1PB MLD2PA MLD2PB MGWPA MGWPB MIGWP MGOPA MGOPB \
    MGRPA MGRPB MIGRP MGCPA MGCPB MIGCP MLP1PA MLP1PB MLP2PA MLP2PB \
    MGDRPA MGDRPB MGSPA MGSPB MIGSP]

# input pair as ABBA: each device in two halves of two 8 um fingers
set pmos_power [items MONPD MONPUSH MONPPC MDS MTS MT MBP MBCN]
lappend pmos_power [item MIN1 MIN1A 8 2] [item MIN2 MIN2A 8 2] \
    [item MIN2 MIN2B 8 2] [item MIN1 MIN1B 8 2]
lappend pmos_power {*}[items MOPPPC MOPPUSH MOPPD MSRC MPRP MDCP MSDL MPU MPUP MPUS MPONC MTI MDETL]

# VT divider, common centroid about the trim unit, a dummy at each end
set high 0
set low 0
set names {}
foreach slot {H L H L H L H L H L T L H L H L H L H L H} {
    switch $slot {
        H {lappend names [item RDH$high RDH$high]; incr high}
        L {lappend names [item RDL$low RDL$low]; incr low}
        T {lappend names [item RDTRIM RDTRIM]}
    }
}
set resistors [list [item DUMMY RDUMMY0] {*}$names [item DUMMY RDUMMY1]]
for {set k 0} {$k < 10} {incr k} {
    lappend resistors [item RT$k RT$k]
}
lappend resistors {*}[items RS1 RS2 RSP RSN]

# supply detector divider, interleaved and mirrored about its middle SDH unit
set high 0
set low 0
set names {}
foreach slot {H L H L H L H L H L H H H L H L H L H L H L H} {
    switch $slot {
        H {lappend names [item RSDH$high RSDH$high]; incr high}
        L {lappend names [item RSDL$low RSDL$low]; incr low}
    }
}
lappend resistors [item DUMMY RDUMMY2 40] {*}$names [item DUMMY RDUMMY3 40]

# every schematic device drawn once
foreach name [array names schematic] {
    if {![dict exists $drawn_devices $name]} {
        error "$name is in the schematic but not drawn"
    }
}

set rows [list $cap_row $nmos_power $nmos_logic $pmos_logic $pmos_power $resistors]
set bodies {{} VSS VSS VDD VDD VSS}

# footprints along x

set left_edge 2.0
set cell_right 0
for {set r 0} {$r < [llength $rows]} {incr r} {
    set x $left_edge
    set pins($r) {}
    set height($r) 0
    foreach name [lindex $rows $r] {
        set record $item($name)
        dict with record {}
        switch $kind {
            mos {
                set half_x [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
                set half_y [expr {($w + 0.475 + ($pmos ? 0.835 : 0.785)) / 2.0}]
                set gap 1.4
            }
            res {
                set half_x 0.91
                set half_y [expr {$l / 2.0 + 2.645}]
                set gap 0.88
            }
            cap {
                set half_x [expr {$w / 2.0 + 0.93}]
                set half_y [expr {$l / 2.0 + 0.2}]
                set gap 2.0
            }
        }
        set cx [expr {$x + $half_x}]
        dict set item($name) cx $cx
        dict set item($name) half_x $half_x
        dict set item($name) half_y $half_y
        set x [expr {$x + 2 * $half_x + $gap}]
        set cell_right [expr {max($cell_right, $x)}]

        # pins as net, x and height over the row's base
        switch $kind {
            mos {
                lassign $nets drain gate source
                set pitch [expr {$l + 0.29}]
                set centre [expr {0.475 + $w / 2.0}]
                set gate_y [expr {0.475 + $w + ($pmos ? 0.32 : 0.275)}]
                dict set item($name) centre $centre
                dict set item($name) gate_y $gate_y
                if {$nf == 1} {
                    lappend pins($r) [list $source [expr {$cx - $half_x - 0.35}] $centre]
                    lappend pins($r) [list $gate $cx [expr {$gate_y + 0.2}]]
                    lappend pins($r) [list $drain [expr {$cx + $half_x + 0.35}] $centre]
                } else {
                    for {set k 0} {$k <= $nf} {incr k} {
                        set net [expr {$k % 2 ? $drain : $source}]
                        lappend pins($r) [list $net [expr {$cx + ($k - $nf / 2.0) * $pitch}] $centre]
                    }
                    lappend pins($r) [list $gate [expr {$cx + (0.5 - $nf / 2.0) * $pitch}] [expr {$gate_y + 0.2}]]
                }
            }
            res {
                set head [expr {$l / 2.0 + 0.9975}]
                lappend pins($r) [list [lindex $nets 0] $cx [expr {$half_y + $head}]]
                lappend pins($r) [list [lindex $nets 1] [expr {$cx - $half_x - 0.35}] [expr {$half_y - $head}]]
            }
            cap {
                set stub [expr {2 * $half_y + 2.0}]
                lappend pins($r) [list [lindex $nets 0] [expr {$cx - $w / 2.0 + 2.0}] $stub]
                lappend pins($r) [list [lindex $nets 1] [expr {$cx + $w / 2.0 - 3.0}] $stub]
                set half_y [expr {$half_y + 1.2}]
            }
        }
        set height($r) [expr {max($height($r), 2 * $half_y)}]
    }
    set body [lindex $bodies $r]
    if {$body ne ""} {
        lappend pins($r) [list $body [expr {$left_edge - 1.2}] 0]
    }
    set row_right($r) [expr {$x - $gap}]

    # pins of one row go up side by side, so no two may be close in x
    set order [lsort -real -index 1 $pins($r)]
    for {set k 1} {$k < [llength $order]} {incr k} {
        set a [lindex $order [expr {$k - 1}] 1]
        set b [lindex $order $k 1]
        if {$b - $a < 0.6} {
            error "pins too close in row $r at $a and $b"
        }
    }
}
set cell_right [expr {$cell_right - 0.4}]

# channels and trunks

set row_count [llength $rows]
foreach r [array names pins] {
    foreach pin $pins($r) {
        lassign $pin net x
        dict lappend net_channels $net $r
        dict lappend net_xs $net $x
    }
}
# Port trunks keep these x, where the macro's straps meet them, and are
# laid first; the other nets take the trunk nearest their pins' median.
set port_slots {VBF 37 OUT 41 IIN 82 VDD 97 VSS 99 RANGE 145 RANGE_W 152 EN 168}
set nets [dict keys $port_slots]
foreach net [dict keys $net_channels] {
    if {$net ni $nets} {
        lappend nets $net
    }
}
set trunks {}
set taken {}
foreach net $nets {
    set channels [lsort -integer -unique [dict get $net_channels $net]]
    set low [lindex $channels 0]
    set high [lindex $channels end]
    if {$net in $ports} {
        set high $row_count
    }
    if {$low == $high} {
        continue
    }
    set xs [lsort -real [dict get $net_xs $net]]
    set want [expr {round([lindex $xs [expr {[llength $xs] / 2}]])}]
    if {[dict exists $port_slots $net]} {
        set want [dict get $port_slots $net]
    }
    for {set step 0} {1} {incr step} {
        set slot [expr {$want + ($step % 2 ? -1 : 1) * (($step + 1) / 2)}]
        if {$slot < 1 || $slot > $cell_right - 1} {
            continue
        }
        set free 1
        foreach {other from to} $taken {
            if {$other == $slot && $from <= $high && $to >= $low} {
                set free 0
                break
            }
        }
        if {$free} {
            break
        }
    }
    lappend taken $slot $low $high
    dict set trunks $net [list $slot $low $high]
}

# one m3 track per net and channel, packed from the left
for {set r 0} {$r < [llength $rows]} {incr r} {
    set spans {}
    foreach pin $pins($r) {
        lassign $pin net x
        dict lappend spans $net $x
    }
    set segments {}
    dict for {net xs} $spans {
        if {[dict exists $trunks $net]} {
            lappend xs [lindex [dict get $trunks $net] 0]
        }
        set xs [lsort -real $xs]
        lappend segments [list $net [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]]
    }
    set ends {}
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net from to
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 0.6 > $from} {
            incr track
        }
        if {$track == [llength $ends]} {
            lappend ends $to
        } else {
            lset ends $track $to
        }
        dict set tracks($r) $net [list $track $from $to]
    }
    set track_count($r) [llength $ends]
}

# rows and channels along y

set y 0.5
for {set r 0} {$r < [llength $rows]} {incr r} {
    set base($r) $y
    set channel [expr {$y + $height($r) + 0.6}]
    dict for {net track} $tracks($r) {
        dict set track_y($r) $net [expr {$channel + 0.4 + [lindex $track 0] * 0.8}]
    }
    set y [expr {$channel + $track_count($r) * 0.8 + 1.2}]
}
set cell_top [expr {$y - 0.4}]

# devices

for {set r 0} {$r < [llength $rows]} {incr r} {
    foreach name [lindex $rows $r] {
        set record $item($name)
        dict with record {}
        box [um [expr {$cx - $half_x}]] [um $base($r)] [um [expr {$cx - $half_x}]] [um $base($r)]
        switch $kind {
            mos {magic::gencell sky130::$device $name w $w l $l nf $nf guard 1 botc 0}
            res {magic::gencell sky130::$device $name l $l guard 1}
            cap {magic::gencell sky130::$device $name w $w l $l wmax 60 lmax 60}
        }
    }
}

# device wiring up to the pins

for {set r 0} {$r < [llength $rows]} {incr r} {
    set y0 $base($r)
    foreach name [lindex $rows $r] {
        set record $item($name)
        dict with record {}
        switch $kind {
            mos {
                set pitch [expr {$l + 0.29}]
                set row_y [expr {$y0 + $centre}]
                set gate_row [expr {$y0 + $gate_y}]
                if {$nf == 1} {
                    foreach side {-1 1} {
                        set column [expr {$cx + $side * $pitch / 2.0}]
                        set end [expr {$cx + $side * ($half_x + 0.35)}]
                        rect m1 $column [expr {$row_y - 0.115}] $end [expr {$row_y + 0.115}]
                        via via1 $end $row_y
                    }
                    rect m1 [expr {$cx - 0.3}] [expr {$gate_row - 0.115}] [expr {$cx + 0.3}] [expr {$gate_row + 0.45}]
                    via via1 $cx [expr {$gate_row + 0.2}]
                } else {
                    for {set k 0} {$k <= $nf} {incr k} {
                        via via1 [expr {$cx + ($k - $nf / 2.0) * $pitch}] $row_y
                    }
                    set first [expr {$cx + (0.5 - $nf / 2.0) * $pitch}]
                    set last [expr {$cx + ($nf / 2.0 - 0.5) * $pitch}]
                    rect m1 [expr {$first - 0.3}] [expr {$gate_row - 0.115}] [expr {$last + 0.3}] [expr {$gate_row + 0.45}]
                    via via1 $first [expr {$gate_row + 0.2}]
                }
            }
            res {
                set head [expr {$l / 2.0 + 0.9975}]
                set middle [expr {$y0 + $half_y}]
                via via1 $cx [expr {$middle + $head}]
                set end [expr {$cx - $half_x - 0.35}]
                rect m1 $cx [expr {$middle - $head - 0.115}] $end [expr {$middle - $head + 0.115}]
                via via1 $end [expr {$middle - $head}]
            }
            cap {
                set edge [expr {$y0 + $l + 0.4}]
                set y [expr {$edge + 2.0}]

                # The top plate's m3 landing keeps 1.34 um from the bottom
                # plate, which capm.11 counts as unrelated metal.
                set x [expr {$cx - $w / 2.0 + 2.0}]
                rect m4 [expr {$x - 0.3}] [expr {$edge - 1.0}] [expr {$x + 0.3}] [expr {$y + 0.3}]
                via via3 $x $y
                rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
                via via2 $x $y

                # bottom plate: m3 tab
                set x [expr {$cx + $w / 2.0 - 3.0}]
                rect m3 [expr {$x - 0.3}] [expr {$edge - 0.5}] [expr {$x + 0.3}] [expr {$y + 0.3}]
                via via2 $x $y
            }
        }
    }
}

# body rails along the rings' bottom edges

for {set r 0} {$r < [llength $rows]} {incr r} {
    if {[lindex $bodies $r] eq ""} {
        continue
    }
    set y0 $base($r)
    foreach name [lindex $rows $r] {
        set cx [dict get $item($name) cx]
        set half_x [dict get $item($name) half_x]
        box [um [expr {$cx - $half_x + 0.3}]] [um [expr {$y0 - 0.085}]] \
            [um [expr {$cx + $half_x - 0.3}]] [um [expr {$y0 + 0.085}]]
        sky130::mcon_draw
    }
    rect m1 [expr {$left_edge - 1.45}] [expr {$y0 - 0.2}] $row_right($r) [expr {$y0 + 0.2}]
    via via1 [expr {$left_edge - 1.2}] $y0
}

# PMOS rows in one well each
foreach r {3 4} {
    rect nwell [expr {$left_edge - 0.3}] [expr {$base($r) - 0.3}] \
        [expr {$row_right($r) + 0.3}] [expr {$base($r) + $height($r) + 0.3}]
}

# risers, tracks and trunks

for {set r 0} {$r < [llength $rows]} {incr r} {
    foreach pin $pins($r) {
        lassign $pin net x dy
        set y [dict get $track_y($r) $net]
        rect m2 [expr {$x - 0.13}] [expr {$base($r) + $dy}] [expr {$x + 0.13}] $y
        via via2 $x $y
    }
    dict for {net track} $tracks($r) {
        lassign $track index from to
        set y [dict get $track_y($r) $net]
        rect m3 $from [expr {$y - 0.22}] $to [expr {$y + 0.22}]
        if {$net in {CHN CHP WS DT} && ![info exists named($net)]} {
            label $net c m3
            set named($net) 1
        }
    }
}

dict for {net trunk} $trunks {
    lassign $trunk x low high
    set ys {}
    for {set r $low} {$r <= min($high, $row_count - 1)} {incr r} {
        if {[dict exists $track_y($r) $net]} {
            set y [dict get $track_y($r) $net]
            lappend ys $y
            via via3 $x $y
        }
    }
    set ys [lsort -real $ys]
    set top [expr {$net in $ports ? $cell_top : [lindex $ys end]}]
    rect m4 [expr {$x - 0.23}] [expr {[lindex $ys 0] - 0.23}] [expr {$x + 0.23}] [expr {$top + 0.23 * ($top != $cell_top)}]
}

# ports on the top edge

foreach net $ports {
    set x [lindex [dict get $trunks $net] 0]
    rect m4 [expr {$x - 0.23}] [expr {$cell_top - 0.6}] [expr {$x + 0.23}] $cell_top
    label $net n m4
    port make
}

puts "hp_servo: [format %.2f $cell_right] x [format %.2f $cell_top] um"

select top cell
writeall force
gds write hp_servo.gds
quit -noprompt
