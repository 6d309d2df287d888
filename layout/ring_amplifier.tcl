# Ring amplifier half, drawn with the kit's device generators (magic -dnull -noconsole)

# Devices, one line each: row, model, total w, l, fingers, column group, gate exit side, and the
# drain, gate and source nets. A group's PMOS sits over its NMOS on the same columns.
set devices {
    m1p  p pfet 4.5  0.15 2  input    R  VDD    GATE   FIRST
    m1n  n nfet 4.5  0.15 2  input    R  VSS    GATE   FIRST
    gpd  n nfet 0.42 0.15 1  clamp    R  GATE   PDA    VSS
    azp  p pfet 4    0.15 2  autozero R  FIRST  AZB    GATE
    azn  n nfet 2    0.15 2  autozero R  FIRST  AZ     GATE
    dlp  p pfet 1.88 0.15 1  diode    R  FIRST  FIRST  VDD
    dln  n nfet 1.88 0.15 1  diode    R  FIRST  FIRST  DFOOT
    m2p  p pfet 2    0.15 2  middlen  R  VDD    FIRST  PGATE
    m2n  n nfet 3    0.15 2  middlen  R  NTAIL  FIRST  PGATE
    m3p  p pfet 3    0.15 2  middlep  R  PTAIL  FIRST  NGATE
    m3n  n nfet 2    0.15 2  middlep  R  VSS    FIRST  NGATE
    m4p  p pfet 4.5  0.3  2  output   R  VDD    PGATE  OUT
    m4n  n nfet 1.5  0.3  2  output   R  VSS    NGATE  OUT
    m5p  p pfet 1    0.15 1  hold     R  PGATE  P2     VDD
    m5n  n nfet 0.5  0.15 1  hold     L  NGATE  P2B    VSS
    m3s  p pfet 57.12 0.5 24 starve   R  PTAIL  CTRLP  PGAP
    m2s  n nfet 28.56 0.5 12 starve   R  NTAIL  CTRLN  NGAP
    m3g  p pfet 10.4 0.15 8  gap      R  PGAP   P2B    VDD
    m2g  n nfet 5.2  0.15 4  gap      R  NGAP   P2     VSS
    dls  n nfet 2    0.15 1  foot     R  DFOOT  PDAB   VSS
    cn5  p pfet 2    0.15 2  vcnsw    R  CTRLN  P2B    RDZN
    cn4  n nfet 4    0.15 2  vcnsw    L  CTRLN  P2     RDZN
    cp5  p pfet 1    0.15 2  vcpsw    R  CTRLP  P2B    RDZP
    cp4  n nfet 2    0.15 2  vcpsw    L  CTRLP  P2     RDZP
    cn3  p pfet 1    0.15 1  vcnrst   R  CTRLN  PQB    VDD
    cn1  n nfet 0.42 0.15 1  vcnrst   R  CTRLN  AZ     VSS
    cp1  p pfet 0.84 0.15 1  vcprst   R  CTRLP  AZB    VDD
    cp3  n nfet 0.5  0.15 1  vcprst   R  CTRLP  PQ     VSS
    cp2  p pfet 0.84 0.15 1  clamps   R  CTRLP  PDAB   VDD
    cn2  n nfet 0.42 0.15 1  clamps   R  CTRLN  PDA    VSS
    pqp  p pfet 0.84 0.15 1  pqinv    R  PQ     PQB    VDD
    pqn  n nfet 0.42 0.15 1  pqinv    R  PQ     PQB    VSS
    pdp  p pfet 0.84 0.15 1  pdinv    R  PDAB   PDA    VDD
    pdn  n nfet 0.42 0.15 1  pdinv    R  PDAB   PDA    VSS
}

# The gain path (input, middle and output groups) sits side by side, and each of its drains is
# the shared middle column of a two-finger device. That keeps FIRST, PGATE and NGATE short and
# apart, because their wiring capacitance set the ss_cold phase margin.

# m2s sits in the middle of m3s (six fingers in), so both starving gates are one column group
set shifts {m2s 4.74}

# Passives, with their nets in the netlist's order
set offset_capacitor {xcoff 22.2 22.2 GATE IN}
set resistors {
    xrdzn  0.69 20 RDZN VDZN
    xrdzp  0.69 23 RDZP VDZP
}

# Channel tracks from the bottom. NMOS-only nets go low and PMOS-only nets high. Where a PMOS
# and an NMOS stub share a column, the NMOS net must lie lower, or the script stops. PQB, quiet
# in P2, separates FIRST from OUT.
set tracks {DFOOT NGAP NTAIL AZ PDA CTRLN PQ NGATE P2 GATE FIRST PQB OUT RDZN RDZP PDAB CTRLP
            P2B PGATE AZB PTAIL PGAP}
set ports {IN OUT VDZN VDZP AZ AZB PQB P2 P2B PDA VDD VSS}

# Rows
set vss_rail {0 0.8}
set y_n 2.6
set track_y0 4.6
set track_pitch 0.42
set y_p 15.5
set vdd_rail {17.4 18.2}
set column_gap 0.6
set capm_clearance 1.4 ;# MIM to unrelated met3
set side_offset 0.42

# Finger pitch of the generator at each gate length
set finger_pitch {0.15 0.48 0.3 0.59 0.5 0.79}

proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}
proc square {x y half} { box [um [expr {$x - $half}]] [um [expr {$y - $half}]] [um [expr {$x + $half}]] [um [expr {$y + $half}]] }

# Via1 with its long enclosures along the met1 stub and the met2 track
proc via1 {x y} {
    square $x $y 0.13
    paint via1
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    square $x $y 0.14
    paint via2
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
proc via3 {x y} { square $x $y 0.16; sky130::via3_draw; rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}] }
proc mcon {x y} { square $x $y 0.085; sky130::mcon_draw }

# Places a generated cell with its origin at (x, y)
proc place {name x y args} {
    box 0 0 0 0
    magic::gencell {*}$args
    select clear
    place_again $name $x $y
}

# Moves a placed cell so that its centre is at (x, y)
proc place_again {name x y} {
    select clear
    select cell $name
    lassign [select bbox] x0 y0 x1 y1
    set dx [expr {round($x * 200.0) - ($x0 + $x1) / 2}]
    set dy [expr {round($y * 200.0) - ($y0 + $y1) / 2}]
    if {$dx >= 0} { move e $dx } else { move w [expr {-$dx}] }
    if {$dy >= 0} { move n $dy } else { move s [expr {-$dy}] }
    select clear
}

cellname rename (UNNAMED) ring_amplifier
load ring_amplifier
snap internal

set y $track_y0
foreach net $tracks {
    set track($net) $y
    set y [expr {$y + $track_pitch}]
}

# Column groups from left to right
set groups {}
foreach {name row model w l nf group side d g s} $devices {
    if {[lsearch $groups $group] < 0} { lappend groups $group }
}
set x 0.0
foreach group $groups {
    set start $x
    foreach {name row model w l nf grp side d g s} $devices {
        if {$grp eq $group && $side eq "L"} { set start [expr {$x + $side_offset}] }
    }
    set right $x
    foreach {name row model w l nf grp side d g s} $devices {
        if {$grp ne $group} continue
        set pitch [dict get $finger_pitch $l]
        set x0 [expr {$start + ([dict exists $shifts $name] ? [dict get $shifts $name] : 0)}]
        set last [expr {$x0 + $nf * $pitch}]
        set right [expr {max($right, $side eq "R" ? $last + $side_offset : $last)}]
        set first($name) $x0
    }
    set x [expr {$right + $column_gap}]
}
set block_right [expr {$x - $column_gap}]

# Transistors and their stubs into the channel or onto a rail
set stubs {}
foreach {name row model w l nf group side d g s} $devices {
    set x0 $first($name)
    set pitch [dict get $finger_pitch $l]
    set yc [expr {$row eq "p" ? $y_p : $y_n}]
    set w [expr {double($w) / $nf}]
    place $name [expr {$x0 + $nf * $pitch / 2.0}] $yc sky130::sky130_fd_pr__${model}_01v8 $name \
        w $w l $l nf $nf guard 0 viagate 0

    # gate pads joined by li bars on both ends and a strap at the side
    set pad [expr {$row eq "p" ? 0.235 : 0.19}]
    set padhalf [expr {max($l, 0.33) / 2.0}]
    set fingers0 [expr {$x0 + $pitch / 2.0 - $padhalf}]
    set fingers1 [expr {$x0 + $nf * $pitch - $pitch / 2.0 + $padhalf}]
    set xs [expr {$side eq "R" ? $x0 + $nf * $pitch + $side_offset : $x0 - $side_offset}]
    set top0 [expr {$yc + $w / 2.0 + $pad}]
    set bottom0 [expr {$yc - $w / 2.0 - $pad - 0.17}]
    foreach y [list $top0 $bottom0] {
        rect li [expr {min($fingers0, $xs - 0.085)}] $y [expr {max($fingers1, $xs + 0.085)}] [expr {$y + 0.17}]
    }
    rect li [expr {$xs - 0.085}] $bottom0 [expr {$xs + 0.085}] [expr {$top0 + 0.17}]
    set ygate [expr {$row eq "p" ? $bottom0 + 0.085 : $top0 + 0.085}]
    mcon $xs $ygate
    lappend stubs $name $row $xs $ygate $g

    # source and drain columns
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $s : $d}]
        set xk [expr {$x0 + $k * $pitch}]
        if {$net eq "VDD"} {
            rect m1 [expr {$xk - 0.115}] $yc [expr {$xk + 0.115}] [lindex $vdd_rail 1]
        } elseif {$net eq "VSS"} {
            rect m1 [expr {$xk - 0.115}] [lindex $vss_rail 0] [expr {$xk + 0.115}] $yc
        } else {
            lappend stubs $name $row $xk [expr {$row eq "p" ? $yc - $w / 2.0 : $yc + $w / 2.0}] $net
        }
    }
}

# Stubs down from the PMOS row and up from the NMOS row, each ending in a via on its track
foreach {name row xs ys net} $stubs {
    set yt $track($net)
    rect m1 [expr {$xs - 0.115}] $ys [expr {$xs + 0.115}] $yt
    via1 $xs $yt
    lappend span($net) $xs
}
foreach {name row xs ys net} $stubs {
    foreach {other orow ox oy onet} $stubs {
        if {$orow eq $row || $onet eq $net || abs($ox - $xs) >= 0.4} continue
        set a [lsort -real [list $ys $track($net)]]
        set b [lsort -real [list $oy $track($onet)]]
        if {[lindex $a 0] < [lindex $b 1] + 0.5 && [lindex $b 0] < [lindex $a 1] + 0.5} {
            error "$name ($net) and $other ($onet) cross at x = $xs"
        }
    }
}

# Rails with their taps, and the PMOS well
set rail_left -0.6
set rail_right [expr {$block_right + 0.4}]
rect m1 $rail_left [lindex $vss_rail 0] $rail_right [lindex $vss_rail 1]
rect m1 $rail_left [lindex $vdd_rail 0] $rail_right [lindex $vdd_rail 1]
set y [expr {[lindex $vss_rail 0] + 0.315}]
box [um -0.3] [um $y] [um $block_right] [um [expr {$y + 0.17}]]
sky130::subconn_draw
paint mcon
set y [expr {[lindex $vdd_rail 0] + 0.315}]
rect nsc -0.3 $y $block_right [expr {$y + 0.17}]
rect li -0.38 $y [expr {$block_right + 0.08}] [expr {$y + 0.17}]
rect nsd -0.42 $y [expr {$block_right + 0.12}] [expr {$y + 0.17}]
rect mcon -0.3 $y $block_right [expr {$y + 0.17}]
rect nwell -0.8 [expr {$y_p - 1.6}] [expr {$block_right + 0.5}] [expr {[lindex $vdd_rail 1] + 0.2}]

# R_dz under the VSS rail, inner ends taken up to their tracks on met3
set y -1.4
set x 1.2
foreach {name w l inner outer} $resistors {
    set heads [expr {$l + 1.995}]
    set model sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $w]]
    place $name [expr {$x + $heads / 2.0}] $y sky130::$model $name l $l guard 0
    select cell $name
    rotate 90
    select clear
    place_again $name [expr {$x + $heads / 2.0}] $y
    via1 $x $y
    via2 $x $y
    rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $track($inner)
    via2 $x $track($inner)
    lappend span($inner) $x
    set tail [expr {$x + $heads}]
    rect m1 [expr {$tail - 0.3}] [expr {$y - 0.2}] [expr {$tail + 0.3}] [expr {$y + 0.2}]
    set label($outer) [list m1 [expr {$tail - 0.3}] [expr {$y - 0.2}] [expr {$tail + 0.3}] [expr {$y + 0.2}]]
    set y [expr {$y - 2.2}]
    set x [expr {$x - 1.0}]
}
set cell_bottom [expr {$y + 2.2 - 0.7}]

# Coff left of the input inverter, turned so that its top plate faces the block. The met3
# bottom plate carries the substrate capacitance, so it must sit on the driven node.
set island -1.0
lassign $offset_capacitor name w l top bottom
set half [expr {$w / 2.0 + 0.93}]
set cx [expr {$island - 0.3 - $capm_clearance - $w / 2.0 - 0.73}]
set cy [expr {($cell_bottom + [lindex $vdd_rail 1] + 0.2) / 2.0}]
place $name $cx $cy sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
select cell $name
sideways
select clear
set yt $track($top)
rect m4 [expr {$cx + $half - 1.0}] [expr {$yt - 0.3}] [expr {$island + 0.3}] [expr {$yt + 0.3}]
via2 $island $yt
via3 $island $yt
lappend span($top) $island
set label($bottom) [list m4 [expr {$cx - $half + 0.08}] [expr {$cy - 0.2}] [expr {$cx - $half + 0.4}] [expr {$cy + 0.2}]]

# Channel tracks
foreach net $tracks {
    set xs [lsort -real $span($net)]
    set y $track($net)
    rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.18}] [expr {$y + 0.13}]
    if {![info exists label($net)]} {
        set x [lindex $xs 0]
        set label($net) [list m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]]
    }
}
set label(VSS) [list m1 $rail_left [lindex $vss_rail 0] [expr {$rail_left + 0.8}] [lindex $vss_rail 1]]
set label(VDD) [list m1 $rail_left [lindex $vdd_rail 0] [expr {$rail_left + 0.8}] [lindex $vdd_rail 1]]

# Port labels
foreach port $ports {
    lassign $label($port) layer x0 y0 x1 y1
    rect $layer $x0 $y0 $x1 $y1
    label $port c $layer
}

select top cell
file mkdir build/gds
gds write build/gds/ring_amplifier.gds
quit -noprompt
