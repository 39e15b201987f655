# ----------------------------------------------------------------------------
# comparator.tcl    Comparator layout from the kit's device generators
# ----------------------------------------------------------------------------

units microns
snap internal
cellname create comparator
load comparator

# ============================================================================
# Drawing helpers
# ============================================================================

# snap to the 5 nm grid
proc um {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# one generator call a size, placed again by getcell
proc unit {type w l} {
    box values 0 0 0 0
    magic::gencell sg13g2::$type scratch w $w l $l nf 1 m 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 guard 0
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return [list $def $w $l]
}

# ============================================================================
# Placement
# ============================================================================

# The generator puts the cell origin 0.095 um above the centre of the
# diffusion. Upright devices in a row share the bottom edge of their
# diffusion, and turned devices (gate along y) the left edge of their poly.
array set device {}

proc place {name unit x y {turned 0}} {
    global device
    lassign $unit def w l
    box values [um $x] [um $y] [um $x] [um $y]
    if {$turned} {
        getcell $def 270 child 0 0
    } else {
        getcell $def child 0 0
    }
    identify $name
    select clear
    set device($name) [list [um $x] [um $y] $w $l]
}

proc half {unit} {
    return [expr {[lindex $unit 2] / 2.0 + 0.34}]
}

proc row {start base gap entries} {
    set edge $start
    foreach {name unit} $entries {
        set x [expr {$edge + [half $unit]}]
        place $name $unit $x [expr {$base + [lindex $unit 1] / 2.0 + 0.095}]
        set edge [expr {$x + [half $unit] + $gap}]
    }
    return [expr {$edge - $gap}]
}

proc turned_row {start bottom pitch entries} {
    set x [expr {$start + 1.025}]
    foreach {name unit} $entries {
        set l [lindex $unit 2]
        place $name $unit $x [expr {$bottom + $l / 2.0 + 0.34}] 1
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch + 1.115}]
}

# ============================================================================
# Terminals of an upright device
# ============================================================================

# The offsets follow the generator's single finger drawn without vias, with
# the drain strip on the left, the source strip on the right and the gate
# contact on top.

proc terminal_x {name side} {
    global device
    lassign $device($name) x y w l
    set offset [expr {$l / 2.0 + 0.19}]
    if {$side eq "d"} {
        return [expr {$x - $offset}]
    }
    return [expr {$x + $offset}]
}

proc strip_bottom {name} {
    global device
    lassign $device($name) x y w l
    return [expr {$y - $w / 2.0 - 0.025}]
}

proc strip_top {name} {
    global device
    lassign $device($name) x y w l
    return [expr {$y + $w / 2.0 - 0.165}]
}

proc gate_bottom {name} {
    global device
    lassign $device($name) x y w l
    return [expr {$y + $w / 2.0 + 0.045}]
}

proc gate_top {name} {
    global device
    lassign $device($name) x y w l
    return [expr {$y + $w / 2.0 + 0.205}]
}

# ============================================================================
# Tracks and straps
# ============================================================================

# Tracks are horizontal Metal2 lines, painted at the end over the span of
# what lands on them, so nets whose spans do not overlap share a line.
# Straps from devices are vertical Metal1 and risers are vertical Metal3.
array set track {}
array set span {}

proc track {name y} {
    global track
    set track($name) $y
}

proc reach {name x} {
    global span
    lappend span($name) $x
}

proc strap_down {x from trackname} {
    global track
    set y $track($trackname)
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] $from
    square via1 $x $y
    reach $trackname $x
}

proc drain_to {name side trackname} {
    strap_down [terminal_x $name $side] [expr {[strip_bottom $name] + 0.1}] $trackname
}

proc drain_to_rail {name side rail_top} {
    set x [terminal_x $name $side]
    rect metal1 [expr {$x - 0.15}] [expr {$rail_top - 0.1}] [expr {$x + 0.15}] [expr {[strip_bottom $name] + 0.1}]
}

proc gate_to {name trackname} {
    global device track
    set x [lindex $device($name) 0]
    set y $track($trackname)
    rect metal1 [expr {$x - 0.15}] [gate_bottom $name] [expr {$x + 0.15}] [expr {$y + 0.15}]
    square via1 $x $y
    reach $trackname $x
}

# dummy gate onto its own source, both diffusions onto the rail below
proc tie_dummy {name rail_top} {
    global device
    lassign $device($name) x y w l
    set source [terminal_x $name s]
    rect metal1 [expr {$x - $l / 2.0 + 0.02}] [gate_bottom $name] [expr {$source + 0.13}] [gate_top $name]
    rect metal1 [expr {$source - 0.13}] [expr {[strip_top $name] - 0.1}] [expr {$source + 0.13}] [gate_top $name]
    drain_to_rail $name d $rail_top
    drain_to_rail $name s $rail_top
}

# A turned device (Magic orientation 270, a quarter turn anticlockwise) has
# its drain strip at the bottom, its source strip at the top and its gate
# strip on the left.
proc turned_drain_to {name trackname} {
    global device
    lassign $device($name) x y w l
    strap_down [expr {$x + 0.095}] [expr {$y - $l / 2.0 - 0.09}] $trackname
}

proc turned_drain_to_rail {name lower_rail} {
    global device
    lassign $device($name) x y w l
    rect metal1 [expr {$x - 0.055}] [expr {$lower_rail - 0.1}] [expr {$x + 0.245}] [expr {$y - $l / 2.0 - 0.09}]
}

proc turned_source_to_rail {name upper_rail} {
    global device
    lassign $device($name) x y w l
    rect metal1 [expr {$x - 0.055}] [expr {$y + $l / 2.0 + 0.09}] [expr {$x + 0.245}] [expr {$upper_rail + 0.1}]
}

proc turned_gate_to {name trackname} {
    global device track
    set x [expr {[lindex $device($name) 0] - 0.875}]
    set y $track($trackname)
    square via1 $x $y
    reach $trackname $x
}

proc turned_tie_dummy {name lower_rail upper_rail} {
    global device
    lassign $device($name) x y w l
    rect metal1 [expr {$x - 0.955}] [expr {$y + $l / 2.0 - 0.02}] [expr {$x - 0.485}] [expr {$y + $l / 2.0 + 0.32}]
    turned_drain_to_rail $name $lower_rail
    turned_source_to_rail $name $upper_rail
}

proc riser {x tracknames} {
    global track
    set low {}
    set high {}
    foreach name $tracknames {
        set y $track($name)
        square via2 $x $y
        reach $name $x
        if {$low eq "" || $y < $low} { set low $y }
        if {$high eq "" || $y > $high} { set high $y }
    }
    rect metal3 [expr {$x - 0.15}] [expr {$low - 0.15}] [expr {$x + 0.15}] [expr {$high + 0.15}]
}

proc paint_tracks {} {
    global track span
    foreach name [array names span] {
        set xs [lsort -real $span($name)]
        set y $track($name)
        rect metal2 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
    }
}

# tie strip under a Metal1 rail
proc tap {kind x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect hv${kind}sd [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect hv${kind}sc [expr {$x1 + 0.17}] [expr {$y1 + 0.17}] [expr {$x2 - 0.17}] [expr {$y2 - 0.17}]
}

proc port_label {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

# ============================================================================
# Units
# ============================================================================

set pair_unit   [unit sg13_hv_pmos 5   1]
set vbp_unit    [unit sg13_hv_pmos 2   4]
set plogic_unit [unit sg13_hv_pmos 2   0.5]
set pout_unit   [unit sg13_hv_pmos 1   0.5]
set mirror_unit [unit sg13_hv_nmos 1.5 12]
set clamp_unit  [unit sg13_hv_nmos 0.3 4]
set floor_unit  [unit sg13_hv_nmos 4   0.5]
set amp_unit    [unit sg13_hv_nmos 2   1]
set nlogic_unit [unit sg13_hv_nmos 1   0.5]

# ============================================================================
# Floorplan, bottom to top
# ============================================================================

set left   0.0
set right  52.2
set margin 1.6
set gap    0.6
set pitch  0.6
set rail   1.2

# avss rail, then the drain tracks of the NMOS band
set rail_bottom 0.0
set line [expr {$rail_bottom + $rail + 0.45}]
track b.diode    $line
track b.out2     $line
track b.hyst_h   [expr {$line + $pitch}]
track b.out1     [expr {$line + 2 * $pitch}]
track b.ok_h     [expr {$line + 2 * $pitch}]
track b.hyst_b_h [expr {$line + 3 * $pitch}]
set band_base [expr {$line + 3 * $pitch + 0.6}]

# mirror turned on its side, dummies at both ends
set mirror_pitch 2.8
set mirror_right [turned_row [expr {$left + $margin}] $band_base $mirror_pitch [list \
    mirror_dummy_l $mirror_unit \
    diode_a0       $mirror_unit \
    mirror_b0      $mirror_unit \
    mirror_b1      $mirror_unit \
    diode_a1       $mirror_unit \
    mirror_dummy_r $mirror_unit]]

# clamps, second stage, output inverter and the hysteresis gates
set riser_diode [expr {$mirror_right + 0.8}]
set riser_out1  [expr {$riser_diode + 1.5}]
row [expr {$riser_out1 + 1.0}] $band_base $gap [list \
    clamp  $clamp_unit \
    floor  $floor_unit \
    amp    $amp_unit \
    okn    $nlogic_unit \
    norn1  $nlogic_unit \
    norn2  $nlogic_unit \
    hbn    $nlogic_unit]
set line [expr {$band_base + 4.0 + 0.55}]
track n.diode       $line
track n.out2        $line
track n.ok_h        [expr {$line + $pitch}]
track n.out1        [expr {$line + 2 * $pitch}]
track n.hyst_en_b_h [expr {$line + 2 * $pitch}]
track n.hyst_h      [expr {$line + 3 * $pitch}]

set mirror_top [expr {$band_base + [lindex $mirror_unit 2] + 0.68}]
set rail_band [expr {$mirror_top + 0.5}]

# NWell from here up, avdd rail and the drain tracks of the PMOS row
set well_bottom [expr {$rail_band + $rail + 1.2}]
set rail_well [expr {$well_bottom + 0.8}]
set line [expr {$rail_well + $rail + 0.45}]
track p.tail     $line
track p.out2     $line
track p.ok_h     $line
track p.hyst_b_h $line
track p.diode    [expr {$line + $pitch}]
track p.nor_mid  [expr {$line + $pitch}]
track p.hyst_h   [expr {$line + 2 * $pitch}]
track p.out1     [expr {$line + 3 * $pitch}]
set pmos_base [expr {$line + 3 * $pitch + 0.6}]

# input pair as ABBA ABBA ABBA with dummies, vbp devices, then the logic
set pair_entries [list pair_dummy_l $pair_unit]
set index 0
foreach side {a b b a a b b a a b b a} {
    lappend pair_entries pair_${side}$index $pair_unit
    incr index
}
lappend pair_entries pair_dummy_r $pair_unit
set edge [row [expr {$left + $margin}] $pmos_base $gap $pair_entries]
set edge [row [expr {$edge + $gap}] $pmos_base $gap [list \
    tail  $vbp_unit \
    load  $vbp_unit]]
row [expr {$edge + $gap}] $pmos_base $gap [list \
    okp   $pout_unit \
    norp1 $plogic_unit \
    norp2 $plogic_unit \
    hbp   $plogic_unit]

set line [expr {$pmos_base + 5.0 + 0.55}]
track t.sense       $line
track t.vbp         $line
track t.ok_h        $line
track t.hyst_en_b_h $line
track t.hyst_h      $line
track t.refin       [expr {$line + $pitch}]
track t.out2        [expr {$line + $pitch}]
set rail_top [expr {$line + $pitch + 0.45}]
set top [expr {$rail_top + $rail}]
set well_top [expr {$top + 0.8}]

# ============================================================================
# Wells and ties
# ============================================================================

rect nwell [expr {$left - 0.8}] $well_bottom [expr {$right + 0.8}] $well_top

tap n $left $rail_well $right [expr {$rail_well + $rail}]
tap n $left $rail_top $right $top
tap n $left $rail_well [expr {$left + 1.0}] $top
tap n [expr {$right - 1.0}] $rail_well $right $top

tap p $left $rail_bottom $right [expr {$rail_bottom + $rail}]
tap p $left $rail_band $right [expr {$rail_band + $rail}]
tap p $left $rail_bottom [expr {$left + 1.0}] [expr {$rail_band + $rail}]
tap p [expr {$right - 1.0}] $rail_bottom $right [expr {$rail_band + $rail}]

set rail_bottom_top [expr {$rail_bottom + $rail}]
set rail_well_top [expr {$rail_well + $rail}]

# ============================================================================
# Input pair
# ============================================================================

foreach dummy {pair_dummy_l pair_dummy_r} {
    tie_dummy $dummy $rail_well_top
}

foreach name [array names device pair_a*] {
    drain_to $name d p.diode
    drain_to $name s p.tail
    gate_to $name t.sense
}
foreach name [array names device pair_b*] {
    drain_to $name d p.out1
    drain_to $name s p.tail
    gate_to $name t.refin
}

# ============================================================================
# PMOS loads and logic
# ============================================================================

drain_to tail d p.tail
drain_to_rail tail s $rail_well_top
gate_to tail t.vbp

drain_to load d p.out2
drain_to_rail load s $rail_well_top
gate_to load t.vbp

drain_to okp d p.ok_h
drain_to_rail okp s $rail_well_top
gate_to okp t.out2

drain_to norp1 d p.nor_mid
drain_to_rail norp1 s $rail_well_top
gate_to norp1 t.ok_h

drain_to norp2 d p.hyst_h
drain_to norp2 s p.nor_mid
gate_to norp2 t.hyst_en_b_h

drain_to hbp d p.hyst_b_h
drain_to_rail hbp s $rail_well_top
gate_to hbp t.hyst_h

# ============================================================================
# Mirror
# ============================================================================

foreach dummy {mirror_dummy_l mirror_dummy_r} {
    turned_tie_dummy $dummy $rail_bottom_top $rail_band
}

foreach name {diode_a0 diode_a1} {
    turned_drain_to $name b.diode
    turned_source_to_rail $name $rail_band
    turned_gate_to $name n.diode
}
foreach name {mirror_b0 mirror_b1} {
    turned_drain_to $name b.out1
    turned_source_to_rail $name $rail_band
    turned_gate_to $name n.diode
}

# ============================================================================
# Clamps, second stage and logic
# ============================================================================

drain_to clamp d b.out1
drain_to_rail clamp s $rail_bottom_top
gate_to clamp n.out1

drain_to floor d b.diode
drain_to floor s b.out1
gate_to floor n.diode

drain_to amp d b.out2
drain_to_rail amp s $rail_bottom_top
gate_to amp n.out1

drain_to okn d b.ok_h
drain_to_rail okn s $rail_bottom_top
gate_to okn n.out2

drain_to norn1 d b.hyst_h
drain_to_rail norn1 s $rail_bottom_top
gate_to norn1 n.ok_h

drain_to norn2 d b.hyst_h
drain_to_rail norn2 s $rail_bottom_top
gate_to norn2 n.hyst_en_b_h

drain_to hbn d b.hyst_b_h
drain_to_rail hbn s $rail_bottom_top
gate_to hbn n.hyst_h

# ============================================================================
# Risers
# ============================================================================

# Each riser sits in a gap between diffusions of the PMOS row, clear of
# the straps on either side.
proc gap_after {name} {
    return [expr {[terminal_x $name s] + 0.45}]
}

riser $riser_diode {p.diode n.diode b.diode}
riser $riser_out1 {p.out1 n.out1 b.out1}
riser [gap_after tail] {t.out2 p.out2 n.out2 b.out2}
riser [gap_after load] {t.ok_h p.ok_h n.ok_h b.ok_h}
riser [gap_after norp1] {t.hyst_en_b_h n.hyst_en_b_h}
riser [gap_after norp2] {t.hyst_h p.hyst_h n.hyst_h b.hyst_h}
riser [gap_after hbp] {p.hyst_b_h b.hyst_b_h}

paint_tracks

# ============================================================================
# Ports
# ============================================================================

port_label avdd        metal1 [expr {$left + 0.5}] [expr {$rail_top + 0.6}]
port_label avss        metal1 [expr {$left + 0.5}] [expr {$rail_bottom + 0.6}]
port_label vbp         metal2 [lindex $device(tail) 0] $track(t.vbp)
port_label sense       metal2 [lindex $device(pair_a0) 0] $track(t.sense)
port_label refin       metal2 [lindex $device(pair_b1) 0] $track(t.refin)
port_label hyst_en_b_h metal2 [lindex $device(norp2) 0] $track(t.hyst_en_b_h)
port_label ok_h        metal2 [terminal_x okp d] $track(p.ok_h)
port_label hyst_h      metal2 [terminal_x norp2 d] $track(p.hyst_h)
port_label hyst_b_h    metal2 [terminal_x hbp d] $track(p.hyst_b_h)
port makeall

# ============================================================================
# Output
# ============================================================================

gds write comparator.gds
quit -noprompt
