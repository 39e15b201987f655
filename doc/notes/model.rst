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
code of each channel, and sel_div, sel_ref, hyst_en, search and ov_off give
levels between 0 and 1.

The model has two channels, UV and OV, with the same equations, as the
transistors have two copies of the same cells. The divider is one chain of
three resistors of total Rdiv between vcore, the UV tap, the OV tap and
avss, so the taps sit at the ratios r and r_ov of vcore. In each channel two
switches of resistance Ron connect the channel's tap (sel_div) and vref
(sel_ref) to its sense node, which carries the comparator's input
capacitance, and RS connects vref to the channel's refin.

The ibias pin is a PMOS diode from avdd, and the current that it carries is
Ib. The unit current is Iu = k Ib, so the step follows the pin current as the
DAC's mirrors do. The DAC drives the current below into refin, and the
balancing sink takes the same current from vref, so the pin's net current is
zero.

::

   I(refin) = Iu (code - 16 + m + h d hyst_en - s search)

Here m is the mid-scale error in units, h the hysteresis units (six), s the
half unit and d is 1 while the channel's comparator reads sense below
refin. The hysteresis term uses the comparator's own decision, as the
transistors' hyst_h does. In the OV channel the whole current is multiplied
by 1 - ov_off, because ov_off cuts the OV DAC's reference copy.

Each comparator's first stage drives an internal node x with capacitance C
through a transconductance gm, against an output conductance gm / A, and a
soft clamp holds it near the swing X. The trip is at V(sense) - V(refin) =
Vos for any gain A, where Vos is offset in the UV channel and offset_ov
in the OV channel. After a full decision the other way the node rests at
about X, and a step of overdrive vod brings it to zero after

::

   t(vod) = tau ln(1 + X / (A vod)),   tau = A C / gm

which is C X / (gm vod) for a large A and grows only logarithmically for a
small overdrive. The decision is a logistic step of x only 0.1 mV wide,
because with A near 20 the node settles at only 4 mV on a 0.2 mV
overdrive. The second stage and the down shifter are a first-order lag that
crosses half way after the output delay td.

The supply check is two continuous latches. Each state node drives its own
threshold, so avdd_ok rises at 2.753 V and falls at 2.638 V, and the vcore
detector releases at 1.035 V and resets at 1.007 V (supply check notes,
section 5). low is the UV decision held high while avdd_ok is low. high_b
is the inverted OV decision, held high while avdd_ok is low or ov_off is
high. The transistors leave high_b undefined with the channel off, and the
model holds it at the safe level. core_ok is avdd_ok and the vcore detector.
All three swing from 0 to vcore through 1 kohm.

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
   * - divider_ratio, divider_ratio_ov, divider_r
     - Divider ratios r and r_ov at the two sense inputs, total resistance
     - Fitted
   * - offset, offset_ov
     - Comparator trip Vos of each channel, sense minus refin, including the
       systematic offset. offset_ov takes the UV comparator's figure, because
       both are the same drawn cell at the same input level.
     - Fitted
   * - integration, stage_gain
     - C X / gm, the integration constant of the decision, and A
     - Fitted
   * - output_delay
     - Second stage and down shifter delay td
     - Fitted
   * - swing, input_linear, clamp_width
     - 0.1 V, 0.1 V and 5 mV, written into every card because the fit
       uses them
     - Default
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
  way. The integration constant, the stage gain and the output delay pass
  through the slower direction of the three cases.
* dac.sp takes operating points of the trim DAC with RS and the comparator
  gate on refin at codes 0, 16 and 31, with hysteresis at code 16 and with
  search at code 16. The step is (level at 31 minus level at 0) / 31, and
  k is the step over RS and the ibias current. RS comes from a second copy
  carrying 1 uA.
* divider.sp reads V(sense)/V(vcore) through each channel's sense switch,
  with both comparator gates in place, for the UV tap at 1.08 V and for the
  OV tap at 1.35 V.

The threshold deck (threshold.sp) is the untrimmed testbench: the analog
harness of benches/analog_harness.inc, code 16 in both channels, hysteresis
off, divider connected, OV channel on, and a DC sweep of vcore from 1.2 V
down. Both runs read the rail where low rises with the untrimmed measure of
benches/measure.py, on a 2 uV grid around the trip of a 0.2 mV coarse sweep.
The same deck then sweeps vcore up from 1.30 V to 1.45 V and reads where
high_b falls, again on a 2 uV grid around the coarse trip. With hysteresis
off this is the OV release threshold at code 16. Each figure is the size of
the difference between the two views. The analog top and the harness are
copied into the run folder without their .include lines, because the
netlist already holds the blocks.

3. Agreement with the transistors
---------------------------------

The figures below come from the model bench in the CI run of commit
21e0d43, at the three corners, on the extracted comparator and trim DAC of
the second revision (capacitance only) with the other blocks as schematics.
The first revision's figures, from the CI run of commit 910376b, were
threshold errors of 0.0121, 0.0220 and 0.0585 mV. The table gives the
falling threshold at code 16 and the fitted parameters at each corner. The
integration constant and the output delay are those of the decision fit
described below and are not comparable with the first revision's pure
integrator.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Threshold, transistors (V)
     - 1.088303
     - 1.087229
     - 1.090071
   * - Threshold, model (V)
     - 1.088299
     - 1.087195
     - 1.090112
   * - threshold_error_mv
     - 0.004
     - 0.034
     - 0.041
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
     - 0.690
     - 0.592
     - 0.840
   * - stage_gain
     - 21.7
     - 22.7
     - 19.4
   * - output_delay_us
     - 0.042
     - 0.029
     - 0.058
   * - rs_kohm
     - 14.805
     - 16.129
     - 13.534
   * - unit_ratio
     - 0.06240
     - 0.06166
     - 0.06352
   * - unit_ua
     - 0.1248
     - 0.1132
     - 0.1390
   * - step_mv
     - 1.8479
     - 1.8259
     - 1.8812
   * - midscale_units
     - 0.014
     - 0.065
     - -0.040
   * - hyst_units
     - 5.9997
     - 5.9997
     - 5.9996
   * - half_units
     - 0.4977
     - 0.4949
     - 0.5002

The model follows the transistors' falling threshold to within 0.05 mV at
every corner, against the 3 mV of the specification's model_threshold row.
The DC threshold depends only on the divider ratio, the comparator trip and
the DAC's mid-scale level, and each of these is taken from its own block at
the same corner.

The first fit was a pure integrator through the 0.2 mV and 44 mV cases. At
1 mV it decided in 0.22 us (typical), 0.21 us (slow) and 0.25 us (fast),
where the transistors took 0.40, 0.37 and 0.44 us, because the transistors'
first stage has a finite gain and leaves its clamp more slowly than 1/vod
predicts. The stage gain is now fitted as well, so the model passes through
all three cases. The closed form leaves out the divider's RC and the soft
clamp, so the bench runs the model's own decision deck (decision.sp, the
rail stepped about the model's trip by the comparator deck's sense steps
over the divider ratio), corrects the target times by the model's error
and fits again, until every case is within 10 ns or six passes have run.
The row model_decision holds the largest remaining error to 0.05 us at
every corner. In the CI run of commit 21e0d43, on the extracted comparator
and trim DAC, the fitted stage gain was 21.7, 22.7 and 19.4 and the largest
error 5.6, 7.7 and 2.6 ns at the typical, slow and fast corners. At 1 mV
the transistors decided in 0.399, 0.369 and 0.441 us and the model in
0.404, 0.376 and 0.443 us.

The comparator deck times one comparator behind 253 kohm, while the model's
divider also carries the OV channel's sense capacitance on the 4/9 tap. The
card that the bench writes for the decision deck therefore puts the OV tap
at avss (divider_ratio_ov of 1e-6), which leaves the UV tap with the single
247 kohm source that stands for the deck's (section 5.7).

The model leaves out the level shifters (every core input is judged at half
of vcore), the avdd supply current, the sense switches' charge and leakage,
the DAC's differential non-linearity and the comparator's noise.

The fitted ratio is also gated by a row of its own, model_divider_ratio
(5/9 within 0.1 %). With tests/faults/divider_tap.patch planted, signoff's
fault run (``signoff run CONFIG --only faults``) reran that row in a
patched copy, where it failed at all three corners at 0.666666. The patch
was written again for the two-tap divider of commit 47b7a3f, and moves the
UV tap up one unit. In a patched copy of commit 7adbd9a, ``signoff sim
signoff/fustrim.toml model --corner typ`` missed that row at 0.666666, with
the OV ratio at 0.444444. The fault run itself has not been repeated.

3.1 Over-voltage channel
~~~~~~~~~~~~~~~~~~~~~~~~

The OV channel is held to the transistors by the row ov_model_threshold,
the size of the difference between the OV release thresholds at code 16
with hysteresis off (3 mV at most, no mismatch), and its ratio by
ov_model_divider_ratio (4/9 within 0.1 %). The figures below come from
``signoff sim signoff/fustrim.toml model --corner typ`` (then slow and
fast) with the model and decks of commit 7adbd9a on the analog top of
commit 47b7a3f, run into build/work/model_typ, model_slow and model_fast.
The comparator and the trim DAC were extracted (capacitance only), and the
other blocks were schematics. Every model row was met at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - OV release threshold, transistors (V)
     - 1.360399
     - 1.359079
     - 1.362587
   * - OV release threshold, model (V)
     - 1.360374
     - 1.358995
     - 1.362641
   * - ov_threshold_error_mv
     - 0.025
     - 0.084
     - 0.054
   * - divider_ratio_ov
     - 0.444444
     - 0.444444
     - 0.444444
   * - UV falling threshold, transistors (V)
     - 1.088305
     - 1.087255
     - 1.090041
   * - UV falling threshold, model (V)
     - 1.088299
     - 1.087195
     - 1.090113
   * - threshold_error_mv
     - 0.006
     - 0.060
     - 0.071
   * - stage_gain
     - 20.4
     - 20.6
     - 18.1
   * - decision_error_us
     - 0.0059
     - 0.0084
     - 0.0030

The OV threshold depends on the same three quantities as the UV one, taken
at the OV tap. The OV comparator sits at the same input level as the UV
comparator and is biased from the same diode, so the UV comparator's trip
serves as offset_ov. The error stays under 0.1 mV at every corner, so no
separate OV comparator deck was needed.

4. Long records
---------------

Both records use the model alone and are too long for CI. They run at most
three ngspice processes, each in its own folder under build/model/records.
The records below were made with the typical corner's fit on the circuits
of commit 21e0d43, the second revision's trim DAC, with the one-channel
model. They have not been made again with the two-channel model. The
transfer deck now drives the OV channel at the same code with ov_off low,
and the DAC record still reads the UV channel only.

4.1 DAC transfer
~~~~~~~~~~~~~~~~

``make model-dac`` pins each of the 32 codes with hysteresis off and on, and
sweeps vcore down from 1.25 V to 0.95 V and back up in 20 uV steps. The
falling threshold is where low rises on the way down, and the rising one
where it falls on the way up.

.. begin generated dac

Generated by ``make model-dac`` (model/records.py) from the parameters of ``build/model/fit/spec/model/typ``. 32 of 32 codes gave both trips in both sweeps, with hysteresis off and on. The falling threshold runs from 1.03509 V at code 0 to 1.13819 V at code 31, in steps of 3.32 to 3.34 mV at the rail (mean 3.326 mV), and the hysteresis is 19.80 to 19.82 mV. The sweeps' 20 uV grid limits each figure to about 0.02 mV.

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
     - 1.03509
     - 1.03515
     - 1.05497
     - 19.82
     - 
     - none
   * - 1
     - 1.03841
     - 1.03847
     - 1.05829
     - 19.82
     - 3.322
     - none
   * - 2
     - 1.04173
     - 1.04181
     - 1.06161
     - 19.80
     - 3.320
     - none
   * - 3
     - 1.04505
     - 1.04513
     - 1.06495
     - 19.82
     - 3.320
     - none
   * - 4
     - 1.04839
     - 1.04845
     - 1.06827
     - 19.82
     - 3.340
     - none
   * - 5
     - 1.05171
     - 1.05179
     - 1.07159
     - 19.80
     - 3.320
     - none
   * - 6
     - 1.05503
     - 1.05511
     - 1.07493
     - 19.82
     - 3.320
     - none
   * - 7
     - 1.05837
     - 1.05843
     - 1.07825
     - 19.82
     - 3.340
     - none
   * - 8
     - 1.06169
     - 1.06177
     - 1.08157
     - 19.80
     - 3.320
     - none
   * - 9
     - 1.06501
     - 1.06509
     - 1.08489
     - 19.80
     - 3.320
     - none
   * - 10
     - 1.06835
     - 1.06841
     - 1.08823
     - 19.82
     - 3.340
     - none
   * - 11
     - 1.07167
     - 1.07175
     - 1.09155
     - 19.80
     - 3.320
     - none
   * - 12
     - 1.07499
     - 1.07507
     - 1.09487
     - 19.80
     - 3.320
     - none
   * - 13
     - 1.07833
     - 1.07839
     - 1.09821
     - 19.82
     - 3.336
     - none
   * - 14
     - 1.08165
     - 1.08171
     - 1.10153
     - 19.82
     - 3.324
     - none
   * - 15
     - 1.08497
     - 1.08505
     - 1.10485
     - 19.80
     - 3.320
     - none
   * - 16
     - 1.08829
     - 1.08837
     - 1.10819
     - 19.82
     - 3.320
     - none
   * - 17
     - 1.09163
     - 1.09169
     - 1.11151
     - 19.82
     - 3.340
     - none
   * - 18
     - 1.09495
     - 1.09503
     - 1.11483
     - 19.80
     - 3.320
     - none
   * - 19
     - 1.09827
     - 1.09835
     - 1.11817
     - 19.82
     - 3.320
     - none
   * - 20
     - 1.10161
     - 1.10167
     - 1.12149
     - 19.82
     - 3.340
     - none
   * - 21
     - 1.10493
     - 1.10501
     - 1.12481
     - 19.80
     - 3.320
     - none
   * - 22
     - 1.10825
     - 1.10833
     - 1.12813
     - 19.80
     - 3.320
     - none
   * - 23
     - 1.11159
     - 1.11165
     - 1.13147
     - 19.82
     - 3.340
     - none
   * - 24
     - 1.11491
     - 1.11499
     - 1.13479
     - 19.80
     - 3.320
     - none
   * - 25
     - 1.11823
     - 1.11831
     - 1.13811
     - 19.80
     - 3.320
     - none
   * - 26
     - 1.12156
     - 1.12163
     - 1.14145
     - 19.82
     - 3.334
     - none
   * - 27
     - 1.12489
     - 1.12495
     - 1.14477
     - 19.82
     - 3.326
     - none
   * - 28
     - 1.12821
     - 1.12829
     - 1.14809
     - 19.80
     - 3.320
     - none
   * - 29
     - 1.13153
     - 1.13161
     - 1.15143
     - 19.82
     - 3.320
     - none
   * - 30
     - 1.13487
     - 1.13493
     - 1.15475
     - 19.82
     - 3.340
     - none
   * - 31
     - 1.13819
     - 1.13827
     - 1.15807
     - 19.80
     - 3.320
     - none

.. end generated dac

4.2 Calibration
~~~~~~~~~~~~~~~

``make model-cal`` runs the whole circuit of the monitor testbench with the
model in place of the transistors: the analog harness, the core buffers and
bridges of benches/whole_circuit.inc, and the logic as build/rtl/fustrim_ctrl.vvp
through d_cosim (benches/control.inc). The model card is the typical
corner's fit with only the UV comparator's offset changed, over a fixed
grid, and the OV channel keeps its fitted offset. After power-up
and calibration the rail falls at 1 mV/us through 8 mV either side of the
trip that the model's own equations give for the code an ideal search would
reach, so a run that lands elsewhere shows as a failure. The threshold, the
code and cal_fail are read with the calibrated_trip measure of
benches/measure.py, which the monitor testbench's measure also uses.
The threshold error is taken against 1.080 V. The runs use reltol 1e-3
instead of the configuration's 1e-4, which the model does not need (one run
moved by 0.02 mV at 0.6 of the time).

Within the trim range the error follows the quantisation of the search,
centred by the half unit (±1.7 mV at the rail), shifted down by about
0.5 mV of trip lag on the 1 mV/us ramp. Offsets beyond the range end at
code 0 or 31 with cal_fail raised, and their error grows by 1.8 times the
excess offset.

.. begin generated cal

Generated by ``make model-cal`` (model/records.py) from the parameters of ``build/model/fit/spec/model/typ``, over 1001 offsets from -50 to 50 mV in steps of 0.1 mV. The trim range covers offsets from -26.8 to 30.5 mV. 1001 runs ended with a trip and 0 failed. Within the trim range the threshold error was -1.84 to 1.49 mV over 573 runs, and 18 of them raised cal_fail. 446 runs in all raised cal_fail.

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
     - -40.24 to -22.40
   * - -40 to -30
     - 100
     - 0
     - 100
     - 31 to 31
     - -22.22 to -4.41
   * - -30 to -20
     - 100
     - 0
     - 32
     - 27 to 31
     - -4.23 to 1.46
   * - -20 to -10
     - 100
     - 0
     - 0
     - 21 to 27
     - -1.77 to 1.48
   * - -10 to 0
     - 100
     - 0
     - 0
     - 16 to 21
     - -1.84 to 1.49
   * - 0 to 10
     - 100
     - 0
     - 0
     - 11 to 16
     - -1.82 to 1.43
   * - 10 to 20
     - 100
     - 0
     - 0
     - 5 to 11
     - -1.79 to 1.46
   * - 20 to 30
     - 100
     - 0
     - 13
     - 0 to 5
     - -1.79 to 1.45
   * - 30 to 40
     - 100
     - 0
     - 100
     - 0 to 0
     - 0.65 to 18.47
   * - 40 to 50
     - 101
     - 0
     - 101
     - 0 to 0
     - 18.68 to 36.68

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

5.6 Calibration records read as a settled start
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first calibration record on the second revision failed all 1001 runs
with "no vector avdd in the waveform file". The monitor testbench's measure
had gained a check that the run starts with every avdd latch at its rail,
which the model's runs cannot pass, because they power up from zero and save
no latch. The records now read their runs with the part of the measure that
follows the start (calibrated_trip), and the record above ran with no
failure.

5.7 Decision fit slowed by the OV sense load
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first runs of the two-channel model met every row at the typical and
fast corners, but the slow corner stopped in the decision fit with "the
decision times leave no output delay". In the model's decision deck the OV
sense capacitance, 100 fF through the switch on the 4/9 tap, gave the UV
tap a second pole of about 25 ns. The model's first pass decided in 0.79,
0.58 and 0.24 us at 0.2, 1 and 44 mV, where the comparator deck took 0.56,
0.37 and 0.12 us and the one-channel model on the same card 0.68, 0.48 and
0.19 us, and the correction asked for a negative output delay. At the typical corner
the passes ended at a stage gain of 73 instead of about 20. With the OV
sense capacitance set to 1e-18 F in a test copy of the model, the first
pass agreed with the one-channel model within 2 ns, so the bench now gives
the decision deck a card with the OV tap at avss (section 3). The
thresholds are DC figures and were the same in both runs.
