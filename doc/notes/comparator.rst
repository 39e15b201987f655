Comparator design notes
=======================

1. Slow decision from the second-stage Miller capacitance
----------------------------------------------------------

The first cut used a wide second-stage NMOS (w=8u l=1u) so that it ran in weak
inversion at 2 uA. Near the trip point the input pair then integrated its small
differential current on the gate-drain overlap of that device, multiplied by
the second-stage gain, and not on the first-stage node. The 0.2 mV decision
took 0.8 to 0.9 us, and a longer device for more gain made it worse (1.1 us at
the fast corner). The second-stage device was narrowed to w=2u l=1u, and the
clamp diode was made weaker to restore the first-stage gain. The 0.2 mV
decision now takes 0.45 to 0.57 us across the corners.

2. Offset above budget with small devices
-----------------------------------------

With an input pair of 20 um2, a mirror of 16 um2 and a 0.3 um2 clamp diode the
offset sigma was 2.5 mV over 20 samples, close to the 3 mV limit. The pair was
widened to 30 um2 and the mirror to 36 um2 at the same W/L, so it stays in strong
inversion with a quarter of the pair's gm, and the sigma fell to 1.7 mV.

3. First-stage swing wider than planned
---------------------------------------

A weak diode clamps the first-stage output only while it stays in weak
inversion. With the narrow second-stage device the trip level of the first
stage is about 0.72 V, where a diode that carries little current at the trip
is already in strong inversion at the full 2 uA, so the swing is about 0.5 V
each way instead of 0.1 V. A second diode from the mirror node lifts the low
side from ground to about 0.2 V. Recovery is still fast because the first stage
swings back with currents of the order of the tail current, and the decision
time is set by the second stage.

4. Layout
---------

The comparator is drawn by a Magic Tcl script from the kit's hv MOS
generator, one generator call for each device size, with every copy placed by
``getcell``. Each device is a single finger without vias, so its drain and
source strips and its gate contact are plain Metal1. Vertical Metal1 straps
run from each terminal to horizontal Metal2 tracks in the channels between
rows, and vertical Metal3 risers join the tracks of one net in different
channels. Nets whose spans do not overlap share a track line. The layout is
built with ``make build/layout/comparator.gds`` and signed off alone with
``signoff run signoff/comparator.toml``, which has the three corners of the
specification, the block bench and the comparator_decision row.

4.1 Floorplan
~~~~~~~~~~~~~

The block has two bands, listed below from top to bottom.

.. list-table::
   :header-rows: 1

   * - Band
     - Contents, left to right
   * - NWell, on avdd
     - Input pair with its dummies, XMtail and XMload side by side (both on
       vbp), then XMokp, XMnorp1, XMnorp2 and XMhbp
   * - Substrate, on avss
     - Current mirror turned on its side, then XMclamp, XMfloor, XMamp,
       XMokn, XMnorn1, XMnorn2 and XMhbn

The drain tracks of each row lie below it and its gate tracks above it. The
out1 and diode tracks are kept two lines apart wherever they run side by
side, and their risers stand 1.5 um apart in the gap between the mirror and
the clamps. The ports are labelled in the top cell: avdd and avss on the
Metal1 rails, the other seven on their Metal2 tracks.

4.2 Matching
~~~~~~~~~~~~

The input pair is drawn as twelve single fingers of 5 um by 1 um in the order
ABBA ABBA ABBA, where A is XMsense and B is XMrefin, with one dummy finger at
each end. Both devices then have their centroid in the middle of the row.
The mirror is drawn as four fingers of 1.5 um by 12 um in the order A B B A,
where A is XMdiode and B is XMmirror, with one dummy at each end. The mirror
fingers are turned so that their gates run vertically, which keeps the row
16 um wide. LVS merges the parallel fingers into the schematic's devices. The
schematic itself is unchanged apart from its estimated wire loads, which were
removed.

Every dummy has its gate strapped to its own source and both diffusions
strapped to the rail of its well or substrate, so the pair dummies sit at
avdd and the mirror dummies at avss. LVS drops them as shorted devices.

4.3 Wells and ties
~~~~~~~~~~~~~~~~~~

One NWell covers the whole PMOS band. It is tied to avdd by ntap rails above
and below the row and by ntap columns at both ends. The substrate band has
ptap rails below and above it and ptap columns at both ends, all on avss. The
NWell edge is 1.2 um from the nearest ptap rail. The farthest point of any
N+ area outside the NWell lies 8.1 um from a substrate tie, against the 20 um
of rule LU.b, as measured by ``layout/kit_rules.py`` (``make kit-rules``).

4.4 Area
~~~~~~~~

The drawn block is 53.8 um by 33.25 um, including the NWell overhang, which
is 1,789 um² (the sign-off figure comparator.area_um2 is 1,788.8 um²) against
the budget of 3,000 um². Part of the substrate band above the logic devices
is empty, because the mirror sets the height of the band.

4.5 Results on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff run signoff/comparator.toml -j 2``,
which ended SIGNOFF PASS with zero DRC errors, an LVS match of 17 devices and
9 ports, and the comparator_decision row met on the extracted netlist at each
corner. The schematic column is ``signoff sim signoff/comparator.toml
comparator --schematic`` at the same corner, without the wire loads. The
swings are the first-stage output (out1) 100 ns before each step, saturated
each way, measured from its level at the trip point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision on 0.2 mV, extracted
     - Decision on 0.2 mV, schematic
     - out1 swing low, extracted
     - out1 swing high, extracted
   * - typ
     - 0.583 us
     - 0.470 us
     - −502 mV
     - +540 mV
   * - slow
     - 0.535 us
     - 0.417 us
     - −599 mV
     - +450 mV
   * - fast
     - 0.682 us
     - 0.548 us
     - −380 mV
     - +631 mV

The limit is 1.2 us. Magic extracts about 14 fF of wiring on out1, most of it
to avss, diode and tail, and the extracted decision is 0.11 to 0.13 us slower
than the schematic's. Mismatch was not simulated on the extracted block, and
the offset row stays in the configuration of the monitor.

Magic gives the tie diffusion of a supply to one device terminal on that
node, so one pair dummy and one mirror dummy carry source areas of 160 um² and
174 um² in the extracted netlist. Their junctions have no bias across them,
and the figures are not affected.

4.6 Layout fault
~~~~~~~~~~~~~~~~

A planted fault straps the gate of the left pair dummy to sense instead of to
its own source. It is listed as a fault of the configuration with
``fails = "lvs"``, and the sign-off run reports it caught by LVS, which counts
nine PMOS devices in the layout against eight in the schematic, with parallel
devices counted as one.

4.7 Metal2 on every terminal from the generator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the generator's defaults every drain, source and gate contact carries a
Via1 and a Metal2 pad, and a second gate contact is drawn at the bottom.
These pads block Metal2 tracks that pass beside the devices. The devices are
now generated with viasrc, viadrn and viagate at 0 and botc at 0. The strips
are then 0.26 um wide and the cell origin sits 0.095 um above the centre of
the diffusion, which the script's terminal offsets follow.

4.8 Slow decision on the first floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first floorplan had the mirror upright in two rows of four across the
whole block, and the logic devices in a third row below it. The out1 and diode
tracks ran side by side in every channel, with their risers 0.6 um apart over
about 35 um. Magic extracted about 20 fF of wiring on out1, 12.7 fF of it to
diode, and the 0.2 mV decision took 0.73 us at the typical corner against 0.49
us on the schematic with its estimated loads. Moving the out1 tracks two lines
away from the diode tracks and the risers 2.4 um apart brought the coupling to
4.7 fF and the decision to 0.70 us. The mirror was then turned on its side
into one row beside the logic devices, which shortened the risers and the out1
tracks. The decision now takes 0.58 us at the typical corner, and the area
fell from 2,726 um² to 1,789 um².
5. Noise during a search decision
---------------------------------

ngspice's devices are silent in transient, so the comparator's noise is an
estimate from .noise (bench ``noise``). The deck holds the extracted
comparator with the rppd divider on its sense input, fed from the rail at the
trip level, and RS with the 1 kohm reference source on refin. This is the
monitor's input network, whose 247 kohm Thevenin source is far noisier than
the sense switch that connects the reference in the search. The rail is set
to the trip by bisection of the operating point, and the comparator output
must then sit between 0.1 and 0.9 of avdd, so the small-signal gain is that
of the linear region (89 dB at the typical corner). The input-referred
density comes out at the rail, because the noise input is the rail source.

A lone divider unit driven by an ideal current source first shows that the
kit's rppd makes thermal noise. Its noise power over 4kTR is 0.9999 at the
three corners.

The trim DAC is left out of the deck. The first revision's extracted array
made each operating point take minutes under the default solver, and KLU
breaks .noise. Its share is added by hand: 33 units sit on refin during the
search (16 sources, 16 sinks and the half unit), and each adds the thermal
current of its degeneration through RS. A group of k units over a resistor
of 16/k segments carries k times a unit's noise current, so the count holds
for the second revision's groups. The deck measures one segment and takes
16 of them as the unit's degeneration (642 kohm at the typical corner, 400
kohm in the first revision). The degeneration's gm·R of 1.6 to 2.6 keeps
the transistor's own channel noise below that, and it is not added.

The density is integrated from 1 Hz to 1/(2T), the noise bandwidth of an
average over a window T. Only decisions whose overdrive is a few tenths of a
millivolt can be flipped by noise of this size, so T is the comparator's
decision time on 0.2 mV, taken at its shortest over the three corners (0.535
us at the slow corner in the CI run of commit a089f34). The table below gives
the estimate from the noise bench in the CI run of commit 21e0d43, with RS
of 14.8 kohm and the second revision's unit degeneration. The first
revision's DAC share was 0.015, 0.014 and 0.016 mV (CI run of commit
910376b). At half the unit current RS doubles and the degeneration grows by
only 1.6 times, so the DAC's share grows by about 1.6 times as well.

======  ===========  ========  ==========  ==============
Corner  Comparator   DAC       Rail, rms   Rail, 3 sigma
======  ===========  ========  ==========  ==============
typ     0.137 mV     0.024 mV  0.139 mV    0.42 mV
slow    0.123 mV     0.022 mV  0.125 mV    0.37 mV
fast    0.153 mV     0.026 mV  0.155 mV    0.46 mV
======  ===========  ========  ==========  ==============

The plan's budget for this term is ±0.5 mV at the rail, and the row
comparator_noise holds the 3 sigma figure to it. With the 1 mV decision time
as the window (0.34 us, fast corner) the typical corner's 3 sigma figure is
0.52 mV, so the margin depends on the choice of window. Flicker noise below
the search's own rate (about 66 kHz) is common to all five decisions and
acts as an offset that the search calibrates out; it is kept in the figure.
