Supply check design notes
=========================

1. avdd_ok_h high while avdd was still below 1 V
------------------------------------------------

The first cut took avdd_ok_h through two inverters from a second stage whose
vbp load pulled its output up when avdd was good. On an avdd ramp from 0,
avdd_ok_h rose to 0.63 V at avdd = 0.66 V. Below about 0.7 V every hv device
is deep in weak inversion, the 0.25 uA load could not follow the ramp, and
the output inverter's PMOS won. The stage was turned over, so that a node
pulled up by a vbp device always means that avdd is low (vbp sits at ground
until the bias diode conducts), and avdd_ok_h now comes from one inverter.

2. Coupling from the vcore edge
-------------------------------

The turned-over stage still let avdd_ok_h reach 0.38 V at avdd = 0.6 V. With
avdd absent, the vcore edge lifts avdd_ok_h by 0.14 to 0.18 V through the gate
of the down shifter's pull-up, and a PMOS that holds ok_b_h up from
avdd_ok_h cannot latch while avdd_ok_h sits there. A long NMOS on vref, which
is valid before avdd, now discharges avdd_ok_h. It draws 0.4 to 50 nA from
avdd over the corners while avdd_ok_h is high. It is slowest at the slow
corner, where avdd_ok_h peaks at 33 mV after a 5 us vcore edge and needs
several microseconds to fall below 10 mV. The testbench reports that peak as
avdd_ok_unpowered_v and counts glitches from the start of the avdd ramp,
which it starts 20 us after vcore.

3. Trips taken on a fast ramp
-----------------------------

With avdd ramped over 100 us the hysteresis read 190 mV instead of about
110 mV, because the 4.4 Mohm divider and the 0.25 uA comparator lag the
ramp by about a microsecond. The testbench now ramps avdd and vcore over
1 ms (3.3 mV/us at avdd).

4. core_ok with avdd absent, and a trip below the shifters
----------------------------------------------------------

The first core_ok was an inverter on vcore driven by the rail comparator. With
avdd absent its input sat at ground, so core_ok followed vcore. If both rails
collapsed and vcore returned first, the logic woke in a random state and was
never reset. Its trip was also 0.241 of avdd, which put it at 0.71 to 0.87 V
of vcore, below the 1.0 V at which the level shifters are guaranteed to flip
at the slow corner. The logic could then leave reset and run its qualify phase
and first search bits while the shifters still held their old state.

core_ok is now the rail comparator AND avdd_ok_h, built on vcore from an hv
inverter (avdd_bad) and an hv NOR of out1_c and avdd_bad. The comparator now
compares vref with a 2.2 Mohm rppd divider of vcore, so the trip no longer
moves with avdd. An hv NMOS driven by out1_c shorts the bottom segment of the
divider while the rail is low, which gives about 21 mV of hysteresis that does
not depend on temperature. The input pair and mirror were made four times
larger in area, because the divider scales the comparator offset up by 1.6 at
vcore. The testbench results are listed in the table below (1 ms ramps, the
stdcell buffer as load).

=====================  ===========  ===========  =================  ===============
Condition              Rising (V)   Falling (V)  core_ok, avdd 0 V  vcore current
=====================  ===========  ===========  =================  ===============
typical                0.961        0.940        82 mV              0.54 uA
slow                   0.961        0.940        107 mV             0.47 uA
fast                   0.961        0.939        50 mV              0.65 uA
slow at 105 C          0.961        0.939        71 mV              0.46 uA
fast at -40 C          0.961        0.940        96 mV              0.66 uA
typical, 20 samples    0.954-0.972  0.933-0.950  86 mV max          0.54 uA
=====================  ===========  ===========  =================  ===============

The residue on core_ok with avdd absent is coupling from the 5 us vcore edge
through the load's own input and the NOR. It peaks near vcore = 0.5 V (0.75 V
at the slow corner) and falls to zero once avdd_bad follows vcore. The new
inverter's gate raised the coupling into avdd_ok_h at the slow corner from 33
to 60 mV, so its PMOS is kept at the smallest size.

Note that core_ok passes any glitch of avdd_ok_h. The glitch that this
allowed on a fast avdd edge is described in section 6.

5. Release below the shifters' flip level at the slow corner
-------------------------------------------------------------

A collapse in the middle of the search, with the rail returning at 20 mV/us
at the slow corner, showed sel_ref_h opening only between 0.94 V and 1.0 V of
vcore, well after the logic had commanded it. A release at 0.96 V left no
margin. Any rail under the 1.068 V lower limit of the falling threshold holds
reset anyway, so the release was moved up to sit clear of the shifters and
under that limit. The bottom of the vcore divider was shortened by one unit
and a trim segment, which puts core_tap at 0.594 of vcore (0.581 with the
hysteresis segment shorted). The CI run of commit 8d09c8d measured core_ok
falling at 1.007 V and rising at 1.035 V at all three corners, on the
testbench's 1 ms ramps.

6. Output pulse on a fast avdd edge
-----------------------------------

At the slow corner, when avdd returned from 0 over 10 us with vcore present,
avdd_ok_h rose to avdd for about 0.6 us while avdd passed 0.84 to 1.0 V, and
core_ok followed. Runs of the block alone showed the same pulse at every
corner on a 10 us rise from 0, and the whole-circuit power-up, with avdd
rising in 2 us, took avdd_ok_h to 1.2 V at the fs corner.

Below about 1 V of avdd the pull-ups of ok_b_h (XMload_a, and XMhold with its
gate on avdd_ok_h) are sub-threshold. On an edge of 0.3 V/us they could not
charge the node's capacitance to ground, so ok_b_h lagged avdd by more than a
threshold, XMoutp turned on and XMhold turned off. A 5 um by 5 um MIM
capacitor (38 fF, about four times the node's own capacitance) now ties
ok_b_h to avdd, so the node follows avdd edges by capacitive division
whatever the bias. Squares of 2 um and 3 um still let the pulse through on a
1 us return from 0. A 4 um square removed it, but stopped the testbench with
"timestep too small" at the falling trip at the slow corner, where 3.5 um,
4.5 um and 5 um did not.

The testbench, which already returned avdd from 0 in 10 us, now also dips
it from the full supply to 1.0 V over 100 us and back in 2 us. The figure
avdd_low_glitch is 1 if avdd_ok_h exceeds half of avdd, or core_ok half of
vcore, by more than 10 mV at any time that avdd is under 2.5 V after the
first avdd ramp starts. Row avdd_detect_low holds it at 0. The results are
listed in the table below (``signoff sim signoff/fustrim.toml supply_check
--corner typ,slow,fast --samples 0``, schematic).

==========  ===============  ===============  ================  ============
Corner      avdd_low_glitch  Rising avdd (V)  Falling avdd (V)  avdd current
==========  ===============  ===============  ================  ============
typical     0 (was 0)        2.753            2.638             1.48 uA
slow        0 (was 1)        2.752            2.639             1.34 uA
fast        0 (was 0)        2.753            2.637             1.67 uA
==========  ===============  ===============  ================  ============

Before the change, at the slow corner, avdd_ok_h rose 0.47 V above half of
avdd and core_ok 0.60 V above half of vcore. The vcore trips and the coupled levels with avdd
absent did not move.
