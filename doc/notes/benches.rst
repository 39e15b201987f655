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
