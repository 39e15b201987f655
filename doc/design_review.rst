==========================
fustrim design review
==========================

1. Plan review
==============

The plan was reviewed before any design work, independently of its design and
from the requirements and the plan alone. Each finding below was worked as a
concrete case, and the plan was changed before the first circuit was drawn.
The table gives each finding with its severity, the fix and the bench or row
that covers it. Rows named in the last column are rows of
``signoff/fustrim.toml`` or of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - vcore and por_n up before avdd. With ok_h at 0 every bit is cleared,
       the search ends at code 0 and the falling threshold lands near
       1.022 V with reset released. A late ibias gives an arbitrary code.
     - Critical
     - Qualify phase with the divider connected at code 16 (low must read 0
       for four samples taken after sel_div closes). A search ending at code
       0 or 31 is repeated, and the third such search raises cal_fail.
     - Bench powerup, rows startup and startup_threshold (avdd 20 us after
       vcore). Row logic_bench (bench logic), cases low_stuck_in_qualify,
       rail_low_in_qualify, saturated_* and retry_then_pass.
   * - R2
     - Quantisation one-sided low, and a slow comparator after a full
       decision the other way lags a 2 mV/us ramp by 2.3 to 3.0 mV. The low
       side reaches -11.7 mV.
     - Major
     - Half-unit sink during the search, comparator that resolves 0.2 mV
       within 1.2 us of an opposite decision, thresholds read on low at
       1 mV/us within 15 mV of the trip.
     - Rows threshold, function and comparator_decision (bench comparator,
       every corner).
   * - R3
     - A half-unit source raises refin during the search, so the error band
       moves to -5.4 to -1.8 mV.
     - Major
     - The half unit is a sink on refin, on only during the search, and
       moves to vref otherwise.
     - Row dac_half_unit (bench trim_dac, refin must move down by 0.7 to
       1.2 mV). The mean of the threshold row's samples.
   * - R4
     - Six units of 2.0 mV give 21.6 mV at the rail before ramp lag, and
       reading at rst_n adds the release delay.
     - Major
     - Step of 1.85 mV (RS of 7.4 kohm, 14.8 kohm since the second
       revision), both trips read on low with the slow ramp.
     - Row hysteresis (bench hysteresis, every corner), row dac_step.
   * - R5
     - Trim current through the 1 kohm source of vref is not calibrated out
       because sense sits on vref during the search and on the tap when
       armed.
     - Major
     - Every source unit is steered between refin and vref, the half unit
       too, and a balancing sink on vref returns the current.
     - Row dac_vref_current (bench trim_dac, codes 0, 16 and 31 with
       hysteresis on and off, and the search state). Whole-circuit benches
       drive vref through 1 kohm.
   * - R6
     - A por_n pulse mid-search sets sel_div and clears sel_ref at the same
       instant. With avdd first, latches wake at random and both switches
       can connect vref to the grounded tap.
     - Minor
     - Reset opens both switches, sel_div closes one edge after sel_ref
       opens and the reverse, and the level shifter wakes with out_h low.
     - Rows shifter_powerup (bench level_shifter) and
       avdd_first_vref_current (bench avdd_first, vref pin current with
       avdd up and vcore at 0). Row logic_bench (bench logic): the
       break-before-make monitor in every case, and cases por_n_in_STATE and
       core_ok_in_STATE in every state of the sequencer.
   * - R7
     - Two synchroniser flops leave the comparator about 1.3 us of the 2 us
       bit, and the por_n synchroniser was not counted.
     - Minor
     - Comparator resolves 0.2 mV within 1.2 us, and the cycle count
       includes both synchronisers.
     - Rows comparator_decision and calibration_time.

2. Second review of the plan
============================

A second reading of the plan and the specification found three more cases.
Each of S1 and S2 was first shown on the schematics at the typical corner.
With code 3 pinned, the untrimmed sweep tripped at 1.0437 V. With avdd
rising over 200 us, the power-up bench calibrated during the ramp and
tripped at 1.0744 V, against 1.0813 V for a 5 us ramp. Both were fixed by
the supply_check block and a new logic input. The collapse bench, run once
with core_ok held high as before the fix, armed at code 3 and tripped at
1.0364 V. The table gives the outcome of each case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - vcore collapses to 0.2 V without a new por_n pulse. The flip-flops
       wake at random, for example armed with code 3, and the monitor trips
       about 43 mV low with ready high and cal_fail low.
     - Major
     - supply_check drives core_ok, a core-domain signal that is low while
       vcore is under about 1.01 V (a divider of vcore against vref) or
       avdd is under its detection level. The logic's asynchronous reset is
       por_n and core_ok, so a collapse restarts the calibration.
     - Rows core_collapse (bench collapse, the logic state scrambled to
       armed at code 3 during the collapse), core_collapse_without_avdd and
       core_collapse_in_search. Rows core_detect_fall and core_detect_rise
       (bench supply_check).
   * - S2
     - avdd rises slowly after vcore and por_n. Qualify passes on a
       half-powered comparator and the search keeps a wrong code.
     - Major
     - supply_check compares 0.227 of avdd with vref and holds the decision
       at rail low (the down shifter is a NAND of ok_h and avdd_ok_h) until
       avdd reaches about 2.75 V, with 110 mV of hysteresis.
     - Rows avdd_ramp_threshold and avdd_ramp_startup (bench powerup_ramp,
       avdd rising at 18 mV/us). Rows avdd_detect_rise, avdd_detect_fall
       and avdd_detect_glitch (bench supply_check).
   * - S3
     - The falling threshold row passes on schematics, but the requirement
       is for the extracted comparator and trim DAC. About 20 fF more on
       the first-stage node uses up the bit time.
     - Major
     - The comparator and trim DAC are drawn and extracted, with DRC and LVS
       in configurations of kind analog, and the monitor runs on the
       extracted netlists.
     - Configurations comparator and trim_dac (DRC, LVS and rows
       comparator_decision and dac_step on the extracted block). Every row
       of the monitor's configuration, the threshold rows with their 20
       samples at each corner, runs on both extracted blocks.

3. Review of the supply check
=============================

The supply check and the core_ok input of the logic change the
architecture, so they were reviewed in the same way, independently of their
design and from the requirements, the plan and the netlists alone. The table
gives each finding.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Both rails collapse and vcore returns before avdd. With avdd absent
       core_ok followed vcore, so the logic woke with its scrambled state
       and armed at code 3 once avdd returned. The first version of the
       supply check did exactly this at typ, tripping at 1.0364 V.
     - Major
     - core_ok is also held low while avdd_ok_h is low, so any avdd below
       its detection level restarts the calibration.
     - Row core_collapse_without_avdd (bench collapse_both, state scrambled
       while avdd is absent).
   * - C2
     - core_ok released the logic at 0.71 to 0.87 V, below the rail at which
       the level shifters are sure to flip. After a collapse in the search
       the logic can qualify and judge bits while the analog side still
       holds the old switch and code state. In the simulated case at slow
       the code still came out right, but sel_ref_h only opened between
       0.94 V and 1.0 V of vcore, above the old release level.
     - Major
     - The vcore trip comes from vref through a divider of vcore and sits
       above the level shifters' flip level and below the lower limit of
       the falling threshold.
     - Rows core_collapse_in_search and core_detect_rise (benches
       collapse_search, with a 20 mV/us return, and supply_check).
   * - C3
     - In the same window the logic's reset state cannot reach the
       switches, so sel_div_h can close before sel_ref_h opens and tie vref
       to the tap.
     - Minor
     - The fix of C2.
     - Row collapse_break_before_make (bench collapse_search, both sense
       switches closed together for 0 ns).

4. Review of the first cut
==========================

The first cut on schematics was reviewed in the same way before the
comparator and trim DAC were drawn. The table gives each repair and the run
or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Whole-circuit runs that cannot finish. A monitor run at the fs
       process with a mismatch sample stopped at 2.39 us with "timestep too
       small", and at a tolerance of 1e-4 four of five typical samples
       stopped at 56 us with "time reversal in Icarus Shim VPI", after the
       rail had been dropped under core_ok's level past the measurement.
     - Major
     - Decks end 1 us after the falling ramp reaches 1.065 V, before the
       rail reaches core_ok's level. The por and low bridges have a small
       margin (0.45 and 0.55 of the rail), so unpowered buffers no longer
       toggle the logic. The buffers in front of them drive 5 fF, the
       logic's input and wire load, where an unloaded low_b made Newton
       fail at the avdd detector's decision (testbench notes, section 3).
       The remaining stops came from a Newton iterate that turned to NaN at
       that decision under the loose step control of the decks; they now
       run at reltol 1e-4 with ngspice's own truncation tolerance for
       XSPICE circuits (the collapse decks keep the former settings), and
       1 Tohm from every node to ground.
     - Every whole-circuit row at the three corners, and the threshold rows
       over 20 samples at each. A screen of 60 samples cut to 3 us stopped
       3 times without the load and never with it. A screen of 240 clock
       phases of the monitor deck cut to 3 us at three crossings stopped 25
       times in 720 under the former settings, and never in 480 at two of
       them under the new ones (testbench notes, section 3); the CI run of
       section 6 of the verification document runs every whole-circuit deck
       under them.
   * - D2
     - avdd_ok_h and core_ok pulse high for about 0.6 us at the slow corner
       while avdd passes 0.84 to 1.0 V with vcore up, so the detector
       enables the decision below its level.
     - Major
     - A 38 fF MIM capacitor from avdd to ok_b_h makes that node follow
       avdd edges while its pull-ups are still sub-threshold (supply check
       notes, section 6).
     - Row avdd_detect_low (bench supply_check, a 1 ms rise and fall, a
       10 us return from 0 and a dip to 1.0 V with a 2 us return, at every
       corner). The crossings table of the verification document.
   * - D3
     - The open-items list held a plan value, the comparator's first-stage
       swing of 0.1 V, which was only a means to the decision row.
     - Minor
     - The measured swing and decision time are in the comparator notes
       (sections 3 and 4.5), and the item is off the list.
     - Row comparator_decision on the extracted comparator, in the
       configurations comparator and fustrim.
   * - D4
     - On a fresh machine ``make monitor`` needed numpy, which only the CI
       script installed.
     - Minor
     - The Python packages are in ``requirements.txt``, and every make
       target that runs Python installs them first.
     - ``.ci/run`` installs from the same file; ``make monitor`` on a
       clone.
   * - D5
     - The whole CI run took 25 minutes on 8 cores, and extraction adds to
       it, against an aim of 30 minutes.
     - Minor
     - Whole-circuit decks end at their measurement. The comparator and
       other block testbenches leave KLU to the decks that hold the
       extracted trim DAC, and the trim DAC's 20 mismatch samples run a deck
       of the first two codes only. The analog truncation tolerance of 7
       (xtrtol) that had cut the whole-circuit CPU time by about a third was
       given up with D1's settings, which cost 1.9 times the CPU time of a
       run. The whole-circuit decks now take trtol 3 (testbench notes,
       section 12). The CPU time of each testbench and the wall time of the CI run
       are recorded in the verification document; the aim is not met
       (pending row ci_time).
     - Verification document, section 2.
   * - D6
     - On the extracted trim DAC at the slow corner, the powerup bench took
       the first search decision while the sink gate line vgn was still
       2.5 mV low, which moved the comparator input by 0.415 mV, 0.22 of a
       step, towards rail low.
     - Minor
     - The logic holds the first bit of each search for 16 clock cycles
       instead of 8; the calibration takes 61 cycles against the limit of
       64 (trim DAC notes, section 3.8).
     - Row calibration_time at every corner; the powerup, powerup_ramp and
       avdd_first runs of the trim DAC notes, section 3.8, with the
       references saved (shift 0.028 mV).
   * - D7
     - A por_n pulse in the search, released with the rail at 1.06 V, under
       the threshold. The low synchroniser starts high and the first two
       readings after sel_div closes are dropped, so the qualify phase
       reads the tap only from the third edge on. In the logic testbench a
       comparator that takes a flat 1.01 us or more to answer the tap lets
       the phase accept low = 0 from before the reset, and calibration goes
       on with the rail low.
     - Minor
     - None needed. The comparator answers a 1 mV overdrive in 0.34 to
       0.39 us at the three corners, and the tap in this case is 11 mV
       under the trip. The armed monitor keeps rst_n asserted while low
       reads 1, so the rail still holds the system in reset (logic notes).
     - Row logic_bench, cases rail_low_after_reset_in_search and its flat
       0.9 us variant; row comparator_decision.

5. Review of the second revision
================================

The second revision of the plan (the trim DAC at half the current on
ratioed segments, drawn compact, and the over-voltage channel from the same
cells) was reviewed in the same way, from the specification, the revised
plan and the first revision's netlists, logic and notes. Nothing was
simulated in the review. The table gives every finding and the tests
that cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - vcore and por_n up first and avdd last, slow corner. At half the
       unit current the sink gate line vgn charges at half the rate, so
       refin would be about 0.8 of a step off when low is sampled for the
       first decision, and the most significant bit would be cleared
       wrongly.
     - Critical
     - Every NMOS on vgn has a quarter of the first revision's gate area
       at the same W/L, and the first bit keeps its 16-cycle hold. With an
       8-cycle hold the first row below read 0.26 to 0.28 mV at the slow
       corner over 5 samples on the schematics, so the hold stays.
     - Row dac_first_decision (bench powerup, slow corner, 5 samples:
       refin against the same reading in a second calibration with every
       bias settled, within 0.2 mV). Row dac_settle (bench trim_dac, refin
       within 0.1 step of its operating point at the bit time after a
       code change, every corner).
   * - R9
     - avdd first and vcore later, slow corner. Had ov_en crossed to avdd
       as it is, the shifter's power-up state (low) would have kept the OV
       bias off until vcore passed about 0.9 V, too late for the OV
       references to settle before the OV channel's first decision. Every
       OV bit would lean to clear, and a low code such as 2, which is not
       retried, would flag OV near 1.32 V for good.
     - Major
     - ov_en crosses inverted, as ov_off, so the shifter's power-up state
       runs the OV bias from the moment avdd rises. ov_off_h also cuts the
       OV comparator's bias and DAC reference copy in bias_tree, holds
       the OV DAC's sink gate line at avss and pulls its source gate line
       to avdd.
     - Row ov_avdd_first_threshold (bench avdd_first, the OV release
       threshold after the avdd-first power-up, every corner, 1.338 to
       1.362 V). Rows ov_off_vref_current (vref pin current with ov_en
       low, within 10 nA), ov_off_threshold, ov_off_code, ov_off_flag and
       ov_off_supply_current (benches monitor_ov_off and supply, typical
       corner). Row ov_off_vref_after (vref pin current 20 to 30 us after
       ov_en falls, within 10 nA, bench supply), which guards the pull-up
       on the OV DAC's vgp (OV channel notes, section 2).
   * - R10
     - The first revision's CI took about 380 CPU-minutes, 300 of them in
       whole-circuit runs on the extracted DAC, past the 120 minutes that a
       2-core machine allows.
     - Major
     - The compact DAC has 1,294 extracted coupling capacitors against
       about 7,400. The monitor runs start with both supplies settled, so
       the avdd detector's power-up decision is not in them, and the rail
       moves slowly only within 15 mV of the trip.
     - The CPU time that ``.ci/run`` prints, and the table of each
       testbench's CPU time in the verification document, section 2.
       Not met with the OV channel: the CI run of commit 6ae6903 took
       437.9 CPU-minutes on this machine, and that of commit b079ee3,
       with the drawn cells' parallel fingers merged for simulation,
       288.4. It stands in ``signoff/pending`` as ci_time, with its
       attempts in the testbench notes, sections 10 and 12.
   * - R11
     - The plan's area budget counted only the resistors and its 0.05 V of
       degeneration left gm·Rdeg under its own bound.
     - Major
     - Degeneration of 0.08 V (16 segments of 157 squares a unit), one
       n-well for every PMOS unit, the smaller vgn devices of R8, and a
       floorplan drawn before the devices were placed.
     - Row trim_dac_area of the trim DAC's configuration (bounding box at
       most 25,000 um²). Rows dac_unit_mismatch and dac_dnl (20 samples,
       the latter at every corner).
   * - R12
     - The plan counted a 1 uA second stage in the comparator, which the
       drawn cell does not have, and halving it would slow the decision.
     - Minor
     - The comparator keeps its 2 uA second stage and is not redrawn. The
       supply budget counts 4 uA for it with the rail in range.
     - Rows supply_current (bench supply, typical corner) and
       comparator_decision (every corner).
