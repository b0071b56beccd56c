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

proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    set instance [getcell $cell $orientation child 0 0 parent [um $x] [um $y]]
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

# Short a diode's gate strip to one of its columns
proc diode {name k} {
    set x [column $name $k]
    set sign [sign $name]
    rect m1 [expr {$x - 0.115}] [expr {[pad $name] - $sign * 0.1}] \
        [expr {$x + 0.115}] [expr {[field $name y] + $sign * ([field $name w] / 2.0 - 0.3)}]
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

# Place an A B B A cascode group with dummies, strap it and bridge its A gates
proc cascode_group {prefix model w y side source_a drain_a source_b drain_b rail} {
    mos ${prefix}_a_left $model $w 2 2 -7.56 $y $side
    mos ${prefix}_b $model $w 2 4 0 $y $side
    mos ${prefix}_a_right $model $w 2 2 7.56 $y $side
    mos ${prefix}_dummy_left $model $w 2 1 -11.685 $y $side
    mos ${prefix}_dummy_right $model $w 2 1 11.685 $y $side
    foreach name [list ${prefix}_a_left ${prefix}_a_right] {
        strap $name 0 $source_a
        strap $name 1 $drain_a
        strap $name 2 $source_a
    }
    foreach k {0 2 4} {strap ${prefix}_b $k $source_b}
    foreach k {1 3} {strap ${prefix}_b $k $drain_b}
    foreach name [list ${prefix}_dummy_left ${prefix}_dummy_right] {
        tie $name
        strap $name 0 $rail
        strap $name 1 $rail
    }
    gates ${prefix}_a_left 0 1
    gates ${prefix}_b 0 3
    set gate_y [gates ${prefix}_a_right 0 1]
    bridge ${prefix}_a_left ${prefix}_a_right $gate_y
    return $gate_y
}

# Place a pair in two rows, A B B A below and B A A B above, with a dummy at each end.
# A is the first device; the inner group has nf fingers and each outer group half as many.
proc quad {prefix model w l nf low high} {
    set pitch [expr {$l + 0.29}]
    set half [expr {$nf / 2}]
    set outer [expr {($nf + $half) * $pitch / 2.0 + 0.69}]
    set dummy [expr {$outer + ($half + 1) * $pitch / 2.0 + 0.69}]
    foreach {row y side out in} [list low $low top a b high $high bottom b a] {
        mos ${prefix}_${row}_dummy_left $model $w $l 1 -$dummy $y $side
        mos ${prefix}_${row}_${out}_left $model $w $l $half -$outer $y $side
        mos ${prefix}_${row}_$in $model $w $l $nf 0 $y $side
        mos ${prefix}_${row}_${out}_right $model $w $l $half $outer $y $side
        mos ${prefix}_${row}_dummy_right $model $w $l 1 $dummy $y $side
    }
}

# Strap one row of a pair, sources on the outer column of each group
proc pair_row {prefix row a_source a_drain b_source b_drain} {
    foreach part {a_left a a_right b_left b b_right} {
        set name ${prefix}_${row}_$part
        if {![dict exists $::groups $name]} continue
        set nf [field $name nf]
        set shift [expr {[string match *_right $part] ? $nf : 0}]
        if {[string index $part 0] eq "a"} {
            set nets [list $a_source $a_drain]
        } else {
            set nets [list $b_source $b_drain]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            strap $name $k [lindex $nets [expr {($k - $shift) % 2}]]
        }
    }
}

# Join a pair's outer gates along second metal between the rows; returns the via heights
# of the inner groups, below and above
proc pair_gates {prefix a_track b_track} {
    foreach {row group track} [list low a $a_track high b $b_track] {
        set last [expr {[field ${prefix}_${row}_${group}_left nf] - 1}]
        foreach half {left right} {
            set name ${prefix}_${row}_${group}_$half
            set y [gates $name 0 $last]
            via via1 [field $name x] $y
            vline m2 [field $name x] $y $track 0.26
        }
        track $track [field ${prefix}_${row}_${group}_left x] [field ${prefix}_${row}_${group}_right x]
    }
    set last [expr {[field ${prefix}_low_b nf] - 1}]
    return [list [gates ${prefix}_low_b 0 $last] [gates ${prefix}_high_a 0 $last]]
}

# Kit devices
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt

# Floorplan, mirrored about x = 0
set edge 60.8
set trunk 62.8
set top 119.2
set pb 3.5
set pc 12.0
set nc 19.8
set sink 27.4
set tracking 35.8
set mirror_row 44.3
set npair_low 49.3
set npair_high 57.7
set pair_low 70.9
set pair_tap 79.7
set pair_high 88.5
set res_tap 96.6
set res 100.9
set tail 105.8
set tgp 112.0
set tgn 116.7

# Track heights between the PMOS load rows
set t_vdd 4.7
set t_cmtail 5.5
set t_topp 6.3
set t_topn 7.1
set t_vss 7.9
set t_outp 8.7
set t_cmfb 9.5
set t_outn 10.3
set t_vcm 14.1
set t_pbias 14.9

# Track heights between the NMOS rows
set m_outn 21.5
set m_vss 22.3
set m_outp 23.1
set m_foldp 23.9
set m_foldn 24.7

# Track heights under the tracking sources
set s_vdd 32.2
set s_topp 33.0
set s_topn 33.8
set s_ptrack 34.6

# Track heights under the mirror and over the NMOS pair rows
set n_vss 40.3
set n_ptrack 41.1
set n_ntail 41.9
set n_steer 42.7
set nl_sourcep 47.7
set nl_sourcen 48.5
set nl_topp 49.3
set nl_topn 50.1
set nl_vss 50.9
set ng_gatep 53.0
set ng_gaten 53.8
set nh_vss 56.1
set nh_topn 56.9
set nh_topp 57.7
set nh_sourcen 58.5
set nh_sourcep 59.3

# Track heights over the two PMOS pair rows and between them
set l_foldp 64.8
set l_foldn 65.8
set l_sourcen 75.9
set l_sourcep 76.9
set g_gatep 79.2
set g_gaten 80.2
set h_foldp 82.4
set h_foldn 83.4
set h_sourcen 93.6
set h_sourcep 94.6

# Track heights over the degeneration and the tail
set r_vdd [expr {$res + 2.835}]
set r_tail 105.3
set c_stack 108.5

# Riser positions
set x_outn -6.0
set x_outp 6.0
set x_vcn -3.0
set x_vcp 3.0
set x_vcm 0.0
set x_pbias -57.0
set x_vsw 57.0
set x_cmfb -14.2
set x_foldn 11.59
set x_foldp 35.46
set x_topp -19.0
set x_topn 19.0
set x_ptrack -26.0
set x_switch 38.0
set x_rtail -13.4
set nres_x -35.0
set nres_y [expr {($npair_low + $npair_high) / 2.0}]
set x_rsourcep 12.9
set x_rsourcen 13.9
set x_nrsourcep -21.0
set x_nrsourcen -22.0
set x_nrtail -48.4
set x_dntail 21.0
set x_dnsourcep 23.5
set x_dnsourcen 26.0
set x_dsourcep 28.5
set x_dsourcen 31.0

# Draw the wells and tap rings
ring n -$edge 1.0 $edge 16.0
ring p -$edge 17.5 $edge 29.9
ring n -$edge 31.4 $edge 37.9
ring p -$edge 39.4 $edge 61.2
ring n -$edge 62.7 $edge $pair_tap
ring n -$edge $pair_tap $edge $res_tap
ring n -$edge $res_tap $edge 113.6
ring p -$edge 115.1 $edge 118.3

# Input chopper

puts "chop_core: input chopper"

# Place the switches, the inp cross left of the axis and its mirror right
foreach {name x side} {tg1p -3.1 top tg2p -1.5 bottom tg2n 1.5 bottom tg1n 3.1 top} {
    mos n$name $nmos_lvt 1 0.15 1 $x $tgn $side
    mos p$name $pmos_lvt 1 0.35 1 $x $tgp $side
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

# Take the four outputs down to third metal under the rows and the inputs up to the top edge.
# gatep and gaten cross at the pairs, not here: a crossing track beside the clock lines sits
# nearer one clock than the other and couples the two gates unequally.
# Every wire crosses all four clock lines, so that each edge's rising and falling clocks couple
# equally into it and its kicks cancel.
set risers_gatep [list $wire_gatep_left $wire_gatep_right]
set risers_gaten [list $wire_gaten_left $wire_gaten_right]
set clock_low [expr {$tgp - 1.3}]
set clock_high [expr {$tgn + 1.3}]
foreach x [concat $risers_gatep $risers_gaten] {
    vline m1 $x [expr {$c_stack - 0.13}] $clock_high 0.23
    stack $x $c_stack
}
foreach x [list $wire_inp $wire_inn] {
    vline m1 $x $clock_low $top 0.23
}

# Run the four clocks as full-width lines, each symmetric about the axis
set clock_end [expr {$edge - 1.5}]
foreach {y names} [list [pad ntg1p] {ntg1p ntg1n} [pad ntg2p] {ntg2p ntg2n} \
        [pad ptg1p] {ptg1p ptg1n} [pad ptg2p] {ptg2p ptg2n}] {
    hline m2 $y -$clock_end $clock_end 0.3
    foreach name $names {
        via via1 [field $name x] $y
    }
}

# Shield the clocks from the bias and tail lines below with a vdd line.
# Within a few microns a clock line couples femtofarads into pbias, whose kick at every edge
# reaches the output through each current source on pbias.
set shield [expr {$tgp - 1.6}]
hline m2 $shield -$trunk $edge 0.5
foreach x [list -$edge $edge] {via via1 $x $shield}
via via2 -$trunk $shield

# PMOS input pair in two rows, gate contacts facing the tap line between them

puts "chop_core: input pairs, tail and degeneration"

quad pair $pmos_lvt 14.125 11.3 4 $pair_low $pair_high
foreach row {low high} {
    tie pair_${row}_dummy_left [expr {-$edge + 0.115}]
    tie pair_${row}_dummy_right [expr {$edge - 0.115}]
}

# Strap sources and drains, A being xpairp and B xpairn
pair_row pair low $l_sourcep $l_foldp $l_sourcen $l_foldn
pair_row pair high $h_sourcep $h_foldp $h_sourcen $h_foldn
track $l_sourcep [column pair_low_a_left 0] [column pair_low_a_right 2]
track $l_sourcen [column pair_low_b 0] $x_dsourcen
track $l_foldp -$x_foldp $x_foldp
track $l_foldn -$x_foldn $x_foldn
track $h_sourcen [column pair_high_b_left 0] [column pair_high_b_right 2]
track $h_sourcep [column pair_high_a 0] [column pair_high_a 4]
track $h_foldp -$x_foldp $x_foldp
track $h_foldn -$x_foldp $x_foldp

# Join the gates
lassign [pair_gates pair $g_gatep $g_gaten] pair_gaten_y pair_gatep_y

# NMOS input pair in two rows, its dummies on ground

quad npair $nmos_lvt 5 4 2 $npair_low $npair_high
foreach {row rail} [list low $nl_vss high $nh_vss] {
    foreach half {left right} {
        tie npair_${row}_dummy_$half
        foreach k {0 1} {strap npair_${row}_dummy_$half $k $rail}
    }
}

# Strap sources and drains, A being xnpairp and B xnpairn
pair_row npair low $nl_sourcep $nl_topp $nl_sourcen $nl_topn
pair_row npair high $nh_sourcep $nh_topp $nh_sourcen $nh_topn
track $nl_sourcep $x_nrsourcep $x_dnsourcep
track $nl_sourcen $x_nrsourcen $x_dnsourcen
track $nl_topp $x_topp [column npair_low_a_right 0]
track $nl_topn [column npair_low_b 1] $x_topn
track $nh_sourcen $x_nrsourcen [column npair_high_b_right 1]
track $nh_sourcep $x_nrsourcep [column npair_high_a 2]
track $nh_topp $x_topp [column npair_high_a 1]
track $nh_topn [column npair_high_b_left 1] $x_topn
foreach y [list $nl_vss $nh_vss] {
    track $y [column npair_low_dummy_left 0] $trunk
    via via1 $edge $y
    via via2 $trunk $y
}

# Join the gates
lassign [pair_gates npair $ng_gatep $ng_gaten] npair_gaten_y npair_gatep_y

# Gate risers from the chopper down through both pairs
foreach x $risers_gatep {
    riser $x $ng_gatep $c_stack
    foreach y [list $ng_gatep $g_gatep] {via via2 $x $y}
    foreach y [list $npair_gatep_y $pair_gatep_y] {stack $x $y}
}
foreach x $risers_gaten {
    riser $x $npair_gaten_y $c_stack
    foreach y [list $ng_gaten $g_gaten] {via via2 $x $y}
    foreach y [list $npair_gaten_y $pair_gaten_y] {stack $x $y}
}

# PMOS degeneration, tail and current switch

# Lay the resistors along the row, side by side with a dummy above and below.
# Turned a quarter, the generator's strips sit 1.89 um apart across the row and end in contacts
# from 12.345 to 14.45 um off the body's centre.
place [generate sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l 24.8 nx 4 guard 0] degeneration 0 $res 90

# Short each dummy end to end, join the two round the right end and tie them to vdd
foreach sign {-1 1} {
    rect m1 -14.45 [expr {$res + $sign * 2.18}] 14.915 [expr {$res + $sign * 3.49}]
}
rect m1 14.685 [expr {$res - 3.49}] 14.915 [expr {$res + 3.49}]
foreach x {-8.0 0.0 8.0} {
    via via1 $x $r_vdd
}

# Take the right ends down to the sources of both pair rows
foreach {x y upper lower} [list $x_rsourcep [expr {$res + 0.945}] $h_sourcep $l_sourcep \
        $x_rsourcen [expr {$res - 0.945}] $h_sourcen $l_sourcen] {
    stack $x $y
    riser $x $y $lower
    via via2 $x $upper
    via via2 $x $lower
}

# Place the tail as two halves above the resistors, and the switch right of them.
# Keep pbias and vsw more than 8 um from the PMOS pair, here and where they rise beside it:
# within 8 um Magic couples them to the pair's gates, and the nearest row holds more of one
# gate than of the other.
mos tail_left $pmos_lvt 3 4 2 -22.0 $tail top
mos tail_right $pmos_lvt 3 4 2 22.0 $tail top
mos switch $pmos_lvt 2.7 4 2 $x_switch $tail top
foreach name {tail_left tail_right} {
    strap $name 0 $r_tail
    strap $name 1 $r_vdd
    strap $name 2 $r_tail
    set r_pbias [gates $name 0 1]
    via via1 [field $name x] $r_pbias
}
strap switch 0 $r_tail
strap switch 2 $r_tail
set x_dtail [column switch 2]
track $r_vdd -$trunk [field tail_right x]
track $r_pbias $x_pbias [field tail_right x]
track $r_tail [column tail_left 0] $x_dtail

# Join the resistors' left ends to the tail
rect m1 -14.45 [expr {$res - 1.6}] -12.345 [expr {$res + 1.6}]
stack $x_rtail $res
riser $x_rtail $res $r_tail
via via2 $x_rtail $r_tail

# Bring vsw in from its riser outside the pair
set y [gates switch 0 1]
via via1 [gate switch 1] $y
hline m2 $y [expr {[gate switch 1] - 0.2}] [expr {$x_vsw + 0.2}] 0.4
via via2 $x_vsw $y
riser $x_vsw 0.2 $y

# Take the switched current down to the mirror
set y [expr {$tail + 0.7}]
stack $x_switch $y
riser $x_switch $y $n_steer
via via2 $x_switch $n_steer

# Tracking sources

puts "chop_core: tracking sources"

# Place the tracking diode on the axis, xtrackp left and xtrackm right of it, all in W = 1 fingers
mos track_dummy_left $pmos_lvt 1 4 1 -20.69 $tracking top
mos trackp $pmos_lvt 1 4 3 -11.415 $tracking top
mos trackd $pmos_lvt 1 4 1 0 $tracking top
mos trackm $pmos_lvt 1 4 3 11.415 $tracking top
mos track_dummy_right $pmos_lvt 1 4 1 20.69 $tracking top
foreach name {trackp trackm} net [list $s_topp $s_topn] {
    foreach k {0 2} {strap $name $k $s_vdd}
    foreach k {1 3} {strap $name $k $net}
}
strap trackd 0 $s_vdd
strap trackd 1 $s_ptrack
foreach name {track_dummy_left track_dummy_right} {
    tie $name
    strap $name 0 $s_vdd
    strap $name 1 $s_vdd
}
gates trackp 0 2
gates trackd 0 0
set y [gates trackm 0 2]
bridge trackp trackm $y
diode trackd 1
track $s_vdd -$trunk [column track_dummy_right 1]
track $s_topp $x_topp [column trackp 3]
track $s_topn [column trackm 1] $x_topn
track $s_ptrack $x_ptrack [column trackd 1]
via via2 -$trunk $s_vdd

# NMOS mirror, tail degeneration and the NMOS rows

puts "chop_core: NMOS rows"

# Place the mirror as one row of W = 2 fingers, steer and ntail interleaved about the tracking
# branch on the axis
mos mirror $nmos 2 4 18 0 $mirror_row top
mos mirror_dummy_left $nmos 2 4 1 -41.445 $mirror_row top
mos mirror_dummy_right $nmos 2 4 1 41.445 $mirror_row top
set drains [list $n_ntail $n_steer $n_ntail $n_steer $n_ptrack $n_steer $n_ntail $n_steer $n_ntail]
for {set k 0} {$k <= 18} {incr k} {
    if {$k % 2 == 0} {
        strap mirror $k $n_vss
    } else {
        strap mirror $k [lindex $drains [expr {$k / 2}]]
    }
}
foreach name {mirror_dummy_left mirror_dummy_right} {
    tie $name
    strap $name 0 $n_vss
    strap $name 1 $n_vss
}

# Short the mirror's gates to a steer column
set y [gates mirror 0 17]
set x [column mirror 11]
via via1 $x $y
vline m2 $x $y $n_steer 0.26
track $n_vss [column mirror_dummy_left 0] $trunk
track $n_ptrack $x_ptrack 0.0
track $n_ntail $x_nrtail [column mirror 17]
track $n_steer [column mirror 3] $x_switch
via via1 $edge $n_vss
via via2 $trunk $n_vss

# Lay the NMOS pair's resistors left of it, as the PMOS pair's
place [generate sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l 24.8 nx 4 guard 0] ndegeneration $nres_x $nres_y 90

# Join the left ends and take them down to the NMOS tail
rect m1 [expr {$nres_x - 14.45}] [expr {$nres_y - 1.6}] [expr {$nres_x - 12.345}] [expr {$nres_y + 1.6}]
stack $x_nrtail $nres_y
riser $x_nrtail $nres_y $n_ntail
via via2 $x_nrtail $n_ntail

# Short each dummy end to end and tie it to the ring
foreach sign {-1 1} {
    rect m1 -$edge [expr {$nres_y + $sign * 2.18}] [expr {$nres_x + 14.45}] [expr {$nres_y + $sign * 3.49}]
}

# Take the right ends to the sources of both pair rows
foreach {x y upper lower} [list $x_nrsourcep [expr {$nres_y + 0.945}] $nh_sourcep $nl_sourcep \
        $x_nrsourcen [expr {$nres_y - 0.945}] $nh_sourcen $nl_sourcen] {
    stack $x $y
    riser $x $lower $upper
    via via2 $x $upper
    via via2 $x $lower
}

# Fold sinks, A B B A sharing their grounded sources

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

set y [cascode_group ncasc $nmos 1 $nc bottom $m_foldp $m_outn $m_foldn $m_outp $m_vss]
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
foreach {x y} [list $x_dntail $n_ntail $x_dnsourcep $nl_sourcep $x_dnsourcen $nl_sourcen \
        $x_dsourcep $l_sourcep $x_dsourcen $l_sourcen $x_dtail $r_tail] {
    place [generate sky130_fd_pr__diode_pw2nd_05v5 w 0.45 l 0.45] clamp_$x $x $nc
    box values [um [expr {$x - 0.4}]] [um [expr {$nc + 0.565}]] [um [expr {$x + 0.4}]] [um [expr {$nc + 0.735}]]
    sky130::mcon_draw
    vline m1 [expr {$x + 0.3}] [expr {$nc + 0.6}] [expr {$m_vss + 0.13}] 0.23
    via via1 [expr {$x + 0.3}] $m_vss
    stack $x $nc
    riser $x $nc $y
    via via2 $x $y
}

# Channel tracks between the NMOS rows
track $m_vss -42.56 $trunk
track $m_outn -7.56 7.56
track $m_outp -2.29 $x_outp
track $m_foldp -40.58 40.58
track $m_foldn -$x_foldn $x_foldn

# Fold risers through both pair rows
foreach {x bottom low high} [list -$x_foldp $m_foldp $l_foldp $h_foldp $x_foldp $m_foldp $l_foldp $h_foldp \
        -$x_foldn $m_foldn $l_foldn $h_foldn $x_foldn $m_foldn $l_foldn $h_foldn] {
    riser $x $bottom $high
    foreach y [list $bottom $low $high] {
        via via2 $x $y
    }
}

# PMOS cascodes, A B B A with dummies, the common-mode sense pairs and their tails

puts "chop_core: PMOS rows"

set y [cascode_group pcasc $pmos_lvt 2 $pc top $t_topp $t_outn $t_topn $t_outp $t_vdd]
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

# Place the common-mode tails outside the sense pairs.
# The L = 16 loads and their dummies fill the bottom row, so the tails take pbias from a track
# above this row instead.
mos cmtail_a $pmos_lvt 1 4 2 -24.0 $pc top
mos cmtail_b $pmos_lvt 1 4 2 24.0 $pc top
foreach name {cmtail_a cmtail_b} {
    strap $name 0 $t_vdd
    strap $name 1 $t_cmtail
    strap $name 2 $t_vdd
    set y [gates $name 0 1]
    via via1 [field $name x] $y
    vline m2 [field $name x] $y $t_pbias 0.26
}
track $t_pbias $x_pbias [field cmtail_b x]
via via2 $x_pbias $t_pbias

# Loads on pbias, A B B A with dummies

mos load $pmos_lvt 2 16 4 0 $pb bottom
mos load_dummy_left $pmos_lvt 2 16 1 -41.415 $pb bottom
mos load_dummy_right $pmos_lvt 2 16 1 41.415 $pb bottom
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
set y [gates load 0 3]
via via1 -10.0 $y
hline m2 $y [expr {$x_pbias - 0.2}] -9.8 0.36
via via2 $x_pbias $y
via via2 $x_pbias $r_pbias
riser $x_pbias 0.2 $r_pbias

# Channel tracks between the PMOS rows
track $t_vdd -$trunk [column load_dummy_right 1]
track $t_cmtail -24.0 -16.0
track $t_cmtail 16.0 24.0
track $t_topp -32.58 32.58
track $t_topn -4.58 $x_topn
track $t_vss -17.29 $trunk
track $t_cmfb -14.71 14.71
track $t_outp -16.645 $x_outp
track $t_outn -7.56 16.645

# Common-mode feedback line from the sinks' gates down to the sense pairs
riser $x_cmfb $t_cmfb $y_cmfb
via via2 $x_cmfb $t_cmfb

# Top nodes from the loads up to both pairs' tracks and the tracking sources
foreach {x tracks} [list $x_topp [list $t_topp $s_topp $nl_topp $nh_topp] \
        $x_topn [list $t_topn $s_topn $nl_topn $nh_topn]] {
    riser $x [lindex $tracks 0] [lindex $tracks end]
    foreach y $tracks {via via2 $x $y}
}

# Tracking diode line from the tracking sources up to the mirror
riser $x_ptrack $s_ptrack $n_ptrack
via via2 $x_ptrack $n_ptrack
via via2 $x_ptrack $s_ptrack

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
foreach y {3.0 12.0 36.0 67.3 73.3 85.3 91.3} {
    via via1 -$edge $y
    hline m2 $y -$trunk -$edge 0.36
    via via2 -$trunk $y
}
foreach y [list 19.5 26.5 $tgn] {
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
    port_label $name m2 -$clock_end [expr {$y - 0.15}] [expr {-$clock_end + 0.5}] [expr {$y + 0.15}]
}
port_label vdd m3 [expr {-$trunk - 0.5}] 0 [expr {-$trunk + 0.5}] 0.5
port_label vss m3 [expr {$trunk - 0.5}] 0 [expr {$trunk + 0.5}] 0.5
port_label pbias m3 [expr {$x_pbias - 0.2}] 0 [expr {$x_pbias + 0.2}] 0.5
port_label vcn m3 [expr {$x_vcn - 0.2}] 0 [expr {$x_vcn + 0.2}] 0.5
port_label vcp m3 [expr {$x_vcp - 0.2}] 0 [expr {$x_vcp + 0.2}] 0.5
port_label vcm m3 [expr {$x_vcm - 0.2}] 0 [expr {$x_vcm + 0.2}] 0.5
port_label vsw m3 [expr {$x_vsw - 0.2}] 0 [expr {$x_vsw + 0.2}] 0.5

gds write [file join $out chop_core.gds]
save [file join $out chop_core.mag]
puts "chop_core: wrote [file join $out chop_core.gds]"
quit -noprompt
