# ----------------------------------------------------------------------------
# trim_dac.tcl    Trim DAC of ratioed groups, compact layout
# ----------------------------------------------------------------------------

namespace path {::tcl::mathop ::tcl::mathfunc}
drc off
snap internal
units microns
crashbackups stop

set layout_dir [file dirname [file normalize [info script]]]

# ============================================================================
# Floorplan
# ============================================================================

# Not to scale. Rows of devices alternate with routing channels. Terminals
# of the row under a channel rise on Metal2, terminals of the row over it
# drop on Metal4, and each net of the channel has one Metal3 strap, so no
# two wires of different nets can meet. A net used in two channels gets a
# Metal4 spine in a margin of the core, beside the device rows.
#
#   +-------------------------------+-------------------------------+
#   | P bank, 59 segments           | N bank, 53 segments, and RB   |
#   | M2 shield on avdd             | M2 shield on avss             |
#   +-------------------------------+-------------------------------+
#   | C1  bridges, avdd, sp_*       | bridges, avss, sn*, sb        |
#   +--+---------------------------------------------------------+--+
#   | s| ring  row B: 47 PMOS fingers, flipped, terminals down   | s|
#   | p|  C2   sp_*, dp_*, vgp, vgn                one n-well    | p|
#   | i| ring  row A: 47 PMOS fingers, terminals up              | i|
#   | n|                                                         | n|
#   | e|  tie  row C: 32 NMOS units, flipped, terminals down     | e|
#   | s|  C3   NMOS and switch nets                              | s|
#   |  |       row D: 15 switches, vgp pull-up, balancing sink   |  |
#   |  |  tie  control ports on the bottom edge                  |  |
#   +--+---------------------------------------------------------+--+
#
# Chains of the banks, from the left:
#   P  dm dm pr pf h2 h4 b0 b1 b2 b3 b4 b3 b2 b1 b0 h4 h2 pf pr dm dm
#   N  dm dm nh np nr nf ns nf nr np nh dm dm  RB
#
# Every PMOS unit is two fingers of w 10 um, a pair point-symmetric about
# the centre of rows A and B, so b0 has its centroid there too. NMOS units
# are pairs mirrored about the centre of row C. Each resistor chain is two
# mirrored halves about the centre of its bank.

# ============================================================================
# Sizes
# ============================================================================

# A retuned segment or balancing resistor changes only these two lines.
set segment_length  78.73
set balance_length  61.25

set segment_pitch   0.98
set finger_pitch    2.04
set nmos_pitch      3.22
set switch_pitch    2.0
set pullup_width    11.2
set track_pitch     0.7
set strap_width     0.4
set wire_width      0.28
set spine_width     0.4
set spine_pitch     0.7

# ============================================================================
# Groups
# ============================================================================

# PMOS groups: units (finger pairs), drain, source
set pmos_groups {
    b0  1  dp_b0  sp_b0
    b1  2  dp_b1  sp_b1
    b2  4  dp_b2  sp_b2
    b3  8  dp_b3  sp_b3
    b4 16  dp_b4  sp_b4
    h4  4  dp_hy  sp_h4
    h2  2  dp_hy  sp_h2
    pr  2  vgp    spr
    pf  4  vgn    spf
}

# NMOS groups: unit pairs, drain, gate, source. The half-unit stack is one
# pair, its upper device on the left.
set nmos_groups {
    ns  8  refin    vgn      sns
    nf  2  vgn      vgn      snf
    nr  2  dac_vbn  dac_vbn  snr
    np  1  vgp      dac_vbn  snp
    nh  1  {}       vgn      {}
}

# Resistor chains from the bank centre outwards: segments, net at the
# outer end of the left half, net at the outer end of the right half. A
# single segment sits at the centre with the left net at its foot and the
# shield net at its head. Any other odd chain ends on the shield too, at the
# head of its outermost segment on the shield's side.
set p_chains {
    b4   1  sp_b4  avdd
    b3   2  sp_b3  avdd
    b2   4  sp_b2  avdd
    b1   8  sp_b1  avdd
    b0  16  sp_b0  avdd
    h4   4  sp_h4  avdd
    h2   8  sp_h2  avdd
    pf   4  spf    avdd
    pr   8  spr    avdd
}
set n_chains {
    ns   1  sns    avss
    nf   4  avss   snf
    nr   4  avss   snr
    np   8  avss   snp
    nh  32  avss   sh
}

# switches from left to right: gate, drain, source
set switches {
    t0_h       refin  dp_b0
    t0_b_h     vref   dp_b0
    t1_h       refin  dp_b1
    t1_b_h     vref   dp_b1
    t2_h       refin  dp_b2
    t2_b_h     vref   dp_b2
    t3_h       refin  dp_b3
    t3_b_h     vref   dp_b3
    t4_h       refin  dp_b4
    t4_b_h     vref   dp_b4
    hyst_h     refin  dp_hy
    hyst_b_h   vref   dp_hy
    search_h   refin  dh
    search_b_h vref   dh
    off_h      vgn    avss
}

set strap_ports {avdd avss vref refin dac_vbn}

# ============================================================================
# Drawing helpers
# ============================================================================

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [/ $width 2.0]
    rect $layer [min $x1 $x2] [- $y $half] [max $x1 $x2] [+ $y $half]
}

proc vwire {layer x y1 y2 width} {
    set half [/ $width 2.0]
    rect $layer [- $x $half] [min $y1 $y2] [+ $x $half] [max $y1 $y2]
}

# stacked vias from metal "from" to metal "to", metal pads first
proc vias {x y from to} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    }
}

# draw a kit device into a cell of its own, centred on the origin
proc device {name type params} {
    load $name -silent
    box values 0 0 0 0
    set all [dict merge [sg13g2::${type}_defaults] $params]
    set all [sg13g2::${type}_check $all]
    sg13g2::${type}_draw $all
}

# While drawing is 0 the rows only record their terminals, so the width of
# every channel is known before any height is fixed.
proc place {cell x y {orient 0}} {
    if {!$::drawing} return
    getcell $cell $orient child 0 0 parent $x $y
}

proc draw {layer x1 y1 x2 y2} {
    if {$::drawing} {rect $layer $x1 $y1 $x2 $y2}
}

proc pads {x y from to} {
    if {$::drawing} {vias $x $y $from $to}
}

# substrate tie along x
proc tie_rail {x1 x2 y} {
    draw hvpsd $x1 $y $x2 [+ $y 0.6]
    draw hvpsc [+ $x1 0.2] [+ $y 0.16] [- $x2 0.2] [+ $y 0.44]
    draw m1 $x1 [+ $y 0.05] $x2 [+ $y 0.55]
}

# n-well tie, a strip along x or along y
proc well_tie {x1 y1 x2 y2} {
    draw hvnsd $x1 $y1 $x2 $y2
    draw hvnsc [+ $x1 0.12] [+ $y1 0.12] [- $x2 0.12] [- $y2 0.12]
    draw m1 [+ $x1 0.05] [+ $y1 0.05] [- $x2 0.05] [- $y2 0.05]
}

# A terminal on Metal1 that rises to the channel above on Metal2 (up) or
# drops to the channel below on Metal4 (down).
proc term {channel x y net dir} {
    lappend ::terminals [list $channel $x $y $net $dir]
    if {$dir eq "up"} {
        pads $x $y 1 2
    } else {
        pads $x $y 1 4
    }
}

# ============================================================================
# Devices
# ============================================================================

set mos_common {doports 0 viasrc 0 viadrn 0 viagate 0 botc 0 topc 1}
set rppd_common {w 0.5 guard 0 bar 0 doports 0 vias 0}

# chain segments and dummies in each bank
proc bank_size {chains} {
    set total 4
    foreach {name count left right} $chains {incr total $count}
    return $total
}
set p_segments [bank_size $p_chains]
set n_segments [bank_size $n_chains]

# The generator's w is the width of one finger.
device pmos_finger  sg13_hv_pmos [dict merge $mos_common {w 10 l 1 nf 1}]
device nmos_unit    sg13_hv_nmos [dict merge $mos_common {w 8 l 2 nf 1}]
device switch_nmos  sg13_hv_nmos [dict merge $mos_common {w 1 l 0.5 nf 1}]
device invert_pmos  sg13_hv_pmos [dict merge $mos_common {w 1 l 0.5 nf 1}]
device pullup_pmos  sg13_hv_pmos [dict merge $mos_common {w 1 l 2 nf 1}]
device sink_nmos    sg13_hv_nmos [dict merge $mos_common {w 8.2 l 2 nf 20}]
device p_bank       rppd [dict merge $rppd_common [list l $segment_length nx $p_segments]]
device n_bank       rppd [dict merge $rppd_common [list l $segment_length nx $n_segments]]
device balance_rppd rppd [dict merge $rppd_common [list l $balance_length nx 1]]

# ============================================================================
# Placement maps
# ============================================================================

# PMOS fingers, row B over row A, two dummies at each end. Each unit is
# one finger in each row: column c of row A pairs with column 42 - c of
# row B (columns count the real fingers), so every group is point-symmetric
# about the centre, b0 included. The pairs were dealt to the groups in order
# of distance from the centre, each group spread evenly over that order,
# with the two pairs at each distance on alternating sides.
set pmos_map {
    {dm dm b3 b4 b2 b4 pr h2 b3 b4 b2 b4 b4 b3 h4 b2 b4 pr b4 b3 h4 b2 b4 b0 b3 b4 pf b4 b1 h2 b3 b4 pf b4 b4 b3 h4 pf b4 b1 b4 b3 h4 pf b4 dm dm}
    {dm dm b4 pf h4 b3 b4 b1 b4 pf h4 b3 b4 b4 pf b4 b3 h2 b1 b4 pf b4 b3 b0 b4 b2 h4 b3 b4 pr b4 b2 h4 b3 b4 b4 b2 b4 b3 h2 pr b4 b2 b4 b3 dm dm}
}

# NMOS units of row C, mirrored about the centre of the row. The half-unit
# stack nh has its upper device on the left.
set nmos_map {dm dm nh ns ns nr nf ns ns np ns ns nr nf ns ns ns ns nf nr ns ns np ns ns nf nr ns ns nh dm dm}

array set finger {}
foreach row {B A} sites $pmos_map {
    set column 0
    foreach code [lrange $sites 2 end-2] {
        set finger($row,$column) $code
        incr column
    }
}
set pmos_columns [- [llength [lindex $pmos_map 0]] 4]

array set unit {}
set column 0
foreach code [lrange $nmos_map 2 end-2] {
    set unit($column) $code
    incr column
}
set nmos_columns [- [llength $nmos_map] 4]

# the maps must hold every unit and keep their symmetry
foreach {name units drain source} $pmos_groups {set count($name) 0}
for {set column 0} {$column < $pmos_columns} {incr column} {
    if {$finger(A,$column) ne $finger(B,[- $pmos_columns 1 $column])} {
        error "pmos_map: column $column of row A has no partner in row B"
    }
    incr count($finger(A,$column))
}
foreach {name units drain source} $pmos_groups {
    if {$count($name) != $units} {error "pmos_map: $count($name) units of $name, not $units"}
}
foreach {name pairs drain gate source} $nmos_groups {set count($name) 0}
for {set column 0} {$column < $nmos_columns} {incr column} {
    if {$unit($column) ne $unit([- $nmos_columns 1 $column])} {
        error "nmos_map: column $column is not mirrored"
    }
    incr count($unit($column))
}
foreach {name pairs drain gate source} $nmos_groups {
    if {$count($name) != 2 * $pairs} {error "nmos_map: $count($name) units of $name, not [* 2 $pairs]"}
}

proc pmos_nets {name} {
    foreach {group units drain source} $::pmos_groups {
        if {$group eq $name} {return [list $drain $source]}
    }
}

proc nmos_nets {name column} {
    if {$name eq "nh"} {
        if {$column < $::nmos_columns / 2} {return {dh vgn mh}}
        return {mh vgn sh}
    }
    foreach {group pairs drain gate source} $::nmos_groups {
        if {$group eq $name} {return [list $drain $gate $source]}
    }
}

# ============================================================================
# Horizontal positions
# ============================================================================

# banks
set p_first 0.93
set p_last  [+ $p_first [* $segment_pitch [- $p_segments 1]]]
set n_first [+ $p_last 2.36]
set n_last  [+ $n_first [* $segment_pitch [- $n_segments 1]]]
set balance_x [+ $n_last 2.36]
set core_right [+ $balance_x 0.95]
set core_centre [/ $core_right 2.0]

# PMOS fingers, 47 sites with two dummies at each end
set finger_sites [+ $pmos_columns 4]
set finger_first [- $core_centre [* $finger_pitch [/ [- $finger_sites 1] 2.0]]]
proc finger_x {site} {
    return [+ $::finger_first [* $::finger_pitch $site]]
}
set ring_left  [- [finger_x 0] 2.04]
set ring_right [+ [finger_x [- $finger_sites 1]] 2.04]

# NMOS units, 32 sites with two dummies at each end
set nmos_sites [+ $nmos_columns 4]
set nmos_first [- $core_centre [* $nmos_pitch [/ [- $nmos_sites 1] 2.0]]]
proc nmos_x {site} {
    return [+ $::nmos_first [* $::nmos_pitch $site]]
}

# row D: switches, the vgp pull-up, a gap for the tie, then the sink
set switch_count [/ [llength $switches] 3]
set row_d_width [+ [* $switch_pitch [- $switch_count 1]] $pullup_width 3.2 47.6]
set switch_first [- $core_centre [/ $row_d_width 2.0]]
set tie_gap_x [+ $switch_first [* $switch_pitch [- $switch_count 1]] $pullup_width 1.6]
set sink_x [+ $tie_gap_x 1.6 23.8]

# ============================================================================
# Rows
# ============================================================================

# Each row proc takes the centre y of its devices and names the channels
# above and below it.

# off_h inverter and vgp pull-up, right of the off_h switch at x. The
# inverter is upside down, and its gates join the switch's gate pad on
# Metal1. The pull-up faces up, so its gate rises to the channel between
# the stripes of its long channel. All of it but the NMOS sits in an n-well
# of its own with a tie on the right.
proc pullup {x y above} {
    set n_x [+ $x 2.0]
    set p_x [+ $x 5.0]
    set up_x [+ $x 8.2]
    set tie_x [+ $x 10.2]

    # inverter
    place switch_nmos $n_x $y v
    term $above [- $n_x 0.44] [+ $y 0.325] off_b_h up
    term $above [+ $n_x 0.44] [+ $y 0.325] avss up
    place invert_pmos $p_x $y v
    term $above [- $p_x 0.44] [+ $y 0.325] off_b_h up
    term $above [+ $p_x 0.44] [+ $y 0.325] avdd up
    foreach gate_x [list $n_x $p_x] {
        draw m1 [- $gate_x 0.23] [- $y 1.2] [+ $gate_x 0.23] [- $y 0.545]
    }
    draw m1 [- $x 0.2] [- $y 1.2] [+ $p_x 0.23] [- $y 0.8]

    # pull-up
    place pullup_pmos $up_x $y
    term $above [- $up_x 1.19] [- $y 0.095] vgp up
    term $above $up_x [+ $y 0.625] off_b_h up
    term $above [+ $up_x 1.19] [- $y 0.095] avdd up

    # well and tie
    draw nwell [- $p_x 1.21] [- $y 1.25] [+ $tie_x 1.22] [+ $y 1.25]
    well_tie $tie_x [- $y 0.6] [+ $tie_x 0.6] [+ $y 0.6]
    term $above [+ $tie_x 0.3] $y avdd up
}

# Row D, switches and balancing sink upside down, gates at the bottom
proc row_d {y above} {
    global switches switch_first switch_pitch tie_gap_x sink_x
    tie_rail [- $switch_first 1.0] [+ $sink_x 24.8] 0.3

    set x $switch_first
    foreach {gate drain source} $switches {
        place switch_nmos $x $y v
        term $above [- $x 0.44] [+ $y 0.325] $drain up
        term $above [+ $x 0.44] [+ $y 0.325] $source up

        # gate pad lowered clear of the stripes, then down to the port
        draw m1 [- $x 0.23] [- $y 1.2] [+ $x 0.23] [- $y 0.545]
        pads $x [- $y 1.0] 1 2
        if {$::drawing} {
            vwire m2 $x 0 [- $y 1.0] $::wire_width
            box values [- $x 0.14]um 0um [+ $x 0.14]um 0.4um
            label $gate c m2
            port make
        }
        set x [+ $x $switch_pitch]
    }
    pullup [- $x $switch_pitch] $y $above
    term $above $tie_gap_x 0.6 avss up

    # sink: even stripes to its resistor, odd ones to vref
    place sink_nmos $sink_x $y v
    for {set stripe 0} {$stripe <= 20} {incr stripe} {
        set sx [+ [- $sink_x 23.8] [* 2.38 $stripe]]
        term $above $sx [+ $y 3.925] [expr {$stripe % 2 ? "vref" : "sb"}] up
    }
    draw m1 [- $sink_x 23.59] [- $y 4.305] [+ $sink_x 23.59] [- $y 4.145]
    term $above [+ $sink_x 1.19] [- $y 4.225] vgn up
    term $above [+ $sink_x 24.6] 0.6 avss up
}

# Row C, NMOS units upside down, substrate tie above
proc row_c {y below} {
    global nmos_sites unit
    tie_rail [- [nmos_x 0] 1.6] [+ [nmos_x [- $nmos_sites 1]] 1.6] [+ $y 4.7]
    for {set site 0} {$site < $nmos_sites} {incr site} {
        set x [nmos_x $site]
        place nmos_unit $x $y v
        set column [- $site 2]
        if {[info exists unit($column)]} {
            lassign [nmos_nets $unit($column) $column] drain gate source
            term $below [- $x 1.19] [- $y 3.635] $drain down
            term $below $x [- $y 4.125] $gate down
            term $below [+ $x 1.19] [- $y 3.635] $source down
        } else {
            # dummy: gate to drain, both stripes to the tie
            draw m1 [- $x 1.32] [- $y 4.205] [- $x 0.7] [- $y 3.7]
            draw m1 [- $x 1.32] [+ $y 3.9] [- $x 1.06] [+ $y 4.8]
            draw m1 [+ $x 1.06] [+ $y 3.9] [+ $x 1.32] [+ $y 4.8]
        }
    }
    term $below [nmos_x 0] [+ $y 5.0] avss down
    term $below [nmos_x [- $nmos_sites 1]] [+ $y 5.0] avss down
}

# One PMOS row. Row A faces up, row B is flipped and faces down; the
# n-well tie runs along the outer side of each.
proc pmos_row {row y channel} {
    global finger_sites finger
    if {$row eq "A"} {
        set sign 1
        set orient 0
        set dir up
    } else {
        set sign -1
        set orient v
        set dir down
    }
    set stripe_end [+ $y [* $sign 4.635]]
    set gate_y [+ $y [* $sign 5.125]]
    for {set site 0} {$site < $finger_sites} {incr site} {
        set x [finger_x $site]
        place pmos_finger $x $y $orient
        set column [- $site 2]
        if {[info exists finger($row,$column)]} {
            lassign [pmos_nets $finger($row,$column)] drain source
            term $channel [- $x 0.69] $stripe_end $drain $dir
            term $channel [+ $x 0.69] $stripe_end $source $dir
            # vgp taps at both ends and in the middle of the gate bar
            if {$column in {0 21 42}} {
                term $channel $x $gate_y vgp $dir
            }
        } else {
            # dummy: gate to drain, both stripes to the well tie
            set near [- $gate_y [* $sign 0.44]]
            set far [+ $gate_y [* $sign 0.08]]
            draw m1 [- $x 0.82] [min $near $far] [- $x 0.3] [max $near $far]
            set inner [- $y [* $sign 4.9]]
            set outer [- $y [* $sign 5.9]]
            draw m1 [- $x 0.82] [min $inner $outer] [- $x 0.56] [max $inner $outer]
            draw m1 [+ $x 0.56] [min $inner $outer] [+ $x 0.82] [max $inner $outer]
        }
    }

    # gate bar over the real fingers
    set first [finger_x 2]
    set last [finger_x [- $finger_sites 3]]
    set inner [+ $y [* $sign 5.045]]
    set outer [+ $y [* $sign 5.205]]
    draw m1 [- $first 0.48] [min $inner $outer] [+ $last 0.48] [max $inner $outer]
}

# n-well and its tie ring around rows A and B
proc pmos_well {y_a y_b above} {
    global ring_left ring_right
    set bottom [- $y_a 6.4]
    set top [+ $y_b 6.4]
    draw nwell [- $ring_left 0.62] [- $bottom 0.62] [+ $ring_right 0.62] [+ $top 0.62]
    well_tie $ring_left $bottom $ring_right [+ $bottom 0.6]
    well_tie $ring_left [- $top 0.6] $ring_right $top
    well_tie $ring_left $bottom [+ $ring_left 0.5] $top
    well_tie [- $ring_right 0.5] $bottom $ring_right $top
    foreach x [list [+ $ring_left 0.25] $::core_centre [- $ring_right 0.25]] {
        term $above $x [- $top 0.3] avdd up
    }
}

# segment centre in a bank whose first segment is at x = first
proc seg_x {first index} {
    return [+ $first [* $::segment_pitch $index]]
}

# Metal1 join of two neighbouring segments at their foot or head
proc join_segments {first a b y} {
    draw m1 [- [seg_x $first [min $a $b]] 0.23] [- $y 0.145] [+ [seg_x $first [max $a $b]] 0.23] [+ $y 0.145]
}

# Segments of the left and right halves of a chain. Of an odd chain, the
# half on the shield's side takes the odd share, so that both halves end at
# the foot where they meet.
proc halves {segments left right shield} {
    set small [/ $segments 2]
    if {$segments % 2 == 0} {return [list $small $small]}
    set odd [expr {$small % 2 ? $small : $small + 1}]
    if {$right eq $shield} {return [list [- $segments $odd] $odd]}
    if {$left eq $shield} {return [list $odd [- $segments $odd]]}
    error "bank: odd chain between $left and $right has no end on the shield"
}

# One resistor bank: the generator cell, the Metal1 joins, the dummies and
# the terminals into the channel below.
proc bank {cell first count chains shield foot below} {
    global segment_length
    set head [+ $foot $segment_length 0.56]
    place $cell [seg_x $first [/ [- $count 1] 2.0]] [+ $foot 0.28 [/ $segment_length 2.0]]

    # innermost position on each side, the centre segment between them
    set left_total 0
    set centre_segments 0
    foreach {name segments left right} $chains {
        if {$segments == 1} {
            set centre_segments 1
        } else {
            incr left_total [lindex [halves $segments $left $right $shield] 0]
        }
    }
    set centre [+ 2 $left_total]
    set start(-1) [- $centre 1]
    set start(1) [+ $centre $centre_segments]

    foreach {name segments left right} $chains {
        if {$segments == 1} {
            term $below [seg_x $first $centre] $foot $left down
            pads [seg_x $first $centre] $head 1 2
            continue
        }

        # each half in series from its inner segment outwards
        foreach side {-1 1} net [list $left $right] size [halves $segments $left $right $shield] {
            if {$net eq $shield && $segments % 2} {
                set outer $head
                set other $foot
            } else {
                set outer $foot
                set other $head
            }
            set positions {}
            for {set step 0} {$step < $size} {incr step} {
                lappend positions $start($side)
                incr start($side) $side
            }
            for {set step 0} {$step < $size - 1} {incr step} {
                set y [expr {($step + $size) % 2 ? $outer : $other}]
                join_segments $first [lindex $positions $step] [lindex $positions [+ $step 1]] $y
            }
            if {$outer == $head} {
                pads [seg_x $first [lindex $positions end]] $head 1 2
            } else {
                term $below [seg_x $first [lindex $positions end]] $foot $net down
            }
            if {($size % 2 ? $other : $outer) == $foot} {
                term $below [seg_x $first [lindex $positions 0]] $foot ${cell}_$name down
            } else {
                set inner($side) [lindex $positions 0]
            }
        }

        # halves that end at the head meet over the head of the centre segment
        if {![info exists inner]} continue
        if {[abs [- $inner(1) $inner(-1)]] != 2} {error "bank $cell: $name cannot bridge"}
        set x1 [seg_x $first $inner(-1)]
        set x2 [seg_x $first $inner(1)]
        draw m1 [- $x1 0.13] [- $head 0.08] [+ $x1 0.13] [+ $head 0.61]
        draw m1 [- $x2 0.13] [- $head 0.08] [+ $x2 0.13] [+ $head 0.61]
        draw m1 [- $x1 0.13] [+ $head 0.45] [+ $x2 0.13] [+ $head 0.61]
        unset inner
    }

    # two dummies at each end, both ends on the shield
    foreach pair [list {0 1} [list [- $count 2] [- $count 1]]] {
        lassign $pair a b
        foreach index $pair {
            pads [seg_x $first $index] $head 1 2
            pads [seg_x $first $index] $foot 1 2
        }
        draw m2 [- [seg_x $first $a] 0.2] [- $foot 0.2] [+ [seg_x $first $b] 0.2] [+ $foot 0.8]
    }
    term $below [seg_x $first 0] $foot $shield down
    term $below [seg_x $first [- $count 1]] $foot $shield down
}

# Metal2 shield over a bank, on the bank's own rail. Without it every
# segment node couples to any wire that passes over the bank, which once
# slowed the extracted bench a hundredfold. The shield is cut between segments into strips
# of eight, joined over the heads, because Metal2 wider than 30 um needs
# slits.
proc shield {x1 x2 foot} {
    global segment_length segment_pitch
    set top [+ $foot $segment_length 0.9]
    set left $x1
    while {$left < $x2} {
        set right [min $x2 [+ $left [* 8 $segment_pitch] -0.3]]
        if {$x2 - $right < 1.0} {set right $x2}
        draw m2 $left [+ $foot 0.7] $right $top
        set left [+ $right 0.3]
    }
    draw m2 $x1 $top $x2 [+ $top 1.0]
}

proc banks {foot below} {
    global p_first p_last n_first balance_x p_chains n_chains p_segments n_segments
    bank p_bank $p_first $p_segments $p_chains avdd $foot $below
    bank n_bank $n_first $n_segments $n_chains avss $foot $below
    shield [- $p_first 0.34] [+ $p_last 0.5] $foot
    shield [- $n_first 0.34] [+ $balance_x 0.5] $foot

    # balancing resistor beside the N bank, its head on the avss shield
    place balance_rppd $balance_x [+ $foot 0.28 [/ $::balance_length 2.0]]
    term $below $balance_x $foot sb down
    pads $balance_x [+ $foot $::balance_length 0.56] 1 2
}

# ============================================================================
# Channels
# ============================================================================

# Left-edge track assignment. Nets whose straps do not overlap share a
# track. Track 0 is the lowest, and a net that continues to a channel below
# gets a low track, so that spines to the channel below and to the channel
# above can share a column.
set channel_rank {C3 0 C2 1 C1 2}

proc plan_channels {} {
    global terminals spine_side track channel_tracks strap_span channel_rank terminal_span
    array unset strap_span
    foreach entry $terminals {
        lassign $entry channel x y net dir
        if {[info exists strap_span($channel,$net)]} {
            lassign $strap_span($channel,$net) low high
            set strap_span($channel,$net) [list [min $low $x] [max $high $x]]
        } else {
            set strap_span($channel,$net) [list $x $x]
        }
        lappend used($net) $channel
        lappend weight($net) $x
    }

    # spines for nets in more than one channel, on the side of their terminals
    array unset terminal_span
    array set terminal_span [array get strap_span]
    array unset spine_side
    foreach net [array names used] {
        set channels [lsort -unique $used($net)]
        if {[llength $channels] < 2} continue
        set mean [/ [+ {*}$weight($net)] [llength $weight($net)]]
        set spine_side($net) [expr {$mean < $::core_centre ? "left" : "right"}]
        foreach channel $channels {
            lassign $strap_span($channel,$net) low high
            if {$spine_side($net) eq "left"} {
                set strap_span($channel,$net) [list -0.8 $high]
            } else {
                set strap_span($channel,$net) [list $low [+ $::core_right 0.8]]
            }
            set lower 0
            set higher 0
            foreach other $channels {
                set rank [dict get $channel_rank $other]
                if {$rank < [dict get $channel_rank $channel]} {incr lower}
                if {$rank > [dict get $channel_rank $channel]} {incr higher}
            }
            set leaning($channel,$net) [expr {$lower && !$higher ? -1 : $higher && !$lower ? 1 : 0}]
        }
    }

    array unset track
    array unset channel_tracks
    foreach key [array names strap_span] {
        lassign [split $key ,] channel net
        lappend members($channel) [list {*}$strap_span($key) $net]
    }
    foreach channel [array names members] {
        set ends {}
        set nets {}
        foreach member [lsort -real -index 0 $members($channel)] {
            lassign $member low high net
            set chosen -1
            for {set index 0} {$index < [llength $ends]} {incr index} {
                if {[lindex $ends $index] + 0.9 < $low} {
                    set chosen $index
                    break
                }
            }
            if {$chosen < 0} {
                set chosen [llength $ends]
                lappend ends $high
                lappend nets {}
            } else {
                lset ends $chosen $high
            }
            lset nets $chosen [concat [lindex $nets $chosen] $net]
        }

        # order the tracks by where their nets go on
        set order {}
        for {set index 0} {$index < [llength $nets]} {incr index} {
            set sum 0
            foreach net [lindex $nets $index] {
                if {[info exists leaning($channel,$net)]} {incr sum $leaning($channel,$net)}
            }
            lappend order [list [expr {double($sum) / [llength [lindex $nets $index]]}] $index]
        }
        set position 0
        foreach item [lsort -real -index 0 $order] {
            foreach net [lindex $nets [lindex $item 1]] {
                set track($channel,$net) $position
            }
            incr position
        }
        set channel_tracks($channel) [llength $ends]
    }
}

# Spines go into the margins of the core where no Metal4 is in the way,
# longest first, and only then outside it. Straps then reach out to their
# own spine.
proc plan_spines {} {
    global spine_side spine_x strap_span terminal_span spine_pitch terminals core_right

    # Metal4 already drawn: every dropping terminal from its pad to its strap
    set taken {}
    foreach entry $terminals {
        lassign $entry channel x y net dir
        if {$dir ne "down"} continue
        set ys [strap_y $channel $net]
        lappend taken [list $x [- [min $y $ys] 0.2] [+ [max $y $ys] 0.2] $net]
    }

    foreach net [array names spine_side] {
        set ys {}
        foreach key [array names strap_span "*,$net"] {
            lappend ys [strap_y [lindex [split $key ,] 0] $net]
        }
        lappend spines [list [- [max {*}$ys] [min {*}$ys]] [min {*}$ys] [max {*}$ys] $net]
    }

    array unset spine_x
    foreach spine [lsort -real -decreasing -index 0 $spines] {
        lassign $spine length low high net
        set candidates {}
        set outside {}
        for {set column 0} {$column < 40} {incr column} {
            set step [* $spine_pitch $column]
            if {$spine_side($net) eq "left"} {
                lappend candidates [+ 0.8 $step]
                lappend outside [- -0.8 $step]
            } else {
                lappend candidates [- $core_right 0.8 $step]
                lappend outside [+ $core_right 0.8 $step]
            }
        }
        set candidates [concat [lrange $candidates 0 19] $outside]
        foreach x $candidates {
            set free 1
            foreach item $taken {
                lassign $item other bottom top owner
                if {[abs [- $x $other]] < 0.62
                        && $bottom - 0.21 < $high + 0.2 && $low - 0.2 - 0.21 < $top} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        set spine_x($net) $x
        lappend taken [list $x [- $low 0.2] [+ $high 0.2] $net]
    }

    foreach key [array names strap_span] {
        set net [lindex [split $key ,] 1]
        if {![info exists spine_x($net)]} continue
        lassign $terminal_span($key) low high
        set strap_span($key) [list [min $low $spine_x($net)] [max $high $spine_x($net)]]
    }
}

# Terminals of one direction in a channel must keep their own tracks.
# Only a second terminal at the very same place may share one.
proc check_channels {} {
    foreach entry $::terminals {
        lassign $entry channel x y net dir
        lappend side($channel,$dir) [list $x $net]
    }
    foreach key [array names side] {
        set previous {}
        foreach item [lsort -real -index 0 $side($key)] {
            if {$previous ne ""} {
                lassign $previous x1 net1
                lassign $item x2 net2
                set gap [- $x2 $x1]
                if {$gap < 0.62 && ($net1 ne $net2 || $gap > 0.001)} {
                    error "channel $key: $net1 and $net2 too close at $x2"
                }
            }
            set previous $item
        }
    }
}

# Via onto a strap from Metal2 (level 2) or from Metal4 (level 3). Its
# Metal3 pad is no wider than the strap, so that two pads of one net cannot
# leave a notch between them.
proc strap_via {x y level} {
    set half [/ $::strap_width 2.0]
    set other [expr {$level == 2 ? "m2" : "m4"}]
    rect $other [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    rect m3 [- $x 0.2] [- $y $half] [+ $x 0.2] [+ $y $half]
    rect via$level [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
}

proc strap_y {channel net} {
    return [+ $::channel_bottom($channel) [* $::track_pitch $::track($channel,$net)]]
}

proc route_channels {} {
    global terminals strap_span spine_x wire_width strap_width spine_width
    foreach entry $terminals {
        lassign $entry channel x y net dir
        set ys [strap_y $channel $net]
        if {$dir eq "up"} {
            vwire m2 $x $y $ys $wire_width
            strap_via $x $ys 2
        } else {
            vwire m4 $x $y $ys $wire_width
            strap_via $x $ys 3
        }
    }
    foreach key [array names strap_span] {
        lassign [split $key ,] channel net
        lassign $strap_span($key) low high
        hwire m3 $low $high [strap_y $channel $net] $strap_width
    }
    foreach net [array names spine_x] {
        set ys {}
        foreach key [array names strap_span "*,$net"] {
            set channel [lindex [split $key ,] 0]
            lappend ys [strap_y $channel $net]
            strap_via $spine_x($net) [strap_y $channel $net] 3
        }
        vwire m4 $spine_x($net) [min {*}$ys] [max {*}$ys] $spine_width
    }
}

# ============================================================================
# Stack
# ============================================================================

# The clearances below are from the generator's cells: the lowest or
# highest pad of a row and the first strap keep 0.21 um plus pad halves.
proc stack {} {
    global y channel_bottom channel_tracks track_pitch
    set y(D) 5.5
    set channel_bottom(C3) [+ $y(D) 4.7]
    set y(C) [+ $channel_bottom(C3) [* $track_pitch [- $channel_tracks(C3) 1]] 4.8]
    set y(A) [+ $y(C) 13.2]
    set channel_bottom(C2) [+ $y(A) 5.8]
    set y(B) [+ $channel_bottom(C2) [* $track_pitch [- $channel_tracks(C2) 1]] 5.8]
    set channel_bottom(C1) [+ $y(B) 6.8]
    set y(foot) [+ $channel_bottom(C1) [* $track_pitch [- $channel_tracks(C1) 1]] 0.65]
}

proc all_rows {} {
    global y
    set ::terminals {}
    row_d $y(D) C3
    row_c $y(C) C3
    pmos_row A $y(A) C2
    pmos_row B $y(B) C2
    pmos_well $y(A) $y(B) C1
    banks $y(foot) C1
}

# Terminals only: first at any height for the channel widths, then at
# their own height for the spines.
set drawing 0
foreach row {D C A B foot} {set y($row) 0}
all_rows
check_channels
plan_channels
stack
all_rows
plan_spines

set drawing 1
load trim_dac -silent
box values 0 0 0 0
all_rows
route_channels

# ============================================================================
# Ports
# ============================================================================

foreach net $strap_ports {
    foreach channel {C1 C3} {
        if {[info exists track($channel,$net)]} {
            lassign $strap_span($channel,$net) low high
            set ys [strap_y $channel $net]
            set x [/ [+ $low $high] 2.0]
            box values [- $x 0.15]um [- $ys 0.15]um [+ $x 0.15]um [+ $ys 0.15]um
            label $net c m3
            port make
            break
        }
    }
}

# sizes for the build log
select top cell
set bounds [box values]
puts "trim_dac bounds: $bounds"
foreach channel {C1 C2 C3} {
    puts "trim_dac $channel: $channel_tracks($channel) tracks from y $channel_bottom($channel)"
}
foreach row {D C A B foot} {
    puts "trim_dac row $row at y $y($row)"
}
foreach side {left right} {
    set columns {}
    foreach net [array names spine_x] {
        if {$spine_side($net) eq $side} {lappend columns $spine_x($net)}
    }
    puts "trim_dac $side spines: [llength $columns] nets at [llength [lsort -unique $columns]] places"
}

gds write trim_dac.gds

set python python3
if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
exec $python [file join $layout_dir extblock.py] trim_dac.gds
quit -noprompt
