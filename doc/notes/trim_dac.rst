Trim DAC design notes
=====================

1. Second revision
------------------

The trim DAC steers 37 PMOS units of Iu = 0.125 uA (ibias/16) between refin
and vref. 31 of them form the binary groups b0 to b4 (1, 2, 4, 8 and 16
units) under trim_h, and 6 form the hysteresis groups h4 and h2 under
hyst_h. 16 fixed sinks on refin, a half-unit sink that is steered to refin
during the search, and a balancing sink of 20.5 unit widths on vref return
the same current, so the vref pin carries no net current. A group of k units
is k unit transistors over one rppd resistor of 16/k identical segments, so
every binary weight is a ratio of identical segments and unit transistors.
off_h pulls vgn to avss, which turns every sink off in a DAC that is not
used. Through a small inverter it also turns on a PMOS from avdd to vgp
(XPOFF), which turns every source off at once. Without it, vgp would rise
only on the diodes' own weak-inversion current once the feed is cut, and the
sources would go on feeding vref and refin for milliseconds.

The references are copies of the units themselves. bias_tree copies
2 uA/4.25 into four NMOS diodes (NR) on dac_vbn. Two NMOS units (NP) feed two
PMOS diodes (PR), which set vgp for every PMOS unit, and four PMOS feeders (PF)
feed four NMOS diodes (NF), which set vgn for every sink. The feeders work at
the drain voltage of the steered units and the sink diodes at that of the
sinks, so sources and sinks match (section 2.1).

``spice/gen_trim_dac.py`` writes ``spice/trim_dac.sp`` with one instance for
every transistor and every segment, so that each device draws its own
mismatch. The reason for each size is given beside it in the generator.

1.1 Sizes
~~~~~~~~~

The sizes and their reasons are listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - PMOS unit (steered groups, PR, PF)
     - sg13_hv_pmos w=20u l=1u ng=2
     - 20 um² of gate for a unit sigma near 1 %. Weak inversion (gm/I 19 to
       31) with at least 2.2 V of Vds over Vdsat
   * - NMOS unit (NR, NP, NF, fixed sinks, half-unit stack)
     - sg13_hv_nmos w=8u l=2u
     - The first revision's W/L of 4 on a quarter of its gate area, so vgn
       charges no slower at half the current
   * - Resistor segment
     - rppd w=0.5u l=78.73u
     - About 40.6 kΩ. 16 segments drop 0.080 V at Iu, which gives gm·Rdeg of
       1.6 to 2.6
   * - Steering switches, off_h switch
     - sg13_hv_nmos w=1u l=0.5u
     - At most 5.1 mV across the switches of b4 (16 units)
   * - off_h inverter (XNINV, XPINV)
     - sg13_hv_nmos w=1u l=0.5u and sg13_hv_pmos w=1u l=0.5u
     - Static, drives only the gate of XPOFF
   * - vgp pull-up (XPOFF)
     - sg13_hv_pmos w=1u l=2u
     - Off leakage onto vgp under 5 pA at the fast corner (7 fA at typical),
       against 0.25 uA in the PMOS diodes. The long channel leaves room for
       its gate contact to rise between the stripes
   * - Half-unit stack
     - two NMOS units in series over 32 segments
     - Half the W/L and twice the degeneration of a unit
   * - Balancing sink
     - sg13_hv_nmos w=164u l=2u ng=20 over rppd w=0.5u l=61.25u
     - 20.5 unit widths. The resistor is trimmed for zero vref pin current at
       mid-scale and the typical corner (0.15 nA)
   * - DAC reference copy in bias_tree
     - four vbp units in series and a fifth stage of four in parallel
     - Copies 1/4.25 of the 2 uA diode, which takes back the gain of the
       DAC's own mirrors (section 2.2)
   * - RS
     - rppd w=2u l=114.3u
     - 14.8 kΩ, so Iu·RS = 1.85 mV. w=2u as RB, so the step tracks RS/RB

1.2 Operating points
~~~~~~~~~~~~~~~~~~~~

The operating points below are from ``signoff sim signoff/fustrim.toml
trim_dac_op --corner CORNER --schematic`` and from a working script, not in
the repository, that runs ngspice operating points of the same schematic
netlist at codes 0, 15, 16 and 31, with hysteresis at codes 0 and 31 and
search at code 16. The margin is the least Vds − Vdsat
over these states. The lower device of the half-unit stack works in triode by
design and is left out, as are the upper four stages of the reference copy.

.. list-table::
   :header-rows: 1

   * - Device
     - Current (uA), typ / slow / fast
     - Margin (V), typ / slow / fast
   * - Steered PMOS unit
     - 0.1249 / 0.1133 / 0.1390
     - 2.47 / 2.20 / 2.75
   * - PMOS diode PR
     - 0.1236 / 0.1123 / 0.1372
     - 0.48 / 0.65 / 0.28
   * - PMOS feeder PF
     - 0.1249 / 0.1132 / 0.1391
     - 2.48 / 2.10 / 2.89
   * - NMOS diode NR
     - 0.1190 / 0.1091 / 0.1304
     - 0.45 / 0.58 / 0.28
   * - NMOS unit NP
     - 0.1233 / 0.1123 / 0.1360
     - 2.45 / 2.03 / 2.90
   * - Sink diode NF
     - 0.1249 / 0.1132 / 0.1392
     - 0.45 / 0.58 / 0.29
   * - Fixed sink
     - 0.1248 / 0.1129 / 0.1395
     - 0.39 / 0.41 / 0.36
   * - Half-unit stack, upper device
     - 0.0622 / 0.0561 / 0.0696
     - 0.40 / 0.42 / 0.36
   * - Balancing sink
     - 2.563 / 2.318 / 2.864
     - 0.42 / 0.44 / 0.39
   * - Reference copy, fifth stage (each of four)
     - 0.1190 / 0.1091 / 0.1304
     - 2.24 / 1.90 / 2.59

The degeneration and the switches are given in the next table, from the same
runs. gm·Rdeg is gm/I of one unit times its degeneration voltage.

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - PMOS degeneration (mV)
     - 80.2
     - 79.2
     - 81.6
   * - PMOS gm·Rdeg
     - 1.97
     - 2.50
     - 1.57
   * - Sink degeneration (mV)
     - 80.1
     - 78.9
     - 81.9
   * - Sink gm·Rdeg
     - 2.08
     - 2.56
     - 1.69
   * - Drop across an on switch of b4 (mV)
     - 4.0
     - 3.2
     - 5.1

The switches are on with 2.4 V or more of gate drive, so they work in triode
with a few millivolts across them, and the units behind them keep the
margins above.

1.3 Step, half unit, pin current and settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block testbench ``benches/trim_dac.sp`` sweeps the code through ngspice
operating points (a DC sweep of a code source whose bits drive the level
shifter outputs), then with hysteresis, then with search at code 16. It
prints the step, the differential non-linearity, the half unit, the
hysteresis at the comparator and the vref pin current. A transient then
holds the codes 16, 15, 16, 8, 24, 0, 31 and 16 for one bit time of 2 us
each, and reads refin − vref 10 ns before each change against the operating
point of its code. The worst of the seven errors, in steps, is the settling
figure (settle_lsb). The extracted figures below come from the CI run of
commit 21e0d43. The schematic figures come from a run of the same rows with
the trim DAC as its schematic, made while the layout was being drawn, with
the sizes of that commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, typ / slow / fast
     - Extracted, typ / slow / fast
   * - Step (mV)
     - 1.848 / 1.826 / 1.882
     - 1.848 / 1.826 / 1.881
   * - Half unit (mV)
     - −0.920 / −0.904 / −0.941
     - −0.920 / −0.904 / −0.941
   * - Hysteresis at the comparator (mV)
     - 11.09 / 10.96 / 11.29
     - 11.09 / 10.96 / 11.29
   * - Mid-scale error (mV)
     - 0.025 / 0.119 / −0.078
     - 0.025 / 0.119 / −0.076
   * - Largest vref pin current (nA)
     - 2.7 / 14.6 / 20.6
     - 2.7 / 14.6 / 20.1
   * - Settling error at the bit time (steps)
     - −0.014 / −0.014 / −0.014
     - −0.009 / −0.009 / −0.008
   * - avdd current of the DAC and bias tree, ibias diode included (uA)
     - 7.84 / 7.14 / 8.69
     - 7.84 / 7.14 / 8.69

With these steps the hysteresis is 19.7 to 20.3 mV at the rail on the UV
channel and 24.6 to 25.4 mV on the OV channel. The settling error is largest
after the changes to code 0 and to code 31, when most groups switch. It
comes from the kicks that the switch edges give vgp and vgn, which recover
with a time constant of about 0.6 us. On the schematic at the typical corner
the error after the change to code 31 is 0.08 of a step 0.8 us after the
change, and 0.025 at 1.5 us, where the synchroniser samples low (0.017
extracted). With 0.4 pF on vgp, 0.6 pF on vgn, 0.5 pF on refin and vref and
30 fF from every control to vgp and vgn added to the schematic, the error at
the bit time grows to 0.024 of a step at the slow corner.

1.4 Mismatch and non-linearity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The mismatch testbench ``benches/trim_dac_unit.sp`` runs the same DC sweep
alone and prints the unit current, the step and the differential
non-linearity of largest magnitude over the 31 transitions, signed, in
steps. Each sample takes about 1 s of CPU (0.75 s on the schematic, 1.1 to
1.3 s extracted), and the block testbench 4.7 s (schematic) and 6.8 to 7.8 s
(extracted) at each corner. The figures below are from the same two runs,
20 samples at each corner. The sigma at code 16 of the extracted column
comes from the run made while the layout was drawn, on the same sizes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, typ / slow / fast
     - Extracted, typ / slow / fast
   * - Unit current, sigma over mean (typ)
     - 1.51 %
     - 1.59 %
   * - Worst non-linearity over 20 samples (steps)
     - 0.094 / 0.102 / 0.085
     - 0.153 / 0.163 / 0.142
   * - Sigma of the non-linearity at code 16 (steps)
     - 0.048 / 0.052 / 0.045
     - 0.060 / 0.064 / 0.056

The unit current's spread includes the mismatch of the reference chain,
which moves every unit together and so only the gain. The non-linearity at
the mid-scale transition, where 31 units change sides, puts the unit's own
sigma near 0.9 % on the schematic and 1.1 % extracted. The mid-scale
transition is the worst one
at every corner, with 3 sigma at 0.19 of a step against the 0.5 of the row.

1.5 Planted fault
~~~~~~~~~~~~~~~~~

``tests/faults/dac_segment.patch`` gives group b3 three segments instead of
two, in the generator, in the netlist it writes and in the chain table of
the layout script. Its eight units then carry about a quarter less current,
the step from code 7 to code 8 turns negative and the step from 15 to 16
grows to 3.3 steps. The fault entry rebuilds the layout in signoff's copy
(``build = "make build/layout/trim_dac.gds"``), so the extracted DAC has the
extra segment. In a ``signoff run --only faults`` of the monitor's
configuration all 60 samples fell outside the non-linearity row, at 2.14 to
2.59 steps.

A first version of the patch changed the schematic only. The monitor's
configuration simulates the extracted DAC, so it did not see it, and LVS in
the trim DAC's configuration reported the mismatch instead (XRb3_0 is rppd
L=236.19 in the schematic and L=157.46 in the layout). The bank drawing then
split every chain into equal halves and could not draw three segments. It
now gives the odd share of an odd chain to the half on the shield side,
whose outer end goes up to the shield, so any count can be drawn, and the
product layout is unchanged (an XOR of the two GDS files is empty).

1.6 First bit hold
~~~~~~~~~~~~~~~~~~

The logic holds the first bit of the search for 16 cycles, which the first
revision needed for its reference settling (section 3.8), and the plan
returns it to 8 only if the row dac_first_decision holds at 8. That row
reads refin against vref when low is sampled for the first decision in the
powerup testbench, with avdd arriving last, and subtracts the same reading
in a second calibration with every bias settled, at the slow corner over 5
samples (within 0.2 mV). A copy of the working tree with FIRST_BIT_CYCLES at
8 in the logic and the sampling edge of the measurement moved to match
(``signoff sim signoff/fustrim.toml powerup --corner slow --schematic``, on
schematics) read 0.26 to 0.28 mV, which misses the row, so the hold stays
at 16 cycles. At 16 cycles the CI run of commit 21e0d43 read 0.026 to
0.032 mV on the extracted comparator and trim DAC.

2. Design failures
------------------

2.1 Source and sink mismatch from the PMOS reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first revision's first cut the fixed sinks on refin and the balancing
sink copied the NMOS reference diodes (dac_vbn) directly, and the source
units copied a PMOS diode fed by NMOS units from dac_vbn. Those NMOS units
work at about 2.6 V of drain voltage against 0.6 V in their diodes, and the
source units at 2.6 V against 0.7 V in theirs, so every source carried about
4 % more than a sink. The vref pin then carried 350 nA at every code and the
mid-scale error was 1.26 mV. The sinks now copy the NF diodes, which four
source units feed, and the pin current fell under 7 nA. The second revision
keeps this.

2.2 Step 5.7 % high
~~~~~~~~~~~~~~~~~~~

With a reference copy of four vbp units in series (2 uA/4) the second
revision's first run gave a step of 1.956 mV against 1.85 mV at the typical
corner. The unit carried 0.1322 uA, 5.8 % over ibias/16, and 4.6 % and 7.6 %
at the slow and fast corners. The operating points put 1.0 % of it in the
stacked copy, 3.5 % in NP, whose drain sits near 2.5 V against 0.55 V in the
NR diodes, and 1.0 % in the steered units, whose drains sit near 2.6 V
against 0.6 V in the PR diodes. The step row held (1.991 mV at the fast
corner against 2.04), but with 2.5 % of margin, and the hysteresis was 20.9
to 21.5 mV at the rail. A fifth stage of four parallel vbp units under the
four in series copies 1/4.25 instead of 1/4, which brings the unit to
ibias/16 within −1.3 % and +1.7 % over the corners without touching the
drawn DAC.

2.3 vref pin current after the gain correction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the smaller copy the balancing resistor of 61.0 um left 7.8 nA on the
vref pin at mid-scale and the typical corner, near the 10 nA that review R9
asks of the vref pin with ov_en low, when this channel runs alone. 61.25 um brings it to
0.15 nA. The pin current moves by about −30 nA for each micrometre, and from
−13 nA (slow) to +18 nA (fast) at mid-scale over the corners, which a length
cannot centre at the same time.

2.4 RB length in the testbench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An rppd of w=2u and l=2270u measures 293 kΩ at the typical corner, not
300 kΩ, because the effective width is 2.006 um and the model adds the
contact resistance. ibias was 2.045 uA with it. The testbench uses l=2321u,
which gives 2.000 uA.

2.5 Slow testbenches
~~~~~~~~~~~~~~~~~~~~

The first revision's testbench held each code for 2 us in a 166 us
transient, which took 148 s a corner on the extracted DAC, and its mismatch
samples ran the first two codes of the same sweep in 10 s. Three changes
brought the block testbench to under 8 s and a mismatch sample to about 1 s
(extracted). The codes are swept as operating points, because 32 separate
operating points each started again with gmin stepping and took about 8 s
against 0.6 s for the sweep. Each control is one POLY source, which ngspice
turns into an XSPICE device, because the same sum written as a B source or
as two linear sources took about ten times the transient iterations.
Finally, the extracted DAC has coupling capacitors of 10 aF and less, some
of them on floating metal, and Newton took about 25 iterations a time point
with them, so a first extracted run took 150 s. 100 TΩ from every node to
ground (rshunt) brings that to about five. 1 TΩ did better still, but its
leakage from the segment nodes near avdd moved the step by 0.1 % and made
the sweep and the transient disagree by 0.015 of a step at code 0.

2.6 Transient stop after the vgp pull-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the off_h inverter and XPOFF drawn, the block testbench on the
extracted DAC stopped at 1 us, the first code change, with "timestep too
small" at the typical and slow corners, and gave no step. The circuit was
not at fault. off_h is tied low in the testbench, off_b_h sat at avdd,
vgp was 2.194 V at 1.19 us with and without the three devices at the slow
corner, and every bias net kept its value. The stop followed the matrix
rather than the circuit. Electrically equivalent netlists ran or stopped
under KLU as listed below, each a rerun of the slow run folder cut to
1.2 us.

.. list-table::
   :header-rows: 1

   * - Netlist at the slow corner, KLU
     - Transient to 1.2 us
   * - As extracted
     - Stops at 1 us
   * - XPINV's gate on a 0 V source in place of the ground node
     - Runs
   * - XPINV replaced by 10 kΩ from off_b_h to avdd
     - Runs
   * - off_b_h held by a 3 V source, XPOFF and one coupling capacitor of
       off_b_h kept (any of those to mh, dac_vbn, refin or vgp)
     - Stops at 1 us
   * - The same with none of its coupling capacitors
     - Runs
   * - As extracted, under SPARSE 1.3
     - Runs

With ngspice's debug messages on, the first step after 1 us finds the KLU
matrix singular when it is factored again with the pivot order of the last
step (rank 1,560). The matrix is factored afresh, Newton does not converge
from that point, and the step falls to 6e-20 s. ngspice passes no pivot
threshold to KLU when it factors again, while SPARSE 1.3 orders the matrix
afresh when a pivot becomes too small. abstol 1e-12 or 1e-13, itl4 100, a
1 nA load on off_b_h and a maximum step of 40 ns all left the stop in place.

The block testbench (``benches/trim_dac.sp``) now selects SPARSE 1.3, and
``signoff/trim_dac.toml`` no longer asks for KLU. The other testbenches on
the same circuit file run only operating points and keep KLU. Under SPARSE
the slow corner gave a step of 1.826 mV, as the netlist without the three
devices did under KLU, and the sign-off time is given in section 3.6.

3. Layout
---------

The DAC is drawn by ``layout/trim_dac.tcl`` in Magic from the kit's device
generators and built with ``make build/layout/trim_dac.gds``. It is signed off
alone with ``signoff run signoff/trim_dac.toml``, which has the three corners
of the specification, the block bench (with the RS resistor and the bias tree
as schematics) and the dac_step row. The schematic is ``spice/trim_dac.sp`` as
generated, with one instance per transistor and per resistor segment, and
the dummies are not in it. This section describes the second revision's
compact layout, which replaced the first revision's array of one column a
unit (93,993 um²).

3.1 Floorplan
~~~~~~~~~~~~~

The floorplan was drawn before any device was placed, and it heads the Tcl
script. Rows of devices alternate with routing channels, and the two
resistor banks sit side by side on top, as in the map below.

.. code-block:: text

   +-------------------------------+-------------------------------+
   | P bank, 59 segments           | N bank, 53 segments, and RB   |
   | Metal2 shield on avdd         | Metal2 shield on avss         |
   +-------------------------------+-------------------------------+
   | C1: bridges, avdd, sp_*       | bridges, avss, sn*, sb        |
   +--+---------------------------------------------------------+--+
   | s| ring tie, row B: 47 PMOS fingers, flipped               | s|
   | p| C2: sp_*, dp_*, vgp, vgn                (one n-well)    | p|
   | i| ring tie, row A: 47 PMOS fingers                        | i|
   | n|                                                         | n|
   | e| substrate tie, row C: 32 NMOS units, flipped            | e|
   | s| C3: NMOS and switch nets                                | s|
   |  | row D: 15 switches, vgp pull-up, balancing sink         |  |
   |  | substrate tie, control ports on the bottom edge         |  |
   +--+---------------------------------------------------------+--+

The bands are listed from the bottom up in the table below, in the block's
own coordinates.

.. list-table::
   :header-rows: 1

   * - Band
     - y (um)
     - Contents
   * - Ports and tie
     - 0 to 0.9
     - Metal2 stubs of the 15 control ports, hv P+ tie on avss
   * - Row D
     - 1.2 to 10.0
     - 14 switches of w = 1 um, XNOFF, the off_h inverter and XPOFF, a gap
       for the tie's riser and the balancing sink (20 fingers of 8.2 um by
       2 um). All but XPOFF are upside down
   * - C3
     - 10.2 to 19.3
     - 14 tracks
   * - Row C
     - 19.8 to 29.4
     - 28 NMOS units of 8 um by 2 um and 4 dummies, upside down, with their
       substrate tie above
   * - NWell
     - 30.3 to 67.1
     - Rows A and B of PMOS fingers (10 um by 1 um), C2 between them with
       17 tracks, and an N+ tie ring around all of it
   * - C1
     - 66.9 to 73.2
     - 10 tracks
   * - Banks
     - 73.5 to 154.5
     - rppd segments of 0.5 um by 78.73 um at a pitch of 0.98 um, Metal2
       shields

Every net goes by the same three layers. A terminal of the row under a
channel rises on Metal2, a terminal of the row over it drops on Metal4, and
each net of the channel has one horizontal Metal3 strap from its first
terminal to its last, or on to its spine. Two wires of different nets
therefore never meet, whatever the order of the straps. The script checks
that the terminals of one side of a channel are at least 0.62 um apart, and
packs the straps into tracks by the left-edge method, so straps that do not
overlap share a track. A net used in
two channels (sp_* between C1 and C2, dp_*, vgp and vgn between C2 and C3,
and sn*, sb and avss between C1 and C3) has a vertical Metal4 spine on the
side of its terminals. The longest spines are placed first, each at the
first position from the edge of the core where no other Metal4 comes within
0.62 um over its height, and the straps reach out to it. The straps of nets
that continue downwards take the low tracks of a channel, so that spines
which do not overlap in height can share a position. All 24 spines fit in
the margins beside the device rows, under the banks, and add nothing to the
width.

The flipped rows (B, C and D) face their channel with the gate contacts. In
row D the switch gates instead drop on Metal2 to the bottom edge, where the
control ports are labelled. The gates of the off_h inverter join the gate
pad of XNOFF on Metal1, right of it. XPOFF faces up, so its gate contact
rises to C3 between the stripes of its 2 um channel, and its drain joins the
vgp strap there. avdd, avss, vref, refin and dac_vbn are labelled
on their Metal3 straps.

3.2 Transistor order
~~~~~~~~~~~~~~~~~~~~

Each PMOS unit (w = 20 um, ng = 2) is drawn as two single fingers of
w = 10 um, one in each row, at positions that are point-symmetric about the
centre of the two rows. Every group, b0 included, then has its centroid at
that centre. The pair positions were dealt to the groups in order of their
distance from the centre, each group spread evenly over that order, and the
two positions at each distance alternate sides from one distance to the next.
All fingers have the drain on the left. The map below gives the fingers of
row B (top) over row A, with two dummies at each end of each row.

.. code-block:: text

   B: dm dm b3 b4 b2 b4 pr h2 b3 b4 b2 b4 b4 b3 h4 b2 b4 pr b4 b3 h4 b2 b4 b0 b3 b4 pf b4 b1 h2 b3 b4 pf b4 b4 b3 h4 pf b4 b1 b4 b3 h4 pf b4 dm dm
   A: dm dm b4 pf h4 b3 b4 b1 b4 pf h4 b3 b4 b4 pf b4 b3 h2 b1 b4 pf b4 b3 b0 b4 b2 h4 b3 b4 pr b4 b2 h4 b3 b4 b4 b2 b4 b3 h2 pr b4 b2 b4 b3 dm dm

The NMOS units of row C are placed in pairs mirrored about the centre of the
row, with the half-unit stack (nh, its upper device on the left) at the ends
and two dummies beyond it, as below.

.. code-block:: text

   C: dm dm nh ns ns nr nf ns ns np ns ns nr nf ns ns ns ns nf nr ns ns np ns ns nf nr ns ns nh dm dm

Both maps are written out in the script, which checks their symmetry and
the unit count of every group before it draws anything.

A PMOS dummy has its gate, drain and source on the ring tie (avdd), and an
NMOS dummy has them on the substrate tie (avss). LVS drops both as shorted
devices. The switches, XNOFF, the off_h inverter, XPOFF and the balancing
sink need no matching and are not dummied.

3.3 Resistor banks
~~~~~~~~~~~~~~~~~~

Each bank is one rppd generator cell with nx segments. Every chain of 16/k
segments is split into two halves that mirror each other about the bank
centre, so each chain has its centroid there. The single segments (b4 in the
P bank and ns in the N bank) take the centre, and the other chains follow
outwards in the order below. Two dummies end each bank.

.. list-table::
   :header-rows: 1

   * - Bank
     - Chains from the centre out (segments)
   * - P, on avdd
     - b4 (1), b3 (2), b2 (4), b1 (8), b0 (16), h4 (4), h2 (8), pf (4), pr (8)
   * - N, on avss
     - ns (1), nf (4), nr (4), np (8), nh (32)

Metal1 bars join the segments of a half in series at alternate ends. Both
halves of a chain then end at the foot of the bank, where its outer ends
(avdd and the source node in the P bank, avss and the source node in the N
bank) and the bridge between its inner ends drop into C1. The halves of b3
are single segments, so they are bridged by a Metal1 bar that passes over
the head of b4. The head of a centre segment and both ends of every dummy
go by Via1 to the shield, which is the bank's rail. The balancing resistor
RB (0.5 um by 61.25 um) stands beside the N bank under the same shield, with
its head on it.

The script also draws a chain of any odd count above one, although no chain
of the product has one. Its halves then differ by one segment, and the half
on the bank's rail takes whichever share is odd. The outer end of that half
goes by Via1 to the shield at the head of its last segment, and both halves
still meet at the foot. The planted fault of section 1.5 draws b3 with three
segments in this way. An even chain whose halves are odd can only be drawn
next to the centre segment, where its bridge passes over that segment's
head, and elsewhere the script stops with "cannot bridge".

The Metal2 shield covers each bank from just above the foot contacts to
above the heads. It is cut between segments into strips of eight segments,
0.3 um apart, which are joined over the heads, because the kit's deck needs
slits in Metal2 wider than 30 um. Magic writes rppd without the EXTBlock
layer that the KLayout deck needs, so the Tcl script runs
``layout/extblock.py`` on the GDS, which adds an EXTBlock box equal to the
pSD box of every resistor cell.

A retuned segment or balancing resistor changes one of the two variables at
the top of the script (``segment_length`` and ``balance_length``). The banks,
the shields and the heights above C1 follow from them. LVS compares the
merged length of every chain within 1 %, so a layout left more than 1 % from
a retuned schematic fails.

3.4 Substrate and well ties
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Row D has its P+ tie along the bottom edge and row C along its top, each
joined to avss through C3. The farthest point of any N+ area outside an
NWell lies 8.8 um from a substrate tie, against the 20 um of rule LU.b, as
measured by ``layout/kit_rules.py`` (``make kit-rules``). The n-well holds
both PMOS rows and C2, and its N+ tie ring is joined to the avdd strap of C1
at three points along row B. No PMOS finger is more than 11 um from the ring.
XPINV and XPOFF sit in a second, small n-well in row D with an N+ tie of its
own, joined to an avdd strap in C3 that reaches the avdd spine.

3.5 Area
~~~~~~~~

The block is 113.4 um by 154.5 um. The sign-off figure trim_dac.area_um2 is
17,529 um² against the budget of 25,000 um². The banks
take 113.4 um by 81 um, 52 % of the block, and set its width. The device rows
and their channels take the other 73.5 um of the height.

3.6 Results on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run -j 2 signoff/trim_dac.toml``,
which ended SIGNOFF PASS with zero DRC errors, an LVS match of 192 devices
and 20 ports (parallel fingers and series segments merged, the 20 shorted
dummies dropped), and the dac_step row met on the extracted netlist at
each corner. The whole run took about 20 s of wall time. The schematic
column is ``signoff sim signoff/trim_dac.toml trim_dac --corner CORNER
--schematic``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic
   * - step_mv
     - typ / slow / fast
     - 1.848 / 1.826 / 1.881
     - 1.848 / 1.826 / 1.882
   * - half_unit_mv
     - typ / slow / fast
     - −0.920 / −0.904 / −0.941
     - −0.920 / −0.904 / −0.941
   * - ivref_max_na
     - typ / slow / fast
     - 2.66 / 14.59 / 20.12
     - 2.66 / 14.59 / 20.57
   * - settle_lsb
     - typ / slow / fast
     - −0.009 / −0.009 / −0.008
     - −0.014 / −0.014 / −0.014

The extracted netlist (``build/extracted/trim_dac.spice``) held 274 devices
and 1,294 capacitors, against about 7,400 capacitors in the first revision.
The devices are 94 PMOS fingers (8 of them dummies), 67 NMOS devices (the 20
fingers of the balancing sink and 4 dummies among them) and 113 rppd
segments (8 dummies and RB among them). Magic extracts 2.44 pF of wiring in
all, 256 fF of it on vgp, 213 fF on vgn, 70 fF on refin and 45 fF on vref.
No control line couples more than 0.02 fF to vgp, vgn, refin or vref,
because the switch gates leave row D downwards on Metal2.

The off_h inverter and XPOFF bring the netlist to 277 devices (96 PMOS
fingers, 68 NMOS devices) and 1,292 capacitors. off_h itself still couples
0.02 fF to vgn at most. The inverter output couples 0.43 fF to vgp and
0.19 fF to refin, which matters only when off_h changes, and only in the OV
copy.

The block bench of the monitor's configuration on the extracted DAC,
``signoff sim signoff/fustrim.toml trim_dac --corner typ --samples 0 -j 1``,
took 9.4 s of wall time and 9.8 s of CPU time, against 5.6 s and 6.1 s on
the schematic. Its ngspice run alone took 7.6 s under KLU and 14.1 s under
SPARSE 1.3. The testbench runs under SPARSE 1.3 all the same since the vgp
pull-up was drawn (section 2.6). The spec stage of ``signoff run -j 1
signoff/trim_dac.toml`` then took 173 s for the three corners.

Magic extracts the body of every rppd segment as a node of its own, which
carries the body's capacitance to the shield, to the substrate and to the
neighbouring bodies but connects to no device. The 113 such nodes are held
by the 1e15 ohm resistors to ground that the extracted netlist gives every
floating node.

3.7 Failures met
~~~~~~~~~~~~~~~~

Metal3 notches between pads of one net
    The first build failed M3.b at two places where two via pads of avdd,
    0.17 um apart, stood 0.05 um proud of their 0.3 um strap. The straps are
    now 0.4 um wide, as wide as the pads, so no notch can form.

Metal2 shield without slits
    The first shield was one plate over each bank, 58 um wide, and failed
    Slt.c.M2 (Metal2 wider than 30 um needs slits). It is now cut into strips
    of eight segments, with the cuts between segments so that every segment
    stays covered.

PMOS groups bunched on one side of each row
    The first deal of the pair positions took the two positions at each
    distance from the centre in the same order every time, so b4 filled the
    left half of row A near the centre and b3 the right half. Each group was
    still point-symmetric, but not spread. The two positions now alternate
    sides from one distance to the next.

Balancing resistor drawn at the old length
    RB was drawn at l = 61.0 um while the schematic had moved to 61.25 um,
    and LVS passed, because the difference of 0.4 % lies inside its 1 %
    tolerance on sizes. The segment counts and lengths of every chain were
    then checked by walking the chains of the extracted netlist from each
    source node to its rail, and ``balance_length`` was set to 61.25 um.

Denser channels that stalled the bench
    With a track pitch of 0.6 um and straps of 0.38 um the block shrank to
    17,166 um² and passed DRC and LVS, but the extracted bench needed about
    ten times the time points at the typical and slow corners and had not
    finished after seven minutes at the fast corner, against 7 s for the
    same deck on the 0.7 um layout. The cause was not found, and the pitch
    went back to 0.7 um.

3.8 Reference settling at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this subsection were taken on the first revision's layout
and have not been repeated on the compact one.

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
