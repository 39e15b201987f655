trim_dac design notes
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
