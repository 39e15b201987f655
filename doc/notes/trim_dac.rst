Trim DAC design notes
=====================

1. Source and sink mismatch from the PMOS reference
---------------------------------------------------

In the first cut the fixed sinks on refin and the balancing sink copied the
NMOS reference diodes (dac_vbn) directly, and the source units copied a PMOS
diode fed by NMOS units from dac_vbn. Those NMOS units work at about 2.6 V of
drain voltage against 0.6 V in their diodes, and the source units at 2.6 V
against 0.7 V in theirs, so every source carried about 4 % more than a sink.
At the typical corner the vref pin then carried 350 nA at every code and the
mid-scale error was 1.26 mV. The sinks now copy an NMOS diode that is fed by
four source units (the feeders). The feeders see the same drain voltage as the
steered units and the sink diodes the same as the sinks, which brought the pin
current under 7 nA and the mid-scale error to 0.03 mV. The remaining 3 %
gain error (the step is 1.91 mV, not 1.85 mV) comes from the same drain
voltage differences in the PMOS reference and from the stacked 1 uA copy in
bias_tree. It moves the hysteresis by the same fraction.

2. RB length in the testbench
-----------------------------

An rppd of w=2u and l=2270u measures 293 kohm at the typical corner, not
300 kohm, because the effective width is 2.006 um and the model adds the
contact resistance. ibias was 2.045 uA with it. The testbench uses
l=2321u, which gives 2.000 uA.

3. Layout
---------

The DAC is drawn by ``layout/trim_dac.tcl`` in Magic from the kit's device
generators and built with ``make build/layout/trim_dac.gds``. It is signed off
alone with ``signoff run signoff/trim_dac.toml``, which has the three corners
of the specification, the block bench (with the RS resistor and the bias tree
as schematics) and the dac_step row. The schematic has lost its estimated wire
loads and is otherwise unchanged. The generator still types one instance per
unit, and the dummies are not in it.

3.1 Floorplan
~~~~~~~~~~~~~

Every unit (one transistor and its degeneration resistor) has a column of its
own, 10.2 um wide and 105.9 um tall, and the columns abut in three rows at a
pitch of 107 um. A column is built as follows, from the bottom up.

.. list-table::
   :header-rows: 1

   * - Band
     - Height
     - Contents
   * - Substrate tie
     - 0.2 to 0.8 um
     - hv P+ tie and its Metal1 rail on avss, continuous along the row
   * - Devices
     - 2 to 24 um
     - Unit transistor (PMOS in its own NWell with an N+ well tie, or NMOS),
       and for a steered unit its two switches
   * - Resistor
     - 26 to 106 um
     - Ten rppd segments, 24 Metal3 straps over a Metal2 shield

A unit is drawn once for each variant (steered PMOS, plain PMOS, plain NMOS,
and two NMOS variants whose source and resistor ends are brought out
separately for the half-unit stack and the dummies). The top cell places the
variants by one loop over the map of section 3.2 and connects each column by
vias only.

Every terminal of a unit is carried on its own vertical Metal4 track of the
column through a short Metal3 jog at a height of its own. The local nets (the
steered drain dp and the source-to-resistor node) stay in the device band.
The other tracks stop at the foot of the resistor band, where 24 horizontal
Metal3 straps cross the row, and the top cell carries each track on to its
own strap only. A strap spans only the columns that use it. The gate track
lies next to the rail track and away from the switch gate tracks. Each strap
net has one vertical Metal4 spine on a spare track of the middle columns,
which joins the three rows and carries the port label. A Metal2 shield on the
rail of the column (avdd or avss) covers each resistor under the straps. The
balancing sink (20 fingers of 16.4 um by 4 um) lies under the array with its
rppd resistor turned on its side and its own substrate tie. The internal
nets of the half-unit stack and of the balancing sink (mh, sh, rh and sb)
have no ports.

3.2 Unit order and dummies
~~~~~~~~~~~~~~~~~~~~~~~~~~

The array is 3 rows of 27 columns. The map below is the order of the units,
top row first. The codes are b0 to b4 and hy for the steered sources, pr and
np for the PMOS-reference pairs, pf and nf for the feeder pairs, nr for the
NMOS reference, ns for the fixed sinks, nh for the half-unit stack and dm for
a dummy.

.. code-block:: text

   dm dm b4 ns nr ns ns np b1 b3 b4 nf ns b3 b4 b2 pf ns ns nh b4 b4 nf b4 b3 dm dm
   dm ns hy pf b2 b3 pr hy b4 nr hy ns b4 b0 b4 ns hy nr b4 hy pr b3 b2 pf hy ns dm
   dm dm b3 b4 nf b4 b4 nh ns ns pf b2 b4 b3 ns nf b4 b3 b1 np ns ns nr ns b4 dm dm

b0 sits in the middle column of the middle row. Every other group is placed
in pairs that are point-symmetric about b0, so the centroid of each group is
at the centre of the array and a linear gradient in any direction moves every
group by the same amount. The pairs were dealt to the groups in order of their
distance from the centre, each group spread evenly over that order, so no
group sits only near the centre or only near the edge. The two remaining
pairs of the inner 3 by 25 array and the two end columns of every row are
dummies, so every unit has a resistor on each side.

A dummy is the open NMOS variant with gate, drain, source and both resistor
ends on avss. LVS drops it as a shorted device.

3.3 Resistor folding and EXTBlock
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each 787.3 um resistor is drawn by the rppd generator with nx = 10 as ten
parallel segments of w = 0.5 um and l = 78.73 um, 0.98 um apart. Metal1 bars
join the segments in series at alternate ends, so both ends of the unit
resistor lie at the foot of the column, next to the transistor. LVS merges the
ten segments into one rppd of l = 787.3 um. No resistor is bent. Magic writes
rppd without the EXTBlock layer that the KLayout deck needs, so the Tcl script
runs ``layout/extblock.py`` on the GDS, which adds an EXTBlock box equal to
the pSD box of every resistor cell (0.18 um over the poly).

3.4 Substrate and well ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each row has its P+ tie rail under the device band, and the balancing sink
has one under it. The farthest point of any N+ area outside an NWell lies
18.1 um from a substrate tie, against the 20 um of rule LU.b, as measured
by ``layout/kit_rules.py`` (``make kit-rules``). Every PMOS has an N+ well
tie inside its own NWell, joined to avdd by the rail track of its column.
The tie rails reach avss through the rail tracks of the NMOS columns.

3.5 Area
~~~~~~~~

The drawn block is 275.4 um by 341.3 um, which is 93,993 um² against the
budget of 40,000 um² (the sign-off figure trim_dac.area_um2 is 94,267 um²,
with the overhang of implants and wells). The budget cannot hold the resistors alone. A unit
resistor covers 9.72 um by 79.95 um with its implant, because the generator
spaces the segments 0.48 um apart, so the 71 unit resistors take about
55,000 um² and the ten dummies about 7,800 um² more. The device bands take
24 % of the array and the strip of the balancing sink 6 % of the block.

3.6 Results on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run -j 3 signoff/trim_dac.toml``,
which ended SIGNOFF PASS with zero DRC errors, an LVS match of 220 devices
(parallel ones merged, the ten shorted dummies dropped) and 19 ports, and the
dac_step row met on the extracted netlist at each corner. The schematic
column is ``signoff sim signoff/trim_dac.toml trim_dac --corner CORNER
--schematic``, without the wire loads. The same bench prints the figures of the
half-unit and vref current rows of the monitor's configuration, and both stay
within the specification's limits on the extracted block.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic
   * - step_mv
     - typ / slow / fast
     - 1.907 / 1.894 / 1.928
     - 1.907 / 1.894 / 1.929
   * - half_unit_mv
     - typ / slow / fast
     - −0.940 / −0.931 / −0.953
     - −0.951 / −0.942 / −0.965
   * - ivref_max_na
     - typ / slow / fast
     - 75.7 / 83.2 / 65.1
     - 6.6 / 20.8 / 18.6
   * - dnl_lsb
     - typ / slow / fast
     - 0.136 / 0.136 / 0.136
     - 0.0007 / 0.0007 / 0.0006

Magic extracts 12.4 pF of wiring in all, 0.41 pF of it on vgp, 0.60 pF on vgn
and about 0.48 pF on each of refin and vref. The bench holds every code for
2 us, and the bias nets do not quite settle in that time after the switch
edges, which raises the vref pin current and the DNL. With 8 us per code (the
bench's period and start scaled by four in a copy of the deck) the extracted
DAC at the typical corner gives a DNL of 0.0002 LSB, a mid-scale error of
0.033 mV and at most 10.5 nA on the vref pin, which is close to the
schematic. The step is set by resistor ratios and does not move.

The last two whole runs took 2.6 and 3.4 minutes of wall time with three
cores. Nearly all of it is the bench, whose three corners run in parallel for
2.5 to 3 minutes of one core each. DRC in the kit's KLayout deck takes about
10 s, and LVS and extraction about 5 s each.

3.7 Failures met
~~~~~~~~~~~~~~~~

Dummies not dropped by LVS
    In the first cut the dummies were the plain NMOS unit with gate and drain
    on avss. Their source then sat on the foot of their own resistor, which
    is not a short, and LVS counted nine extra devices on avss. The dummies
    now use the open variant with the source and both resistor ends on avss.

Balancing sink shorted
    The Metal1 bar that joins the 20 gate contacts was first drawn 8.2 um
    below the gate row instead of above it, across every drain and source
    strip. Extraction showed drain and source on one net. The bar now lies on
    the gate contacts.

Magic extraction that never ended
    With the balancing sink added, ``ext2spice`` ran for more than 12 minutes
    without finishing. Removing parts of the sink strip showed the cause to be
    one Metal1 wire from the resistor end to the tie rail that ended exactly
    on the edge of the tie diffusion, 0.05 um short of the rail's Metal1. The
    wire now overlaps the rail, and extraction takes about 6 s.

Extracted bench a hundred times slower than the schematic
    The first extracted netlist had 26,491 coupling capacitors, most of them
    from the resistor segment nodes of each unit to each of the 24 straps
    above them, and the bench at one corner did not finish in 20 minutes
    against 38 s on the schematic. A Metal2 shield on the column's rail now
    covers each resistor, which brought the count to 7,192. The bench was
    still slow, because SPARSE 1.3 filled its matrix in to about 700,000
    entries over the small capacitors among the nodes of each unit. With KLU
    the fill-in is about 21,000 entries, so ``signoff/trim_dac.toml`` adds
    ``klu`` to the simulator options of the specification. Any
    configuration that simulates the extracted DAC needs the same option.

Bias nets kicked by the switch gates
    In the first layout with the shield, the gate track of each unit ran
    beside the gate track of its second switch over the whole resistor band,
    and every track ran to the top of the column. vgp then carried 0.77 pF of
    wiring, 145 fF of it to the complement controls, and the change from
    code 31 to code 0 pushed vgp and vgn far enough that the vref pin still
    carried 859 nA 1.9 us later. The gate track now lies next to the rail
    track, the tracks stop at the foot of the strap band and the straps stop
    at their last column. The largest coupling from vgp to a control is now
    7 fF, and the vref pin current is at most 83 nA.

3.8 Reference settling at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias nets of the DAC start from 0 V when avdd rises. dac_vbn comes from
bias_tree, vgp is set by the PMOS reference diodes and vgn by the sink diodes,
which only the four feeder units charge. vgn is the slowest of the three,
because its 1 uA charges the gates of every fixed sink and of the balancing
sink besides 0.60 pF of wiring, and the vref pin current decays with it. The
first decision of the search was taken on the clock edge eight cycles after
search rises (sixteen since the change at the end of this section), on the
value of low that the synchroniser sampled two edges (0.5 us) earlier, so the
references must have settled by that sampling instant.

The figures below are from the extracted comparator and DAC, with every other
block as its schematic and no mismatch. Magic keeps the net names, so the
decks save xdut.xdac.vgp, xdut.xdac.vgn and xdut.dac_vbn. The decks are copies
of the powerup, powerup_ramp and avdd_first benches that add only these saves,
and the configuration is a copy of the sign-off configuration with the layout
of both drawn cells and the klu option, whose three power-up benches point at
the copied decks. Both are working copies under build/ and are not part of the
repository. Each run was made with the command below.

.. code-block:: text

   signoff sim build/work/D/ext_refs.toml BENCH --corner CORNER --samples 0 --out build/work/D/BENCH_CORNER -j 1

A net counts as settled from the start of its last stretch within 1 mV of its
value in the armed state, and the vref pin from the start of its last stretch
under 10 nA, both counted up to the rise of search. A net that is outside its
band when search rises is given where it enters the band, before the switching
of the first decision disturbs it again. In powerup at the slow corner vgn
does not get there, so its time is estimated, and in powerup_ramp the two
references are given where they settle after avdd stops rising. The PMOS
reference is judged as avdd − vgp, because vgp follows avdd. In avdd_first the
nets settle first at 7.1 us (vgp) and 9.2 us (vgn) at the slow corner and are
disturbed again when vcore rises at 20 to 22 us and the level shifters wake,
so the table gives the later times. The times of the five runs are given in
the table below, in microseconds from the start of the bench.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - avdd_ok_h rises
     - avdd − vgp
     - vgn
     - dac_vbn
     - vref pin
     - search rises
     - First decision
     - Margin
   * - avdd_first
     - slow
     - 2.86
     - 22.83
     - 23.58
     - 21.83
     - 26.27
     - 26.51
     - 28.51
     - 2.24
   * - powerup
     - slow
     - 27.55
     - 28.48
     - 32.25 (estimated)
     - 28.06
     - later than vgn
     - 30.01
     - 32.01
     - −0.25 or less
   * - powerup_ramp
     - slow
     - 92.70
     - 108.45
     - 108.99
     - 92.94
     - 96.04
     - 95.01
     - 97.01
     - −11.98
   * - powerup
     - typ
     - 27.00
     - 29.51
     - 28.88
     - 27.53
     - 31.46
     - 29.51
     - 31.51
     - 0.05
   * - avdd_first
     - typ
     - 2.45
     - 22.72
     - 23.51
     - 21.63
     - 26.28
     - 26.51
     - 28.51
     - 2.23

The margin is the first decision less the latest of the four settling times.
The state of the references at the sampling instant of the first decision is
given in the next table, with the code and falling threshold that each run
ended with. The shift of refin − sense is taken against the avdd_first run at
the same corner, whose references had settled.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - avdd − vgp error (mV)
     - vgn error (mV)
     - dac_vbn error (mV)
     - vref pin (nA)
     - refin − sense (mV)
     - Shift (mV)
     - Code
     - Threshold (V)
   * - avdd_first
     - slow
     - −0.19
     - −0.22
     - −0.01
     - −9.4
     - −0.851
     - 0
     - 14
     - 1.0801
   * - powerup
     - slow
     - −0.30
     - −2.54
     - 0.05
     - −125.2
     - −0.436
     - 0.415
     - 14
     - 1.0801
   * - powerup_ramp
     - slow
     - 1.51
     - 1.24
     - 0.15
     - −1.3
     - −0.889
     - −0.038
     - 14
     - 1.0801
   * - powerup
     - typ
     - −0.09
     - 0.06
     - −0.01
     - 15.3
     - −0.945
     - −0.034
     - 14
     - 1.0812
   * - avdd_first
     - typ
     - −0.22
     - −0.27
     - −0.01
     - 5.0
     - −0.911
     - 0
     - 14
     - 1.0812

At the slow corner the first decision in powerup comes before vgn has settled.
The logic has waited in the qualify phase for avdd, so search rises only 2.5
us after avdd_ok_h. When low is sampled for the most significant bit, vgn is
2.5 mV under its final value and the vref pin carries −125 nA. At the decision
edge vgn is still 1.35 mV low. Its time constant is 0.80 us over the last
microsecond before the edge, which puts the 1 mV point about 0.25 us after the
edge and 0.75 us after the sampling instant. This is an estimate from the run,
because the switching of the first decision disturbs vgn before it gets there.
The vref pin current decays with the same time constant and is still −72 nA at
the edge. At the comparator, refin − sense is 0.415 mV less negative than with
settled references, which is 0.22 of a step (1.894 mV at this corner). Without
mismatch the search still ends at code 14 with a falling threshold of 1.0801
V, the same as in avdd_first, because the trip lies one to two steps below the
boundary judged first. The shift pushes the first decision towards rail low,
so a part whose trip lies within 0.415 mV above that boundary would clear the
most significant bit and end at code 15 instead of 16, one step (3.4 mV at the
rail) below the code of a settled search. The comparator's own bias settling
is not included in the shift. At the typical corner the same bench settles vgn
2.6 us and avdd − vgp 2.0 us before the decision edge, so the margin shrinks
by about 2.9 us from typical to slow on vgn. The vref pin there falls under 10
nA only 0.05 us before the edge, after the kick of the search edge itself.

In powerup_ramp, avdd rises at 15 mV/us through the whole search and reaches
its final value only at 108 us. avdd − vgp and vgn then sit 1.5 mV and 1.2 mV
above their final values and settle only after avdd stops, 12 us after the
first decision. The offset is steady through the search, not a lag, and it
moves refin − sense by 0.04 mV, so the search ends at code 14 as in the other
runs. In avdd_first the references settle 5 to 6.5 us after avdd_ok_h, and the
decision comes more than 2 us after the last disturbance at both corners.

No circuit was changed for these figures.

The logic now holds the first bit of each search for 16 clock cycles instead
of 8, so the first decision comes 2 us later and the calibration takes 61
cycles instead of 53, against the limit of 64. The later bits keep 8 cycles.
The same four runs, made again with the same command on the logic of
commit bc1f178, with that commit's whole-circuit tolerances (reltol 1e-3,
trtol 7) and 1 Tohm shunt, give the figures below; the settling band and the
reference for the shift are as above. They were not made again under the
tolerances of the CI run of commit 3a9cd72, which met the powerup,
powerup_ramp and avdd_first rows at the three corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Search rises
     - First decision
     - vgn within 1 mV from
     - vgn error at sample (mV)
     - vref pin at sample (nA)
     - refin − sense (mV)
     - Shift (mV)
     - Code
   * - avdd_first
     - slow
     - 26.51
     - 30.51
     - 23.56
     - −0.06
     - −9.4
     - −0.851
     - 0
     - 14
   * - powerup
     - slow
     - 30.01
     - 34.01
     - 32.29
     - −0.23
     - −17.5
     - −0.823
     - 0.028
     - 14
   * - powerup_ramp
     - slow
     - 95.01
     - 99.01
     - after avdd stops rising
     - 1.28
     - −4.4
     - −0.879
     - −0.028
     - 14
   * - powerup
     - typ
     - 29.51
     - 33.51
     - 28.88
     - −0.05
     - 6.8
     - −0.917
     - −0.006
     - 14

In powerup at the slow corner vgn is now within 1 mV 1.2 us before low is
sampled for the first decision and 1.7 us before the decision edge, and the
shift at the comparator falls from 0.415 mV to 0.028 mV, 0.015 of a step.
The vref pin current still decays with vgn and is −17.5 nA at the sampling
instant, 17.5 uV across the testbench's 1 kohm; it falls under 10 nA at the
decision edge. In powerup_ramp the references still sit above their final
values while avdd rises, as before, and the shift stays 0.03 mV. The
shift of the typical powerup run is taken against the avdd_first run at the
typical corner in the table above (−0.911 mV), which was not run again.
Every run ended at code 14 with the falling threshold of its corner.
