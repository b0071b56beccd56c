# chop_core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

snap internal
drc off
cellname create chop_core_parts
load chop_core_parts

# Helpers

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hline {layer y x1 x2 width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

proc via {kind x y} {
    set half [dict get {via1 0.13 via2 0.14} $kind]
    box values [um [expr {$x - $half}]] [um [expr {$y - $half}]] \
        [um [expr {$x + $half}]] [um [expr {$y + $half}]]
    sky130::${kind}_draw
}

proc stack {x y} {
    via via1 $x $y
    via via2 $x $y
}

proc track {y args} {
    set xs [lsort -real $args]
    hline m2 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] 0.4
}

proc riser {x y1 y2} {
    vline m3 $x [expr {min($y1, $y2) - 0.2}] [expr {max($y1, $y2) + 0.2}] 0.4
}

proc place {cell name x y} {
    box values 0 0 0 0
    set instance [getcell $cell child 0 0 parent [um $x] [um $y]]
    select cell $instance
    identify $name
    select clear
}

set made [dict create]
set groups [dict create]

proc generate {model args} {
    set key [list $model {*}$args]
    if {![dict exists $::made $key]} {
        dict set ::made $key [magic::gencell_makecell sky130::$model {*}$args]
    }
    return [dict get $::made $key]
}

# Find where the generator put the diffusion centre and the gate contacts.
# It centres each cell on its bounding box, so a group with gate contacts on one side only
# sits off its diffusion centre.
proc measure {cell side} {
    load $cell
    box values -500um -500um 500um 500um
    select area allactive
    lassign [lmap value [select bbox] {magic::i2u $value}] x1 y1 x2 y2
    select clear
    select area m1
    lassign [lmap value [select bbox] {magic::i2u $value}] m1 bottom m2 top
    select clear
    load chop_core_parts
    set centre [expr {($y1 + $y2) / 2.0}]
    if {$side eq "bottom"} {
        set reach [expr {$centre - $bottom - 0.115}]
    } else {
        set reach [expr {$top - 0.115 - $centre}]
    }
    return [list [expr {($x1 + $x2) / 2.0}] $centre $reach]
}

# Place a transistor group from the kit generator, gate contacts on top, bottom or both
proc mos {name model w l nf x y side} {
    set topc [expr {$side ne "bottom"}]
    set botc [expr {$side ne "top"}]
    set cell [generate $model w $w l $l nf $nf guard 0 topc $topc botc $botc]
    lassign [measure $cell $side] dx dy reach
    place $cell $name [expr {$x - $dx}] [expr {$y - $dy}]
    dict set ::groups $name [dict create w $w l $l nf $nf x $x y $y side $side reach $reach]
}

proc field {name key} {
    return [dict get $::groups $name $key]
}

proc column {name k} {
    set pitch [expr {[field $name l] + 0.29}]
    return [expr {[field $name x] + ($k - [field $name nf] / 2.0) * $pitch}]
}

proc gate {name j} {
    set pitch [expr {[field $name l] + 0.29}]
    return [expr {[field $name x] + ($j + 0.5 - [field $name nf] / 2.0) * $pitch}]
}

proc sign {name} {
    return [expr {[field $name side] eq "bottom" ? -1 : 1}]
}

proc pad {name} {
    set sign [sign $name]
    return [expr {[field $name y] + $sign * [field $name reach]}]
}

# Run a column's metal out to a track, away from the gate contacts
proc strap {name k y} {
    set x [column $name $k]
    set top [expr {[field $name y] + [field $name w] / 2.0}]
    set bottom [expr {[field $name y] - [field $name w] / 2.0}]
    if {$y > $top - 0.13} {
        vline m1 $x $bottom [expr {$y + 0.13}] 0.23
    } elseif {$y < $bottom + 0.13} {
        vline m1 $x [expr {$y - 0.13}] $top 0.23
    }
    via via1 $x $y
}

# Join the gate contacts of fingers first..last; returns the y for a via
proc gates {name first last} {
    set half [expr {([field $name l] - 0.04) / 2.0}]
    set sign [sign $name]
    set centre [pad $name]
    rect m1 [expr {[gate $name $first] - $half}] [expr {$centre - $sign * 0.115}] \
        [expr {[gate $name $last] + $half}] [expr {$centre + $sign * 0.315}]
    return [expr {$centre + $sign * 0.1}]
}

# Short a single-finger dummy's gate to both of its columns, out to x if given
proc tie {name {x {}}} {
    set sign [sign $name]
    set inner [expr {[field $name y] + $sign * ([field $name w] / 2.0 - 0.3)}]
    set left [expr {[column $name 0] - 0.115}]
    set right [expr {[column $name 1] + 0.115}]
    if {$x ne {}} {
        set left [expr {min($left, $x)}]
        set right [expr {max($right, $x)}]
    }
    rect m1 $left $inner $right [expr {[pad $name] + $sign * 0.115}]
}

# Join the gate strips of the outer groups of a row across the gaps between groups
proc bridge {left right y} {
    set half [expr {([field $left l] - 0.04) / 2.0}]
    rect m1 [expr {[gate $left 0] - $half}] [expr {$y - 0.215}] \
        [expr {[gate $right [expr {[field $right nf] - 1}]] + $half}] [expr {$y + 0.215}]
}

# Tap ring with contacted metal on its two sides
proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "n"} {sky130::nwell_draw} else {sky130::subconn_guard_draw}
    foreach x [list $x1 $x2] {
        box values [um [expr {$x - 0.085}]] [um [expr {$y1 + 0.4}]] \
            [um [expr {$x + 0.085}]] [um [expr {$y2 - 0.4}]]
        sky130::mcon_draw vert
    }
}

# Kit devices
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt

# Floorplan, mirrored about x = 0
set edge 44.0
set trunk 46.0
set top 61.5
set pb 3.0
set pc 11.5
set nc 18.3
set sink 25.9
set pair 36.0
set res 47.5
set tgp 55.2
set tgn 59.3

# Track heights between the PMOS load rows
set t_vdd 4.2
set t_cmtail 5.0
set t_topp 5.8
set t_topn 6.6
set t_vss 7.4
set t_outp 8.2
set t_cmfb 9.0
set t_outn 9.8
set t_vcm 13.6

# Track heights between the NMOS rows
set m_outn 20.0
set m_vss 20.8
set m_outp 21.6
set m_foldp 22.4
set m_foldn 23.2

# Track heights over the input pair, the tail and the chopper
set p_foldp 32.0
set p_foldn 33.0
set p_sourcen 39.0
set p_sourcep 40.0
set p_gatep 42.2
set r_pbias 45.625
set r_vdd 50.0
set r_tail 51.0
set c_gaten 53.1
set c_gatep 53.9

# Riser positions
set x_outn -6.0
set x_outp 6.0
set x_vcn -3.0
set x_vcp 3.0
set x_vcm 0.0
set x_pbias -38.0
set x_cmfb -14.2
set x_foldn 4.29
set x_foldp 30.72
set x_gatep -2.0
set x_gaten 2.0
set x_dtail 21.0
set x_dsourcep 23.5
set x_dsourcen 26.0

# Draw the wells and tap rings
ring n -$edge 1.0 $edge 14.5
ring p -$edge 16.0 $edge 28.4
ring n -$edge 29.9 $edge 56.5
ring p -$edge 58.0 $edge 60.6

# Input chopper

puts "chop_core: input chopper"

# Place the switches, the inp cross left of the axis and its mirror right
foreach {name x side} {tg1p -3.1 top tg2p -1.5 bottom tg2n 1.5 bottom tg1n 3.1 top} {
    mos n$name $nmos 0.42 0.15 1 $x $tgn $side
    mos p$name $pmos 0.42 0.15 1 $x $tgp $side
}

# Bring each switch column out sideways to a vertical wire, 0.5 um clear of the gate
set wire_gatep_left [expr {[column ntg1p 0] - 0.5}]
set wire_inp [expr {([column ntg1p 1] + [column ntg2p 0]) / 2.0}]
set wire_gaten_left [expr {[column ntg2p 1] + 0.5}]
set wire_gatep_right [expr {-$wire_gaten_left}]
set wire_inn [expr {-$wire_inp}]
set wire_gaten_right [expr {-$wire_gatep_left}]
foreach row {n p} {
    foreach {name k wire} [list tg1p 0 $wire_gatep_left tg1p 1 $wire_inp tg2p 0 $wire_inp \
            tg2p 1 $wire_gaten_left tg2n 0 $wire_gatep_right tg2n 1 $wire_inn \
            tg1n 0 $wire_inn tg1n 1 $wire_gaten_right] {
        set x [column $row$name $k]
        set x1 [expr {min($x, $wire) - 0.115}]
        set x2 [expr {max($x, $wire) + 0.115}]
        hline m1 [field $row$name y] $x1 $x2 0.23
    }
}

# Cross the switch outputs under the rows and bring the inputs up to the top edge
foreach {x y} [list $wire_gatep_left $c_gatep $wire_gatep_right $c_gatep \
        $wire_gaten_left $c_gaten $wire_gaten_right $c_gaten] {
    vline m1 $x [expr {$y - 0.13}] [expr {$tgn + 0.115}] 0.23
    via via1 $x $y
}
foreach x [list $wire_inp $wire_inn] {
    vline m1 $x [expr {$tgp - 0.115}] $top 0.23
}
track $c_gatep $wire_gatep_left $wire_gatep_right
track $c_gaten $wire_gaten_left $wire_gaten_right

# Run the four clocks as full-width lines, each symmetric about the axis
foreach {y names} [list [pad ntg1p] {ntg1p ntg1n} [pad ntg2p] {ntg2p ntg2n} \
        [pad ptg1p] {ptg1p ptg1n} [pad ptg2p] {ptg2p ptg2n}] {
    hline m2 $y -42.5 42.5 0.3
    foreach name $names {
        via via1 [field $name x] $y
    }
}

# Input pair, A B B A across the row with a dummy at each end

puts "chop_core: input pair, tail and degeneration"

mos pair_dummy_left $pmos_lvt 10 4 1 -37.845 $pair top
mos pair_a_left $pmos_lvt 10 4 4 -26.43 $pair top
mos pair_b $pmos_lvt 10 4 8 0 $pair top
mos pair_a_right $pmos_lvt 10 4 4 26.43 $pair top
mos pair_dummy_right $pmos_lvt 10 4 1 37.845 $pair top

# Tie the dummies to the ring
tie pair_dummy_left [expr {-$edge + 0.115}]
tie pair_dummy_right [expr {$edge - 0.115}]

# Strap sources and drains
foreach name {pair_a_left pair_a_right} {
    foreach k {0 2 4} {strap $name $k $p_sourcep}
    foreach k {1 3} {strap $name $k $p_foldp}
}
foreach k {0 2 4 6 8} {strap pair_b $k $p_sourcen}
foreach k {1 3 5 7} {strap pair_b $k $p_foldn}
track $p_sourcep -35.01 35.01
track $p_sourcen -17.16 $x_dsourcen
track $p_foldp -30.72 30.72
track $p_foldn -12.87 12.87

# Join the gates
set y [gates pair_a_left 0 3]
gates pair_a_right 0 3
foreach name {pair_a_left pair_a_right} {
    via via1 [field $name x] $y
    vline m2 [field $name x] $y $p_gatep 0.26
}
track $p_gatep [field pair_a_left x] [field pair_a_right x]
set y [gates pair_b 0 7]
stack $x_gaten $y
riser $x_gaten $y $c_gaten
via via2 $x_gaten $c_gaten
via via2 $x_gatep $p_gatep
riser $x_gatep $p_gatep $c_gatep
via via2 $x_gatep $c_gatep

# Tail and degeneration

# Place the tail as two halves either side of the resistors
mos tail_left $pmos_lvt 3 4 2 -8.0 $res bottom
mos tail_right $pmos_lvt 3 4 2 8.0 $res bottom
foreach name {tail_left tail_right} {
    strap $name 0 $r_vdd
    strap $name 1 $r_tail
    strap $name 2 $r_vdd
    set y [gates $name 0 1]
    via via1 [field $name x] $y
}
track $r_vdd -$trunk 12.29
track $r_pbias $x_pbias 8.0

# Place the resistors side by side with a dummy at each end
place [generate sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 5 nx 4 guard 0] degeneration 0 $res

# Short each dummy resistor end to end and to the tail's supply column.
# The generator spaces the strips 0.83 um apart and ends each in a contact from 2.445 to 4.55 um
# off the body's centre.
foreach {sign name} {-1 tail_left 1 tail_right} {
    rect m1 [expr {$sign * 1.12}] [expr {$res - 4.55}] [expr {$sign * 2.2}] [expr {$res + 4.55}]
    rect m1 [expr {$sign * 2.2}] [expr {$res - 0.2}] [column $name [expr {1 - $sign}]] [expr {$res + 0.2}]
}

# Connect the resistor tops to the tail and the bottoms to the pair's sources
foreach x {-0.415 0.415} {
    via via1 $x $r_tail
}
track $r_tail [field tail_left x] $x_dtail
foreach {x y} [list -0.415 $p_sourcep 0.415 $p_sourcen] {
    stack $x [expr {$res - 3.5}]
    riser $x [expr {$res - 3.5}] $y
    via via2 $x $y
}

# Fold sinks, A B B A sharing their grounded sources

puts "chop_core: NMOS rows"

mos sink $nmos 2.25 20 4 0 $sink top
mos sink_dummy_left $nmos 2.25 1 1 -41.915 $sink top
mos sink_dummy_right $nmos 2.25 1 1 41.915 $sink top
strap sink 0 $m_foldp
strap sink 1 $m_vss
strap sink 2 $m_foldn
strap sink 3 $m_vss
strap sink 4 $m_foldp
foreach name {sink_dummy_left sink_dummy_right} {
    tie $name
    strap $name 0 $m_vss
    strap $name 1 $m_vss
}
set y_cmfb [gates sink 0 3]
stack $x_cmfb $y_cmfb

# NMOS cascodes, A B B A with dummies, and the common-mode diode

mos ncasc_a_left $nmos 2 2 2 -7.56 $nc bottom
mos ncasc_b $nmos 2 2 4 0 $nc bottom
mos ncasc_a_right $nmos 2 2 2 7.56 $nc bottom
mos ncasc_dummy_left $nmos 2 2 1 -11.685 $nc bottom
mos ncasc_dummy_right $nmos 2 2 1 11.685 $nc bottom
foreach name {ncasc_a_left ncasc_a_right} {
    strap $name 0 $m_foldp
    strap $name 1 $m_outn
    strap $name 2 $m_foldp
}
foreach k {0 2 4} {strap ncasc_b $k $m_foldn}
foreach k {1 3} {strap ncasc_b $k $m_outp}
foreach name {ncasc_dummy_left ncasc_dummy_right} {
    tie $name
    strap $name 0 $m_vss
    strap $name 1 $m_vss
}
gates ncasc_a_left 0 1
gates ncasc_b 0 3
set y [gates ncasc_a_right 0 1]
bridge ncasc_a_left ncasc_a_right $y
stack $x_vcn $y
riser $x_vcn $y 0.2

# Place the common-mode diode and short its gate to its drain
mos cmdiode $nmos 1.5 20 1 -24.0 $nc bottom
strap cmdiode 0 $m_vss
set y [gates cmdiode 0 0]
set x [column cmdiode 1]
rect m1 $x_cmfb [expr {$y - 0.3}] [expr {$x + 0.115}] [expr {[field cmdiode y] - 0.45}]
stack $x_cmfb $y

# Place the clamp diodes and tie their anode rings, drawn 0.65 um out, to ground
foreach x [list $x_dtail $x_dsourcep $x_dsourcen] {
    place [generate sky130_fd_pr__diode_pw2nd_05v5 w 0.45 l 0.45] clamp_$x $x $nc
    box values [um [expr {$x - 0.4}]] [um [expr {$nc + 0.565}]] [um [expr {$x + 0.4}]] [um [expr {$nc + 0.735}]]
    sky130::mcon_draw
    vline m1 [expr {$x + 0.3}] [expr {$nc + 0.6}] [expr {$m_vss + 0.13}] 0.23
    via via1 [expr {$x + 0.3}] $m_vss
    stack $x $nc
}
riser $x_dtail $nc $r_tail
via via2 $x_dtail $r_tail
riser $x_dsourcep $nc $p_sourcep
via via2 $x_dsourcep $p_sourcep
riser $x_dsourcen $nc $p_sourcen
via via2 $x_dsourcen $p_sourcen

# Channel tracks between the NMOS rows
track $m_vss -42.56 $trunk
track $m_outn -7.56 7.56
track $m_outp -2.29 $x_outp
track $m_foldp -40.58 40.58
track $m_foldn -4.58 4.58

# Fold risers from the pair
foreach x [list -$x_foldp $x_foldp] {
    via via2 $x $p_foldp
    riser $x $p_foldp $m_foldp
    via via2 $x $m_foldp
}
foreach x [list -$x_foldn $x_foldn] {
    via via2 $x $p_foldn
    riser $x $p_foldn $m_foldn
    via via2 $x $m_foldn
}

# PMOS cascodes, A B B A with dummies, and the common-mode sense pairs

puts "chop_core: PMOS rows"

mos pcasc_a_left $pmos_lvt 2 2 2 -7.56 $pc top
mos pcasc_b $pmos_lvt 2 2 4 0 $pc top
mos pcasc_a_right $pmos_lvt 2 2 2 7.56 $pc top
mos pcasc_dummy_left $pmos_lvt 2 2 1 -11.685 $pc top
mos pcasc_dummy_right $pmos_lvt 2 2 1 11.685 $pc top
foreach name {pcasc_a_left pcasc_a_right} {
    strap $name 0 $t_topp
    strap $name 1 $t_outn
    strap $name 2 $t_topp
}
foreach k {0 2 4} {strap pcasc_b $k $t_topn}
foreach k {1 3} {strap pcasc_b $k $t_outp}
foreach name {pcasc_dummy_left pcasc_dummy_right} {
    tie $name
    strap $name 0 $t_vdd
    strap $name 1 $t_vdd
}
gates pcasc_a_left 0 1
gates pcasc_b 0 3
set y [gates pcasc_a_right 0 1]
bridge pcasc_a_left pcasc_a_right $y
stack $x_vcp $y
riser $x_vcp $y 0.2

# Sense pairs: ground, tail and cmfb columns, the sense gate on the outer finger
mos cmfb_a $pmos_lvt 1 1 2 -16.0 $pc top
mos cmfb_b $pmos_lvt 1 1 2 16.0 $pc top
strap cmfb_a 0 $t_vss
strap cmfb_a 1 $t_cmtail
strap cmfb_a 2 $t_cmfb
strap cmfb_b 0 $t_cmfb
strap cmfb_b 1 $t_cmtail
strap cmfb_b 2 $t_vss
foreach {name j net} {cmfb_a 0 outp cmfb_a 1 vcm cmfb_b 0 vcm cmfb_b 1 outn} {
    set x [gate $name $j]
    set y [gates $name $j $j]
    if {$net eq "vcm"} {
        via via1 $x $y
        vline m2 $x $y $t_vcm 0.26
    } else {
        stack $x $y
        riser $x $y [set t_$net]
        via via2 $x [set t_$net]
    }
}
track $t_vcm -15.355 15.355
via via2 $x_vcm $t_vcm
riser $x_vcm $t_vcm 0.2

# Loads and common-mode tails on pbias

mos load $pmos_lvt 1 8 4 0 $pb bottom
mos load_dummy_left $pmos_lvt 1 8 1 -21.415 $pb bottom
mos load_dummy_right $pmos_lvt 1 8 1 21.415 $pb bottom
mos cmtail_a $pmos_lvt 1 4 2 -30.54 $pb bottom
mos cmtail_b $pmos_lvt 1 4 2 30.54 $pb bottom
strap load 0 $t_topp
strap load 1 $t_vdd
strap load 2 $t_topn
strap load 3 $t_vdd
strap load 4 $t_topp
foreach name {load_dummy_left load_dummy_right} {
    tie $name
    strap $name 0 $t_vdd
    strap $name 1 $t_vdd
}
foreach name {cmtail_a cmtail_b} {
    strap $name 0 $t_vdd
    strap $name 1 $t_cmtail
    strap $name 2 $t_vdd
}
set y [gates load 0 3]
via via1 -10.0 $y
foreach name {cmtail_a cmtail_b} {
    gates $name 0 1
    via via1 [field $name x] $y
}
hline m2 $y $x_pbias [expr {[field cmtail_b x] + 0.2}] 0.36
via via2 $x_pbias $y
via via2 $x_pbias $r_pbias
riser $x_pbias 0.2 $r_pbias

# Channel tracks between the PMOS rows
track $t_vdd -$trunk 34.83
track $t_cmtail -30.54 -16.0
track $t_cmtail 16.0 30.54
track $t_topp -16.58 16.58
track $t_topn -4.58 4.58
track $t_vss -17.29 $trunk
track $t_cmfb -14.71 14.71
track $t_outp -16.645 $x_outp
track $t_outn -7.56 16.645

# Common-mode feedback line from the sinks' gates down to the sense pairs
riser $x_cmfb $t_cmfb $y_cmfb
via via2 $x_cmfb $t_cmfb

# Outputs leave at the bottom edge, mirrored about the axis
riser $x_outn 0.2 $m_outn
via via2 $x_outn $m_outn
via via2 $x_outn $t_outn
riser $x_outp 0.2 $m_outp
via via2 $x_outp $m_outp
via via2 $x_outp $t_outp

# Supply trunks, vdd left and vss right
vline m3 -$trunk 0 $top 1.0
vline m3 $trunk 0 $top 1.0
# Tie the ring sides to the trunks at heights clear of other second-metal wires
foreach y {3.0 12.0 31.0 36.0 44.0 53.0} {
    via via1 -$edge $y
    hline m2 $y -$trunk -$edge 0.36
    via via2 -$trunk $y
}
foreach y {18.0 25.0 59.3} {
    via via1 $edge $y
    hline m2 $y $edge $trunk 0.36
    via via2 $trunk $y
}
foreach y [list $t_vdd $r_vdd] {via via2 -$trunk $y}
foreach y [list $t_vss $m_vss] {via via2 $trunk $y}

# Flatten, label the ports and write the layout
flatten chop_core
load chop_core
proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name center $layer
}
port_label inp m1 [expr {$wire_inp - 0.115}] [expr {$top - 0.3}] [expr {$wire_inp + 0.115}] $top
port_label inn m1 [expr {$wire_inn - 0.115}] [expr {$top - 0.3}] [expr {$wire_inn + 0.115}] $top
port_label outp m3 [expr {$x_outp - 0.2}] 0 [expr {$x_outp + 0.2}] 0.5
port_label outn m3 [expr {$x_outn - 0.2}] 0 [expr {$x_outn + 0.2}] 0.5
foreach {name y} [list phi1 [pad ntg1p] phi2 [pad ntg2p] phi1_b [pad ptg1p] phi2_b [pad ptg2p]] {
    port_label $name m2 -42.5 [expr {$y - 0.15}] -42.0 [expr {$y + 0.15}]
}
port_label vdd m3 [expr {-$trunk - 0.5}] 0 [expr {-$trunk + 0.5}] 0.5
port_label vss m3 [expr {$trunk - 0.5}] 0 [expr {$trunk + 0.5}] 0.5
port_label pbias m3 [expr {$x_pbias - 0.2}] 0 [expr {$x_pbias + 0.2}] 0.5
port_label vcn m3 [expr {$x_vcn - 0.2}] 0 [expr {$x_vcn + 0.2}] 0.5
port_label vcp m3 [expr {$x_vcp - 0.2}] 0 [expr {$x_vcp + 0.2}] 0.5
port_label vcm m3 [expr {$x_vcm - 0.2}] 0 [expr {$x_vcm + 0.2}] 0.5

gds write [file join $out chop_core.gds]
save [file join $out chop_core.mag]
puts "chop_core: wrote [file join $out chop_core.gds]"
quit -noprompt
