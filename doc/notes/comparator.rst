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
