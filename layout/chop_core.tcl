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

# Run a column's metal out to a track, away from the gate contacts, and on to far if given
proc strap {name k y {far {}}} {
    if {$far eq {}} {set far $y}
    set x [column $name $k]
    set top [expr {[field $name y] + [field $name w] / 2.0}]
    set bottom [expr {[field $name y] - [field $name w] / 2.0}]
    if {$far > $top - 0.13} {
        vline m1 $x $bottom [expr {$far + 0.13}] 0.23
    } elseif {$far < $bottom + 0.13} {
        vline m1 $x [expr {$far - 0.13}] $top 0.23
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

# Place an A B B A row of four equal groups with a dummy at each end and one on the axis.
# Each device gets two separate groups with a dummy beside one of them, so both carry the same
# diffusion and the same neighbours.
proc abba {prefix model w l nf y side {dummy_l {}}} {
    if {$dummy_l eq {}} {set dummy_l $l}
    set pitch [expr {$l + 0.29}]
    set dummy_pitch [expr {$dummy_l + 0.29}]
    set inner [expr {$dummy_pitch / 2.0 + 0.69 + $nf * $pitch / 2.0}]
    set outer [expr {$inner + $nf * $pitch + 0.69}]
    set dummy [expr {$outer + $nf * $pitch / 2.0 + 0.69 + $dummy_pitch / 2.0}]
    foreach {part x} [list a_left [expr {-$outer}] b_left [expr {-$inner}] b_right $inner a_right $outer] {
        mos ${prefix}_$part $model $w $l $nf $x $y $side
    }
    foreach {part x} [list left [expr {-$dummy}] centre 0 right $dummy] {
        mos ${prefix}_dummy_$part $model $w $dummy_l 1 $x $y $side
    }
}

# Strap an A B B A row: each left group takes its nets from its outer column inwards and each
# right group is its mirror image.
# A strap to a track in reach runs on to the track paired with it, so that the straps of a
# net and its partner are the same length and cross the same tracks.
proc abba_straps {prefix a_nets b_nets rail {reach {}}} {
    foreach part {a_left b_left b_right a_right} {
        set name ${prefix}_$part
        set nf [field $name nf]
        set nets [expr {[string index $part 0] eq "a" ? $a_nets : $b_nets}]
        for {set k 0} {$k <= $nf} {incr k} {
            set index [expr {[string match *_right $part] ? $nf - $k : $k}]
            set y [lindex $nets [expr {$index % 2}]]
            set far [expr {[dict exists $reach $y] ? [dict get $reach $y] : $y}]
            strap $name $k $y $far
        }
    }
    foreach part {left centre right} {
        tie ${prefix}_dummy_$part
        strap ${prefix}_dummy_$part 0 $rail
        strap ${prefix}_dummy_$part 1 $rail
    }
}

# Join the gates of each half of an A B B A row; returns the y for a via.
# The middle dummy's tie lies between the halves, so the caller joins them on second metal.
proc abba_gates {prefix} {
    foreach part {a_left b_left b_right a_right} {
        set y [gates ${prefix}_$part 0 [expr {[field ${prefix}_$part nf] - 1}]]
    }
    bridge ${prefix}_a_left ${prefix}_b_left $y
    bridge ${prefix}_b_right ${prefix}_a_right $y
    return $y
}

# Tie a run of second metal to a supply trunk on both sides, and to the ring sides if asked
proc supply {y x_trunk {ring 1}} {
    hline m2 $y [expr {-$x_trunk - 0.2}] [expr {$x_trunk + 0.2}] 0.4
    foreach sign {-1 1} {
        via via2 [expr {$sign * $x_trunk}] $y
        if {$ring} {via via1 [expr {$sign * $::edge}] $y}
    }
}

# Place a riser at x and its mirror at -x
proc risers {x y1 y2} {
    riser $x $y1 $y2
    riser [expr {-$x}] $y1 $y2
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

# Set a pair's track heights from a table of low-row net, high-row net and offset from the low
# row. The high row's tracks are the low row's reflected about the centre line.
proc reflect_tracks {low_prefix high_prefix low centre table} {
    foreach {low_net high_net offset} $table {
        set ::${low_prefix}_$low_net [expr {$low + $offset}]
        set ::${high_prefix}_$high_net [expr {2 * $centre - $low - $offset}]
    }
}

# Kit devices
set nmos sky130_fd_pr__nfet_01v8
set nmos_lvt sky130_fd_pr__nfet_01v8_lvt
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt

# Tracking sources, width of one finger and finger count.
# xtrackp and xtrackm share one size. The finger counts of xtrackd and xtrackn must be even,
# so that the ptrack columns lie symmetric about the axis.
set track_length 8
set trackp_width 6.5
set trackp_fingers 4
set trackd_width 5
set trackd_fingers 2

# Mirror fingers, one width for xsteer, xntail and xtrackn so that both copies take their
# current by finger count.
# The fingers are 1 um wide because every device needs an even count to lie symmetric about
# the axis, and 2 um fingers would give xntail nine.
set mirror_width 1
set mirror_length 4
set trackn_fingers 4

# Floorplan, mirrored about x = 0.
# Each gm_stage net and its partner run on tracks of the same span, at mirrored places among
# the same neighbours, and their risers stand at x and -x.
set edge 60.8
set trunk 62.8
set trunk_vss 64.6

# Loads, PMOS cascodes and the common-mode sense pairs, with the bias lines above them
set pb 3.5
set p_vdd_low 4.7
set p_topp 5.5
set p_topn 6.3
set p_vdd_top 7.1
set p_outn 8.3
set p_vdd_out 9.5
set p_outp 10.7
set p_vdd_outp 11.9
set p_vss 12.7
set p_common 13.5
set p_vdd_high 14.3
set pc 15.8
set t_pbias [expr {$pc + 2.1}]
set t_vcm [expr {$pc + 2.9}]
set t_vcp [expr {$pc + 3.7}]
set ring_top [expr {$pc + 4.8}]

# NMOS cascodes and fold sinks, with the vcn line below them
set t_vcn [expr {$ring_top + 2.2}]
set nc [expr {$ring_top + 3.8}]
set m_vss_low [expr {$nc + 1.1}]
set m_outn [expr {$nc + 2.3}]
set m_vss_out [expr {$nc + 3.5}]
set m_outp [expr {$nc + 4.7}]
set m_vss [expr {$nc + 5.9}]
set m_foldp [expr {$nc + 6.7}]
set m_foldn [expr {$nc + 7.5}]
set m_vss_high [expr {$nc + 8.3}]
set sink [expr {$nc + 11.0}]

# Tracking sources
set s_vdd [expr {$sink + 4.8}]
set s_top [expr {$s_vdd + 0.8}]
set s_ptrack [expr {$s_vdd + 1.6}]
set tracking [expr {$s_vdd + 1.8 + $trackp_width}]

# Mirror in two rows with their gates facing, each row's tracks on its far side, and the NMOS
# degeneration
set n_vss [expr {$tracking + 4.5}]
set n_ptrack [expr {$n_vss + 0.8}]
set n_ntail [expr {$n_vss + 1.6}]
set n_steer [expr {$n_vss + 2.4}]
set mirror [expr {$n_vss + 3.5}]
set mirror_high [expr {$mirror + 3.0}]
set n_steer_high [expr {$mirror_high + 1.1}]
set n_ntail_high [expr {$mirror_high + 1.9}]
set n_vss_high [expr {$mirror_high + 2.7}]
set nres_y [expr {$mirror_high + 7.0}]

# NMOS pair, its tracks reflected about the line between its rows with each net swapped for its
# partner, because the high row is the low row reflected with A and B swapped
set npair_low [expr {$nres_y + 8.7}]
set npair_high [expr {$npair_low + 8.4}]
set npair_mid [expr {($npair_low + $npair_high) / 2.0}]
reflect_tracks nl nh $npair_low $npair_mid {edge edge -2.4 sourcep sourcen -1.6 sourcen sourcep -0.8 \
        topp topn 0.0 topn topp 0.8 vss vss 1.6}
set ng_gatep [expr {$npair_mid - 0.5}]
set ng_gaten [expr {$npair_mid + 0.5}]

# PMOS pair, its tracks reflected in the same way about the tap line between its rows
set pair_low [expr {$npair_high + 13.2}]
set pair_tap [expr {$pair_low + 8.8}]
set pair_high [expr {$pair_low + 17.6}]
reflect_tracks l h $pair_low $pair_tap {edge edge -6.9 foldp foldn -6.1 foldn foldp -5.1 \
        sourcen sourcep 5.0 sourcep sourcen 6.0}
set g_gatep [expr {$pair_tap - 0.5}]
set g_gaten [expr {$pair_tap + 0.5}]

# PMOS degeneration, tail, switch and chopper
set res_tap [expr {$pair_high + 8.1}]
set res [expr {$res_tap + 6.0}]
set r_vdd [expr {$res + 2.835}]
set r_tail [expr {$res + 4.4}]
set tail [expr {$res + 4.9}]
set r_pbias [expr {$tail + 2.7}]
set c_stack [expr {$tail + 3.5}]
set tgp [expr {$tail + 6.2}]
set tgn [expr {$tgp + 4.7}]
set top [expr {$tgp + 7.2}]

# Riser positions, each of a pair the mirror of its partner, each shared net on both sides
set x_outn -13.52
set x_outp 13.52
set x_cmfb 15.7
set x_foldp -11.59
set x_foldn 11.59
set x_topp -20.0
set x_topn 20.0
set x_sourcep 12.9
set x_sourcen -12.9
set x_tail 13.9
set x_nsourcep 12.9
set x_nsourcen -12.9
set x_ntail 13.9
set x_steer 42.135
set x_pbias -58.5
set x_vsw -56.5
set x_vcm -47.0
set x_vcp -49.0
set x_vcn -51.0

# Clamp diodes, on the outer stretch of the NMOS cascode row
set x_dsourcep 38.5
set x_dsourcen -38.5
set x_dnsourcep 44.0
set x_dnsourcen -44.0
set x_dtail 54.5
set x_dntail -54.5

# Draw the wells and tap rings
ring n -$edge 1.0 $edge $ring_top
ring p -$edge [expr {$ring_top + 1.5}] $edge [expr {$sink + 2.5}]
ring n -$edge [expr {$sink + 4.0}] $edge [expr {$tracking + 2.1}]
ring p -$edge [expr {$tracking + 3.6}] $edge [expr {$npair_high + 3.5}]
ring n -$edge [expr {$npair_high + 5.0}] $edge $pair_tap
ring n -$edge $pair_tap $edge $res_tap
ring n -$edge $res_tap $edge [expr {$tgp + 1.6}]
ring p -$edge [expr {$tgp + 3.1}] $edge [expr {$tgp + 6.3}]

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
supply $shield $trunk

# PMOS input pair in two rows, gate contacts facing the tap line between them

puts "chop_core: input pairs, tail and degeneration"

quad pair $pmos_lvt 14.125 11.3 4 $pair_low $pair_high
foreach row {low high} {
    tie pair_${row}_dummy_left [expr {-$edge + 0.115}]
    tie pair_${row}_dummy_right [expr {$edge - 0.115}]
}

# Strap sources and drains, A being xpairp and B xpairn.
# The high row's tracks are the low row's reflected about the tap line, each net swapped for
# its partner, because the high row is the low row reflected with A and B swapped.
pair_row pair low $l_sourcep $l_foldp $l_sourcen $l_foldn
pair_row pair high $h_sourcep $h_foldp $h_sourcen $h_foldn
set source_span [column pair_low_a_right 2]
set fold_outer [field pair_low_a_right x]
set fold_inner [expr {abs($x_foldp)}]
foreach y [list $l_sourcep $l_sourcen $h_sourcep $h_sourcen] {
    track $y -$source_span $source_span
}
foreach y [list $l_foldp $h_foldn] {
    track $y -$fold_outer $fold_outer
}
foreach y [list $l_foldn $h_foldp] {
    track $y -$fold_inner $fold_inner
}

# Screen both rows alike from the wells beyond them
foreach y [list $l_edge $h_edge] {supply $y $trunk}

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

# Strap sources and drains, A being xnpairp and B xnpairn, the high row's tracks reflected as
# the PMOS pair's are
pair_row npair low $nl_sourcep $nl_topp $nl_sourcen $nl_topn
pair_row npair high $nh_sourcep $nh_topp $nh_sourcen $nh_topn
foreach y [list $nl_sourcep $nl_sourcen $nh_sourcep $nh_sourcen] {
    track $y -$x_nsourcep $x_nsourcep
}
foreach y [list $nl_topp $nl_topn $nh_topp $nh_topn] {
    track $y $x_topp $x_topn
}
foreach y [list $nl_vss $nh_vss $nl_edge $nh_edge] {
    supply $y $trunk_vss
}

# Join the gates
lassign [pair_gates npair $ng_gatep $ng_gaten] npair_gaten_y npair_gatep_y

# Gate risers from the chopper down through both pairs, each gate's pair the mirror of the
# other's and all four the same length
set gate_bottom [expr {$npair_low - 2.7}]
foreach x [concat $risers_gatep $risers_gaten] {
    riser $x $gate_bottom $c_stack
}
foreach x $risers_gatep {
    foreach y [list $ng_gatep $g_gatep] {via via2 $x $y}
    foreach y [list $npair_gatep_y $pair_gatep_y] {stack $x $y}
}
foreach x $risers_gaten {
    foreach y [list $ng_gaten $g_gaten] {via via2 $x $y}
    foreach y [list $npair_gaten_y $pair_gaten_y] {stack $x $y}
}

# PMOS degeneration, tail and current switch

# Lay the resistors along the row, side by side with a dummy above and below.
# Turned a quarter, the generator's strips sit 1.89 um apart across the row and end in contacts
# from 12.345 to 14.45 um off the body's centre.
# The upper strip is xdegp and the lower xdegn, each with its tail end on the side where the
# other has its source end, so that the block is its own image turned half a circle.
place [generate sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l 24.8 nx 4 guard 0] degeneration 0 $res 90

# Short each dummy end to end, join the two round both ends and tie them to vdd
foreach sign {-1 1} {
    rect m1 -14.915 [expr {$res + $sign * 2.18}] 14.915 [expr {$res + $sign * 3.49}]
    rect m1 [expr {$sign * 14.685}] [expr {$res - 3.49}] [expr {$sign * 14.915}] [expr {$res + 3.49}]
}
foreach x {-8.0 0.0 8.0} {
    via via1 $x $r_vdd
}
supply $r_vdd $trunk

# Take the source ends down to the pair rows and the tail ends up to the tail.
# Each riser runs past both strips, so that it passes over the other strip's end as its mirror does.
set strip_top [expr {$res + 0.945 + 0.2}]
set strip_bottom [expr {$res - 0.945 - 0.2}]
stack $x_sourcep [expr {$res + 0.945}]
stack $x_sourcen [expr {$res - 0.945}]
stack [expr {-$x_tail}] [expr {$res + 0.945}]
stack $x_tail [expr {$res - 0.945}]
risers $x_sourcep [expr {$pair_low - 7.3}] $strip_top
risers $x_tail $strip_bottom $r_tail
foreach y [list $h_sourcep $l_sourcep] {via via2 $x_sourcep $y}
foreach y [list $h_sourcen $l_sourcen] {via via2 $x_sourcen $y}
foreach x [list $x_tail -$x_tail] {via via2 $x $r_tail}

# Place the tail as two halves beside the resistors, and the switch as two halves outside it.
# Keep pbias and vsw more than 8 um from the PMOS pair, here and where they rise beside it:
# within 8 um Magic couples them to the pair's gates, and the nearest row holds more of one
# gate than of the other.
mos tail_left $pmos_lvt 3 4 2 -22.0 $tail top
mos tail_right $pmos_lvt 3 4 2 22.0 $tail top
set switch_x [expr {$x_steer - 2.145}]
mos switch_left $pmos_lvt 2.7 4 1 -$switch_x $tail top
mos switch_right $pmos_lvt 2.7 4 1 $switch_x $tail top
foreach name {tail_left tail_right} {
    strap $name 0 $r_tail
    strap $name 1 $r_vdd
    strap $name 2 $r_tail
    set y [gates $name 0 1]
    via via1 [field $name x] $y
    vline m2 [field $name x] $y $r_pbias 0.26
}
strap switch_left 1 $r_tail
strap switch_right 0 $r_tail
track $r_tail -$x_dtail $x_dtail
track $r_pbias $x_pbias [expr {-$x_pbias}]
foreach x [list $x_pbias [expr {-$x_pbias}]] {via via2 $x $r_pbias}

# Bring vsw in from its risers outside the pair, the two risers joined at the bottom edge
hline m2 0.6 [expr {$x_vsw - 0.2}] [expr {-$x_vsw + 0.2}] 0.4
foreach x [list $x_vsw [expr {-$x_vsw}]] {via via2 $x 0.6}
foreach {name sign} {switch_left -1 switch_right 1} {
    set y [gates $name 0 0]
    set x [gate $name 0]
    via via1 $x $y
    hline m2 $y [expr {min($x, -$sign * $x_vsw) - 0.2}] [expr {max($x, -$sign * $x_vsw) + 0.2}] 0.4
    via via2 [expr {-$sign * $x_vsw}] $y
    riser [expr {-$sign * $x_vsw}] 0.2 $y
}

# Take the switched current down to the mirror
set y [expr {$tail + 0.7}]
foreach x [list -$x_steer $x_steer] {
    stack $x $y
    riser $x $n_steer $y
    foreach y_steer [list $n_steer $n_steer_high] {via via2 $x $y_steer}
}

# Tracking sources

puts "chop_core: tracking sources"

# Place the tracking diode on the axis, xtrackp left and xtrackm right of it, their gate sides in line
set pitch [expr {$track_length + 0.29}]
set trackd_half [expr {$trackd_fingers * $pitch / 2.0}]
set trackp_half [expr {$trackp_fingers * $pitch / 2.0}]
set trackp_x [expr {$trackd_half + 0.69 + $trackp_half}]
set track_dummy_x [expr {$trackp_x + $trackp_half + 0.69 + $pitch / 2.0}]
set tracking_top [expr {$tracking + 0.5}]
set y [expr {$tracking_top - $trackp_width / 2.0}]
mos track_dummy_left $pmos_lvt $trackp_width $track_length 1 -$track_dummy_x $y top
mos trackp $pmos_lvt $trackp_width $track_length $trackp_fingers -$trackp_x $y top
mos trackd $pmos_lvt $trackd_width $track_length $trackd_fingers 0 \
    [expr {$tracking_top - $trackd_width / 2.0}] top
mos trackm $pmos_lvt $trackp_width $track_length $trackp_fingers $trackp_x $y top
mos track_dummy_right $pmos_lvt $trackp_width $track_length 1 $track_dummy_x $y top
for {set k 0} {$k <= $trackp_fingers} {incr k} {
    strap trackp $k [expr {$k % 2 ? $s_top : $s_vdd}]
    strap trackm $k [expr {($trackp_fingers - $k) % 2 ? $s_top : $s_vdd}]
}
for {set k 0} {$k <= $trackd_fingers} {incr k} {
    strap trackd $k [expr {$k % 2 ? $s_ptrack : $s_vdd}]
}
foreach name {track_dummy_left track_dummy_right} {
    tie $name
    strap $name 0 $s_vdd
    strap $name 1 $s_vdd
}
gates trackp 0 [expr {$trackp_fingers - 1}]
gates trackd 0 [expr {$trackd_fingers - 1}]
set y [gates trackm 0 [expr {$trackp_fingers - 1}]]
bridge trackp trackm $y
for {set k 1} {$k <= $trackd_fingers} {incr k 2} {diode trackd $k}
supply $s_vdd $trunk
set outer_topp [column trackp 1]
set inner_topp [column trackp [expr {$trackp_fingers - 1 + $trackp_fingers % 2}]]
track $s_top $x_topp $outer_topp $inner_topp
track $s_top [expr {-$inner_topp}] [expr {-$outer_topp}] $x_topn
track $s_ptrack [column trackd 1] [column trackd [expr {$trackd_fingers - 1}]]

# NMOS mirror, tail degeneration and the NMOS rows

puts "chop_core: NMOS rows"

# Place the mirror in two rows of three groups with a dummy at each end. The low row's middle
# group is the tracking branch and the high row's holds two ntail fingers on the axis. The side
# groups interleave steer and ntail alike in both rows.
set pitch [expr {$mirror_length + 0.29}]
set side_fingers 10
set drains {steer ntail steer ntail steer}
set rows [list \
    low $mirror top $trackn_fingers ptrack \
        [dict create vss $n_vss steer $n_steer ntail $n_ntail ptrack $n_ptrack] \
    high $mirror_high bottom 2 ntail \
        [dict create vss $n_vss_high steer $n_steer_high ntail $n_ntail_high]]
foreach {row y side centre_fingers centre_net tracks} $rows {
    set side_x [expr {($centre_fingers + $side_fingers) * $pitch / 2.0 + 0.69}]
    set dummy_x [expr {$side_x + ($side_fingers + 1) * $pitch / 2.0 + 0.69}]
    foreach {part x nf} [list dummy_left -$dummy_x 1 left -$side_x $side_fingers \
            centre 0 $centre_fingers right $side_x $side_fingers dummy_right $dummy_x 1] {
        mos mirror_${row}_$part $nmos $mirror_width $mirror_length $nf $x $y $side
    }

    # Strap sources to the row's ground track and drains to their own
    for {set k 0} {$k <= $side_fingers} {incr k} {
        set net [expr {$k % 2 ? [lindex $drains [expr {$k / 2}]] : "vss"}]
        strap mirror_${row}_left $k [dict get $tracks $net]
        strap mirror_${row}_right [expr {$side_fingers - $k}] [dict get $tracks $net]
    }
    for {set k 0} {$k <= $centre_fingers} {incr k} {
        strap mirror_${row}_centre $k [dict get $tracks [expr {$k % 2 ? $centre_net : "vss"}]]
    }
    foreach part {dummy_left dummy_right} {
        tie mirror_${row}_$part
        strap mirror_${row}_$part 0 [dict get $tracks vss]
        strap mirror_${row}_$part 1 [dict get $tracks vss]
    }

    # Join the row's gates
    foreach part {left centre right} {
        set gate_y($row) [gates mirror_${row}_$part 0 [expr {[field mirror_${row}_$part nf] - 1}]]
    }
    bridge mirror_${row}_left mirror_${row}_right $gate_y($row)
}

# Join the rows' gate strips on the axis and under each high side group, and short them to
# the innermost steer column on each side
set low_pad [pad mirror_low_centre]
set high_pad [pad mirror_high_centre]
foreach x [list [expr {-[field mirror_high_right x]}] 0 [field mirror_high_right x]] {
    rect m1 [expr {$x - 0.5}] $low_pad [expr {$x + 0.5}] $high_pad
}
foreach x [list [column mirror_low_left [expr {$side_fingers - 1}]] [column mirror_low_right 1]] {
    via via1 $x $gate_y(low)
    vline m2 $x $gate_y(low) $n_steer 0.26
}

# Run each row's tracks over its steer and ntail columns out to the risers
supply $n_vss $trunk_vss
supply $n_vss_high $trunk_vss
track $n_ptrack [column mirror_low_centre 1] [column mirror_low_centre [expr {$trackn_fingers - 1}]]
track $n_ntail -$x_dtail $x_dtail
track $n_steer -$x_steer $x_steer [column mirror_low_left 1] [column mirror_low_right [expr {$side_fingers - 1}]]
track $n_steer_high -$x_steer $x_steer [column mirror_high_left 1] \
    [column mirror_high_right [expr {$side_fingers - 1}]]
track $n_ntail_high -$x_ntail $x_ntail [column mirror_high_left 3] \
    [column mirror_high_right [expr {$side_fingers - 3}]]

# Tracking diode line from the tracking sources up to the mirror, on the axis
riser 0 $s_ptrack $n_ptrack
foreach y [list $s_ptrack $n_ptrack] {via via2 0 $y}

# Lay the NMOS pair's resistors on the axis between the mirror and the pair, drawn as the
# PMOS pair's are: the upper strip xndegp, the lower xndegn
place [generate sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l 18.6 nx 4 guard 0] ndegeneration 0 $nres_y 90

# Run each strip end out on first metal to its riser.
# The strips end in contacts 9.245 to 11.35 um off the centre, short of the risers, which keep
# the places of the PMOS degeneration's.
foreach {x y} [list $x_nsourcep [expr {$nres_y + 0.945}] $x_nsourcen [expr {$nres_y - 0.945}] \
        [expr {-$x_ntail}] [expr {$nres_y + 0.945}] $x_ntail [expr {$nres_y - 0.945}]] {
    set sign [expr {$x > 0 ? 1 : -1}]
    rect m1 [expr {$sign * 11.0}] [expr {$y - 0.2}] [expr {$x + $sign * 0.2}] [expr {$y + 0.2}]
}

# Short each dummy end to end and tie it to the ring on both sides
foreach sign {-1 1} {
    rect m1 -$edge [expr {$nres_y + $sign * 2.18}] $edge [expr {$nres_y + $sign * 3.49}]
}

# Take the source ends up to the pair rows and the tail ends down to the mirror
set strip_top [expr {$nres_y + 0.945 + 0.2}]
set strip_bottom [expr {$nres_y - 0.945 - 0.2}]
stack $x_nsourcep [expr {$nres_y + 0.945}]
stack $x_nsourcen [expr {$nres_y - 0.945}]
stack [expr {-$x_ntail}] [expr {$nres_y + 0.945}]
stack $x_ntail [expr {$nres_y - 0.945}]
risers $x_nsourcep $strip_bottom [expr {$npair_high + 2.7}]
risers $x_ntail $n_ntail $strip_top
foreach y [list $nl_sourcep $nh_sourcep] {via via2 $x_nsourcep $y}
foreach y [list $nl_sourcen $nh_sourcen] {via via2 $x_nsourcen $y}
foreach x [list $x_ntail -$x_ntail] {
    foreach y [list $n_ntail $n_ntail_high] {via via2 $x $y}
}

# Join each source end to its clamp along the resistors' axis
foreach {x clamp} [list $x_nsourcep $x_dnsourcep $x_nsourcen $x_dnsourcen] {
    hline m2 $nres_y [expr {min($x, $clamp) - 0.2}] [expr {max($x, $clamp) + 0.2}] 0.4
    via via2 $x $nres_y
}

# Fold sinks, A B B A with dummies

abba sink $nmos 2.25 20 1 $sink top 1
abba_straps sink [list $m_foldp $m_vss_high] [list $m_foldn $m_vss_high] $m_vss_high \
    [dict create $m_foldn $m_foldp]
set y_cmfb [abba_gates sink]
foreach x [list -$x_cmfb $x_cmfb] {stack $x $y_cmfb}

# NMOS cascodes, A B B A with dummies, and the common-mode diode in two halves

abba ncasc $nmos 1 2 2 $nc bottom
abba_straps ncasc [list $m_foldp $m_outn] [list $m_foldn $m_outp] $m_vss_low \
    [dict create $m_foldp $m_foldn $m_outn $m_outp]
set y [abba_gates ncasc]
set x [gate ncasc_b_right 1]
foreach x [list -$x $x] {
    via via1 $x $y
    vline m2 $x $y $t_vcn 0.26
}
track $t_vcn $x_vcn [expr {-$x_vcn}]
foreach x [list $x_vcn [expr {-$x_vcn}]] {
    via via2 $x $t_vcn
    riser $x 0.2 $t_vcn
}

# Place the common-mode diode's halves beside the cascodes and short each gate to its drain
mos cmdiode_left $nmos 0.75 20 1 -25.5 $nc bottom
mos cmdiode_right $nmos 0.75 20 1 25.5 $nc bottom
foreach {name k sign} {cmdiode_left 1 -1 cmdiode_right 0 1} {
    strap $name [expr {1 - $k}] $m_vss_low
    set y [gates $name 0 0]
    set x [column $name $k]
    rect m1 [expr {$sign * $x_cmfb}] [expr {$y - 0.3}] [expr {$x - $sign * 0.115}] \
        [expr {[field $name y] - [field $name w] / 2.0 + 0.3}]
    stack [expr {$sign * $x_cmfb}] $y
}

# Place the clamp diodes and tie their anode rings, drawn 0.65 um out, to ground.
# The source clamps' risers run on through both pair rows, so that they pass over both gates alike.
set clamp_top [expr {$pair_high + 7.3}]
foreach {net x y} [list ntail $x_dntail $n_ntail nsourcep $x_dnsourcep $nres_y \
        nsourcen $x_dnsourcen $nres_y sourcep $x_dsourcep $clamp_top \
        sourcen $x_dsourcen $clamp_top tail $x_dtail $r_tail] {
    set offset [expr {$x > 0 ? 0.3 : -0.3}]
    place [generate sky130_fd_pr__diode_pw2nd_05v5 w 0.45 l 0.45] clamp_$net $x $nc
    box values [um [expr {$x - 0.4}]] [um [expr {$nc + 0.565}]] [um [expr {$x + 0.4}]] [um [expr {$nc + 0.735}]]
    sky130::mcon_draw
    vline m1 [expr {$x + $offset}] [expr {$nc + 0.6}] [expr {$m_vss_low + 0.13}] 0.23
    via via1 [expr {$x + $offset}] $m_vss_low
    stack $x $nc
    riser $x $nc $y
}
foreach {x y} [list $x_dntail $n_ntail $x_dnsourcep $nres_y $x_dnsourcen $nres_y \
        $x_dsourcep $l_sourcep $x_dsourcen $l_sourcen $x_dtail $r_tail] {
    via via2 $x $y
}

# Channel tracks between the NMOS rows, each fold node beside its partner and each output on
# its own, between ground lines
set out_span $x_outp
set sink_span [column sink_a_right 1]
foreach y [list $m_vss_low $m_vss_out $m_vss $m_vss_high] {supply $y $trunk_vss}
foreach y [list $m_outn $m_outp] {track $y -$out_span $out_span}
foreach y [list $m_foldp $m_foldn] {track $y -$sink_span $sink_span}

# Fold risers through both pair rows, each its partner's mirror and the same length
foreach x [list $x_foldp $x_foldn] {riser $x $m_foldp $h_foldn}
foreach y [list $m_foldp $l_foldp $h_foldp] {via via2 $x_foldp $y}
foreach y [list $m_foldn $l_foldn $h_foldn] {via via2 $x_foldn $y}

# PMOS cascodes, A B B A with dummies, the common-mode sense pairs and their tails

puts "chop_core: PMOS rows"

# The dummies are 2 um long, so that the row keeps clear of the sense pairs.
abba pcasc $pmos_lvt 2 4 1 $pc top 2
# Strap the outer groups drain first, so that each top node faces its partner and each output
# a dummy.
abba_straps pcasc [list $p_outn $p_topp] [list $p_topn $p_outp] $p_vdd_high \
    [dict create $p_topn $p_topp $p_outp $p_outn]
set y [abba_gates pcasc]
set x [gate pcasc_b_right 0]
foreach x [list -$x $x] {
    stack $x $y
    riser $x $y $t_vcp
    via via2 $x $t_vcp
}
track $t_vcp $x_vcp [expr {-$x_vcp}]
foreach x [list $x_vcp [expr {-$x_vcp}]] {
    via via2 $x $t_vcp
    riser $x 0.2 $t_vcp
}

# Sense pairs: ground, tail and cmfb columns, the sense gate on the outer finger
mos cmfb_a $pmos_lvt 1 1 2 -17.5 $pc top
mos cmfb_b $pmos_lvt 1 1 2 17.5 $pc top
strap cmfb_a 0 $p_vss
strap cmfb_a 1 $p_common
strap cmfb_a 2 $p_common
strap cmfb_b 0 $p_common
strap cmfb_b 1 $p_common
strap cmfb_b 2 $p_vss
foreach {name j net} {cmfb_a 0 outp cmfb_a 1 vcm cmfb_b 0 vcm cmfb_b 1 outn} {
    set x [gate $name $j]
    set y [gates $name $j $j]
    stack $x $y
    if {$net eq "vcm"} {
        riser $x $y $t_vcm
        via via2 $x $t_vcm
    } else {
        riser $x $y $p_outn
        via via2 $x [set p_$net]
    }
}
track $t_vcm $x_vcm [expr {-$x_vcm}]
foreach x [list $x_vcm [expr {-$x_vcm}]] {
    via via2 $x $t_vcm
    riser $x 0.2 $t_vcm
}

# Place the common-mode tails outside the sense pairs.
# The loads and their dummies fill the bottom row, so the tails take pbias from a track
# above this row instead.
mos cmtail_a $pmos_lvt 1 4 2 -25.5 $pc top
mos cmtail_b $pmos_lvt 1 4 2 25.5 $pc top
foreach name {cmtail_a cmtail_b} {
    strap $name 0 $p_vdd_high
    strap $name 1 $p_common
    strap $name 2 $p_vdd_high
    set y [gates $name 0 1]
    via via1 [field $name x] $y
    vline m2 [field $name x] $y $t_pbias 0.26
}
track $t_pbias $x_pbias [expr {-$x_pbias}]
foreach x [list $x_pbias [expr {-$x_pbias}]] {via via2 $x $t_pbias}

# Loads on pbias, A B B A with dummies

abba load $pmos_lvt 2 16 1 $pb bottom
abba_straps load [list $p_topp $p_vdd_low] [list $p_topn $p_vdd_low] $p_vdd_low \
    [dict create $p_topp $p_topn]
set y [abba_gates load]
foreach x {-10.0 10.0} {via via1 $x $y}
hline m2 $y [expr {$x_pbias - 0.2}] [expr {-$x_pbias + 0.2}] 0.36
foreach x [list $x_pbias [expr {-$x_pbias}]] {
    via via2 $x $y
    riser $x 0.2 $r_pbias
}

# Channel tracks between the PMOS rows.
# Each top node runs beside its partner between two vdd lines, each output between two vdd
# lines of its own at a wider pitch to keep the switched capacitance low, and the sense pairs'
# lines lie nearest their row, so that no sense strap crosses a track of the stage.
# The common track holds both sense tails and, between them, the cmfb line.
set top_span [column load_a_right 1]
set out_span [gate cmfb_b 1]
foreach y [list $p_vdd_low $p_vdd_top $p_vdd_out $p_vdd_outp $p_vdd_high] {supply $y $trunk}
supply $p_vss $trunk_vss 0
foreach y [list $p_topp $p_topn] {track $y -$top_span $top_span}
foreach y [list $p_outn $p_outp] {track $y -$out_span $out_span}
foreach sign {-1 1} {
    track $p_common [expr {$sign * [field cmtail_b x]}] [expr {$sign * [field cmfb_b x]}]
}
track $p_common [column cmfb_a 2] [column cmfb_b 0]

# Common-mode feedback lines from the sinks' gates down to the sense pairs
risers $x_cmfb $p_common $y_cmfb
foreach x [list -$x_cmfb $x_cmfb] {via via2 $x $p_common}

# Top nodes from the loads up to both pairs' tracks and the tracking sources, each riser
# running the same length as its partner
foreach {x tracks} [list $x_topp [list $p_topp $s_top $nl_topp $nh_topp] \
        $x_topn [list $p_topn $s_top $nl_topn $nh_topn]] {
    riser $x $p_topp $nh_topn
    foreach y $tracks {via via2 $x $y}
}

# Outputs leave at the bottom edge, mirrored about the axis
foreach {x tracks} [list $x_outn [list $p_outn $m_outn] $x_outp [list $p_outp $m_outp]] {
    riser $x 0.2 $m_outp
    foreach y $tracks {via via2 $x $y}
}

# Supply trunks, vdd and ground on both sides
foreach sign {-1 1} {
    vline m3 [expr {$sign * $trunk}] 0 $top 1.0
    vline m3 [expr {$sign * $trunk_vss}] 0 $top 1.0
}

# Tie the ring sides to the trunks at heights clear of other second-metal wires
foreach y [list 3.0 [expr {$pc + 1.0}] [expr {$tracking + 1.0}] [expr {$pair_low - 4.0}] [expr {$pair_tap - 6.8}] \
        [expr {$pair_tap + 5.2}] [expr {$pair_tap + 11.2}] [expr {$res_tap + 2.3}]] {
    foreach sign {-1 1} {
        via via1 [expr {$sign * $edge}] $y
        hline m2 $y [expr {$sign * $edge}] [expr {$sign * $trunk}] 0.36
        via via2 [expr {$sign * $trunk}] $y
    }
}
foreach y [list [expr {$nc - 1.1}] [expr {$sink + 1.7}] [expr {$mirror + 1.7}] $tgn] {
    foreach sign {-1 1} {
        via via1 [expr {$sign * $edge}] $y
        hline m2 $y [expr {$sign * $edge}] [expr {$sign * $trunk_vss}] 0.36
        via via2 [expr {$sign * $trunk_vss}] $y
    }
}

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
port_label vss m3 [expr {-$trunk_vss - 0.5}] 0 [expr {-$trunk_vss + 0.5}] 0.5
port_label pbias m3 [expr {$x_pbias - 0.2}] 0 [expr {$x_pbias + 0.2}] 0.5
port_label vcn m3 [expr {$x_vcn - 0.2}] 0 [expr {$x_vcn + 0.2}] 0.5
port_label vcp m3 [expr {$x_vcp - 0.2}] 0 [expr {$x_vcp + 0.2}] 0.5
port_label vcm m3 [expr {$x_vcm - 0.2}] 0 [expr {$x_vcm + 0.2}] 0.5
port_label vsw m3 [expr {$x_vsw - 0.2}] 0 [expr {$x_vsw + 0.2}] 0.5

gds write [file join $out chop_core.gds]
save [file join $out chop_core.mag]
puts "chop_core: wrote [file join $out chop_core.gds]"
quit -noprompt
