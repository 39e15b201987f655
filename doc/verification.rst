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

Thresholds are read on low, the logic's input, at half the rail. The rail
falls at 1 mV/us from 1.095 V to 1.065 V for a falling trip, and rises at
1 mV/us from 1.085 V to 1.115 V for a rising one.

2. CPU time
===========

The table below gives the CPU time of one run of each testbench at the
typical corner, from ``signoff sim signoff/fustrim.toml BENCH --corner typ
--samples 0`` on the first-cut schematics, one ngspice thread a run. The
budget is the plan's where it gives one.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Circuit
     - CPU time (s)
     - Budget (s)
   * - monitor
     - whole circuit
     - 59
     - 60
   * - hysteresis
     - whole circuit
     - 83
     - 100
   * - disturb
     - whole circuit
     - 67
     - 60
   * - powerup
     - whole circuit
     - 77
     - 100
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
   * - comparator
     - comparator, down shifter
     - 5
     -
   * - level_shifter, sense_mux, divider, down_shifter
     - one block each
     - 1 to 4
     -

The disturb testbench is 12 % over its budget. Its ripple needs a 5 ns
step limit over the whole 40 us run.

3. Rows of the project's own
============================

The block testbenches hold the review's findings and the block budgets as
rows of ``signoff/fustrim.toml``. The design review table names the row
that covers each finding.
