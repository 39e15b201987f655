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

The three collapse decks then kept the former settings, reltol 1e-3 and
xtrtol=7 (section 5 returns them to the new ones). Under the new ones the
collapse and collapse_both decks stopped at the fast corner with "time
reversal in Icarus Shim VPI" at 22.54 us and 22.47 us, where the falling
rail passes core_ok's level and resets the logic (the other 25 whole-circuit
runs at the three corners ran through, each from ``signoff sim
signoff/fustrim.toml BENCH --corner CORNER --samples 0``). Under reltol 1e-3
with trtol 1 the collapse_both deck stopped the same way at the typical and
fast corners. Their power-up decision therefore runs under the settings of
the first row of the screen; all nine of their runs at the three corners ran
through, under these settings, before the CI run of commit 3a9cd72 and in
it.

The decks used to set xtrtol=7 in their control section, which kept trtol at
the analog default of 7 with XSPICE devices present and cut the CPU time by
about 40 %. The screen above shows that it was the larger part of the
stops, and no deck keeps it now.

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
three corners; the collapse decks kept 1e-3, as said above. Section 5 gives
the cause of these stops, and the fall testbenches now hold the fast fall
after the trip.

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
to 0.05 mV, so the deck kept the untrimmed testbench's shunt and the point
stayed a failed run.

The singular node lay inside a unit resistor of the first revision's DAC,
whose extracted array held 71 unit resistors of ten folded segments. With
the second revision's DAC the same point converges after gmin stepping, on
the schematic and on the extracted block (threshold 1.0796 V,
``signoff sim signoff/fustrim.toml drift --corner fast --at temp=-40 --at
vdd=3.6``). The drift sweep also stops at 1.03 V now, above core_ok's fall,
where its last points used to fall back to the transient start. The whole
grid was run again with this version (datasheet, section 6.1).

That rerun first failed at tt, −40 °C and 3.0 V. The operating point
converged, but the sweep point at 1.080 V, next to the trip in the 1 mV
coarse sweep, failed gmin and source stepping and the transient start
("trouble with node avdd"). Both a coarse step of 0.2 mV, as in the
untrimmed testbench, and an itl2 of 200 let that run finish. The deck takes
the 0.2 mV step, and the fine sweep now starts 1 mV from the coarse trip
instead of 5 mV, which keeps its length. Every one of the 45 grid points
and 100 samples then gave a threshold.

5. Time reversal after a fast fall
==================================

A rail that fell from the trip to 0.95 V within 1 us at the end of a
monitor-like run stopped every such run at reltol 1e-4 with "time reversal
in Icarus Shim VPI", with the clock running or stopped. ngspice takes every
event that falls inside its next analog step and runs the logic up to it
before it solves that step. The adc bridges posted each crossing after their
default delay of 1 ns, so a logic input event could lie up to 1 ns beyond
the last accepted time point. When the step that held the event was
rejected, ngspice cut it by 8 and restored its own event queue, but Icarus
had already run to the event and cannot go back. The fall of core_ok resets
the logic, whose outputs then switch the kit buffers and level shifters, and
that is where ngspice rejects steps.

In a monitor-like run at the typical corner, with the rail falling from
1.081 V at 17.5 us to 0.95 V at 18.5 us, ``eprint`` showed d_ok falling at
18.521231 us, the time that Icarus gave in the message, while the analog
time had been cut back to 18.520501 us, 0.73 ns before it.

The bridges into the logic now post a crossing after 1 ps, one tick of the
logic's time precision. An event then lies within a tick of an accepted time
point, and the shim accepts a request up to one tick behind its own time.
The screen below ran the fall and fall_stopped decks (section 6) at the
three corners with the fall moved by k times 23.7 ns for k from 0 to 7, at
reltol 1e-4, each deck as written by ``signoff sim`` on the schematics and
run as ``ngspice -b run.sp`` in its own folder, three at a time. The table
gives the runs of 8 that printed the message.

==============  =======  =========  ======  =========  ======  =========
Bridge delay    typical  typical,   slow    slow,      fast    fast,
                         no clock           no clock           no clock
==============  =======  =========  ======  =========  ======  =========
1 ns            1        0          5       7          8       8
1 ps            0        0          0       0          0       0
==============  =======  =========  ======  =========  ======  =========

Every run of the screen, those with the message included, asserted reset
after the fall and held it, because the shim only prints the message and
carries on. Sign-off voids a run that prints it. With the former pulse clock
and its 20 fF, the monitor-like run above and one with the fall at 33 us
printed the message with 1 ns bridges and ran through with 1 ps. At the
typical corner the 1 ps bridges left the monitor deck's code (14), cycle
count (61) and threshold (1.08109 V) unchanged.

The fall and fall_stopped testbenches hold this case in CI at every corner.
The rail of an armed monitor falls 145 mV in 1 us, from 1.095 V to 0.95 V,
through the trip and core_ok's falling level, and reset must be asserted and
still held 2 us later (figure reset_asserted). fall_stopped stops the clock
in its low phase 0.31 us before the fall, so only low, which clears the
release chain at once, and core_ok can reset the logic. Reset fell 0.254 us
to 0.271 us after the fall began at the three corners, the same in both
decks, because low resets the logic without the clock.

With the 1 ps bridges the three collapse decks run at the whole-circuit
settings, and all nine of their runs at the three corners ran through
(``signoff sim`` with ``--corner typ,slow,fast --schematic``), with the
thresholds of the other decks at each corner (1.0782 V, 1.0805 V and
1.0798 V). Under the former settings, with the clock of section 7, the
collapse deck stopped at the typical corner with "timestep too small" at
22.24 us, as the rail collapsed. The collapse decks take 1.6 to 1.9 times
their former CPU time.

6. Settled start and early end
==============================

The monitor, hysteresis, disturb and fall decks start with both supplies at
their corner values from the operating point, where por_n holds the logic in
reset, and release it at 1 us. The power-up orders have their own
testbenches (powerup, powerup_ramp and avdd_first), so these runs never meet
the avdd detector's regenerative decision. The operating point needs
ngspice's dynamic gmin stepping, which completes, and the run never falls
back to the transient start. At the typical corner every level shifter
output, ok_b_h, avdd_ok_h and core_ok sat within 2 mV of its rail from 0 to
1 us, and rst_n, ready and the code were at their reset values. The monitor
deck saves these nodes, and its measurement fails unless every latch output
starts within a tenth of avdd of a rail and core_ok starts high. At the
three corners they started within 0.4 mV of their rails. The kit's rppd
model prints vmax warnings during the gmin steps, as it does in the
untrimmed testbench, and none in the transient.

The monitor deck ends 1 us after low trips. ngspice's ``stop when`` halts
the run when low passes 0.6 V with the rail below 1.0951 V, and a second
stop 1 us later ends it. A run whose low never trips goes on to 50 us, 1 us
after the ramp ends at 1.065 V. The analysis is resumed only when the trip
stopped it, because ``resume`` after an analysis that ended or failed starts
it again, as it did once after a stop on an error. The stop prints "Too many
iterations without convergence" and "simulation interrupted", which is how
ngspice reports a requested stop, and sign-off does not void the run. The
hysteresis deck ends the same way, 1 us after low clears on the rising ramp.
Section 12 later dropped the resume: the monitor and monitor_ov_off decks
now end where the UV trip stops them, and the hysteresis decks run to the
end of their stimulus.
On the same netlist at the typical corner the settled monitor deck gave the
code (14), cycle count (61) and threshold (1.08109 V) of the former 55 us
deck.

The disturb deck runs its sequence 3 us earlier. The ripple runs from 21 us
to 26 us and the step comes at 33 us, so its measurement takes ``--ripple
21e-6 27e-6 --step 33e-6``. It also takes the 20 ns maximum step of the
other decks in place of 5 ns, because the truncation error holds the step
near 8 ns through the ripple. At the typical corner the rail still reached
1.1200 V and 1.1800 V in the ripple, the reset delay moved from 0.14983 us
to 0.14981 us, and the CPU time fell from 47.3 s to 34.6 s.

7. Clock source
===============

Most time steps of a whole-circuit run came from the clock. The pulse
source's corners restarted the step at every edge, and the 20 fF on clk,
4 ps with its 200 ohm, held the steps short through each edge. A settled
monitor run took 250 to 400 time points a microsecond whether the logic
moved or not. The clock is now a smooth 4 MHz wave with edges of about 5 ns
from a behavioural source, through the same 200 ohm and without the
capacitor, which stood for the logic's clock input and shaped nothing at
5 ns. The table below gives the settled monitor deck at the typical corner
(schematics of the compact trim DAC, reltol 1e-4, 1 ns bridges, one or two
runs at a time).

======================  ===========  ============
Clock                   CPU (s)      Time points
======================  ===========  ============
pulse, 20 fF            49.9         10,513
pulse, no capacitor     35.1         6,251
smooth, 20 fF           81.4         15,401
smooth, no capacitor    26.0         4,012
======================  ===========  ============

All four gave code 14, 61 cycles and 1.08109 V. The bridge sees a smooth
edge at the time point after its crossing, up to 20 ns late, far inside the
125 ns half period. A deck stops the clock in a low phase by setting the
parameter clock_stop.

8. Tolerance of the settled decks
=================================

With the settled start the monitor and hysteresis decks no longer meet the
detector's decision that called for reltol 1e-4. Five mismatch samples at
the slow and fast corners ran both decks at reltol 1e-4, at 1e-3, and at
1e-3 with trtol 7 (``signoff sim`` with ``--corner slow,fast --samples 5
--schematic``, three runs at a time, schematics of the compact trim DAC).
Every variant calibrated each sample to the same code (13 to 15 at the slow
corner, 12 to 14 at the fast one). The table gives the largest difference
from reltol 1e-4 over the ten samples, and the CPU time of one run at the
typical corner.

=========================  ==============  ==============  =================
Tolerances                 Threshold (mV)  Hysteresis      CPU, monitor and
                                           (mV)            hysteresis (s)
=========================  ==============  ==============  =================
reltol 1e-4, trtol 1       reference       reference       29.7, 36.7
reltol 1e-3, trtol 1       0.0010          0.0016          21.3, 29.3
reltol 1e-3, trtol 7       0.038           0.043           16.1, 25.3
=========================  ==============  ==============  =================

Both looser variants meet the bar of 0.05 mV of threshold and 0.1 mV of
hysteresis, but reltol 1e-3 did not let every run finish. In the full round
of the monitor deck at reltol 1e-3 and trtol 1, 20 samples at each corner,
slow sample 7 stopped at 33.59 us with "timestep too small", on the ramp at
1.0804 V, where the comparator decides. The same deck at reltol 1e-4 ran
through and read 1.08037 V. The settled decks therefore keep the
configuration's reltol of 1e-4, and the comparator's decision at the trip
joins the detector's at power-up (section 9) as a place where the looser
tolerance stops runs.

9. The detector's NaN under looser tolerances
=============================================

The stop of section 3, a Newton iterate that turns to NaN at the avdd
detector's decision, was looked for again in a bounded attempt. The deck is
the former monitor power-up, avdd and vcore from 0 to full in 2 us, cut to
3 us at fast_cold (ff, 3.6 V, -40 C, bcs passives), reltol 1e-3 and trtol 7,
schematics, 60 runs of each variant, each as ``ngspice -b run.sp`` in its
own folder. The table gives the runs that stopped with "timestep too small",
all between 0.68 us and 0.93 us while avdd rises, or between 1.94 us and
2.21 us around the detector's decision.

===============================================  ===============  =====
Variant                                          Varied by        Stops
===============================================  ===============  =====
pulse clock, 20 fF, 1 ns bridges (as before)     clock delay      6
pulse clock, 20 fF, 1 ps bridges                 clock delay      7
pulse clock, no capacitor, 1 ps bridges          clock delay      5
smooth clock, 20 fF, 1 ps bridges                clock delay      9
smooth clock, no capacitor, 1 ps bridges         avdd ramp start  7
pulse clock, 20 fF, 1 ps bridges                 avdd ramp start  4
smooth clock, no capacitor, linear resistors     avdd ramp start  2
===============================================  ===============  =====

The clock delay was k times 0.113 ns and the avdd ramp start k times
1.13 ns, for k from 0 to 59. With the smooth clock and no capacitor, a clock
delay varies nothing in the analog part before por_n releases, and those 60
runs were one run repeated (no stop), so that variant was screened by the
avdd ramp instead. The linear resistors stand in for every rppd (r3_cmc)
with its sheet resistance, heads and area capacitance. Neither the clock,
the bridge delay nor the rppd model is the cause, although the rppd model
may add to it, and the device that returns the NaN was not found. Every
whole-circuit deck keeps reltol 1e-4.

10. The window crossing in the monitor runs
===========================================

The monitor deck now crosses the OV window before the UV ramp. Once armed,
the rail climbs to 1.40 V, which raises the OV flag, falls to 1.365 V and
then at 1 mV/us to 1.335 V, and the OV release is read where high_b rises.
The rail then falls to 1.095 V and on to the UV ramp as before. The
calibration of the typical deck on the extracted blocks, cut at 17.5 us,
took 145 s of CPU against 76 s for the one-channel deck of commit c78cc26,
both run on the same shared machine. Both DACs switch at the same clock
edges in the search, so the time points hardly changed (3,011 against
2,940 accepted), but each costs about 1.8 times as much with the second DAC,
and the armed part is longer by the OV crossing.

Each variant below ran the same typical deck to its end, two or three at a
time on a machine shared with other work, with ``rusage all``.

=============================  =========  ===========  ========  =========
Deck                           Accepted   Iterations   CPU (s)   OV, UV
                               points                            (V)
=============================  =========  ===========  ========  =========
maximum step 20 ns, trtol 1    6,254      not printed  232       1.351758,
                                                                 1.081365
maximum step 50 ns, trtol 1    4,251      20,212       206       1.351758,
                                                                 1.081365
maximum step 100 ns, trtol 1   3,627      19,087       216       the same
maximum step 50 ns, trtol 7    2,985      15,846       145       1.351759,
                                                                 1.081366
=============================  =========  ===========  ========  =========

The calibration takes most of the iterations, at the level shifters' and
DACs' switching, and the armed ramps are limited by the maximum step. The
deck now takes 50 ns. trtol 7 (``option xtrtol=7``) was tried on the 60
mismatch runs of the threshold rows, and sample 3 at the typical corner
stopped with "timestep too small" at 38.32 us, on the OV ramp where that
sample's OV comparator decides, as reltol 1e-3 had stopped one run at the
UV decision (section 8). The screen was stopped there and the deck keeps
trtol 1.

Two more variants were tried on the typical deck and left. Cutting the OV
ramp short in the control section (stop when high_b rises, ``alter`` the
rail's PWL to go on for 2.5 us and then fall to the UV ramp, ``resume``)
took the run's end from 70.7 us to 56.7 us and its time points from 4,245
to 3,962, with the same thresholds, but its CPU time (206.8 s) could not be
told from the plain deck's (202.6 s), because the calibration holds most of
the iterations. Its first stop also met a step that did not converge, so
the plain stimulus stays. The trapezoidal method (``method=trap`` in place
of gear) took 160 s of analysis against about 200 s, with the same code,
thresholds (1.08131 V, 1.3517 V) and cycle count, but it was run once and
not screened over the mismatch samples, so the decks keep gear.

The CPU time on this machine is about twice that of the earlier CI runs'.
The one-channel monitor deck of commit c78cc26 took 88.3 s of user time
here at the typical corner, run beside the two-channel deck (202.6 s) and
nothing else, where the CI run of commit 21e0d43 gave it 39.6 s.


11. Operating point of the settled decks
========================================

The settled decks solve their operating point with the logic in reset. In
the one-channel decks and in the first two-channel ones, ngspice's direct
Newton solve failed and dynamic gmin stepping completed it. In the CI run of
commit 40e7197, typical mismatch sample 19 of the monitor failed dynamic and
true gmin stepping and source stepping, with "singular matrix" at an
internal node of an rppd segment in the OV DAC's reference chain (the
degeneration of the NMOS that feeds its PMOS diodes) and voltages over the
rppd model's vmax on many DAC segments. Its transient fallback converged,
but the first time step then failed, and the run gave no value.

The order in which the solver meets the level shifters' latches decides
this, so nodesets that start the latches on the side of the reset were
tried, each as an operating point alone on every settled run of that CI
run (63 monitor runs and the hysteresis, OV hysteresis, disturb, fall and
ov_en-low decks at their corners), run from the run folders with ``op`` in
place of the transient.

=====================================  =========  ===============================
Nodesets                               Runs       Runs that failed every stepping
=====================================  =========  ===============================
none (commit 40e7197, its CI run)      79 of 79   typical sample 19
all fifteen shifters (eac8f2e)         64 of 79   typical sample 11
ov_off's shifter alone                 40 of 79   typical sample 17
the ten trim shifters at code 16       79 of 79   none
=====================================  =========  ===============================

The Runs column counts the runs that had finished when each screen was
stopped or ended, and every run that converged did so by dynamic gmin
stepping.

The settled decks then set the ten trim shifters (``settled_start.inc``),
until the nodesets of section 12 replaced them.
The CI run of commit eac8f2e still had the nodesets of all fifteen shifters,
and its typical sample 11 gave no value.


12. CPU time of the two-channel decks
=====================================

The CI run of commit 6ae6903 took 437.9 CPU-minutes against a budget of 200,
and the 63 monitor runs were about half of it. A profile of the typical
monitor run showed about half of its time in the kit's PSP model and 4 % in
the rppd model. Magic writes every finger of the drawn trim DAC and comparator
as a transistor of its own, 197 in all with 16 shorted dummies, and both
cells are placed twice. ``layout/reduce.py`` now merges the parallel fingers
of each Magic netlist into one instance with m set to their count, and drops
the dummies, as the LVS match does, which leaves 51 instances. The fustrim
configuration simulates that netlist (``extracted`` of each drawn cell), and
signoff matches it to the schematic. The block configurations still simulate
Magic's own.

The kit scales threshold and mobility mismatch with 1/sqrt(m w l), so a
merged group keeps the spread of its fingers' sum. Its 3 nm width and length
mismatch is drawn once a group rather than once a finger, which overstates
those two terms by up to sqrt(32) for the largest group. For the 1 um long
DAC sources that is 0.3 % of a group's current, about 0.05 LSB at the top
bit, so the mismatch rows are slightly pessimistic on this netlist.

The typical monitor deck was run on both netlists, two at a time, with
``rusage all``. The table below gives the figures.

=========================  ==========  ===========  ========  ==============
Netlist                    Iterations  Accepted     CPU (s)   UV, OV (V)
                                       points
=========================  ==========  ===========  ========  ==============
Magic's                    20,212      4,251        171       1.08131, 1.3517
DAC merged                 20,404      4,280        110       1.08132, 1.3517
=========================  ==========  ===========  ========  ==============

The truncation tolerance and integration method were then tried on the
merged netlist, three or four decks at a time. The CPU times of those runs
varied by a fifth with the load, so the iteration counts are the figure to
compare. Every variant gave code 14 on both channels and the same thresholds
to 0.01 mV.

=============================  ==========  ===========
Variant                        Iterations  Accepted
                                           points
=============================  ==========  ===========
gear, trtol 1                  20,404      4,280
trapezoidal, trtol 1           17,675      3,513
gear, trtol 3                  17,239      3,432
trapezoidal, trtol 3           15,375      2,923
=============================  ==========  ===========

The trapezoidal rule at trtol 3 went into a screen of the whole
configuration. It stopped slow mismatch sample 12 of the monitor with
"timestep too small" at 70.1 us, at its UV decision. The same run folder ran
to the end under gear at trtol 3 and under the trapezoidal rule at trtol 1
(1.08087 V and 1.35099 V both times). Gear at trtol 3 then went into the CI
run of commit 1b0cdd9 and stopped four runs the same way: typical samples 10
and 15 of the monitor at 70.3 us and 37.4 us (the UV and OV decisions), the
OV hysteresis deck at the slow corner at 34.9 us, and the collapse_both deck
at the fast corner at 22.3 us. Each ran to the end from the same folder at
trtol 1, so the whole-circuit decks keep ngspice's trtol of 1, as before.
The powerup and collapse decks take the monitor's 50 ns maximum step. On the
merged netlist the typical powerup deck took 34,003 iterations at 20 ns and
29,333 at 50 ns, with the same figures.

The operating point of section 11 failed again. The merged netlist, and
then the vgp pull-up of the trim DAC, each changed the order of the
mismatch draws, and with it the samples whose operating point failed every
gmin and source stepping: typical sample 3 and slow sample 16 of the monitor
and typical sample 15 of the untrimmed deck in the screen, then typical
samples 8 and 11 of the monitor and typical sample 16 of the untrimmed deck
in the CI run of commit 1b0cdd9, with nodesets on both DACs' bias lines
added by then. Hand-picked nodesets had fixed one set of samples and broken
another before, so every named net of the analog part now starts at its
typical operating point. ``benches/settled_nodes.py`` solves the operating
point of a typical run folder and writes its 182 named nets as nodesets
(``make nodesets``), leaving out Magic's place-named nets and the kit
devices' inner nodes. The settled decks include the monitor's
(``settled_nodes.inc``) and the untrimmed deck its own
(``untrimmed_nodes.inc``). Every settled run folder of that CI run was
solved again as an operating point alone. The table below gives the
result.

=====================================  ========  ===========  ==============
Nodesets                               Runs      Converged    Failed every
                                                 at once      stepping
=====================================  ========  ===========  ==============
shifters and DAC bias lines (monitor   77        none         3
and other settled decks)
every named net (monitor and other     79        26           none
settled decks)
every named net (untrimmed deck)       60        43           none
=====================================  ========  ===========  ==============

The runs that did not converge at once converged by dynamic gmin stepping,
but for typical sample 17 of the monitor, which took true gmin stepping.
The four monitor samples of that CI run that gave no value (8, 10, 11 and
15) then ran to the end at trtol 1 with the new nodesets.

The next CI run, of commit 2479149, was stopped once every fast-corner run
of the monitor had stopped with "timestep too small" at 69.7 us to 71.3 us,
at the first step after the resume that carried each run 1 us past its UV
trip. Fast sample 1 ran to the end from its run folder without the
nodesets, and stopped again with them. That points at ngspice applying the
nodesets again when an analysis is resumed, where the typical corner's
levels are too far from the fast corner's (3.6 V). The source of ngspice
was not read to confirm it. The typical and slow runs had met no trouble. The monitor and monitor_ov_off decks now end where the UV trip
stops them, without a resume, and the two hysteresis decks run to the end
of their stimulus. The rail's slope at a trip is read over the microsecond
that ends 0.5 us before it, because the decision itself pulls the rail by
about 50 uV through its 1 ohm source. In the screen
before it, fast sample 5 of the monitor wrote its data, its log ended
normally, and yet it gave no value. Its cause was not found.

A few more variants were tried and left:

* A 100 ns maximum step took the typical monitor deck from 15,286 to 14,111
  iterations, and 200 ns stopped converging at 46 us.
* Behavioural drivers in place of the 15 kit buffers on the control lines
  took a 30 us cut of the monitor deck from 59.9 s to 56.3 s of CPU.
* A coarse untrimmed sweep in 1 mV steps, then 0.2 mV steps within 1 mV of
  its trip, took 386 s of CPU for the 20 typical samples against 312 s for
  the single sweep, because of the second operating point. The single sweep
  now spans 1.14 V to 1.04 V in place of 1.2 V to 1.03 V.

CPU time rises with the number of decks that run at once on this machine.
The 30 us cut of the typical monitor deck took 59.9 s alone and 72 to 80 s
(75.8 s on average) with eight copies at once, which is how signoff runs
them on eight cores.
The CI run of commit b079ee3 then ended with exit 0, every whole-circuit
run giving its figures, in 42 minutes of wall time and 288.4 CPU-minutes,
against 437.9 for commit 6ae6903 and the budget of 200. Its 63 monitor runs
took 133 s each on average, eight at a time, about half of the whole. The
budget stays unmet (``signoff/pending``, row ci_time). What is left is the
kit's PSP model, evaluated for some 350 transistors at every Newton
iteration, over about 20,000 iterations a monitor run. More than half of
them fall in the first 20 us, in the 15 or so code changes of the
calibration, where the level shifters and both DACs switch at once.
