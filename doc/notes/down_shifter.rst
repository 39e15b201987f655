Down shifter design notes
=========================

1. Delay measured from the middle of the ok_h edge
--------------------------------------------------

The pull-down switches when ok_h is still far below avdd/2, so a delay taken
from ok_h at avdd/2 came out negative for the falling output. The testbench
now takes each delay from the start of the ok_h edge (10 % of its swing) to
low at vcore/2.
