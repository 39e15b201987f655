======================
fustrim verification
======================

1. Testbenches
==============

Every testbench is a plain ngspice deck under ``benches/``. Whole-circuit
decks include ``whole_circuit.inc``, which runs the control logic as its RTL
through d_cosim and Icarus. The reference reaches the monitor through 1 kohm,
the bias current is 0.6 V over an rppd resistor of 300 kohm, and the clock
and power-on reset come through 200 ohm with 5 ns and 10 ns edges. Kit
sg13g2_buf_1 cells on vcore drive the level shifters and read low. Decks of
the analog part alone include ``analog_harness.inc`` and tie the control
inputs. ``measure.py`` reads the waveforms of the whole-circuit decks and
prints a figure only when the sequence that it needs has happened.

The kit's MOS models compute junction areas and perimeters from w and ng when
they are left at zero, as in every hand-written block here. An operating
point of the comparator showed as = 7.2 pm2 and ad = 5.7 pm2 on its 30 um
input device.

The collapse testbenches run the logic through a wrapper of their own,
``fustrim_ctrl_collapse.sv``, because RTL in d_cosim keeps its state when
the core rail collapses. A rising scramble input loads the state that
flip-flops could wake in (armed at code 3), unless the logic's asynchronous
reset is asserted at that moment, as it is when core_ok holds it. With
core_ok tied high, as before the supply check, the collapse testbench arms
at code 3 and trips at 1.0364 V at the typical corner.

The avdd_first testbench reads the vref pin current from 10 us to 19 us,
with avdd up and vcore at 0. During the first 8 us after avdd rises the pin
sinks up to 8.7 uA while the trim DAC's references and the level shifters
settle, and the current falls under 10 nA by 10 us (typical corner).

Two decks start from full supplies rather than from zero, and their
operating point can need ngspice's transient start, which the sign-off run
notes. The untrimmed deck carries a 1 Tohm shunt on every node, which left
its figure unchanged and brought the transient starts from 3 of 60 samples
to 1 of 60 in the runs tried. Every latch in that deck has its inputs driven,
so a transient start settles to the state that the inputs set. The
sense_mux deck starts with both switches open, so sense has no DC path. A
shunt there would add more current than the leakage that it measures, so
that deck keeps the transient start and measures only after the switches
have been driven.

Thresholds are read on low, the logic's input, at half the rail. The rail
falls at 1 mV/us from 1.095 V to 1.065 V for a falling trip, and rises at
1 mV/us from 1.085 V to 1.115 V for a rising one.

2. CPU time
===========

The table below gives the CPU time of one run of each testbench at the
typical corner, from ``signoff sim signoff/fustrim.toml BENCH --corner typ
--samples 0`` on the schematics with the supply check, eight runs at a time
on this machine, one ngspice thread a run. The budget is the plan's where
it gives one.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Circuit
     - CPU time (s)
     - Budget (s)
   * - monitor
     - whole circuit
     - 66
     - 60
   * - hysteresis
     - whole circuit
     - 88
     - 100
   * - disturb
     - whole circuit
     - 76
     - 60
   * - powerup
     - whole circuit
     - 86
     - 100
   * - powerup_ramp
     - whole circuit
     - 135
     -
   * - avdd_first
     - whole circuit
     - 89
     -
   * - collapse, collapse_both, collapse_search
     - whole circuit
     - 106, 109, 113
     -
   * - untrimmed
     - analog part
     - 7 (143 for 20 samples)
     - 10
   * - supply
     - analog part
     - 6
     - 30
   * - trim_dac
     - bias tree, trim DAC, RS
     - 42
     -
   * - supply_check
     - supply check
     - 11
     -
   * - comparator
     - comparator, down shifter
     - 5
     -
   * - level_shifter, sense_mux, divider, down_shifter
     - one block each
     - 1 to 4
     -

The monitor testbench is 10 % over its budget and the disturb testbench
27 % over. Both run the whole circuit at a 20 ns and 5 ns step limit, and
the disturb ripple needs the shorter limit over the whole 40 us run. The
slow corner takes about 1.4 times as long as the typical one.

3. Rows of the project's own
============================

The block testbenches hold the review's findings and the block budgets as
rows of ``signoff/fustrim.toml``. The design review table names the row
that covers each finding.
