======================
fustrim verification
======================

1. Testbenches
==============

Every testbench is a plain ngspice deck under ``benches/``. Whole-circuit
decks include ``whole_circuit.inc``, which runs the control logic as its RTL
through d_cosim and Icarus. The reference reaches the monitor through 1 kohm,
the bias current is 0.6 V over an rppd resistor of 300 kohm, and the clock
and power-on reset come through 200 ohm. The clock is a smooth 4 MHz source
with edges of about 5 ns, and power-on reset has 10 ns edges. Kit
sg13g2_buf_1 cells on vcore drive the level shifters and read low. Decks of
the analog part alone include ``analog_harness.inc`` and tie the control
inputs. ``measure.py`` reads the waveforms of the whole-circuit decks and
prints a figure only when the sequence that it needs has happened.

The logic reads each core-domain input at half the rail through an XSPICE
adc bridge, which passes a crossing on after 1 ps. With the bridge's default
of 1 ns a rejected analog step could fall inside that delay after Icarus had
already moved, and the run stopped with "time reversal in Icarus Shim VPI"
(testbench notes, section 5). The por and low bridges feed their output
back to their input as 0.05 of the rail, so these inputs change at 0.55 of
the rail when rising and 0.45 when falling. Their buffers sit near half the
rail while unpowered, and hold the last level there instead of toggling the
logic at every time step. The buffers in front of the por and low bridges
each drive 5 fF, the logic's input and wire load.

Every whole-circuit deck, the collapse decks included, runs at the
configuration's relative tolerance of 1e-4, with the truncation tolerance
that ngspice sets when XSPICE devices are present (1 instead of 7), and with
1 Tohm from every node to ground. Under 1e-3 and a truncation tolerance of
7 runs stopped now and then with "timestep too small" at the avdd
detector's decision during power-up, after a Newton iterate turned to NaN,
and a monitor run that starts settled stopped once in 60 under 1e-3 at the
comparator's decision on the ramp. The testbench notes (sections 3, 8 and 9)
give the screens.

The monitor, monitor_ov_off, hysteresis, ov_hysteresis, disturb and fall
testbenches start with both supplies settled and power-on reset low at the
operating point, because the power-up orders have testbenches of their own
(powerup, powerup_ramp and avdd_first). The monitor measurement fails
unless every level shifter output and the supply check's latches start at
their rails with core_ok high. The monitor, hysteresis and ov_hysteresis
decks end 1 us after the trip that they measure, which is before the
8-cycle release of rst_n or ov.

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
settle, and the current falls under 10 nA by 10 us (typical corner, first
revision's DAC).

The powerup testbench brings the rail back after its falling trip and
pulses power-on reset at 83 us, so a second calibration runs with every bias
long settled. refin against vref when low is sampled for the first decision
(the 14th clock edge after search rises, two synchroniser edges before the
bit is judged) is compared with the same reading in that second calibration,
which gives the row dac_first_decision.

The untrimmed and drift decks sweep the rail from 1.2 V down to 1.03 V, above
core_ok's fall near 1.01 V. Their sweeps once went on to 0.95 V, where the
supply check's latch has no solution left on its former branch, and that
sweep point fell back to ngspice's transient start. Their operating points
now converge by gmin stepping, and the untrimmed measurement fails unless
every avdd-domain latch output sits within 10 % of avdd of a rail over the
whole sweep. The sense_mux deck starts with both switches open, so one
comparator input node has no DC path, and its operating point fell back to
the transient start. A 1 Tohm resistor on that node alone gives it one. It
moves the node by under 2 uV in the 0.25 us injection windows and does not
touch the node whose leakage is measured.

Thresholds are read on low, the logic's input, at half the rail. The rail
falls at 1 mV/us from 1.095 V to 1.065 V for a falling trip, and rises at
1 mV/us from 1.085 V to 1.115 V for a rising one. A deck that ends on the
falling ramp stops 1 us after it with the rail held at 1.065 V, so the rail
never reaches core_ok's level of about 1.007 V after the measurement. A
falling trip below 1.065 V is then a failed measurement. OV thresholds are
read on high_b in the same way. The OV release is read with the rail
falling at 1 mV/us from 1.365 V to 1.335 V after a climb over the trip, and
the OV rising trip with the rail rising at 1 mV/us from 1.36 V to 1.39 V.
The monitor deck crosses the OV window before its UV ramp. The fall and
fall_stopped testbenches instead take the armed rail from 1.095 V to 0.95 V
in 1 us, through the trip and core_ok's level, with the clock running and
stopped, and read that reset is asserted and stays asserted.

The supply_check testbench ramps avdd up and down over 1 ms, returns it from
0 in 10 us, and dips it to 1.0 V over 100 us with a 2 us return. It then
ramps vcore over 1 ms with avdd present.

2. CPU time
===========

The table below gives the wall time of the typical run of each testbench
in two CI runs of the two-channel monitor on this eight-core machine, read
from the times of the first and last files of each testbench's ``typ``
folder. In both runs signoff ran eight testbench runs at a time, one
ngspice thread each, so a run's wall time is close to its CPU time, which
eight runs at once raise by about a quarter against a run alone (testbench
notes, section 12). The run of commit 6ae6903 simulated Magic's netlists of
the comparator and trim DAC, and that of commit b079ee3 the same netlists
with their parallel fingers merged, the trim DAC with its vgp pull-up. Runs
in CI counts the corners and mismatch samples that the rows of the
configuration call for. The first revision's column holds the earlier
figures on its extracted comparator and trim DAC, with the decks and
settings of commits 296aec1 and bc1f178 (910376b for the model, noise,
logic and flow benches, the flow as the wall time of its two-core run). The
budget is the plan's where it gives one.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Circuit
     - Runs in CI
     - CI run of commit 6ae6903, wall (s)
     - CI run of commit b079ee3, wall (s)
     - First revision, extracted (s)
     - Budget (s)
   * - monitor
     - whole circuit
     - 63
     - 179
     - 143
     - 203
     - 60
   * - hysteresis
     - whole circuit
     - 3
     - 174
     - 146
     - 282
     - 100
   * - disturb
     - whole circuit
     - 3
     - 246
     - 178
     - 211
     - 60
   * - powerup
     - whole circuit
     - 8
     - 325
     - 180
     - 255
     - 100
   * - powerup_ramp
     - whole circuit
     - 3
     - 334
     - 168
     - 413
     -
   * - avdd_first
     - whole circuit
     - 3
     - 269
     - 161
     - 255
     -
   * - collapse
     - whole circuit
     - 3
     - 338
     - 196
     - 146
     -
   * - collapse_both
     - whole circuit
     - 3
     - 371
     - 223
     - 167
     -
   * - collapse_search
     - whole circuit
     - 3
     -
     - 173
     - 176
     -
   * - fall
     - whole circuit
     - 3
     -
     - 102
     -
     - 168
   * - fall_stopped
     - whole circuit
     - 3
     -
     - 104
     -
     - 160
   * - ov_hysteresis
     - whole circuit
     - 3
     -
     - 136
     -
     - 179
   * - monitor_ov_off
     - whole circuit
     - 1
     -
     - 109
     -
     - 135
   * - untrimmed
     - analog part
     - 60
     -
     -
     - 15
     - 10
   * - supply
     - analog part
     - 1
     - 56
     - 38
     - 19
     - 30
   * - trim_dac
     - bias tree, trim DAC, RS
     - 3
     - 15
     - 29
     - 148
     -
   * - trim_dac_unit
     - bias tree, trim DAC, RS
     - 60
     -
     -
     - 10
     -
   * - supply_check
     - supply check
     - 3
     - 25
     - 26
     - 10
     -
   * - comparator
     - comparator, down shifter
     - 23
     - 12
     - 7
     - 6
     -
   * - level_shifter
     - level shifter
     - 3
     - 5
     - 6
     - 3
     -
   * - sense_mux
     - sense switches
     - 3
     - 3
     - 4
     - 3
     -
   * - divider
     - divider
     - 20
     - 0
     - 0
     - 1
     -
   * - down_shifter
     - down shifter
     - 3
     - 1
     - 2
     - 2
     -
   * - model
     - blocks, analog part, Verilog-A model
     - 3
     -
     - 84
     - 41
     - 60
   * - noise
     - comparator, divider, RS
     - 3
     - 6
     - 3
     - 3
     -
   * - logic
     - RTL in Icarus
     - 1
     -
     - 63
     - 3
     - 60
   * - flow
     - logic, stock flow and STA
     - 1
     - 75 (wall, 2 cores)
     - 184
     - 360
     -


The CI run of commit b079ee3 took 288.4 CPU-minutes, as ``.ci/run`` prints
it, and 42 minutes of wall time (section 6). The 63 monitor runs took 133 s
of wall time each on average, some 140 minutes of the whole, so the budget
of 200 CPU-minutes is not met (``signoff/pending``, row ci_time). The CI run
of commit 6ae6903 took 437.9 CPU-minutes. The merged netlists of the drawn
cells, the 50 ns maximum step of the power-up and collapse decks, the
shorter untrimmed sweep and the end of the monitor runs at their UV trip
account for the difference (testbench notes, section 12).

The one-channel CI run of commit 21e0d43 (section 6) took 99.0
CPU-minutes, as ``.ci/run`` prints it, against the budget of 200, and 13.7
minutes of wall time on eight cores. Its monitor configuration's specification check took 744 s of wall
time, and the 63 monitor runs at about 40 s each are some 42 CPU-minutes of
it. Runs that share the machine vary by about 15 % (the collapse_search deck
took 66.7 s and 56.8 s in two rounds on the schematics). Four changes set
the whole-circuit figures. The monitor, hysteresis, disturb and fall decks
start with both supplies settled and release the power-on reset at 1 us,
and the monitor and hysteresis decks end 1 us after their last trip. The
clock no longer restarts or holds short the time step at each edge, which
took 49.9 s down to 26.0 s on the settled monitor deck. The disturb deck
takes the 20 ns maximum step of the other decks in place of 5 ns (47.3 s to
34.6 s, the same reset delay to 0.02 ns). The collapse decks now run at the
whole-circuit settings, 1.6 to 1.9 times their former CPU time, because the
former settings stopped the collapse deck at the typical corner (testbench
notes, section 5). Looser tolerances were screened and left (testbench
notes, section 8). The compact DAC's 1,294 extracted capacitors, against
about 7,400, cost the whole-circuit decks about half again of their
schematic time, where the first revision's cost four to five times.

The decks that hold the extracted trim DAC choose KLU (``.option klu`` in
the analog harness and the trim DAC circuit), because its coupling
capacitors fill in the default solver's matrix. The trim DAC testbench
itself runs under SPARSE 1.3, because with the off_h inverter in the drawn
cell KLU's refactorization left Newton unable to converge at its first code
change (trim DAC notes, section 2.6). The other block testbenches keep the
default solver, under which the comparator testbench took 6 s against 497 s
under KLU. The CI run and its wall time are given in section 6.

Three earlier attempts on the first revision's CI time are kept here. KLU in
the decks that hold the extracted DAC took the CI run from 67 to 53 minutes
and was kept. A code period of 1 us in place of 2 us in the trim DAC sweep
was tried and left, because the midscale level moved by 0.09 mV and the vref
pin current at code 16 from 75.6 nA to 50.3 nA, so the references had not
settled. The former tolerances, reltol 1e-3 and trtol 7, took 1.9 times less
CPU time but stopped 25 of 720 screen runs (testbench notes, section 3).

3. Rows of the project's own
============================

The block testbenches hold the review's findings and the block budgets as
rows of ``signoff/fustrim.toml``. The design review table names the row
that covers each finding.

Three more rows guard the model and the noise estimate. model_divider_ratio
holds the divider ratio that the model bench fits to within 0.1 % of 5/9,
so a divider wired one unit off fails it (the planted divider-tap fault).
rppd_thermal_noise holds the noise power of a lone rppd resistor in
``.noise`` to within 10 % of 4kTR, the check that the estimate sees the
resistors' thermal noise. comparator_noise holds the 3 sigma estimate at
the rail to the plan's budget of 0.5 mV (comparator design notes, section
5).

The OV channel added the rows in the table below, all of them the project's
own. The supply testbench's locked row supply_current now holds the current
of both channels at code 16. The results are those of the CI run of commit
b079ee3, over every corner and sample that the row calls for. The design
review (R9) and the OV channel design notes give the reasons for the ov_en
rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Corners and samples
     - Result
   * - ov_threshold
     - monitor.ov_release_v
     - 1.338 to 1.362 V
     - every corner, 20 samples
     - 1.3472 to 1.3520 V
   * - ov_threshold_stretch
     - monitor.ov_release_v
     - 1.344 to 1.356 V, printed
     - every corner, 20 samples
     - met in all 60 samples
   * - ov_function
     - monitor.ov_release_v
     - 1.338 to 1.362 V
     - every corner
     - 1.3495 to 1.3517 V
   * - ov_flag_before_ready
     - monitor.ov_before_ready
     - 0
     - every corner
     - 0
   * - ov_calibration_time
     - monitor.cal_cycles
     - at most 64 cycles
     - every corner
     - 61 to 62 cycles
   * - ov_hysteresis
     - ov_hysteresis.ov_hysteresis_v
     - 17 to 33 mV
     - every corner
     - 25.45 to 26.09 mV
   * - ov_response
     - disturb.ov_delay_us
     - at most 2 us
     - every corner
     - 0.208 to 0.251 us
   * - ov_ripple_immunity
     - disturb.false_ov_flags
     - 0
     - every corner
     - 0
   * - ov_avdd_first_threshold
     - avdd_first.ov_release_v
     - 1.338 to 1.362 V
     - every corner
     - 1.3495 to 1.3517 V
   * - ov_first_decision
     - powerup.ov_refin_first_error_mv
     - −0.2 to 0.2 mV
     - slow, 5 samples
     - +0.029 to +0.041 mV (slow, 5 samples)
   * - ov_off_supply_current
     - supply.idd_ov_off_ua
     - reported
     - typ
     - 13.34 uA
   * - ov_off_threshold
     - monitor_ov_off.threshold_fall_v
     - 1.068 to 1.092 V
     - typ
     - 1.0813 V
   * - ov_off_code
     - monitor_ov_off.code_ov
     - 16
     - typ
     - 16
   * - ov_off_flag
     - monitor_ov_off.ov_high_us
     - 0 us
     - typ
     - 0 us
   * - ov_off_vref_current
     - monitor_ov_off.ivref_op_na
     - −10 to 10 nA
     - typ
     - −2.24 nA
   * - ov_off_vref_after
     - supply.ivref_ov_off_na
     - −10 to 10 nA
     - typ
     - 0.14 nA
   * - ov_divider_ratio
     - divider.ov_ratio_error_pct
     - −0.1 to 0.1 %
     - every corner
     - −0.00011 / −0.00010 / −0.00012 %
   * - ov_divider_mismatch
     - divider.ov_ratio_error_pct, 3 sigma
     - −0.1 to 0.1 %
     - every corner, 20 samples
     - −0.077 to +0.073 % (typ)
   * - ov_model_threshold
     - model.ov_threshold_error_mv
     - at most 3 mV
     - every corner
     - 0.017 / 0.076 / 0.060 mV
   * - ov_model_divider_ratio
     - model.divider_ratio_ov
     - 0.443999 to 0.444889
     - every corner
     - 0.444444 at every corner

The planted faults of the monitor's configuration are listed below, with
the row that each must fail.

.. list-table::
   :header-rows: 1

   * - Fault
     - Change
     - Row that must fail
   * - tests/faults/rs_length.patch
     - RS of the wrong length
     - dac_step
   * - tests/faults/dac_segment.patch
     - A trim DAC group with one segment too many
     - dac_dnl
   * - tests/faults/divider_tap.patch
     - UV tap one unit up (6/9)
     - model_divider_ratio
   * - tests/faults/ov_tap.patch
     - OV tap one unit down (3/9)
     - ov_divider_ratio
   * - tests/faults/logic_bit_set.patch
     - The search bit set instead of cleared
     - logic_bench

The OV tap fault was added with the OV channel, and the divider-tap fault
was written again for the two-tap divider. In a patched copy of commit
7adbd9a the model bench missed model_divider_ratio at 0.666666 with the
divider-tap fault (model design notes, section 3). Neither patch has been
through signoff's fault run yet.

4. Corner crossings
===================

Each block testbench and the monitor testbench ran once, without mismatch, at
the crossings of the specification's supply, temperature and process ranges
listed below. vcore is 1.14 V at 3.0 V, 1.2 V at 3.3 V and 1.32 V at 3.6 V.
The comparator and the trim DAC are simulated as schematics. The runs are made
outside CI by ``make crossings``, which calls ``python3 benches/crossings.py``
and rewrites this section. This table was written on 2026-12-26 20:21 UTC from
commit b079ee3 with 13 files changed locally.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner
   * - slow_hot
     - ss, 3.0 V, 105 C, wcs passives
   * - fast_cold
     - ff, 3.6 V, -40 C, bcs passives
   * - fast_low
     - ff, 3.0 V, 105 C, bcs passives
   * - sf
     - sf, 3.3 V, 27 C
   * - fs
     - fs, 3.3 V, 27 C
   * - slow_bcs
     - ss, 3.0 V, -40 C, bcs passives
   * - fast_wcs
     - ff, 3.6 V, 105 C, wcs passives

The figures are listed in the table below, one line for each row of the
sign-off configuration that judges a figure at a single run. A value marked
missed does not hold its row. Rows over mismatch samples are not run here, and
their figures are given without a row.

.. list-table::
   :header-rows: 1

   * - Testbench
     - Figure
     - Row
     - Limit
     - slow_hot
     - fast_cold
     - fast_low
     - sf
     - fs
     - slow_bcs
     - fast_wcs
   * - divider
     - ov_ratio_error_pct
     - ov_divider_ratio
     - -0.1 to 0.1 %
     - -0.00010124
     - -0.00011618
     - -0.00010109
     - -0.00010558
     - -0.00010569
     - -0.00010035
     - -0.00011698
   * - divider
     - ratio_error_pct
     -
     - no row at one run
     - -8.1014e-05
     - -9.2936e-05
     - -8.0881e-05
     - -8.4466e-05
     - -8.4547e-05
     - -8.027e-05
     - -9.3592e-05
   * - sense_mux
     - ron_kohm
     - mux_on_resistance
     - at most 20 kohm
     - 8.8818
     - 3.848
     - 7.549
     - 5.9063
     - 5.4916
     - 5.2486
     - 6.2045
   * - sense_mux
     - leak_mv
     - mux_leakage
     - at most 0.2 mV
     - 1.6085e-06
     - 5.3119e-08
     - 1.5483e-06
     - 9.7564e-08
     - 9.7427e-08
     - 5.2684e-08
     - 1.5483e-06
   * - level_shifter
     - flips
     - shifter_flips
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - level_shifter
     - powerup_out_v
     - shifter_powerup
     - -0.3 to 0.3 V
     - 2.8422e-09
     - -2.8993e-09
     - 2.9279e-08
     - -1.5549e-09
     - -2.4528e-09
     - -6.4625e-09
     - 4.3255e-08
   * - level_shifter
     - hold_ok
     - shifter_hold
     - at least 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - down_shifter
     - delay_ns
     - down_shifter_delay
     - at most 100 ns
     - 8.692
     - 8.696
     - 8.223
     - 8.632
     - 8.86
     - 9.172
     - 8.428
   * - supply_check
     - avdd_ok_rise_v
     - avdd_detect_rise
     - 2.5 to 2.9 V
     - 2.7523
     - 2.7517
     - 2.7514
     - 2.7526
     - 2.7526
     - 2.7512
     - 2.7538
   * - supply_check
     - avdd_ok_fall_v
     - avdd_detect_fall
     - 2.5 to 2.9 V
     - 2.6377
     - 2.6389
     - 2.6382
     - 2.638
     - 2.6385
     - 2.6396
     - 2.6369
   * - supply_check
     - avdd_ok_glitch
     - avdd_detect_glitch
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - supply_check
     - core_ok_fall_v
     - core_detect_fall
     - 0.9 to 1.05 V
     - 1.0071
     - 1.0076
     - 1.0075
     - 1.0072
     - 1.0075
     - 1.0075
     - 1.0071
   * - supply_check
     - core_ok_rise_v
     - core_detect_rise
     - 1 to 1.06 V
     - 1.0345
     - 1.0355
     - 1.034
     - 1.0349
     - 1.0353
     - 1.0348
     - 1.0356
   * - supply_check
     - avdd_low_glitch
     - avdd_detect_low
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator
     - decision_us
     - comparator_decision
     - at most 1.2 us
     - 0.53557
     - 0.42623
     - 0.53545
     - 0.47672
     - 0.46959
     - 0.42232
     - 0.55149
   * - comparator
     - offset_mv
     -
     - no row at one run
     - 6.3059
     - 3.4787
     - 5.957
     - 4.6205
     - 4.6578
     - 3.965
     - 5.7635
   * - trim_dac
     - step_mv
     - dac_step
     - 1.67 to 2.04 mV
     - 1.8339
     - 1.8724
     - 1.8441
     - 1.8488
     - 1.847
     - 1.8265
     - 1.882
   * - trim_dac
     - half_unit_mv
     - dac_half_unit
     - -1.2 to -0.7 mV
     - -0.91571
     - -0.92853
     - -0.92241
     - -0.91957
     - -0.91979
     - -0.90326
     - -0.94187
   * - trim_dac
     - ivref_max_na
     - dac_vref_current
     - at most 200 nA
     - 8.0513
     - 6.9753
     - 19.392
     - 3.7549
     - 5.4616
     - 20.09
     - 17.995
   * - trim_dac
     - settle_lsb
     - dac_settle
     - -0.1 to 0.1 steps
     - -0.018944
     - -0.0097694
     - -0.013949
     - -0.014449
     - -0.013525
     - -0.0089993
     - -0.020404
   * - trim_dac
     - unit_ua
     -
     - no row at one run
     - 0.12394
     - 0.12656
     - 0.12464
     - 0.12495
     - 0.12483
     - 0.12344
     - 0.12721
   * - monitor
     - ov_release_v
     - ov_function
     - 1.338 to 1.362 V
     - 1.3514
     - 1.3494
     - 1.3503
     - 1.3477
     - 1.3477
     - 1.3509
     - 1.3496
   * - monitor
     - ov_before_ready
     - ov_flag_before_ready
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - monitor
     - cal_cycles
     - ov_calibration_time
     - at most 64 cycles
     - 62
     - 61
     - 61
     - 61
     - 61
     - 61
     - 61
   * - monitor
     - threshold_fall_v
     - function
     - 1.068 to 1.092 V
     - 1.081
     - 1.0795
     - 1.0802
     - 1.0781
     - 1.0781
     - 1.0807
     - 1.0796
   * - monitor
     - cal_cycles
     - calibration_time
     - at most 64 cycles
     - 62
     - 61
     - 61
     - 61
     - 61
     - 61
     - 61
   * - monitor
     - code
     -
     - no row at one run
     - 13
     - 14
     - 13
     - 13
     - 13
     - 14
     - 13
   * - monitor
     - code_ov
     -
     - no row at one run
     - 13
     - 14
     - 13
     - 13
     - 13
     - 14
     - 13

Every row held at every crossing.

5. Kit-rule margins of the drawn cells
======================================

``layout/kit_rules.py`` measures two of the kit's rules on the drawn cells,
which ``make kit-rules`` builds and reads. For rule LU.b it finds the
farthest point of every N+ area outside an NWell from the nearest substrate
tie, where the kit's DRC deck only asks that each N+ area touch a tie grown
by 20 um. For the wide-metal spacing rules it finds the least space beside
the wide part of each line over a parallel run above the rule's length, as
the deck derives the wide part. The kit's DRC deck stays the gate. The
margins below are from ``make kit-rules`` on the layouts of commit 1bee5a2
(the second revision's trim DAC) with the script of this version. A rule
with no wide line in a cell is not listed.

The script first checked the layer against its wide part, which reports no
space where the neighbour is wide too, because each wide shape overlaps its
own line. Two 0.4 um Metal3 straps of the trim DAC 0.3 um apart read as
having no neighbour, and the comparator's least Metal1 space read 1.040 um
instead of 0.600 um. It now takes every space of the layer and keeps those
with a wide edge on one side, and a test draws two wide lines.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rule
     - Measured
     - Limit
     - Margin
   * - comparator
     - LU.b, N+ to tie
     - 8.116 um
     - at most 20 um
     - 11.884 um
   * - comparator
     - M1.e, beside Metal1 wider than 0.3 um
     - 0.600 um
     - at least 0.22 um
     - 0.380 um
   * - trim_dac
     - LU.b, N+ to tie
     - 8.795 um
     - at most 20 um
     - 11.205 um
   * - trim_dac
     - M1.e, beside Metal1 wider than 0.3 um
     - 0.345 um
     - at least 0.22 um
     - 0.125 um
   * - trim_dac
     - M2.e, beside Metal2 wider than 0.39 um
     - 0.300 um
     - at least 0.24 um
     - 0.060 um
   * - trim_dac
     - M3.e, beside Metal3 wider than 0.39 um
     - 0.300 um
     - at least 0.24 um
     - 0.060 um
   * - trim_dac
     - M4.e, beside Metal4 wider than 0.39 um
     - 0.300 um
     - at least 0.24 um
     - 0.060 um

Neither cell has a line wider than 10 um on Metal1 to Metal5 (rules M1.f to
M5.f), or any TopMetal2 (rule TM2.bR).

6. CI run
=========

The whole ``.ci/run`` of commit b079ee3, the two-channel monitor with the
merged netlists of the drawn cells and the vgp pull-up of the trim DAC, ran
once on a fresh clone beside the project on this machine (8 cores), with an
empty HOME and nothing else running. It ended with exit 0 after 42.1
minutes of wall time. It printed a CPU time of 288.4 CPU-minutes, and
``/usr/bin/time`` around it gave 17,171 s of user and 136 s of system time,
the same figure. All three configurations ended SIGNOFF PASS. The monitor's
specification check met all 71 of its items in 2,164 s, and its fault check
caught its five planted faults in 210 s. The trim DAC's configuration met
its step and area rows (17,529 um²) with zero DRC errors and an LVS match.
Every whole-circuit run finished, the 60 monitor samples among them.

Three whole runs of the two-channel monitor came before it on this machine.
That of commit 6ae6903 ended with exit 0 and all three configurations
SIGNOFF PASS, in 65 minutes and 437.9 CPU-minutes. That of commit 1b0cdd9
took 39 minutes and 261.9 CPU-minutes and ended SIGNOFF FAIL for the
monitor's configuration, because four whole-circuit runs stopped at trtol 3
and the operating points of three runs failed. That of commit 2479149 was
stopped once every fast-corner monitor run had stopped after its resume
(testbench notes, section 12).

The one-channel runs follow.

The whole ``.ci/run`` of commit 21e0d43, the second revision's trim DAC,
ran once on a fresh clone beside the project on this machine (8 cores), with
an empty HOME and nothing else running. It ended with exit 0 after 13.7
minutes of wall time. It printed a CPU time of 99.0 CPU-minutes, and
``/usr/bin/time`` around it gave 5,894 s of user and 44 s of system time,
the same figure. All three configurations ended SIGNOFF PASS. The monitor's
specification check met all 53 of its items in 744 s, and its fault check
caught its four planted faults (wrong RS length, a trim DAC group with one
segment too many, divider tap one unit off, search bit set instead of
cleared) in 41 s. The trim DAC's configuration met its step and area rows
(17,608 um²) with zero DRC errors and an LVS match. Every whole-circuit run
finished, the 60 monitor samples among them.

The whole ``.ci/run`` ran twice more in the same way on later commits. On
commit 80c314f, which adds the trim DAC testbench's printed transfer, it
took 14.1 minutes and 100.6 CPU-minutes. On commit d1be60b, which mends the
kit-rule script (section 5), it took 11.5 minutes and 81.7 CPU-minutes. Both
ended with exit 0 and all three configurations SIGNOFF PASS, with 53 of 53
specification items and 4 of 4 faults in the monitor's configuration. The
CPU time of the same decks thus varied by about a fifth from run to run on
this machine.

The earlier runs follow.

The whole ``.ci/run`` of commit 3a9cd72 ran once on a fresh clone on this
machine (8 cores), with an empty HOME and nothing else running. It ended
with exit 0 after 52.8 minutes of wall time and 382 minutes of CPU time,
against the aim of 30 minutes. The monitor's configuration ended SIGNOFF
OPEN, with 38 of 44 specification items met and the six model, logic and
flow rows, which are not built yet, as its open items; its testbench runs
took 47 minutes. The comparator's and the trim DAC's own configurations
ended SIGNOFF PASS. No whole-circuit run stopped: all 60 monitor samples and
the 27 other whole-circuit runs at the three corners gave their figures.
The CI run of commit 50fbe78 before it took 66.7 minutes, and its disturb
run at the slow corner stopped with "timestep too small".

The whole ``.ci/run`` of commit 910376b, the first with the model, logic,
flow and noise benches, ran once on a fresh clone on this machine, with an
empty HOME and nothing else running. It ended with exit 0 after 48.0
minutes of wall time (2,877 s), against the aim of 30 minutes. All three
configurations ended SIGNOFF PASS. The monitor's specification check met
all 47 of its items in 2,450 s, and its fault check caught the three
planted faults of its configuration (wrong RS length, divider tap one unit
off, search bit set instead of cleared) in 259 s; the comparator's
configuration caught its own. Every figure of the rows that the earlier run
of commit a089f34 also held was the same to the digits printed. That run
took 53.6 minutes with the same whole-circuit decks; the cause of the
difference was not looked into. The CPU time of this run was not recorded.
