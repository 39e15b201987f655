Control logic testbench notes
=============================

1. Testbench
------------

The control logic (``rtl/fustrim_ctrl.sv``) is simulated in Icarus Verilog
(``iverilog -g2012``) against a behavioural model of the analog part,
``benches/fustrim_analog_model.sv``, in ``benches/fustrim_ctrl_tb.sv``. The
clock runs at 4 MHz. The testbench checks every case itself, prints one line
for each case and one ``FAIL`` line for each failed check, and ends with
``failures = N``. The logic is not changed for the testbench, which reads the
sequencer state (``state``, ``bit_index``, ``run_n``) only to choose the
moment at which a reset is applied.

1.1 Analog model
~~~~~~~~~~~~~~~~

The model follows the equations of the Verilog-A model of the analog part and
uses real arithmetic. It is advanced in steps of 10 ns, placed 3 ns off the
clock edges so that it never reads an output in the time step in which the
logic changes it. The equations are listed below.

.. code-block:: text

   sense = 5/9 * vcore   while sel_div
         = vref          while sel_ref (the 1 kohm source wins if both close)
         = held          while both switches are open

   refin = vref + RS * Iu * ((code - 16) - 0.5 * search + 6 * hyst_en * (1 - ok))

   d(stage)/dt = (sense - refin - offset) / K,   stage clamped to -1 .. +1
   ok          = 1 while stage > 0
   low         = not (ok delayed by 0.1 us, and avdd_ok)
   core_ok     = avdd_ok and vcore_ok

The first stage integrates the overdrive between its clamps, so a decision
against a full one the other way takes K over the overdrive. The offset is
the comparator's input offset, a parameter of each case. The constants are given
in the table below.

================  ==================  ==========================================
Constant          Value               Origin
================  ==================  ==========================================
RS * Iu           1.85 mV             14.8 kohm and 0.125 uA, 3.33 mV at the rail
K                 0.2 mV us           fustrim architecture, section 3
Output delay      0.1 us              Second stage and down shifter
avdd_ok           2.75 V up, 2.64 V   Supply check
vcore_ok          1.035 V up, 1.01 V  Supply check
vref              0.6 V
================  ==================  ==========================================

With these values a 0.2 mV overdrive is decided in 1.1 us, which is the
decision delay of about 1 us that the search is built for, and the 67 mV step
at the start of qualification in about 0.1 us. The Verilog-A model has the
same structure, with K fitted from block simulations (0.15 mV us by default),
a tanh limit on the input drive, and a unit current that follows the ibias
pin. The testbench keeps the budget value of K, which is the slower one.

1.2 Monitors
~~~~~~~~~~~~

Three checks run at every change of the signals they watch, through every
case:

- sel_div and sel_ref are never both closed, and neither closes in the time
  step in which the other opens.
- rst_n rises exactly 8 clock edges after the last edge at which low was high
  or ready was low, never earlier and never later.
- rst_n is asserted 1 ns after every rising edge of low.

1.3 Cases
~~~~~~~~~

Each case starts from a fresh power-up of the model (sense discharged, the
comparator reading low) and a por_n pulse of three clock edges, released half
a cycle from the edges. A calibration is judged as follows: ready within 64
cycles of the reset release, cal_fail low, the trim code whose threshold is
nearest 1.080 V, and rst_n released no earlier than 8 edges after ready (the
monitor judges the exact edge). The thresholds are
then read by ramping the rail at 0.1 mV/us from 1.092 V down through the trip
and back up. The first stage lags such a ramp by 0.28 mV at the rail, so the
falling threshold must lie within half a step (1.665 mV) of 1.080 V, or up to
0.35 mV further below, and the hysteresis must lie between six units
(19.98 mV) and 0.7 mV more. The cases are listed in the table below.

==================================  ==============================================
Case                                Checks
==================================  ==============================================
offset_m26p5mv to offset_p27p5mv    Ten offsets from -26.5 to +27.5 mV, which
                                    give codes 30 to 1. A calibration, the
                                    falling threshold, the hysteresis and rst_n
                                    released 8 edges after low falls on the
                                    rising ramp
offset_half_step                    Offset -0.92 mV, 0.005 mV from the decision
                                    point between codes 16 and 17, which the
                                    comparator cannot resolve in a bit. Either
                                    code is accepted, and the threshold window
                                    widens by the 0.36 mV of resolution at the
                                    rail
saturated_p29mv, _p40mv,            Offsets beyond the range. Three searches,
_p60mv, _m28mv, _m40mv, _m60mv      cal_fail low at the end of the first two and
                                    high at the end of the third, armed at code 0
                                    or 31 with hysteresis enabled
retry_then_pass                     A saturated first search, then an offset in
                                    range. Armed after two searches, cal_fail low
attempts_cleared_by_reset           por_n in the second RETRY. Three more
                                    searches are needed for cal_fail
por_n_in_STATE,                     The reset is asserted a quarter cycle after
core_ok_in_STATE                    the edge that entered SYNC (the por_n
                                    synchroniser), IDLE, QUALIFY, BREAK, SEARCH at
                                    each of bits 4 to 0, RECONNECT, RETRY or
                                    ARMED. Every output is at its reset value
                                    1 ns later, before any clock edge, and still
                                    three edges later. After the release, a full
                                    calibration
low_stuck_in_qualify                low forced high. 400 cycles in QUALIFY with
                                    sel_div closed, search and sel_ref low, ready
                                    low and rst_n asserted, then ready within 64
                                    cycles of low falling
rail_low_in_qualify                 The same with the rail at 1.06 V, under the
                                    threshold and above the core_ok trip
rail_low_after_reset_in_search      por_n while the search reads low = 0, released
                                    with the rail at 1.06 V. The stale reading
                                    must not qualify the rail
rail_low_after_reset_in_search      The same with every decision a flat 0.9 us,
_0u9                                so the comparator answers the tap only after
                                    3.6 cycles. The cycle count is not judged
no_clock_brownout                   Clock stopped in ARMED, rail to 1.05 V. rst_n
                                    falls within 1.5 us and stays asserted while
                                    the clock is stopped, ready stays high, and
                                    rst_n rises 8 edges after the clock restarts
no_clock_collapse                   Clock stopped, rail to 0.9 V. core_ok resets
                                    every output without a clock, then a full
                                    calibration
no_clock_por                        Clock stopped, por_n low. The same
por_n_short_pulse                   A 20 ns por_n pulse in ARMED resets every
                                    output, then a full calibration
release_restart                     A 0.5 us dip to 1.05 V during the release
                                    count. rst_n rises 8 edges after low falls
avdd_dip_in_search                  avdd to 2.5 V at bit 2. Every output at its
                                    reset value 1 ns later, then a calibration
                                    within 64 cycles of avdd's return
rail_collapse_in_search             The rail to 0.9 V at bit 2. The same
decision_flat_1u1,                  Every decision takes a flat 1.1 or 1.4 us.
decision_flat_1u4                   The code and the thresholds are judged, the
                                    cycle count is printed and not judged
                                    (section 4.1)
==================================  ==============================================

1.4 Reset test
~~~~~~~~~~~~~~

``benches/fustrim_ctrl_reset_tb.sv`` holds two copies of the logic whose
inputs and flip-flops all start unknown. The first is reset by por_n and the
second by core_ok, with the clock and every other input still unknown. Every
output bit that is x or z is counted at four points: with the reset applied,
after four clock edges with known inputs, and 8 and 208 edges after the
release. The sum is printed as ``unknown_outputs = N``.

2. Command bench
----------------

``benches/logic.py`` is the command of the ``logic`` bench, which has no
corners. It compiles both testbenches with ``iverilog -g2012 -Wall`` into
``$SIGNOFF_DIR``, runs them with ``vvp``, and prints the figures below.

================  ==============================================  ========
Figure            Meaning                                         Limit
================  ==============================================  ========
failures          FAIL lines of the self-checking testbench       0
unknown_outputs   Unknown output bits counted by the reset test   0
================  ==============================================  ========

It exits non-zero, and prints no figure for that testbench, on any compiler
message, a non-zero exit or any output on stderr from vvp, a line it cannot
parse, a missing or repeated count line, a count that disagrees with the FAIL
or check lines, or a testbench that stops before its last line. The
testbench itself ends a hung run after 40 ms of simulated time with a FAIL
line and no last line. ``tests/test_logic.py`` holds pytest cases of the
parsing and of these exits.

3. Results
----------

The figures below come from ``signoff sim`` of the ``logic`` bench on a
configuration that includes ``signoff/fustrim.toml`` and adds the bench and
fault entries of section 5, on the RTL of commit a089f34. The same figures
come from ``python3 benches/logic.py`` run alone, and from the CI run of
commit 910376b, on the testbenches as committed. The run takes about 3 s of
CPU.

==================================  ===========================================
Item                                Result
==================================  ===========================================
failures                            0, in 56 cases
unknown_outputs                     0, in 8 checks
Calibration time                    61 cycles in every case in range
Codes, offsets -26.5 to +27.5 mV    30, 27, 23, 19, 16, 14, 10, 6, 3, 1, each the
                                    nearest
Falling threshold                   1.07864 to 1.08089 V over the ten offsets,
                                    1.07807 V at the half step (1.080 V at
                                    code 16 with no offset reads 1.07972 V)
Hysteresis on the ramp              20.54 mV (19.98 mV and the ramp lag)
Saturated searches                  3, cal_fail after the third, 173 cycles
rst_n after a brown-out, no clock   113 ns
==================================  ===========================================

4. Findings
-----------

No case failed on the logic as it stands.

4.1 Calibration time against the comparator's decision time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Qualification counts only readings of low taken after sel_div has closed and
the comparator has answered, so the calibration time grows by one cycle for
every 250 ns that the comparator takes to decide the tap against the
untrimmed reference. The table below comes from the same testbench with every
decision set to a flat delay (the output delay, with an instant first stage),
at an offset of +9 mV.

==================  ==============  ==================
Decision delay      Cycles          Code (nearest 11)
==================  ==============  ==================
up to 0.24 us       61              11
0.26 to 0.49 us     62              11
0.51 to 0.74 us     63              11
0.76 to 0.99 us     64              11
1.01 to 1.24 us     65              11
1.26 to 1.49 us     66              11
1.51 us             67              7
==================  ==============  ==================

The 64-cycle limit therefore holds only while the comparator decides the
67 mV step of qualification within 1.0 us of sel_div closing. The model
decides it in 0.1 us, and the whole-circuit testbenches report the same
61 cycles. A flat decision of about 1 us for every overdrive would give 64 or
65 cycles, which is why the flat cases print their cycle count without
judging it. The search itself resolves every bit with decisions up to 1.49 us
and fails at 1.51 us, when low reaches the second synchroniser stage after
the edge that judges the bit.

The same 1.0 us bounds what qualification can see. After a reset in the
search with low reading 0 and the rail at 1.06 V, a flat decision of 0.99 us
keeps the logic in QUALIFY, and one of 1.01 us lets it qualify the low rail on
stale readings. Calibration then still ends with rst_n asserted, because the
armed monitor follows low.

4.2 What the testbench does not separate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Seventeen single changes to the logic were tried outside the project, and
the testbench caught sixteen of them. Among them were a bit set instead of
cleared, both sense switches switched on one edge in BREAK or in RETRY, a
release count of 7 or 9, a release chain cleared only by ready, hysteresis
never enabled, two attempts instead of three, a reset code of 0, 4-cycle
bits, a reconnect longer by four cycles, and a qualification of 3 cycles or
without stale cycles. The last two are caught only by
rail_low_after_reset_in_search_0u9, because the model's own comparator
answers the qualification step in 0.1 us. A low synchroniser that starts at 0
made no difference, because the stale cycles drop both of its first
samples.

4.3 Testbench failures
~~~~~~~~~~~~~~~~~~~~~~

The first run held the logic in reset through every case, because the model
evaluated the supply check only when a supply changed, and the supplies are
set at time 0 before the model waits for them. The supply check is now
evaluated at every model step as well.

The next run ended every search at code 31, because ``$isunknown`` in
Icarus 13 returned 1 for a concatenation of known input ports inside an
automatic task, so the model drove ok as x. The model now tests for unknown
inputs with a reduction XOR compared to x.

por_n starts unknown and falls at 1 ns. A level set at time 0 gives Icarus
no edge to wake the asynchronous reset on, and the flip-flops would then
reset only at the first clock edge.

5. Planted fault
----------------

``tests/faults/logic_bit_set.patch`` sets the bit under test instead of
clearing it when the rail reads low. Every search then ends at code 31 and the
monitor arms with cal_fail. The configuration carries it as below.

.. code-block:: toml

   [[bench]]
   name       = "logic"
   command    = "python3 benches/logic.py"
   no_corners = "an RTL simulation has no process corner"

   [[fault]]
   patch = "tests/faults/logic_bit_set.patch"
   fails = "spec:logic_bench"

Applied to a copy of the project, the patch gives ``failures = 174`` (51 of
the 56 cases fail) and ``unknown_outputs = 0``, and signoff judges the
logic_bench row failed on that copy.
