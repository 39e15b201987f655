Control logic notes
===================

1. Design
---------

The control logic (``rtl/fustrim_ctrl.sv``) runs in the core domain from the
4 MHz clock and serves two channels built from the same analog cells: an
under-voltage (UV) channel, which drives the brown-out reset, and an
over-voltage (OV) channel, which drives the ov flag. Both channels share the
sense switches, the search and the hysteresis enable, and their searches run
in the same cycles, so the second channel adds no calibration time.

1.1 Ports
~~~~~~~~~

The ports are listed below in the order of the module.

=============  ====  =========================================================
Pin            Dir   Description
=============  ====  =========================================================
clk            in    4 MHz clock
por_n          in    Power-on reset, active low, asynchronous
core_ok        in    Low resets the logic, like por_n
low            in    UV decision, 1 while the rail is under the UV threshold
high_b         in    OV decision, active low, 0 while the rail is over the OV
                     threshold
ov_en          in    Static strap. 1 runs the OV channel
rst_n          out   Brown-out reset. Only low and a reset assert it
ready          out   Calibration done and both channels armed
ov             out   Over-voltage flag, active high
cal_fail       out   A search ended at code 0 or 31 three times
code_uv[4:0]   out   UV trim code
code_ov[4:0]   out   OV trim code
sel_div        out   Connects both taps to their comparators
sel_ref        out   Connects vref to both comparators for the search
hyst_en        out   Enables the hysteresis of both comparators
search         out   Shifts both references by half a step during the search
ov_off         out   Inverse of ov_en, without a register
=============  ====  =========================================================

1.2 Sequence
~~~~~~~~~~~~

A low level on por_n or on core_ok resets the logic asynchronously and holds
rst_n and ov low, every switch open, hysteresis off and both codes at 16. The
phases that follow the release are given in the table below.

==================  ==========  ===============================================
Phase               Cycles      Action
==================  ==========  ===============================================
Synchronise         2           The reset leaves the synchroniser
Qualify             4 or more   sel_div high. The phase ends once the
                                synchronised low has read 0 for 4 cycles,
                                after 2 stale cycles
Connect reference   2           sel_div low, then sel_ref and search high one
                                cycle later
Search              16 + 4 x 8  Each bit of both codes is set, then judged at
                                its last cycle. low at 1 clears the UV bit and
                                high_b at 1 clears the OV bit. The first bit is
                                held 16 cycles
Reconnect           3           search and sel_ref low, then sel_div high.
                                Neither decision is read while the taps settle
Armed               -           hyst_en and ready high
==================  ==========  ===============================================

The sequence takes 61 cycles from the release, against a limit of 64. Only
the UV channel is qualified, because a rail that lies above the OV threshold
at start-up must still calibrate and arm. When a search of either channel
ends at code 0 or 31, both searches are repeated from the qualify phase. After
the third such search both channels arm with cal_fail high.

Both decisions pass through two-flop synchronisers for the search. The low
synchroniser resets to 1 and the high_b synchroniser to 0, so that an unknown
rail reads as outside the window on both sides until it has been sampled.
Neither reset value reaches a search decision, because the first decision is
taken 24 edges after the reset has left its own synchroniser.

1.3 Brown-out reset and over-voltage flag
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each flag has a release chain of 8 flip-flops. The rst_n chain is cleared
asynchronously while low is high or ready is low, shifts in a 1 at every edge
otherwise, and drives rst_n from its last stage. rst_n therefore asserts from
low without a clock and releases 8 edges after low was last high.

The ov chain works the other way round. While the logic is not armed it is
loaded with ones, which read as clear, so ov follows high_b from the first
armed cycle. Once armed, high_b at 0 with ov_en high clears the chain
asynchronously, and ov is the inverse of its last stage, gated by ready and
ov_en. A stopped clock therefore cannot delay ov, a high_b pulse shorter than
a cycle still asserts it, and ov is released 8 edges after high_b was last
low. The chain is cleared in reset as well, and because a reset clears ready
and the chain in the same instant, the synchronised reset (run_n) also gates
ov. run_n falls ahead of both, so ov cannot pulse high while the reset takes
effect.

The OV channel never drives rst_n, and ov is never high while ready is low.

1.4 OV channel disabled
~~~~~~~~~~~~~~~~~~~~~~~

With ov_en low the next OV code is forced to 16 at every step of the search,
so code_ov stays at 16 and a saturated OV decision cannot cause a retry.
high_b is then ignored, the ov chain is never cleared, and ov is gated low.
ov_off is the inverse of ov_en without a register. It crosses to avdd through
a level shifter whose power-up state (output low) runs the OV bias from the
moment avdd rises, before the core domain can drive it.

1.5 Wrappers for d_cosim
~~~~~~~~~~~~~~~~~~~~~~~~

The whole-circuit decks run the logic in ngspice through d_cosim, which hands
Icarus one input and one output vector. ``rtl/fustrim_ctrl_cosim.sv`` packs
the ports as in the table below, most significant bit first.

=================  ============================================================
Vector             Bits
=================  ============================================================
stimulus[5:0]      clk, por_n, core_ok, low, high_b, ov_en
response[18:0]     rst_n, ready, ov, cal_fail, code_uv[4:0], code_ov[4:0],
                   sel_div, sel_ref, hyst_en, search, ov_off
=================  ============================================================

``rtl/fustrim_ctrl_collapse.sv`` adds a scramble bit below the six inputs
(stimulus[6:0]) and returns the same response. RTL in d_cosim keeps its state
through a core rail collapse where the flip-flops would not, so a rising
scramble bit loads a state that they could wake in: armed, ready high,
cal_fail low, code_uv 3, code_ov 28 and ov asserted. Nothing is loaded while
the reset is asserted, because flip-flops held in asynchronous reset cannot
wake with any other state. ``make rtl`` builds both wrappers into
``build/rtl``.

2. Testbench
------------

The control logic is simulated in Icarus Verilog (``iverilog -g2012``)
against a behavioural model of the analog part,
``rtl/fustrim_analog_model.sv``, in ``rtl/fustrim_ctrl_tb.sv``. The clock
runs at 4 MHz. The testbench checks every case itself, prints one line for
each case and one ``FAIL`` line for each failed check, and ends with
``failures = N``. The logic is not changed for the testbench, which reads the
sequencer state (``state``, ``bit_index``, ``run_n``) only to choose the
moment at which a reset is applied.

2.1 Analog model
~~~~~~~~~~~~~~~~

The model follows the equations of the Verilog-A model of the analog part and
uses real arithmetic. It holds one comparator for each channel, with its own
sense node and its own offset. It is advanced in steps of 10 ns, placed 3 ns
off the clock edges so that it never reads an output in the time step in
which the logic changes it. The equations are listed below, where d stands
for ok on the UV channel and for over on the OV channel.

.. code-block:: text

   sense_uv = 5/9 * vcore, sense_ov = 4/9 * vcore   while sel_div
            = vref                 while sel_ref (the 1 kohm source wins if both close)
            = held                 while both switches are open

   refin = vref + RS * Iu * ((code - 16) - 0.5 * search + 6 * hyst_en * (1 - d))

   d(stage)/dt = (sense - refin - offset) / K,   stage clamped to -1 .. +1
   d           = 1 while stage > 0

   low     = not (ok delayed by 0.1 us, and avdd_ok)
   high_b  = not (over delayed by 0.1 us, and avdd_ok), unknown while ov_off
   core_ok = avdd_ok and vcore_ok

The first stage integrates the overdrive between its clamps, so a decision
against a full one the other way takes K over the overdrive. Hysteresis is
steered on both channels while the comparator reports sense below its
reference. The UV threshold with hysteresis off is therefore the falling
one, and the OV threshold with hysteresis off is the release threshold,
nominally 1.350 V, with the rising trip six units (24.98 mV) above it. While
ov_off is high the OV comparator rests at its power-up reading and high_b is
driven unknown, so that any use of it by the logic shows in the testbench.
The constants are given in the table below.

================  ==================  ==========================================
Constant          Value               Origin
================  ==================  ==========================================
RS * Iu           1.85 mV             14.8 kohm and 0.125 uA, 3.33 mV at the
                                      rail on the UV tap and 4.16 mV on the
                                      OV tap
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

2.2 Monitors
~~~~~~~~~~~~

The checks below run at every change of the signals they watch, through
every case:

- sel_div and sel_ref are never both closed, and neither closes in the time
  step in which the other opens.
- rst_n rises exactly 8 clock edges after the last edge at which low was high
  or ready was low, never earlier and never later. It is asserted 1 ns after
  every rising edge of low, and never while ready is high and low is clear.
- 1 ns after every edge, ov equals ready and ov_en and fewer than 8 edges
  since high_b was last low while armed. ov is reported once for each run of
  wrong edges.
- ov is asserted 1 ns after every falling edge of high_b while armed, and is
  never high while ready or ov_en is low.
- ov_off is the inverse of ov_en.
- Both codes are 16 at the start of every search.

2.3 Cases
~~~~~~~~~

Each case starts from a fresh power-up of the model (both sense nodes
discharged, both comparators reading low) and a por_n pulse of three clock
edges, released half a cycle from the edges. ov_en is high unless a case
says otherwise, and is changed only while por_n is low. A calibration is
judged as follows: ready within 64 cycles of the reset release, cal_fail low,
each code the one whose threshold is nearest its target (1.080 V for UV and
1.350 V for OV), and rst_n released no earlier than 8 edges after ready (the
monitor judges the exact edge).

The thresholds of a channel are read by ramping the rail at 0.1 mV/us from
12 mV on the safe side of its trip, through the trip and back past the
hysteresis. The first stage lags such a ramp by 0.28 mV at the rail on the UV
tap and 0.31 mV on the OV tap. The threshold with hysteresis off must lie
within half a step (1.665 mV for UV and 2.08 mV for OV) of its target, or up
to 0.35 mV further below, and the hysteresis must lie between six units
(19.98 mV for UV and 24.98 mV for OV) and 0.7 mV more. After the return the
channel's flag must be released exactly 8 edges after its decision cleared.
The cases are listed in the table below.

==================================  ==============================================
Case                                Checks
==================================  ==============================================
offset_m26p5mv to offset_p27p5mv    Ten UV offsets from -26.5 to +27.5 mV, which
                                    give codes 30 to 1, with no OV offset. A
                                    calibration and the thresholds of both
                                    channels
offset_half_step                    UV offset -0.92 mV, 0.005 mV from the
                                    decision point between codes 16 and 17,
                                    which the comparator cannot resolve in a
                                    bit. Either code is accepted, and the
                                    threshold window widens by the comparator's
                                    0.2 mV of resolution, taken to the rail
ov_offset_m26p5mv to                The same ten offsets and the half step on
ov_offset_p27p5mv,                  the OV channel, with no UV offset
ov_offset_half_step
both_offset_*                       Both channels offset at once: the two
                                    ends of the range crossed both ways,
                                    -12.3 mV on both, +11.1 and -5.55 mV, and
                                    the half step on both
saturated_p29mv, _p40mv,            UV offsets beyond the range, with the OV
_p60mv, _m28mv, _m40mv, _m60mv      offset at +7 mV. Three searches, cal_fail
                                    low at the end of the first two and high at
                                    the end of the third, UV armed at code 0 or
                                    31, the OV code the nearest, hysteresis
                                    enabled and rst_n released
ov_saturated_p29mv to               The same with the OV offset beyond the
ov_saturated_m60mv                  range and the UV offset at -7 mV
both_saturated_p40mv_m40mv,         Both channels beyond the range, at opposite
both_saturated_m40mv_p40mv          ends
retry_then_pass,                    A saturated first search on one channel,
ov_retry_then_pass                  then an offset in range. Armed after two
                                    searches, cal_fail low
attempts_cleared_by_reset,          por_n in the second RETRY, caused by either
ov_attempts_cleared_by_reset        channel. Three more searches are needed for
                                    cal_fail
por_n_in_STATE,                     Both channels running with offsets of -5 and
core_ok_in_STATE                    +7 mV (+40 mV on the channel that causes
                                    RETRY). The reset is asserted a quarter cycle
                                    after the edge that entered SYNC (the por_n
                                    synchroniser), IDLE, QUALIFY, BREAK, SEARCH
                                    at each of bits 4 to 0, RECONNECT, RETRY
                                    (from either channel) or ARMED, and in ARMED
                                    with ov asserted by a rail at 1.40 V. Every
                                    output is at its reset value 1 ns later,
                                    before any clock edge, and still three edges
                                    later. After the release, a full calibration.
                                    In the ov case the rail stays at 1.40 V, ov
                                    is asserted with ready, and is released 8
                                    edges after the rail returns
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
no_clock_ov                         Clock stopped, rail to 1.40 V. ov rises
                                    within 1.5 us, rst_n stays high, ov stays
                                    asserted after the rail returns while the
                                    clock is stopped, and is released 8 edges
                                    after the clock restarts
por_n_short_pulse                   A 20 ns por_n pulse in ARMED resets every
                                    output, then a full calibration
release_restart                     A 0.5 us dip to 1.05 V during the release
                                    count. rst_n rises 8 edges after low falls
avdd_dip_in_search                  avdd to 2.5 V at bit 2. Every output at its
                                    reset value 1 ns later, then a calibration
                                    within 64 cycles of avdd's return
rail_collapse_in_search             The rail to 0.9 V at bit 2. The same
ov_rail_high_at_start               The rail at 1.40 V from the reset on. ov low
                                    until ready, a calibration within 64 cycles,
                                    ov asserted with ready, and released 8 edges
                                    after the rail returns
ov_high_b_stuck_low                 high_b forced low from the reset. Three
                                    searches, OV code 31, cal_fail, ov low until
                                    ready and high from it
ov_en_low                           ov_en low, so high_b is unknown. code_ov 16,
                                    ov_off high, the UV thresholds, and ov low
                                    through 10 us at 1.40 V
ov_en_low_high_b_stuck_high,        ov_en low with high_b forced to 1 or 0, which
ov_en_low_high_b_stuck_low          would saturate an OV search. One search only,
                                    code_ov 16, ov low
ov_release_8_edges                  A 2 us excursion to 1.40 V. ov released
                                    exactly 8 edges after high_b rises, rst_n
                                    high throughout
ov_release_restart                  A second excursion 4 edges into the release
                                    count. ov released 8 edges after high_b
                                    rises the second time
ov_glitch_40ns, ov_glitch_1ns       high_b forced low for 40 ns or 1 ns between
                                    edges. ov asserted at once and released 8
                                    edges later
decision_flat_1u1,                  Every decision takes a flat 1.1 or 1.4 us.
decision_flat_1u4                   Both codes and the thresholds of both
                                    channels are judged, the cycle count is
                                    printed and not judged (section 4.1)
==================================  ==============================================

2.4 Reset test
~~~~~~~~~~~~~~

``rtl/fustrim_ctrl_reset_tb.sv`` holds four copies of the logic whose
inputs and flip-flops all start unknown, except ov_en. ov_en is a static
strap, and ov_off follows it without a register, so an unknown ov_en would
leave ov_off unknown whatever the reset. Two copies run with ov_en high and
two with it low, and of each pair one is reset by por_n and the other by
core_ok, with the clock and every other input still unknown. Every one of the
19 output bits that is x or z is counted at four points: with the reset
applied, after four clock edges with known inputs, and 8 and 208 edges after
the release. low stays 0 and high_b 1 after the release, so both searches
saturate and the copies with ov_en high arm with cal_fail. The sum is printed
as ``unknown_outputs = N``.

3. Command bench
----------------

``rtl/logic.py`` is the command of the ``logic`` bench, which has no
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
testbench itself ends a hung run after 100 ms of simulated time with a FAIL
line and no last line. ``tests/test_logic.py`` holds pytest cases of the
parsing and of these exits.

4. Results
----------

The figures below come from ``python3 rtl/logic.py`` and from the command
below, on the RTL and testbenches of commit eaa56e1. Both gave the same
figures, and the run takes about 59 s of CPU.

::

    signoff sim signoff/fustrim.toml logic --corner typ

==================================  ===========================================
Item                                Result
==================================  ===========================================
failures                            0, in 95 cases
unknown_outputs                     0, in 16 checks
Calibration time                    61 cycles in every case in range, with
                                    either or both channels offset
Codes, offsets -26.5 to +27.5 mV    30, 27, 23, 19, 16, 14, 10, 6, 3, 1 on
                                    each channel, each the nearest
UV falling threshold                1.07864 to 1.08089 V over the ten offsets,
                                    1.07807 V at the half step (1.080 V at
                                    code 16 with no offset reads 1.07972 V)
OV release threshold                1.34834 to 1.35115 V over the ten offsets,
                                    1.34762 V at the half step (1.350 V at
                                    code 16 with no offset reads 1.34969 V)
Hysteresis on the ramp              20.54 mV UV (19.98 mV and the ramp lag),
                                    25.60 mV OV (24.98 mV and the ramp lag)
Saturated searches                  3 on either or both channels, cal_fail
                                    after the third, 173 cycles
rst_n after a brown-out, no clock   113 ns
ov after an over-voltage, no clock  118 ns
==================================  ===========================================

5. Findings
-----------

No case failed on the two-channel logic as committed. The failures met on
the way were in the testbench and are listed in section 5.3.

5.1 Calibration time against the comparator's decision time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Qualification counts only readings of low taken after sel_div has closed and
the comparator has answered, so the calibration time grows by one cycle for
every 250 ns that the comparator takes to decide the tap against the
untrimmed reference. The table below was measured on the first revision's
single-channel logic, whose sequence the OV channel leaves unchanged, with
every decision set to a flat delay (the output delay, with an instant first
stage), at an offset of +9 mV. The two flat-decision cases of the present
testbench give the same 65 and 66 cycles.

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

5.2 What the testbench does not separate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Seventeen single changes to the first revision's logic were tried outside
the project, and the testbench caught sixteen of them. Among them were a bit
set instead of cleared, both sense switches switched on one edge in BREAK or
in RETRY, a release count of 7 or 9, a release chain cleared only by ready,
hysteresis never enabled, two attempts instead of three, a reset code of 0,
4-cycle bits, a reconnect longer by four cycles, and a qualification of 3
cycles or without stale cycles. The last two are caught only by
rail_low_after_reset_in_search_0u9, because the model's own comparator
answers the qualification step in 0.1 us. A low synchroniser that starts at 0
made no difference, because the stale cycles drop both of its first
samples.

Fifteen single changes to the OV part of the two-channel logic were tried
in the same way, and the testbench caught ten of them. These were: an ov
chain that high_b never clears, a release count of 7, ov not gated by
ready, no retry on a saturated OV search, the OV bit set instead of cleared,
code_ov not held at 16 with ov_en low, a chain not filled before arming, the
OV bit judged on low, ov_off tied low, and qualification on high_b as well as
low. The five that passed change nothing the outputs can show. The reset of
code_ov to 16 in RETRY and in BREAK each duplicates the other. ov_en gates
both the clear of the ov chain and the ov output, and either gate alone
holds ov low. An OV decision read straight from high_b instead of through
its synchroniser gives the same codes, because the model has no
metastability and settles long before the judging edge.

5.3 Testbench failures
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

The first run of the two-channel testbench failed every OV threshold read
with "no OV trip", because the up ramp stopped 12 mV above the release
threshold while the OV trip lies six units higher, at about 1.375 V. The OV
ramp is now placed around the rising trip.

The same run failed the two cases that hold high_b with ov_en low on
"ov_off 0 with ov_en 0". The preceding case had set ov_en high 1 ns before
the next case set it low again, and the ov_off monitor, still waiting out its
1 ns, read ov_en in the same time step in which ov_off was about to follow.
ov_en is now changed with 2 ns to spare.

A change to the RTL that left the OV search wrong made the testbench stop
at its time limit, without its last line, because a case waited on a rising
edge of high_b that never came. Every wait for high_b to clear is now bounded
and fails the case instead.

6. Planted fault
----------------

``tests/faults/logic_bit_set.patch`` sets the UV bit under test instead of
clearing it when the rail reads low. Every search then ends at UV code 31 and
the monitor arms with cal_fail. The configuration carries it as below.

.. code-block:: toml

   [[bench]]
   name       = "logic"
   command    = "python3 rtl/logic.py"
   no_corners = "an RTL simulation has no process corner"

   [[fault]]
   patch = "tests/faults/logic_bit_set.patch"
   fails = "spec:logic_bench"

Applied with ``patch -p1`` to a copy of the project at commit eaa56e1, the
patch gives ``failures = 295`` (88 of the 95 cases fail) and
``unknown_outputs = 0``. signoff was not run on that copy.
