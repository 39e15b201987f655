Model design notes
==================

1. Model
--------

model/fustrim_analog.va describes the analog part (the subcircuit
fustrim_analog of spice/fustrim_analog.sp) in continuous time for OpenVAF.
Its pins are exactly those of the subcircuit, so the same decks run either
view. ``make model`` compiles it to build/model/fustrim_analog.osdi, which a
deck loads with ``pre_osdi`` in its control block. It uses no event
functions (cross, timer, transition, idtmod or absdelay), because OpenVAF
compiles them and gets them wrong. Every state is a node with a
capacitance, and every logic level is a logistic step.

1.1 Equations
~~~~~~~~~~~~~

The core-domain inputs are judged at half of vcore. The trim bits give the
code, and sel_div, sel_ref, hyst_en and search give levels between 0 and 1.

The divider is two resistors of ratio r and total Rdiv between vcore, the
internal tap and avss. Two switches of resistance Ron connect the tap
(sel_div) and vref (sel_ref) to the sense node, which carries the comparator's
input capacitance. RS connects vref to refin.

The ibias pin is a PMOS diode from avdd, and the current that it carries is
Ib. The unit current is Iu = k Ib, so the step follows the pin current as the
DAC's mirrors do. The DAC drives the current below into refin, and the
balancing sink takes the same current from vref, so the pin's net current is
zero.

::

   I(refin) = Iu (code - 16 + m + h d hyst_en - s search)

Here m is the mid-scale error in units, h the hysteresis units (six), s the
half unit and d is 1 while the comparator reads the rail low. The hysteresis term uses the comparator's own decision, as the
transistors' hyst_h does.

The comparator's first stage integrates the overdrive on an internal node x
with capacitance C and transconductance gm, clamped at the swing X and
slightly leaky, so the trip is at V(sense) - V(refin) = Vos. A step of
overdrive vod after a full decision the other way crosses zero after
C X / (gm vod). The second stage and the down shifter are a first-order lag
that crosses half way after the output delay td.

The supply check is two continuous latches. Each state node drives its own
threshold, so avdd_ok rises at 2.753 V and falls at 2.638 V, and the vcore
detector releases at 1.035 V and resets at 1.007 V (supply check notes,
section 5). low is the decision held high while avdd_ok is low, and core_ok
is avdd_ok and the vcore detector. Both swing from 0 to vcore through 1 kohm.

1.2 Parameters
~~~~~~~~~~~~~~

The model's parameters are listed in the table below. The fitted ones are
written into a model card at each corner, and the others keep their
defaults.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - divider_ratio, divider_r
     - Divider ratio r at the sense input, total resistance
     - Fitted
   * - offset
     - Comparator trip Vos, sense minus refin, including the systematic offset
     - Fitted
   * - integration
     - C X / gm, the integration constant of the decision
     - Fitted
   * - output_delay
     - Second stage and down shifter delay td
     - Fitted
   * - rs
     - RS
     - Fitted
   * - unit_ratio
     - k, the unit current over the ibias pin current
     - Fitted
   * - midscale_units, hyst_units, half_units
     - m, h and s in units of the step
     - Fitted
   * - switch_on_r, sense_c, refin_c
     - 6 kohm, 100 fF, 200 fF
     - Default
   * - bias_vth, bias_beta, bias_c
     - ibias diode, 0.75 V and 40 uA/V², which sets the pin voltage only, and
       100 fF on the pin
     - Default
   * - avdd_rise, avdd_fall, core_rise, core_fall
     - Supply check levels
     - Default, from the supply check notes

2. Fit
------

The command bench ``model`` (model/bench.py) runs at each corner on the
library netlist that signoff writes, with the comparator and the trim DAC
extracted from their layouts. It runs three block decks of its own from
model/decks, fits the parameters (model/fit.py) and then runs the analog
part as transistors and as the model in the same deck.

* comparator.sp sweeps the sense input of the comparator, with RS, the
  1 kohm reference source and the bias diode of the analog harness, and
  reads the trip on low at half the rail, to 1 uV. It then times the
  decision on 0.2 mV, 1 mV and 44 mV after 2 us of saturation the other
  way. The integration constant and the output delay are the line through
  the slower direction of the 0.2 mV and 44 mV cases.
* dac.sp takes operating points of the trim DAC with RS and the comparator
  gate on refin at codes 0, 16 and 31, with hysteresis at code 16 and with
  search at code 16. The step is (level at 31 minus level at 0) / 31, and
  k is the step over RS and the ibias current. RS comes from a second copy
  carrying 1 uA.
* divider.sp reads V(sense)/V(vcore) through the sense switch at 1.08 V.

The threshold deck (threshold.sp) is the untrimmed testbench: the analog
harness of benches/analog_harness.inc, code 16, hysteresis off, divider
connected, and a DC sweep of vcore from 1.2 V down. Both runs read the rail
where low rises with the untrimmed measure of benches/measure.py, on a
2 uV grid around the trip of a 0.2 mV coarse sweep. The figure is the size
of the difference. The analog top and the harness are copied into the run
folder without their .include lines, because the netlist already holds the
blocks.

3. Agreement with the transistors
---------------------------------

The figures below come from ``signoff run CONFIG --only =spec
--items=model_threshold -j 1``, which runs the model bench at the three
corners. CONFIG was a working configuration that included
signoff/fustrim.toml and added the model bench and its two rows as they now
stand in signoff/fustrim.toml. The comparator
and the trim DAC were extracted from their layouts (capacitance only) and
the other blocks were simulated as schematics. The three corners took 108 s
on one core, about 36 s a corner. The run was made before the ibias pin got
its capacitance (section 5.5), which has no effect on these DC figures. The
typical corner was run again after it, for the calibration record, and gave
the same figures, and so did the CI run of commit 910376b at the three
corners (threshold errors of 0.0121, 0.0220 and 0.0585 mV). The table gives the falling threshold at code 16 and the
fitted parameters at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Threshold, transistors (V)
     - 1.088301
     - 1.087155
     - 1.090148
   * - Threshold, model (V)
     - 1.088313
     - 1.087133
     - 1.090207
   * - threshold_error_mv
     - 0.012
     - 0.022
     - 0.059
   * - divider_ratio
     - 0.555555
     - 0.555555
     - 0.555555
   * - divider_mohm
     - 0.995
     - 1.084
     - 0.909
   * - offset_mv
     - 4.584
     - 3.877
     - 5.692
   * - integration_mv_us
     - 0.0985
     - 0.0911
     - 0.1090
   * - output_delay_us
     - 0.126
     - 0.115
     - 0.139
   * - rs_kohm
     - 7.401
     - 8.062
     - 6.766
   * - unit_ratio
     - 0.12879
     - 0.12796
     - 0.13025
   * - unit_ua
     - 0.2576
     - 0.2349
     - 0.2850
   * - step_mv
     - 1.9065
     - 1.8940
     - 1.9283
   * - midscale_units
     - 0.017
     - 0.045
     - -0.012
   * - hyst_units
     - 5.9997
     - 5.9997
     - 5.9996
   * - half_units
     - 0.4990
     - 0.4974
     - 0.5005

The model follows the transistors' falling threshold to within 0.06 mV at
every corner, against the 3 mV of the specification's model_threshold row.
The DC threshold depends only on the divider ratio, the comparator trip and
the DAC's mid-scale level, and each of these is taken from its own block at
the same corner.

The decision time is matched at 0.2 mV and at 44 mV only. At 1 mV the model
decides in 0.22 us (typical), 0.21 us (slow) and 0.25 us (fast), where the
transistors take 0.40, 0.37 and 0.44 us in the slower direction, because
the first stage recovers from its clamp before it integrates. Every case
decides well inside the 2 us that the search allows for a bit.

The model leaves out the level shifters (every core input is judged at half
of vcore), the avdd supply current, the sense switches' charge and leakage,
the DAC's differential non-linearity and the comparator's noise.

The fitted ratio is also gated by a row of its own, model_divider_ratio
(5/9 within 0.1 %). With tests/faults/divider_tap.patch planted, signoff's
fault run (``signoff run CONFIG --only faults``) reran that row in a
patched copy, where it failed at all three corners at 0.666666.

4. Long records
---------------

Both records use the model alone and are too long for CI. They run at most
three ngspice processes, each in its own folder under build/model/records.

4.1 DAC transfer
~~~~~~~~~~~~~~~~

``make model-dac`` pins each of the 32 codes with hysteresis off and on, and
sweeps vcore down from 1.25 V to 0.95 V and back up in 20 uV steps. The
falling threshold is where low rises on the way down, and the rising one
where it falls on the way up. The record was made before the ibias pin got
its capacitance (section 5.5). It holds only DC sweeps, on which the
capacitance has no effect.

.. begin generated dac

Generated by ``make model-dac`` (model/records.py) from the parameters of ``build/model/fit_dac/spec/model/typ``. 32 of 32 codes gave both trips in both sweeps, with hysteresis off and on. The falling threshold runs from 1.03341 V at code 0 to 1.13979 V at code 31, in steps of 3.42 to 3.44 mV at the rail (mean 3.432 mV), and the hysteresis is 20.58 to 20.60 mV. The sweeps' 20 uV grid limits each figure to about 0.02 mV.

.. list-table::
   :header-rows: 1

   * - Code
     - Falling, hysteresis off (V)
     - Falling, hysteresis on (V)
     - Rising, hysteresis on (V)
     - Hysteresis (mV)
     - Step from the code below (mV)
     - Failure
   * - 0
     - 1.03341
     - 1.03341
     - 1.05399
     - 20.58
     - 
     - none
   * - 1
     - 1.03683
     - 1.03683
     - 1.05743
     - 20.60
     - 3.420
     - none
   * - 2
     - 1.04027
     - 1.04027
     - 1.06085
     - 20.58
     - 3.440
     - none
   * - 3
     - 1.04371
     - 1.04371
     - 1.06429
     - 20.58
     - 3.440
     - none
   * - 4
     - 1.04713
     - 1.04713
     - 1.06771
     - 20.58
     - 3.420
     - none
   * - 5
     - 1.05057
     - 1.05057
     - 1.07115
     - 20.58
     - 3.440
     - none
   * - 6
     - 1.05399
     - 1.05399
     - 1.07459
     - 20.60
     - 3.420
     - none
   * - 7
     - 1.05743
     - 1.05743
     - 1.07801
     - 20.58
     - 3.440
     - none
   * - 8
     - 1.06085
     - 1.06087
     - 1.08145
     - 20.58
     - 3.420
     - none
   * - 9
     - 1.06429
     - 1.06429
     - 1.08487
     - 20.58
     - 3.440
     - none
   * - 10
     - 1.06773
     - 1.06773
     - 1.08831
     - 20.58
     - 3.440
     - none
   * - 11
     - 1.07115
     - 1.07115
     - 1.09175
     - 20.60
     - 3.420
     - none
   * - 12
     - 1.07459
     - 1.07459
     - 1.09517
     - 20.58
     - 3.440
     - none
   * - 13
     - 1.07801
     - 1.07801
     - 1.09861
     - 20.60
     - 3.420
     - none
   * - 14
     - 1.08145
     - 1.08145
     - 1.10203
     - 20.58
     - 3.440
     - none
   * - 15
     - 1.08489
     - 1.08489
     - 1.10547
     - 20.58
     - 3.440
     - none
   * - 16
     - 1.08831
     - 1.08831
     - 1.10889
     - 20.58
     - 3.420
     - none
   * - 17
     - 1.09175
     - 1.09175
     - 1.11233
     - 20.58
     - 3.440
     - none
   * - 18
     - 1.09517
     - 1.09517
     - 1.11577
     - 20.60
     - 3.420
     - none
   * - 19
     - 1.09861
     - 1.09861
     - 1.11919
     - 20.58
     - 3.440
     - none
   * - 20
     - 1.10203
     - 1.10205
     - 1.12263
     - 20.58
     - 3.420
     - none
   * - 21
     - 1.10547
     - 1.10547
     - 1.12605
     - 20.58
     - 3.440
     - none
   * - 22
     - 1.10891
     - 1.10891
     - 1.12949
     - 20.58
     - 3.440
     - none
   * - 23
     - 1.11233
     - 1.11233
     - 1.13293
     - 20.60
     - 3.420
     - none
   * - 24
     - 1.11577
     - 1.11577
     - 1.13635
     - 20.58
     - 3.440
     - none
   * - 25
     - 1.11919
     - 1.11919
     - 1.13979
     - 20.60
     - 3.420
     - none
   * - 26
     - 1.12263
     - 1.12263
     - 1.14321
     - 20.58
     - 3.440
     - none
   * - 27
     - 1.12607
     - 1.12607
     - 1.14665
     - 20.58
     - 3.440
     - none
   * - 28
     - 1.12949
     - 1.12949
     - 1.15007
     - 20.58
     - 3.420
     - none
   * - 29
     - 1.13293
     - 1.13293
     - 1.15351
     - 20.58
     - 3.440
     - none
   * - 30
     - 1.13635
     - 1.13635
     - 1.15695
     - 20.60
     - 3.420
     - none
   * - 31
     - 1.13979
     - 1.13979
     - 1.16037
     - 20.58
     - 3.440
     - none

.. end generated dac

4.2 Calibration
~~~~~~~~~~~~~~~

``make model-cal`` runs the whole circuit of the monitor testbench with the
model in place of the transistors: the analog harness, the core buffers and
bridges of benches/whole_circuit.inc, and the logic as build/rtl/fustrim_ctrl.vvp
through d_cosim (benches/control.inc). The model card is the typical
corner's fit with only the offset changed, over a fixed grid. After power-up
and calibration the rail falls at 1 mV/us through 8 mV either side of the
trip that the model's own equations give for the code an ideal search would
reach, so a run that lands elsewhere shows as a failure. The threshold, the
code and cal_fail are read with the monitor measure of benches/measure.py.
The threshold error is taken against 1.080 V. The runs use reltol 1e-3
instead of the configuration's 1e-4, which the model does not need (one run
moved by 0.02 mV at 0.6 of the time).

Within the trim range the error follows the quantisation of the search,
centred by the half unit (±1.7 mV at the rail), shifted down by about
0.5 mV of trip lag on the 1 mV/us ramp. Offsets beyond the range end at
code 0 or 31 with cal_fail raised, and their error grows by 1.8 times the
excess offset.

.. begin generated cal

Generated by ``make model-cal`` (model/records.py) from the parameters of ``build/model/fit/spec/model/typ``, over 1001 offsets from -50 to 50 mV in steps of 0.1 mV. The trim range covers offsets from -27.7 to 31.4 mV. 1001 runs ended with a trip and 0 failed. Within the trim range the threshold error was -2.37 to 1.19 mV over 591 runs, and 20 of them raised cal_fail. 430 runs in all raised cal_fail.

.. list-table::
   :header-rows: 1

   * - Offset (mV)
     - Runs
     - Failed runs
     - cal_fail
     - Codes
     - Threshold error (mV)
   * - -50 to -40
     - 100
     - 0
     - 100
     - 31 to 31
     - -39.05 to -21.23
   * - -40 to -30
     - 100
     - 0
     - 100
     - 31 to 31
     - -21.03 to -3.23
   * - -30 to -20
     - 100
     - 0
     - 24
     - 27 to 31
     - -3.05 to 1.09
   * - -20 to -10
     - 100
     - 0
     - 0
     - 21 to 26
     - -2.23 to 1.19
   * - -10 to 0
     - 100
     - 0
     - 0
     - 16 to 21
     - -2.33 to 1.14
   * - 0 to 10
     - 100
     - 0
     - 0
     - 11 to 16
     - -2.37 to 1.10
   * - 10 to 20
     - 100
     - 0
     - 0
     - 6 to 11
     - -2.23 to 1.17
   * - 20 to 30
     - 100
     - 0
     - 5
     - 0 to 6
     - -2.33 to 1.16
   * - 30 to 40
     - 100
     - 0
     - 100
     - 0 to 0
     - -1.42 to 16.41
   * - 40 to 50
     - 101
     - 0
     - 101
     - 0 to 0
     - 16.58 to 34.59

.. end generated cal

5. Failures and fixes
---------------------

5.1 Trim DAC figures lost between operating points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DAC deck kept each level in a vector after its operating point. A
new operating point starts a new plot, so the vectors of the previous ones
were gone when the step was formed, and a vector named ibias was the node
voltage of that name. Every figure came out empty. The levels are now kept
in control variables, which survive the plots.

5.2 Measures read as figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice prints every measure as ``name = value``, in the same form as the
figures, and the comparator deck's measure of the crossing is printed six
times with six values. The fit takes each deck's figures by name and fails
on a figure printed twice with different values.

5.3 Threshold difference below the sweep step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

low steps from 0 to the rail between two points of the 0.2 mV sweep in both
views, so both crossings were interpolated to the middle of the same
interval and the difference came out as 8e-7 mV, which says nothing below
0.2 mV. Each threshold deck now sweeps again on a 2 uV grid within 0.4 mV of
the coarse trip.

5.4 Divider fault outside the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted fault (tests/faults/divider_tap.patch) moves the tap one unit
up, to a ratio of 6/9, so the monitor trips near 0.907 V. The sweep of the
untrimmed testbench ends at 0.95 V, so the threshold deck found no trip, the
bench exited with an error and the fault could not have been caught by the
ratio row. The coarse sweep now runs to 0.85 V.

5.5 Timestep too small on ibias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first calibration record (1001 offsets, two workers, 57 minutes) ended
with 38 failed runs. 36 of them, at offsets from -26.5 to -14.6 mV, stopped
at 0.35 us with "timestep too small" on ibias, while avdd rose and the
harness's sink lost compliance. The model gave the pin no capacitance, so
the node had none at all. Two more, at -0.3 and 30.2 mV, stopped with
"time reversal" in the Icarus shim. The pin now carries 100 fF (bias_c),
about the gates and wiring on it in the transistor circuit. All 38 offsets
then ran to a trip, the two time reversals included, and the record above
was run again with the model as it is now.

