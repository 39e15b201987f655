==================================
Whole-circuit testbench failures
==================================

1. Clock edges counted twice
============================

The first monitor run reported 34 cycles from por_n release to ready, where
the logic takes 53. The adc_bridge between the analog clock and d_cosim had
an unknown band between in_low and in_high, and Verilog counts both 0 to x
and x to 1 as a posedge, so every slow clock edge advanced the logic twice.
The bridge now has one threshold at half the rail.

2. Run time four times the budget
=================================

The first monitor run took 250 s of CPU against a 60 s budget. A kit buffer
on the clock made sharp edges 8 million times a second, and every edge forced
short time steps through the whole analog part, at a relative tolerance of
1e-4. The clock now reaches the bridge through its 200 ohm source and 20 fF,
and whole-circuit decks use a relative tolerance of 1e-3. On the same deck
this took 61 s and gave the same code (14), cycle count (53) and threshold
(1.0812 V) as the slow version.

3. Runs that stopped
====================

A monitor run at the fs corner with mismatch sample 3 stopped at 2.39 us
with "timestep too small", during the avdd detector's late rising decision.
The log named no node. It was first read as a step cut for truncation
error, which the screening below disproved. The same deck with the logic replaced
by fixed levels ran through. Two faults were found in that run and fixed at
their cause.

During the first half microsecond of the power-up the kit buffers that feed
the por and low bridges are unpowered and sit near half the rail, which was
exactly the bridges' threshold. Their ratio to the rail stayed between 0.49
and 0.54 from 0.12 us to 0.46 us, so the logic inputs toggled at almost every
time step. These two bridges now feed their output back into their input as
0.05 of the rail, so an unpowered buffer holds the last level. In the same
ramp the avdd detector pulsed and drove ok_b_h 0.29 V below ground, which the
supply check notes describe in section 6.

Either fix alone let sample 3 run through, but the stops themselves remain.
In the last runs (the table below) 6 of 60 monitor samples stopped the same
way, at the detector's decision during power-up or at the comparator's
decision at the trip, and the 27 runs without mismatch finished. Every small
change tried (feedback on all four bridges, the comparator's former wire
loads, ideal capacitors in place of the kit's MIM, a tolerance of 1e-4)
moved the stops from one sample to another without removing them. A run
that stops is counted as a failed run, never retried or dropped.

==========  ==================  =============================================
Corner      Samples that ran    Stops
==========  ==================  =============================================
typical     17 of 20            1 at 39.45 us, 7 at 2.44 us, 13 at 2.43 us
slow        20 of 20
fast        17 of 20            3 at 2.20 us, 10 at 2.21 us, 19 at 37.93 us
==========  ==================  =============================================

The 20 samples at the fs corner were run again on the same version. Sample 3
ran through and sample 16 stopped at 2.43 us. Of the crossings, the monitor
run at sf stopped at 2.43 us. Every power-up stop came between 2.2 us and
2.44 us, just after avdd is full at 2 us. In fs sample 3 and typical sample 7
that is the avdd detector's rising decision, with avdd_ok_h leaving ground.

The stops came from the kit buffer in front of the low bridge, which drove
no load. In the last accepted point of each stopped run examined ok_b_h is
falling through 2.1 to 2.4 V and avdd_ok_h has just left ground, so the down
shifter is about to pull low to ground. The step then falls from about 10 ns
to 2.5e-20 s, which is the minimum step (1e-11 of the 20 ns maximum) cut by
a factor of 8. ngspice cuts a step by 8 only after a failed Newton
iteration, so the truncation error named above was not the reason. A limit
of 100 Newton iterations did not help. The singular-matrix warnings of the
last attempts name unrelated internal nodes of the trim DAC and of a level
shifter, at steps where the capacitors dominate the matrix. With the low
bridge's input held at its high level none of the 60 samples stopped before
3 us, whereas holding the core_ok bridge's input left the stop of typical
sample 16, and removing the por and low feedback left a stop in typical
sample 17.

Xlow_buf and Xpor_buf were the only kit cells in the testbench without a
load. low_b and por_b carried little more than the buffers' own drain
junctions, where the logic's input and its wire add a few femtofarads. Both
buffers now drive 5 fF. The IP, the logic, the bridge levels and the
measurements are as before. How an unloaded bridge input turns the decision
into a failed Newton iteration at every step size was not traced inside
ngspice.

The fix was screened on the monitor deck of every sample, cut to 3 us, at
the three corners with 20 mismatch samples each, the comparator and trim DAC
extracted and KLU. The decks are those written by `signoff sim
signoff/fustrim.toml monitor --corner typ,slow,fast --samples 20`, with the
seed of each sample, `tran 5n 3u 0 20n` in place of the 55 us run, and for
the second count the two capacitors after the buffers. Each deck ran alone
as `ngspice -b run.sp` in its own folder. The table below gives the samples
that stopped.

=========================================  ======================  ========
Decks                                      Without the load        With it
=========================================  ======================  ========
Before commit 0e2a8d9, DAC wire estimated  3 of 60 (typical 16,    0 of 60
                                           slow 12 and 20)
Commit 0e2a8d9, DAC wire extracted         1 of 60 (typical 12)    0 of 60
=========================================  ======================  ========

The stops were at 2.45, 2.81, 2.86 and 2.43 us, all at the avdd detector's
decision. The last 60-sample round of the full monitor deck stopped in the
same three samples as the first row and in no other, so the 3 us cut finds
the stops of the full deck. With the load, the full 55 us monitor deck of
commit 0e2a8d9 ran through in the four samples that stopped in the screen
and in typical sample 1 and fast sample 19, the two that stopped near the
trip in the round of the earlier table. Each calibrated to code 14 and
asserted reset at the trip near 38 to 39 us. Typical sample 1 read the trip
at the same vcore (1.0811 V) and time (37.93 us) with and without the load.
The other seven whole-circuit decks ran through with the load at the typical
corner, where the hysteresis deck read 21.16 mV against 21.14 mV without it
and the disturb deck a reset delay of 0.1636 us against 0.1634 us. The other
corners of those decks and a full run of all 60 monitor samples were not run
with the load.

The load is not the whole cause. In the CI run of commit 50fbe78, which has
the load, all 60 monitor samples and every other whole-circuit run finished
except the disturb deck at the slow corner, which stopped at 2.857 us with
"timestep too small" during the avdd detector's decision, as before. The
same deck at the slow corner had finished on the version without the load.
The stop is therefore still one of the regenerative detector decision, the
low edge that follows it and the bridges, and which run it hits moves with
small changes to the netlist.

With ngspice's debug messages on (``set ngdebug``) the stopped run shows
what fails. At the first attempted step after 2.857 us KLU reports the
matrix singular when it factors again with the pivot order of the last
step, factors it afresh, and the next Newton iterate holds NaN at avdd. Every
later attempt starts from that iterate, so the step falls by 8 at each
failure to the minimum and the run stops, whatever the iteration limit (40
and 100 gave the same stop at the same time). The singular column differs
between runs: a node of the vcore divider in one, the internal gate node of
an hv NMOS in the sel_div level shifter in another. The Bibias source was
ruled out: its exponential, limited to an argument of 100, gave the same
stop at the same time.

Every node of the whole-circuit decks was then given 1 Tohm to ground
(ngspice's rshunt option in the harness), which adds a small conductance to
every diagonal entry of the matrix. It was screened on the disturb deck at
the slow corner, cut to 8 us, with the clock delayed by k times 0.113 ns for
k from 0 to 119 so that each run meets the detector's decision at another
point of its steps, each run as ``ngspice -b run.sp`` in its own folder with
the deck written by ``signoff sim``:

==========================  ==================  ========================
Decks                       Stops               Runs with a KLU warning
==========================  ==================  ========================
Without rshunt              2 of 120 (k = 0,    2 (the same two)
                            80), both 2.857 us
With rshunt                 0 of 120            0
==========================  ==================  ========================

The shunt did not hold at the crossings. ``make crossings`` on the version
with it (schematics, commit bc1f178) stopped in the monitor run at fast_cold
at 2.163 us, and there the NaN came without any KLU warning before it, so
the singular matrix is a consequence of the NaN, not its cause. The default
solver (SPARSE) stopped as often as KLU in the screen below, as did the
monitor deck with every behavioural source's inputs clamped to ±5 V (the
same stop at the same time, so none of them makes the NaN). Which device
returns it was not found: ngspice and the kit's OSDI models carry no symbols
here, and a floating-point trap stopped at other invalid operations long
before the stop.

The screen that decided the fix used the monitor deck of the crossings
(schematics, commit bc1f178), cut to 3 us, with the clock delayed by k times
0.113 ns for k from 0 to 239, eight runs at a time, each as ``ngspice -b
run.sp`` in its own folder with the deck written by ``make crossings``. The
table gives the runs that stopped of 240.

==========================================  =========  ====  ========
Decks                                       fast_cold  sf    slow_hot
==========================================  =========  ====  ========
reltol 1e-3, trtol 7, rshunt (as before)    15         10    0
the same without rshunt                     22
default solver (SPARSE)                     19
maximum step 5 ns instead of 20 ns          10
50 fF more on avdd_ok_h                     10
100 fF more on ok_b_h                       31
ideal capacitors for the kit's MIM          22
cshunt 1e-16 F / 1e-15 F                    24 / 25
reltol 3e-4                                 11
trtol 1 (ngspice's own setting)             2          2     2
reltol 1e-4                                 1          1     1
reltol 1e-4 and trtol 1                     0          0     not run
==========================================  =========  ====  ========

Every stop came at the avdd detector's decision just after avdd is full
(2.16 us at fast_cold, 2.43 us at sf, 2.94 us at slow_hot), except a few at
fast_cold near 0.68 us, while avdd was still rising (2 of the 15 in the
first row). The whole-circuit decks now run at the configuration's reltol
of 1e-4 and leave trtol to ngspice, which cuts it to 1 with XSPICE devices
present, and they keep the shunt. On the full typical monitor deck on the
extracted blocks that costs 1.9 times the CPU time (181 s against 95 s, four
variants run side by side), with the
same code (14), cycle count (61) and threshold (1.08118 V). Under reltol
1e-4 alone it was 133 s and under trtol 1 alone 127 s.

The three collapse decks keep the former settings, reltol 1e-3 and
xtrtol=7. Under the new ones the collapse and collapse_both decks stopped at
the fast corner with "time reversal in Icarus Shim VPI" at 22.54 us and
22.47 us, where the falling rail passes core_ok's level and resets the
logic (the other 25 whole-circuit runs at the three corners ran through,
each from ``signoff sim signoff/fustrim.toml BENCH --corner CORNER --samples
0``). Under reltol 1e-3 with trtol 1 the collapse_both deck stopped the same
way at the typical and fast corners. Their power-up decision therefore runs
under the settings of the first row of the screen; all nine of their runs at
the three corners ran through, under these settings, before the CI run of
commit 3a9cd72 and in it.

The decks used to set xtrtol=7 in their control section, which kept trtol at
the analog default of 7 with XSPICE devices present and cut the CPU time by
about 40 %. The screen above shows that it was the larger part of the
stops, and only the collapse decks keep it.

Runs at a tolerance of 1e-4 stopped at 56 us with "time reversal in Icarus
Shim VPI". After the threshold had been read near 39 us, the monitor deck
dropped the rail to 0.95 V, through core_ok's falling level of 1.007 V, and
core_ok reset the logic. ngspice then rejected a step that the logic had
already passed, and Icarus cannot go back. Seven whole-circuit decks ended
with the same drop. They now stop 1 us after the 1 mV/us ramp reaches
1.065 V, with the rail held there. A falling threshold below 1.065 V is now
a failed measurement, where it used to be a figure read on the 38 mV/us tail.
The hysteresis deck ends on a rising rail and never reaches core_ok's level.
The disturb deck keeps its step to 1.0 V, which the specification sets and
which crosses core_ok's level inside the measurement, and the collapse decks
cross it on purpose. The disturb deck runs at 1e-4 and ran through at the
three corners; the collapse decks keep 1e-3, as said above.

4. Drift operating point at ff, −40 °C and 3.6 V
================================================

The drift testbench (datasheet, section 6.1) gave no threshold at ff with
bcs passives, −40 °C and an avdd of 3.6 V. Its operating point at a 1.2 V
rail met a singular matrix at an internal node of a DAC unit resistor, and
gmin stepping, source stepping and the transient start all failed. The
untrimmed testbench, at code 16 on the same harness, converges there after
gmin stepping. The cause was not found beyond the singular node. A gmin of
1e-10 did not help. A shunt of 100 Gohm on every node in
place of 1 Tohm converged, but moved four other points of the grid by 0.04
to 0.05 mV, so the deck keeps the untrimmed testbench's shunt and the point
stays a failed run in the table. It is a characterisation run outside CI,
and no row depends on it.
