level_shifter design notes
==========================

1. Low output floated at power-up
---------------------------------

The first cut had only the hv NMOS pull-downs and the cross-coupled PMOS
loads, with MIM caps to skew the latch. With vcore at 0 both pull-downs are
off, so once out_b_h went high nothing drove out_h. The gates that out_h
drives coupled it up during the avdd ramp, and it powered up at 1.33 V at the
typical corner. A pair of weak cross-coupled hv NMOS keepers was added, the
one on out_h twice as wide, so the low side is driven in every state. out_h
now powers up within 0.1 uV of avss at all three corners and in 20 mismatch
samples at each.

2. Flip margin at 1.0 V
-----------------------

With pull-downs of 2 um / 0.45 um against loads of 0.3 um / 1 um the latch did
not flip at vcore = 0.9 V at the slow corner, which left about 0.1 V of margin
at the 1.0 V requirement. The pull-downs were widened to 4 um and the loads
lengthened to 2 um. The latch now flips down to 0.85 V at the slow corner.

3. Power-up skew margin
-----------------------

Without the two MIM caps the latch powers up with out_h high at every corner,
because the DAC switch gates on out_h couple it towards avdd during the ramp.
With the caps at 6 um x 6 um out_h powers up low in every case tried. The
margin was checked by shrinking both caps in 20-sample mismatch runs: 4.25 um
still powered up low at all three corners, 3 um failed in some samples, and
2 um failed in all of them.
