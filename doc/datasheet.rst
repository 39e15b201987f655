=================
fustrim datasheet
=================

1. Description
==============

fustrim is a brown-out monitor for the 1.2 V core rail (vcore) of an
optical-link transceiver, on IHP SG13G2. It holds its reset output (rst_n)
asserted while the rail is under 1.080 V. The falling threshold is trimmed
at every start-up against the system's 0.6 V reference, which calibrates
out the comparator's offset at the process, temperature and supply of that
start-up. The analog part runs from the 3.3 V rail (avdd) on sg13_hv
devices, and the control logic runs from vcore on sg13g2_stdcell.

An rppd divider of ratio 5/9 scales the rail to about 0.6 V at the sense
input of a PMOS-input two-stage comparator. The other comparator input
(refin) is the reference through a 7.4 kohm rppd resistor (RS). A 5-bit
current DAC of degenerated unit mirrors steers (code − 16) units of 0.25 uA
net into refin. One step is 1.85 mV at the comparator and 3.33 mV at the
rail. The unit current is a fixed fraction of the bias current, which is the
reference over an rppd resistor, so the step is a ratio of resistors and
holds over process and temperature. Every source unit is steered between
refin and the vref pin, and a balancing sink on vref returns the current, so
the net pin current is zero in every state. While the rail is low, six more
units are steered into refin, which raises the rising threshold by 20 mV
and leaves the falling one where it is.

At start-up the logic holds reset and closes the divider switch to check
that the analog part answers. It then connects the sense input to the
reference with hysteresis off, so that the comparator sees only the
reference and the DAC current, and runs a successive-approximation search
for the code at which the comparator flips. A half-unit sink on refin
during the search centres the quantisation error on zero. The logic then
reconnects the divider, enables hysteresis and arms the monitor. In the
armed state rst_n is asserted asynchronously from the comparator's
decision, so a stopped clock cannot delay a reset.

A supply check guards the calibration. The comparator's decision (low)
reaches the logic only while avdd is above about 2.75 V, so a slowly rising
avdd cannot calibrate a starved comparator. The same block holds the
logic's asynchronous reset (core_ok) while avdd is low or vcore is under
about 1.01 V, so the logic calibrates again after any rail collapse.

The design contains no feedback amplifier and no self-biased block. The
comparator and the two comparators of the supply check run open loop, and
every bias current is copied from the PMOS diode that the ibias pin draws
from avdd, so no loop stability or start-up circuit needs to be shown. The
blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Block
     - Function
     - Netlist in the figures
   * - divider
     - Nine rppd units, five below the tap and four above, 1 Mohm in all
     - schematic
   * - sense_mux
     - Two hv NMOS switches, tap to sense (sel_div_h) and vref to sense
       (sel_ref_h), both open after reset
     - schematic
   * - rs
     - Series rppd resistor from vref to refin, 7.4 kohm
     - schematic
   * - bias_tree
     - ibias diode and the copy that feeds the DAC references
     - schematic
   * - comparator
     - PMOS-input two-stage open-loop comparator, 2 uA tail and 2 uA second
       stage, with the hysteresis gate (hyst_h)
     - extracted (capacitance only)
   * - trim_dac
     - 37 steered source units (31 binary, 6 hysteresis), 16 fixed sinks and
       the half-unit sink on refin, balancing sink on vref
     - extracted (capacitance only)
   * - down_shifter
     - hv NAND on vcore of the decision (ok_h) and avdd_ok_h, output low
     - schematic
   * - level_shifter
     - Nine cross-coupled hv latches for the code and control bits
     - schematic
   * - supply_check
     - avdd detector (avdd_ok_h) and vcore detector (core_ok)
     - schematic
   * - fustrim_ctrl
     - SystemVerilog control logic, run as RTL through d_cosim in the
       whole-circuit testbenches
     - RTL

2. Pins
=======

The pins of the IP are listed in the table below. Core-domain pins swing
between 0 and vcore.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 56

   * - Pin
     - Direction
     - Domain
     - Description
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - Analog supply
   * - avss
     - supply
     - 0 V
     - Ground and substrate
   * - vcore
     - supply, input
     - 0 to 1.32 V
     - Monitored rail, and supply of the logic and of the down shifter
   * - vref
     - input
     - 0.6 V
     - Reference, valid before por_n is released. Net pin current is zero
   * - ibias
     - input
     - avdd
     - 2 uA sunk by the system (0.6 V over a 300 kohm rppd resistor)
   * - clk
     - input
     - core
     - 4 MHz clock
   * - por_n
     - input
     - core
     - Power-on reset, active low, asynchronous
   * - rst_n
     - output
     - core
     - Brown-out reset, active low. Asserted during power-on reset,
       calibration and brown-out
   * - ready
     - output
     - core
     - Calibration done and monitor armed
   * - cal_fail
     - output
     - core
     - Three searches in a row ended at code 0 or 31
   * - code[4:0]
     - output
     - core
     - Trim code, for test and characterisation

The supplies may come up in either order.

3. Operating conditions
=======================

The IP is specified over the conditions in the table below.

==========================  ======================  =========================
Parameter                   Range                   Note
==========================  ======================  =========================
avdd                        3.0 to 3.6 V
vcore                       0 to 1.32 V             1.2 V nominal
Temperature                 −40 to 105 °C
vref                        0.6 V                   source impedance 1 kohm
ibias                       2 uA                    0.6 V over 300 kohm rppd
clk                         4 MHz
==========================  ======================  =========================

Calibration and measurement take place at the same condition. The figures
of section 4 are simulated at the three corners in the table below, and the
threshold rows also over 20 mismatch samples at each corner.

=======  =======  =====  =======  ========  =======
Corner   Process  avdd   Temp     Passives  vcore
=======  =======  =====  =======  ========  =======
typ      tt       3.3 V  27 °C    typical   1.2 V
slow     ss       3.0 V  −40 °C   wcs       1.14 V
fast     ff       3.6 V  105 °C   bcs       1.32 V
=======  =======  =====  =======  ========  =======

4. Electrical characteristics
=============================

Every figure of this section comes from the CI run of commit 910376b, a
whole ``signoff run`` of each configuration on a fresh clone. The
whole-circuit and analog-part testbenches simulate the extracted comparator
and trim DAC (capacitance only) with every other block as its schematic and
the logic as RTL. Thresholds are read on low, the logic's input, with the
rail moving at 1 mV/us. The specification's rows are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 26 28

   * - Parameter
     - Limit
     - typ / slow / fast
     - Testbench and netlist
   * - Falling threshold after calibration, 20 mismatch samples a corner
     - 1.068 to 1.092 V
     - 1.0776 to 1.0817 / 1.0782 to 1.0818 / 1.0780 to 1.0819 V
     - monitor, extracted comparator and trim DAC, other blocks schematic
   * - Same, stretch
     - 1.074 to 1.086 V
     - met in all 60 samples
     - as above
   * - Falling threshold, no mismatch
     - 1.068 to 1.092 V
     - 1.0812 / 1.0801 / 1.0795 V
     - as above
   * - Trim code found, no mismatch
     - no limit
     - 14 / 14 / 13
     - as above
   * - Hysteresis
     - 12 to 28 mV
     - 21.16 / 21.05 / 21.32 mV
     - hysteresis, as above
   * - Calibration time from por_n release
     - at most 64 cycles
     - 61 / 61 / 61 cycles
     - monitor, as above
   * - Reset delay after a 1.2 V to 1.0 V step
     - at most 2 us
     - 0.164 / 0.170 / 0.163 us
     - disturb, as above
   * - False trips, 30 mV peak 10 MHz ripple on 1.15 V
     - 0
     - 0 / 0 / 0
     - disturb, as above
   * - Early reset releases, avdd 20 us after vcore
     - 0
     - 0 / 0 / 0
     - powerup, as above
   * - Falling threshold after that power-up
     - 1.068 to 1.092 V
     - 1.0812 / 1.0801 / 1.0795 V
     - powerup, as above
   * - avdd current, code 16, rail above the threshold
     - at most 24 uA
     - 19.58 uA (typ only)
     - supply, as above
   * - Falling threshold before trim (code 16), mean ± 3 sigma of 20
       samples
     - reported
     - 1.0804 to 1.0963 / 1.0793 to 1.0950 / 1.0823 to 1.0981 V
     - untrimmed, as above
   * - Model against transistors, falling threshold at code 16, no
       mismatch
     - at most 3 mV
     - 0.012 / 0.022 / 0.059 mV
     - model, Verilog-A model against extracted comparator and trim DAC,
       other blocks schematic
   * - Logic testbench failures and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - logic, RTL in Icarus
   * - Routing violations, setup and hold slack
     - 0, at least 0 ns
     - 0, 96.141 ns and 0.134 ns
     - flow, routed logic with OpenRCX parasitics

The logic and flow rows have no process corner. The logic runs as RTL, and
the flow bench times the kit's slow and fast Liberty corners itself. Section 8
gives more of their figures.

The block figures that the project's own rows judge are listed in the table
below, from the same run. The comparator decision and DAC step rows were
also run on each drawn block alone, in configurations of their own, which
ended SIGNOFF PASS with zero DRC errors and an LVS match.

.. list-table::
   :header-rows: 1
   :widths: 34 18 26 22

   * - Parameter
     - Limit
     - typ / slow / fast
     - Netlist
   * - Comparator decision on 0.2 mV after a full decision the other way
     - at most 1.2 us
     - 0.583 / 0.535 / 0.682 us
     - extracted comparator
   * - Comparator input offset, sigma of 20 samples
     - at most 3 mV
     - 1.39 mV (typ)
     - extracted comparator
   * - Trim DAC step at the comparator
     - 1.67 to 2.04 mV
     - 1.907 / 1.894 / 1.928 mV
     - extracted trim DAC
   * - Half-unit sink, refin shift during the search
     - −1.2 to −0.7 mV
     - −0.940 / −0.931 / −0.953 mV
     - extracted trim DAC
   * - Net vref pin current, codes 0, 16 and 31, hysteresis on and off
     - at most 200 nA
     - 75.7 / 83.2 / 65.1 nA
     - extracted trim DAC
   * - DAC unit current, sigma over mean of 20 samples
     - at most 3 %
     - 1.15 % (typ)
     - extracted trim DAC
   * - Down shifter delay at a 1.0 V rail
     - at most 100 ns
     - 8.75 / 9.21 / 8.41 ns
     - schematic
   * - Sense switch on resistance at 0.6 V
     - at most 20 kohm
     - 5.70 / 5.25 / 6.20 kohm
     - schematic
   * - Sense switch leakage across the 247 kohm tap
     - at most 0.2 mV
     - 1.5 nV at most
     - schematic
   * - Divider ratio error, 3 sigma of 20 samples
     - ±0.1 %
     - −0.081 to +0.063 % (typ)
     - schematic
   * - avdd detector, rising and falling avdd
     - 2.5 to 2.9 V
     - 2.753 and 2.638 V, within 2 mV at every corner
     - schematic
   * - vcore detector, falling and rising vcore
     - 0.9 to 1.05 V and 1.0 to 1.06 V
     - 1.007 and 1.035 V, within 0.3 mV at every corner
     - schematic

5. Start-up and power-up states
===============================

Three kinds of storage can wake in an unknown state: the nine level
shifters, the avdd detector of the supply check, whose output stage holds
itself through a feedback device, and the flip-flops of the logic. The table
below names the testbench and the row that show the state of each, and the
figures of the CI run of commit 910376b at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 20 30 28 22

   * - Storage
     - Case
     - Testbench and row
     - Result
   * - Level shifters
     - avdd rises with vcore at 0. out_h must wake low, so that both sense
       switches stay open
     - level_shifter, row shifter_powerup (out_h within ±0.3 V)
     - −6.3 nV to 43 nV
   * - Level shifters
     - Whole circuit, avdd up 20 us before vcore. Both sense switches must
       stay open, or vref is shorted to the grounded tap
     - avdd_first, row avdd_first_vref_current (vref pin current within
       ±200 nA from 10 to 19 us)
     - 5.8 / −25.0 / 24.8 nA
   * - avdd detector
     - avdd ramps over 1 ms, returns from 0 in 10 us and dips to 1.0 V with
       vcore present. avdd_ok_h and core_ok must stay low while avdd is
       under 2.5 V
     - supply_check, rows avdd_detect_glitch and avdd_detect_low
     - 0 glitches
   * - Logic flip-flops
     - vcore and por_n first, avdd 20 us later, and avdd rising at
       18 mV/us. rst_n must not be released before calibration ends
     - powerup and powerup_ramp, rows startup and avdd_ramp_startup, and
       the threshold after each
     - 0 early releases, thresholds as the monitor's
   * - Logic flip-flops
     - vcore collapses with the logic state scrambled to armed at code 3,
       with and without avdd, and in the middle of a search
     - collapse, collapse_both and collapse_search, rows core_collapse,
       core_collapse_without_avdd and core_collapse_in_search
     - recalibrated, 1.0795 to 1.0812 V

The RTL in d_cosim keeps its state through a rail collapse, so the collapse
testbenches load the scrambled state through a wrapper of the logic. The
reset test in Icarus (section 8) starts the logic from unknown flip-flops
and inputs.

6. Characterisation
===================

The runs of this section are not sign-off rows. They are made outside CI and
recorded here with their commands.

6.1 Threshold drift at a fixed code
-----------------------------------

A system that calibrates once at one condition and then runs at another sees
the drift of the threshold at the code it found. The drift testbench holds
the code found by the monitor testbench at the typical corner (14), with the
divider connected and hysteresis off, and sweeps vcore down at DC through
the trip in 10 uV steps. It reads the trip on low at half the rail, as the
untrimmed testbench does. The runs simulate the extracted comparator and
trim DAC with every other block as its schematic. They were made by the
commands below, on the circuits of commit a089f34, which are those of
commit 910376b, with the drift
testbench in a configuration that includes ``signoff/fustrim.toml`` and
adds only that testbench. ``make drift`` runs the same commands.

::

    signoff sim signoff/fustrim.toml drift --corner typ,slow,fast \
        --at temp=-40,0,27,60,105 --at vdd=3.0,3.3,3.6 \
        --out build/drift/grid -j 2
    signoff sim signoff/fustrim.toml drift --corner typ --samples 20 \
        --at temp=-40,27,105 --at vdd=3.3 --out build/drift/samples_temp -j 2
    signoff sim signoff/fustrim.toml drift --corner typ --samples 20 \
        --at temp=27 --at vdd=3.0,3.6 --out build/drift/samples_vdd -j 2

The drift of the runs without mismatch is given in the table below, as the
threshold minus the threshold at 27 °C and 3.3 V of the same process corner.
That threshold is 1.08143 V at tt, 1.08176 V at ss with wcs passives and
1.08114 V at ff with bcs passives. The monitor testbench reads 1.0812 V at
the typical corner on its 1 mV/us ramp, 0.25 mV below the DC trip, which is
the ramp lag.

.. list-table::
   :header-rows: 1

   * - Temperature
     - tt, 3.0 V
     - tt, 3.3 V
     - tt, 3.6 V
     - ss, 3.0 V
     - ss, 3.3 V
     - ss, 3.6 V
     - ff, 3.0 V
     - ff, 3.3 V
     - ff, 3.6 V
   * - −40 °C
     - −1.38
     - −1.55
     - −1.73
     - −1.43
     - −1.60
     - −1.78
     - −1.34
     - −1.51
     - failed
   * - 0 °C
     - −0.51
     - −0.70
     - −0.88
     - −0.53
     - −0.72
     - −0.91
     - −0.50
     - −0.68
     - −0.87
   * - 27 °C
     - +0.20
     - 0
     - −0.19
     - +0.20
     - 0
     - −0.20
     - +0.19
     - 0
     - −0.20
   * - 60 °C
     - +1.17
     - +0.96
     - +0.75
     - +1.19
     - +0.98
     - +0.77
     - +1.13
     - +0.92
     - +0.71
   * - 105 °C
     - +2.62
     - +2.39
     - +2.15
     - +2.69
     - +2.45
     - +2.22
     - +2.53
     - +2.30
     - +2.06

All figures are in mV at the rail. Over the whole range of temperature and
avdd the threshold moves by −1.8 to +2.7 mV from the value at the
calibration condition, at a slope of about 27 uV/°C and −0.65 mV/V. That
is small against the ±12 mV band, but it adds to the quantisation error of
the calibration. The drift follows the comparator's systematic offset, which
the comparator testbench at the crossings (fustrim verification, section 4)
gives on the schematic as 3.5 to 4.0 mV at −40 °C and 5.8 to 6.3 mV at
105 °C at its input, about 4 mV at the rail over the range. The DAC step is
a resistor ratio and does not move.

Mismatch hardly changes the drift. Over the 20 mismatch samples at tt, each
compared with itself at 27 °C and 3.3 V, the drift at 3.3 V is −1.49 to
−1.75 mV at −40 °C (mean −1.59 mV, sigma 0.07 mV) and +2.30 to +2.51 mV at
105 °C (mean +2.40 mV, sigma 0.06 mV). At 27 °C the drift is +0.18 to
+0.21 mV at 3.0 V and −0.18 to −0.21 mV at 3.6 V. The samples are those of
the untrimmed testbench in the CI run (seeds 1 to 20), and at 27 °C and
3.3 V each lies 6.73 to 7.10 mV below that sample's threshold at code 16,
which is two steps of 3.43 mV.

The run at ff, −40 °C and 3.6 V failed. Its operating point at a 1.2 V rail
did not converge (gmin stepping, source stepping and the transient start all
failed, after a singular matrix at an internal node of a DAC unit
resistor), so it gave no threshold. The untrimmed testbench, at code 16 on
the same analog harness, meets the same singular matrix at this crossing
and converges after gmin stepping (``signoff sim signoff/fustrim.toml
untrimmed --corner fast --at temp=-40 --samples 0``, 1.0863 V). A copy of
the drift deck with the node shunt lowered from 1 Tohm to 100 Gohm
converged there and gave a drift of −1.69 mV against its own run at ff,
27 °C and 3.3 V. The lower shunt moved four other points of the grid by
+0.04 to +0.05 mV each, so the drift deck keeps the shunt of the untrimmed
testbench, and the table keeps the failure. A copy with a gmin of 1e-10
failed in the same way.

6.2 Spread before and after trim
--------------------------------

The untrimmed testbench holds code 16, and the monitor testbench calibrates
first. Both were run over the same 20 mismatch samples at each corner in the
CI run of commit 910376b, on the extracted comparator and trim DAC with
every other block as its schematic. The spread is given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before trim, mean
     - Before trim, sigma
     - After calibration, mean
     - After calibration, sigma
     - After calibration, range
     - Codes found
   * - typ
     - 1.0884 V
     - 2.66 mV
     - 1.0802 V
     - 1.05 mV
     - 1.0776 to 1.0817 V
     - 12 to 15
   * - slow
     - 1.0871 V
     - 2.62 mV
     - 1.0797 V
     - 1.02 mV
     - 1.0782 to 1.0818 V
     - 12 to 15
   * - fast
     - 1.0902 V
     - 2.65 mV
     - 1.0799 V
     - 1.20 mV
     - 1.0780 to 1.0819 V
     - 12 to 14

Before trim the threshold sits about 8 mV above 1.080 V at code 16 and
spreads with the comparator offset and the divider ratio. After calibration
the mean is within 0.3 mV of 1.080 V at every corner, and the spread is
close to that of a uniform error over one step of 3.43 mV at the rail
(sigma 0.99 mV), so what remains after calibration is mostly quantisation.

6.3 Comparator noise
--------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the noise of the search decision is an estimate from
``.noise``. The noise testbench runs ``.noise`` on the extracted comparator
with the rppd divider and RS at its inputs, with the rail as the noise input,
so the input-referred density comes out at the rail. It integrates that
density from 1 Hz to 1/(2T), the noise bandwidth of an average over one
decision window T of 0.535 us (the shortest 0.2 mV decision at the three
corners). The 33 DAC units on refin during the search (16 sources, 16 sinks
and the half unit) are added from the thermal noise of their degeneration
resistors. A check in the same run gives the noise power of an rppd resistor
over 4kTR as 0.9999, which shows that the kit's resistors make thermal noise
in ``.noise``. The estimate is given in the table below, from the CI run of
commit 910376b (extracted comparator, divider and RS schematic). Comparator
design notes, section 5, give the method in full.

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparator, rms at the rail
     - DAC units, rms at the rail
     - Total, rms
     - Total, 3 sigma
     - rppd noise over 4kTR
   * - typ
     - 0.136 mV
     - 0.015 mV
     - 0.137 mV
     - 0.41 mV
     - 0.9999
   * - slow
     - 0.121 mV
     - 0.014 mV
     - 0.122 mV
     - 0.37 mV
     - 0.9999
   * - fast
     - 0.151 mV
     - 0.016 mV
     - 0.152 mV
     - 0.46 mV
     - 0.9999

The project's row comparator_noise holds the 3 sigma figure under 0.5 mV.

7. Figures
==========

The figures below are drawn by ``doc/plots.py`` from the run folders named
in their titles.

.. figure:: threshold.png
   :width: 100%

   Falling threshold of every mismatch sample before trim (untrimmed
   testbench, code 16) and after calibration (monitor testbench), and
   without mismatch, at each corner. CI run of commit 910376b, extracted
   comparator and trim DAC, other blocks schematic.

.. figure:: calibration.png
   :width: 100%

   Power-up, calibration and falling trip at the typical corner (monitor
   testbench). por_n is released at 4 us, ready rises 61 cycles later with
   code 14, and rst_n is asserted when the rail falls through 1.0812 V.
   CI run of commit 910376b, extracted comparator and trim DAC, other blocks
   schematic.

.. figure:: hysteresis.png
   :width: 100%

   low against vcore after calibration, with the rail falling and rising at
   1 mV/us (hysteresis testbench). CI run of commit 910376b, extracted
   comparator and trim DAC, other blocks schematic.

.. figure:: dac_transfer.png
   :width: 100%

   refin against vref at every code, hysteresis and search off, with 2 us
   a code (trim_dac testbench). The deviation at codes 8, 16 and 24 comes
   from bias nets that have not settled within 2 us after the large code
   changes, as the trim DAC design notes, section 3.6, describe. With 8 us a
   code it falls to 0.0002 LSB. CI run of commit 910376b, extracted trim
   DAC, bias tree and RS schematic.

.. figure:: drift.png
   :width: 100%

   Falling threshold at code 14 against temperature and avdd, relative to
   27 °C and 3.3 V of the same process corner (section 6.1). Extracted
   comparator and trim DAC, other blocks schematic.

8. Logic, model and flow
========================

The logic, the model and the flow have benches of their own in the sign-off.
Their figures from the CI run of commit 910376b are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 16 22 22

   * - Parameter
     - Limit
     - Result
     - Run
   * - Self-checking logic testbench failures
     - 0
     - 0, in 56 cases
     - logic, RTL in Icarus
   * - Unknown outputs after reset
     - 0
     - 0, in 8 checks
     - logic, RTL in Icarus
   * - Routing violations after the stock flow
     - 0
     - 0
     - flow
   * - Worst setup slack, slow and fast Liberty corners, 5 % derate
     - at least 0 ns
     - 96.141 ns
     - flow
   * - Worst hold slack, slow and fast Liberty corners, 5 % derate
     - at least 0 ns
     - 0.134 ns
     - flow
   * - Model against transistors, falling threshold at code 16
     - at most 3 mV
     - 0.012 / 0.022 / 0.059 mV (typ / slow / fast)
     - model
   * - Divider ratio fitted for the model
     - 5/9 within 0.1 %
     - 0.555555 at every corner
     - model

The logic testbench runs the RTL against a behavioural model of the analog
part and checks the calibration time, the code found for comparator offsets
from −26.5 to +27.5 mV, saturated searches and cal_fail, reset in every state
of the sequencer, and rst_n after a brown-out with the clock stopped
(113 ns). The reset test starts two copies of the logic with every flip-flop
and input unknown, resets one through por_n and one through core_ok, and
counts unknown output bits at four points. The routed logic takes 3,560 um²
of cells in a 120 um by 120 um die, with 219 cells after routing (control
logic flow notes, section 4).

The model bench simulates the blocks at each corner (comparator trip and
decision time, DAC step, unit and half unit, divider ratio), fits the
Verilog-A model's parameters to them, and then sweeps the rail through the
trip with the model and with the transistors at code 16. The transistor
threshold is 1.0883 / 1.0872 / 1.0901 V. Two records too long for CI run the
model alone on the typical corner's fit (model design notes, section 4). Over
all 32 codes the falling threshold runs from 1.0334 V to 1.1398 V in steps of
3.42 to 3.44 mV, with a hysteresis of 20.58 to 20.60 mV. Over 1,001
comparator offsets from −50 to +50 mV, with the logic as RTL through
d_cosim, every run ended with a trip. The threshold error within the trim
range was −2.37 to +1.19 mV, and offsets beyond it ended at code 0 or 31
with cal_fail raised. Twenty offsets inside the range also ended at code 0
or 31 and raised cal_fail, because the logic treats an end code as a
saturated search.

9. Layout
=========

The comparator and the trim DAC are drawn in Magic Tcl from the kit's device
generators, and the routed logic comes from the kit's stock OpenROAD flow.
The drawn blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - Block
     - Size
     - Area
     - Matching
   * - comparator
     - 53.8 um by 33.25 um
     - 1,789 um²
     - Input pair in twelve fingers (ABBA ABBA ABBA) and mirror in four
       (ABBA), each row with a dummy at both ends
   * - trim_dac
     - 275.4 um by 341.3 um
     - 93,993 um²
     - 71 unit columns and 10 dummies in 3 rows of 27, every binary group
       point-symmetric about the b0 unit in the centre. Each 787.3 um unit
       resistor is folded into ten segments
   * - fustrim_ctrl
     - 120 um by 120 um (die)
     - 3,560 um² of cells
     - none

The trim DAC is more than twice the plan's 40,000 um², because its 71 unit
resistors alone take about 55,000 um² at the generator's segment spacing.
The farthest point of an N+ area outside an NWell lies 8.1 um from a
substrate tie in the comparator and 18.1 um in the trim DAC, against the
20 um of rule LU.b.

.. figure:: layout_comparator.png
   :width: 100%

   Comparator layout, drawn at commit aa356db and unchanged since.

.. figure:: layout_trim_dac.png
   :width: 100%

   Trim DAC layout, drawn at commit 4ab820e and unchanged since.

.. figure:: layout_logic.png
   :width: 80%

   Control logic after routing, flow bench in the CI run of commit 910376b.
