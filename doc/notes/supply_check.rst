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
