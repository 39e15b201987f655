# fustrim

fustrim is a self-calibrating brown-out monitor for the 1.2 V core rail of an
optical-link transceiver, on IHP SG13G2. It holds its reset output asserted
while the rail is under 1.080 V, and that falling threshold is trimmed at
start-up to within 12 mV at every corner and under mismatch. The analog part
runs from the 3.3 V rail on sg13_hv devices. The control logic runs from the
core rail on sg13g2_stdcell.

## 1. Design

An rppd divider of ratio 5/9 scales the rail to about 0.6 V at the sense input
of a PMOS-input two-stage comparator. The other comparator input, refin, is
the 0.6 V reference through a 7.4 kohm rppd resistor. A 5-bit current DAC of
degenerated unit mirrors steers (code - 16) units of 0.25 uA net into refin,
so one step is 1.85 mV at the comparator and 3.33 mV at the rail. The unit
current is a fixed fraction of the bias current, which is the reference over
an rppd resistor, so the step is a resistor ratio that holds over process and
temperature. Every source unit is steered between refin and the vref pin, and
a balancing sink on vref returns the current, so the pin's net current is
zero in every state. Six more units are steered into refin while the rail is
low, which raises the rising threshold by 20 mV.

At start-up the logic holds reset, connects the divider to check that the
analog part answers, then connects the sense input to the reference with
hysteresis off and runs a successive-approximation search for the code at
which the comparator flips. A half-unit sink on refin during the search
centres the quantisation error. The logic then reconnects the divider,
enables hysteresis and arms the monitor.

A supply check on avdd guards the calibration. The comparator's decision
reaches the logic only while avdd is above about 2.75 V, so a slowly rising
avdd cannot calibrate a starved comparator. The same block resets the logic
through an internal core-domain signal (core_ok) while avdd is low or the
core rail is under about 1.0 V, so the logic calibrates again after a rail
collapse that left its flip-flops in an unknown state.

The comparator and the trim DAC are drawn in Magic Tcl from the kit's device
generators (`layout/`), and every figure of the monitor is simulated on their
extracted netlists, with capacitance only. The comparator's input pair and
mirror are placed in common centroid with dummies, in 1,789 um². The DAC's 81
unit columns (71 units and 10 dummies) form a point-symmetric array, so every
binary group has its centroid at the array centre, and each 787 um unit
resistor is folded into ten series segments. The DAC takes 93,993 um², which
is more than twice the plan's 40,000 um². Pictures of both layouts are in
`doc/`.

The analog part has a continuous-time Verilog-A model for OpenVAF with the
pins of its SPICE top. Its parameters are fitted at each corner to block
simulations of the transistors, and it runs the records that are too long
for CI. The logic is verified by a self-checking testbench in Icarus around
a behavioural model with the same equations, and by a reset test that starts
every input and flip-flop unknown. It goes through the kit's stock OpenROAD
flow with STA at the slow and fast Liberty corners.

```
 vcore ──┬──────────────────────────────────────────────────┐ (logic supply)
      divider (4R over 5R) ── tap                           │
                               │                            │
 vref ──┬────────────── sense_mux ── sense ──(+)            │
        │              (sel_div_h, sel_ref_h) comparator ── ok_h ──> down_shifter ── low ──┐
        ├── RS ── refin ────────────────────(−)     │                                      v
        │           │                               └── hyst_h                     fustrim_ctrl ── rst_n, ready,
 ibias ─┼─ bias_tree┼── tail, second stage              │                            ^   code[4:0], cal_fail
        │           │                                   v                            │   clk, por_n
        └───────── trim_dac: 37 steered source units, 16 sinks on refin, balance on vref
                                ▲
              level_shifter x9 ─┴── trim[4:0], sel_div, sel_ref, hyst_en, search

 avdd, vcore ── supply_check ── avdd_ok_h (gates the down shifter), core_ok (resets the logic)
```

## 2. Ports

The IP's pins are listed below. Core-domain pins swing between 0 and vcore.

| Pin | Direction | Domain | Description |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | Analog supply |
| avss | supply | 0 V | Ground and substrate |
| vcore | supply, input | 0 to 1.32 V | Monitored rail, supply of the logic and of the down shifter |
| vref | input | 0.6 V | Reference, valid before por_n is released. Net pin current is zero |
| ibias | input | avdd | 2 uA sunk by the system (0.6 V over a 300 kohm rppd resistor) |
| clk | input | core | 4 MHz clock |
| por_n | input | core | Power-on reset, active low, asynchronous |
| rst_n | output | core | Brown-out reset, active low |
| ready | output | core | Calibration done and monitor armed |
| cal_fail | output | core | Three searches in a row ended at code 0 or 31 |
| code[4:0] | output | core | Trim code |

## 3. Results

The figures below come from the `.ci/run` of commit 910376b on a fresh clone
on this machine. All three configurations ended SIGNOFF PASS: the monitor's
with all 47 items of its specification check met, and the comparator's and
the trim DAC's, which add DRC, LVS and extraction of each drawn block. The comparator
and the trim DAC are simulated as extracted (capacitance only), every other
block as its schematic with estimated wire loads, and the logic as RTL. Each
row was run at the typical, slow and fast corners, and the threshold rows
over 20 mismatch samples at each corner. The datasheet gives every figure
by corner.

| Row | Limit | Result over corners and samples |
|---|---|---|
| Falling threshold after calibration, under mismatch | 1.068 to 1.092 V | 1.0776 to 1.0819 V (60 samples, extracted comparator and trim DAC) |
| Falling threshold, stretch | 1.074 to 1.086 V | met, same figures |
| Falling threshold, no mismatch | 1.068 to 1.092 V | 1.0795 to 1.0812 V (extracted comparator and trim DAC) |
| Hysteresis | 12 to 28 mV | 21.05 to 21.32 mV (extracted comparator and trim DAC) |
| Calibration time | at most 64 cycles | 61 cycles |
| Reset delay after a 1.2 V to 1.0 V step | at most 2 us | 0.163 to 0.170 us |
| False trips, 30 mV 10 MHz ripple on 1.15 V | 0 | 0 |
| Early releases, avdd 20 us after vcore | 0 | 0 |
| Falling threshold after that power-up | 1.068 to 1.092 V | 1.0795 to 1.0812 V |
| avdd supply current, code 16, typical | at most 24 uA | 19.58 uA |
| Threshold before trim, mean ± 3 sigma of 20 samples | reported | 1.079 to 1.098 V (the bands at the three corners) |
| Model against transistors, code 16, no mismatch | at most 3 mV | 0.012 to 0.059 mV (Verilog-A model against extracted comparator and trim DAC) |
| Logic bench and reset test | 0 failures, 0 unknowns | 0 failures in 56 cases, 0 unknown outputs (RTL in Icarus) |
| Flow routing and slack, slow and fast, 5 % derate | 0 violations, slack at least 0 | 0 violations, setup 96.141 ns, hold 0.134 ns |

The project's own rows (block budgets, the review's findings, the supply
faults, the fitted divider ratio and the comparator noise estimate of 0.37
to 0.46 mV at the rail, 3 sigma, from .noise) were all met in the same run,
and all four planted faults were caught: a wrong RS length, a comparator
dummy on a signal net, the divider tap one unit off (caught on the model's
fitted ratio) and the search bit set instead of cleared (caught by the logic
bench). Two aims of the plan are not met and stand in `signoff/pending`: the
CI run took 48 minutes against 30, and the trim DAC is drawn in 93,993 um²
against 40,000 um². The design review names the row that covers each
finding, and the verification document gives the CPU times, the crossings
of the specification's ranges and the kit-rule margins of the drawn cells.

## 4. Building and testing

The project needs the `signoff` sign-off tool installed on the machine, with
ngspice (d_cosim and Icarus support), Icarus Verilog, OpenVAF, Magic,
KLayout, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and
the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands in
`signoff/pending`. The Python packages are listed in `requirements.txt`, and
every make target below installs them first.

The main job, the monitor bench at the typical corner on the extracted
comparator and trim DAC, is run with:

```
make monitor
```

The tests, pytest for the measurement, fitting, noise and layout scripts,
the kit-rule margins of the drawn cells, and then the whole sign-off of
every configuration in `signoff/`, are run with:

```
make test
```

`make layout` draws the comparator and the trim DAC into `build/layout/`,
`make model` compiles the Verilog-A model, `make kit-rules` prints the drawn
cells' LU.b and wide-metal spacing margins, and `make crossings` runs the
block benches at the crossings of the specification's ranges and rewrites
that table in the verification document. The records too long for CI are make
targets whose results are written into the documents: `make model-dac` and
`make model-cal` (the model's DAC transfer and its calibration over 1,001
comparator offsets, model design notes) and `make drift` (the threshold at a
fixed code over temperature and avdd, datasheet section 6). `make plots`
draws the datasheet's figures from the last sign-off run. `.ci/run`
installs what it needs, builds the logic, the model and the layouts from
source, runs `make test` and prints `signoff/pending`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the analog top `fustrim_analog.sp` |
| layout/ | Magic Tcl layouts of the comparator and trim DAC, and the kit-rule and picture scripts |
| rtl/ | Control logic and its d_cosim wrapper |
| model/ | Verilog-A model of the analog part, its fitting code, the model bench and the long records |
| flow/ | Stock OpenROAD flow settings, constraints and STA of the logic |
| benches/ | ngspice testbenches, their harnesses and `measure.py`, and the logic testbenches |
| signoff/ | Sign-off configurations (the monitor, and each drawn block alone), locked limits and the open items |
| tests/ | Tests of the measurement, fitting, noise and layout scripts, and the planted faults |
| doc/ | Datasheet and its figures, design review table, verification and design notes |
