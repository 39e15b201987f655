Down shifter design notes
=========================

1. Delay measured from the middle of the ok_h edge
--------------------------------------------------

The pull-down switches when ok_h is still far below avdd/2, so a delay taken
from ok_h at avdd/2 came out negative for the falling output. The testbench
now takes each delay from the start of the ok_h edge (10 % of its swing) to
low at vcore/2.

2. Supply gating
----------------

The inverter became a NAND of ok_h and avdd_ok_h, so low stays high until the
supply check reports avdd good. The series pull-down devices were made twice
the old single width to keep the falling delay, and ok_h drives the device
next to the output because it is the late input. The delay at 1.0 V stayed
below 10 ns at every corner.
