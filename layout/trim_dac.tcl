# ----------------------------------------------------------------------------
# trim_dac.tcl    Trim DAC unit array, common-centroid layout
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

# One column holds one unit: the transistor and two switch sites at the
# bottom, the folded degeneration resistor above. Every row of the array
# has the same strap set, and spines over spare tracks join the rows.
set pitch      10.2
set row_pitch  107.0
set res_x      5.1
set res_y      65.975
set res_foot   26.37
set res_head   105.58
set cell_top   105.9
set band_floor 27.8
set segments   10
set seg_pitch  0.98

# Map of the array, bottom row first. b0 sits at the centre and every other
# group is placed in pairs that are point-symmetric about it. dm is a dummy.
set array_map {
    {dm dm b3 b4 nf b4 b4 nh ns ns pf b2 b4 b3 ns nf b4 b3 b1 np ns ns nr ns b4 dm dm}
    {dm ns hy pf b2 b3 pr hy b4 nr hy ns b4 b0 b4 ns hy nr b4 hy pr b3 b2 pf hy ns dm}
    {dm dm b4 ns nr ns ns np b1 b3 b4 nf ns b3 b4 b2 pf ns ns nh b4 b4 nf b4 b3 dm dm}
}

# M3 straps of every row, bottom up
set strap_nets {
    avdd avss vgp vgn dac_vbn refin vref
    t0_h t0_b_h t1_h t1_b_h t2_h t2_b_h t3_h t3_b_h t4_h t4_b_h
    hyst_h hyst_b_h search_h search_b_h mh sh rh
}
set strap_base  28.5
set strap_pitch 2.4

# M4 tracks inside a column. The gate track lies next to the rail and away
# from the switch gates, whose 3.3 V edges would otherwise kick vgp.
array set track {
    rail 0.60  g    1.44  d    2.28  s    3.12  ra   3.96
    rb   4.80  sw1d 5.64  sw1g 6.48  sw2d 7.32  sw2g 8.16
    spare0 9.00  spare1 9.84
}

set ports {
    avdd avss vref refin dac_vbn t0_h t0_b_h t1_h t1_b_h t2_h t2_b_h
    t3_h t3_b_h t4_h t4_b_h hyst_h hyst_b_h search_h search_b_h
}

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

proc place {cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent $x $y
}

# ============================================================================
# Devices
# ============================================================================

set mos_common {doports 0 viasrc 0 viadrn 0 viagate 0 botc 0 topc 1}

device unit_pmos   sg13_hv_pmos [dict merge $mos_common {w 20 l 1 nf 1}]
device unit_nmos   sg13_hv_nmos [dict merge $mos_common {w 16 l 4 nf 1}]
device switch_nmos sg13_hv_nmos [dict merge $mos_common {w 1 l 0.5 nf 1}]
device unit_rppd   rppd {w 0.5 l 78.73 nx 10 guard 0 bar 0 doports 0 vias 0}
device sink_nmos   sg13_hv_nmos [dict merge $mos_common {w 16.4 l 4 nf 20}]
device sink_rppd   rppd {w 0.5 l 38.1 nx 1 guard 0 bar 0 doports 0 vias 0}

# ============================================================================
# Unit cell
# ============================================================================

# Terminal stubs: M1 pad, vias up to M3, an M3 jog to the net's track, and
# a via to the M4 track. Stubs of one cell all sit at different heights, so
# no jog crosses another net's stub.
proc stub {x y track_x} {
    vias $x $y 1 3
    hwire m3 $x $track_x $y 0.3
    vias $track_x $y 3 4
}

# Draw one unit variant. kind is p or n. Options:
#   steer  two switches hang on the drain (dp or dh)
#   s_tie  the source meets the resistor foot inside the cell
#   r_tie  the other resistor foot goes to the rail
proc unit {name kind steer s_tie r_tie} {
    global pitch res_x res_y res_foot res_head cell_top band_floor segments seg_pitch track
    load $name -silent
    box values 0 0 0 0

    # substrate tie rail, abutting from cell to cell
    rect hvpsd 0 0.2 $pitch 0.8
    rect hvpsc 0.2 0.36 [- $pitch 0.2] 0.64
    rect m1 0 0.25 $pitch 0.75

    # lowest stub of each net and whether its track runs to the straps
    set low [dict create]
    set to_straps [dict create]
    set drain_stub 14.0

    # unit transistor
    if {$kind eq "p"} {
        place unit_pmos 6.6 13.0
        set drain_x 5.91
        set source_x 7.29
        set gate_y 23.125
        set gate_stub 23.6

        # well tie, right of the transistor
        rect nwell 5.14 2.285 10.02 23.525
        rect hvnsd 8.9 3.4 9.4 22.6
        rect hvnsc 9.02 3.6 9.28 22.4
        rect m1 8.97 3.5 9.33 22.5
        stub 9.15 20.0 $track(rail)
        dict set low rail 20.0
    } else {
        place unit_nmos 6.6 11.0
        set drain_x 4.41
        set source_x 8.79
        set gate_y 19.125
        set gate_stub 19.6
        vias $track(rail) 0.5 1 4
        dict set low rail 0.5
    }
    dict set to_straps rail 1

    rect m1 6.4 $gate_y 6.8 [+ $gate_stub 0.2]
    stub 6.6 $gate_stub $track(g)
    dict set low g $gate_stub
    dict set to_straps g 1

    stub $source_x 12.0 $track(s)
    dict set low s 12.0
    dict set to_straps s [expr {!$s_tie}]

    stub $drain_x $drain_stub $track(d)
    dict set low d $drain_stub
    dict set to_straps d [expr {!$steer}]

    # switches: gate on top, source and drain stripes stretched down
    if {$steer} {
        foreach {which yc} {1 4.0 2 9.0} {
            place switch_nmos 2.0 $yc
            rect m1 1.77 [+ $yc 0.545] 2.23 [+ $yc 1.2]
            rect m1 1.43 [- $yc 1.4] 1.69 [- $yc 0.3]
            rect m1 2.31 [- $yc 2.4] 2.57 [- $yc 0.3]
            stub 2.0 [+ $yc 1.0] $track(sw${which}g)
            stub 1.56 [- $yc 1.2] $track(d)
            stub 2.44 [- $yc 2.2] $track(sw${which}d)
            dict set low sw${which}g [+ $yc 1.0]
            dict set low sw${which}d [- $yc 2.2]
            dict set to_straps sw${which}g 1
            dict set to_straps sw${which}d 1
            if {[dict get $low d] > [- $yc 1.2]} {dict set low d [- $yc 1.2]}
        }
    }

    # resistor, ten segments in series through M1 at alternate ends
    place unit_rppd $res_x $res_y
    for {set index 0} {$index < $segments - 1} {incr index} {
        set left [+ [- $res_x 4.64] [* $seg_pitch $index]]
        set right [+ $left $seg_pitch 0.46]
        set end [expr {$index % 2 ? $res_foot : $res_head}]
        rect m1 $left [- $end 0.145] $right [+ $end 0.145]
    }
    set foot_a [- $res_x 4.41]
    set foot_b [+ [- $res_x 4.41] [* $seg_pitch [- $segments 1]]]
    if {$r_tie} {
        stub $foot_a $res_foot $track(rail)
    } else {
        stub $foot_a $res_foot $track(ra)
        dict set low ra $res_foot
        dict set to_straps ra 1
    }
    if {$s_tie} {
        stub $foot_b $res_foot $track(s)
    } else {
        stub $foot_b $res_foot $track(rb)
        dict set low rb $res_foot
        dict set to_straps rb 1
    }

    # Metal2 shield over the resistor, on the cell's rail. Without it every
    # segment node couples to every strap above it, and the tens of
    # thousands of small capacitors slow the extracted bench a hundredfold.
    rect m2 0.3 27.0 [- $pitch 0.3] $cell_top
    rect m2 1.2 25.8 9.0 27.0
    vias $track(rail) 27.4 2 4

    # M4 tracks. A track bound for the straps stops at the foot of the strap
    # band, and the top cell carries it on to its own strap only, which
    # keeps the bias nets light.
    dict for {net from} $low {
        if {[dict get $to_straps $net]} {
            set to $band_floor
        } elseif {$net eq "s"} {
            set to $res_foot
        } else {
            set to $drain_stub
        }
        vwire m4 $track($net) $from $to 0.3
    }
}

unit unit_p_steer p 1 1 1
unit unit_p       p 0 1 1
unit unit_n       n 0 1 1
unit unit_n_steer_open n 1 0 0
unit unit_n_open       n 0 0 1

# ============================================================================
# Roles: cell and the strap of each track
# ============================================================================

array set role {
    b0 {unit_p_steer {g vgp sw1g t0_h sw1d refin sw2g t0_b_h sw2d vref rail avdd}}
    b1 {unit_p_steer {g vgp sw1g t1_h sw1d refin sw2g t1_b_h sw2d vref rail avdd}}
    b2 {unit_p_steer {g vgp sw1g t2_h sw1d refin sw2g t2_b_h sw2d vref rail avdd}}
    b3 {unit_p_steer {g vgp sw1g t3_h sw1d refin sw2g t3_b_h sw2d vref rail avdd}}
    b4 {unit_p_steer {g vgp sw1g t4_h sw1d refin sw2g t4_b_h sw2d vref rail avdd}}
    hy {unit_p_steer {g vgp sw1g hyst_h sw1d refin sw2g hyst_b_h sw2d vref rail avdd}}
    pr {unit_p {g vgp d vgp rail avdd}}
    pf {unit_p {g vgp d vgn rail avdd}}
    nr {unit_n {g dac_vbn d dac_vbn rail avss}}
    np {unit_n {g dac_vbn d vgp rail avss}}
    nf {unit_n {g vgn d vgn rail avss}}
    ns {unit_n {g vgn d refin rail avss}}
    dm {unit_n_open {g avss d avss s avss rb avss rail avss}}
    nha {unit_n_steer_open {g vgn s mh ra rh rb sh sw1g search_h sw1d refin sw2g search_b_h sw2d vref rail avss}}
    nhb {unit_n_open {g vgn d mh s sh rb rh rail avss}}
}

# ============================================================================
# Array
# ============================================================================

load trim_dac -silent
box values 0 0 0 0

set columns [llength [lindex $array_map 0]]
set rows [llength $array_map]

proc strap_y {row net} {
    global strap_nets strap_base strap_pitch row_pitch
    return [+ [* $row $row_pitch] $strap_base [* $strap_pitch [lsearch $strap_nets $net]]]
}

# one spine for each strap net, on a spare track of the middle columns
set spine_x [dict create]
set index 0
foreach net $strap_nets {
    set column [+ 8 [/ $index 2]]
    set spare [expr {$index % 2 ? "spare1" : "spare0"}]
    dict set spine_x $net [+ [* $column $pitch] $track($spare)]
    incr index
}

# Each strap spans only the columns that use it and its spine.
set half_seen 0
for {set row 0} {$row < $rows} {incr row} {
    set y0 [* $row $row_pitch]
    set reach [dict create]
    dict for {net x} $spine_x {
        dict set reach $net [list $x $x]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set code [lindex $array_map $row $column]
        if {$code eq "nh"} {
            set code [expr {$half_seen ? "nhb" : "nha"}]
            set half_seen 1
        }
        lassign $role($code) cell links
        set x0 [* $column $pitch]
        place $cell $x0 $y0
        dict for {name net} $links {
            set x [+ $x0 $track($name)]
            set y [strap_y $row $net]
            vwire m4 $x [+ $y0 $band_floor] [+ $y 0.2] 0.3
            vias $x $y 3 4
            lassign [dict get $reach $net] left right
            dict set reach $net [list [min $left $x] [max $right $x]]
        }
    }
    dict for {net span} $reach {
        hwire m3 {*}$span [strap_y $row $net] 0.4
    }
}

# ============================================================================
# Spines
# ============================================================================

set array_top [+ [* [- $rows 1] $row_pitch] $cell_top]

# avss, vref and vgn run on down to the balancing sink
set spine_foot {avss -21.1 vref -5.0 vgn -1.7}
dict for {net x} $spine_x {
    set from [strap_y 0 $net]
    if {[dict exists $spine_foot $net]} {set from [dict get $spine_foot $net]}
    vwire m4 $x $from $array_top 0.4
    for {set row 0} {$row < $rows} {incr row} {
        vias $x [strap_y $row $net] 3 4
    }
}

# ============================================================================
# Balancing sink under the array
# ============================================================================

# 20 fingers: odd stripes are the drain (vref), even ones the source (sb)
set sink_x 137.7
set sink_y -10.5
set sink_res_x 210.0
set sink_res_end 19.33
place sink_nmos $sink_x $sink_y
set first_stripe [- $sink_x 43.8]
rect m1 [- $sink_x 43.59] [+ $sink_y 8.245] [+ $sink_x 43.59] [+ $sink_y 8.405]
for {set finger 0} {$finger <= 20} {incr finger} {
    set x [+ $first_stripe [* 4.38 $finger]]
    if {$finger % 2} {
        vias $x -5.0 1 2
    } else {
        vias $x -16.0 1 2
    }
}
hwire m2 [+ $first_stripe 4.38] [+ $first_stripe [* 4.38 19]] -5.0 0.4
hwire m2 $first_stripe [- $sink_res_x $sink_res_end] -16.0 0.4
vias [dict get $spine_x vref] -5.0 2 4
set gate_x [dict get $spine_x vgn]
rect m1 [- $gate_x 0.2] [+ $sink_y 8.245] [+ $gate_x 0.2] -1.5
vias $gate_x -1.7 1 4

# degeneration, lying along the strip
place sink_rppd $sink_res_x $sink_y 90
set near_end [- $sink_res_x $sink_res_end]
set far_end [+ $sink_res_x $sink_res_end]
vias $near_end $sink_y 1 2
vwire m2 $near_end -16.0 $sink_y 0.4

# The Metal1 from the far end must overlap the tie rail's Metal1. Ending it
# on the edge of the tie diffusion left Magic's ext2spice running forever.
rect m1 [- $far_end 0.2] -21.1 [+ $far_end 0.2] [+ $sink_y 0.23]

# substrate ties under the sink
rect hvpsd 88.0 -21.4 232.0 -20.8
rect hvpsc 88.2 -21.24 231.8 -20.96
rect m1 88.0 -21.35 232.0 -20.85
vias [dict get $spine_x avss] -21.1 1 4

# ============================================================================
# Ports
# ============================================================================

foreach net $ports {
    set x [dict get $spine_x $net]
    box values [- $x 0.2]um [- $array_top 1.0]um [+ $x 0.2]um ${array_top}um
    label $net c m4
    port make
}

select top cell
set bounds [box values]
puts "trim_dac bounds: $bounds"

gds write trim_dac.gds

set python python3
if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}
exec $python [file join $layout_dir extblock.py] trim_dac.gds
quit -noprompt
