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

The figures below come from the `.ci/run` of commit 3a9cd72 on a fresh clone
on this machine. Its `signoff run signoff/fustrim.toml` ended SIGNOFF OPEN
with 38 of 44 specification items met; the six that are not are the model,
logic bench and flow rows, which are not built yet and stand in
`signoff/pending`. The comparator and the trim DAC are simulated as
extracted (capacitance only), every other block as its schematic with
estimated wire loads. Each row was run at the typical, slow and fast
corners, and the threshold rows over 20 mismatch samples at each corner.
The comparator's and the trim DAC's own configurations ended SIGNOFF PASS in
the same run.

| Row | Limit | Result over corners and samples |
|---|---|---|
| Falling threshold after calibration, under mismatch | 1.068 to 1.092 V | 1.0776 to 1.0819 V (60 samples, extracted comparator and trim DAC) |
| Falling threshold, stretch | 1.074 to 1.086 V | met, same figures |
| Falling threshold, no mismatch | 1.068 to 1.092 V | 1.0795 to 1.0812 V |
| Hysteresis | 12 to 28 mV | 21.05 to 21.32 mV |
| Calibration time | at most 64 cycles | 61 cycles |
| Reset delay after a 1.2 V to 1.0 V step | at most 2 us | 0.163 to 0.170 us |
| False trips, 30 mV 10 MHz ripple on 1.15 V | 0 | 0 |
| Early releases, avdd 20 us after vcore | 0 | 0 |
| Falling threshold after that power-up | 1.068 to 1.092 V | 1.0795 to 1.0812 V |
| avdd supply current, code 16, typical | at most 24 uA | 19.58 uA |
| Threshold before trim, mean ± 3 sigma of 20 samples | reported | 1.079 to 1.098 V (the bands at the three corners) |
| Model against transistors | at most 3 mV | not built |
| Logic bench and reset test | 0 failures, 0 unknowns | not built |
| Flow routing and slack | 0 violations, slack at least 0 | not built |

The project's own rows (block budgets, the review's findings and the supply
faults) were all met in the same run, and the planted fault of each
configuration was caught. `doc/design_review.rst` names the row that covers
each finding, and `doc/verification.rst` gives the CPU times, the crossings
of the specification's ranges and the kit-rule margins of the drawn cells.

## 4. Building and testing

The project needs the `signoff` sign-off tool installed on the machine, with
ngspice (d_cosim and Icarus support), Icarus Verilog, Magic, KLayout, Yosys
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`. The Python packages are listed in `requirements.txt`,
and every make target below installs them first.

The main job, the monitor bench at the typical corner on the extracted
comparator and trim DAC, is run with:

```
make monitor
```

The tests, pytest for the measurement and layout scripts, the kit-rule
margins of the drawn cells, and then the whole sign-off of every
configuration in `signoff/`, are run with:

```
make test
```

`make layout` draws the comparator and the trim DAC into `build/layout/`,
`make kit-rules` prints their LU.b and wide-metal spacing margins, and
`make crossings` runs the block benches at the crossings of the
specification's ranges and rewrites that table in `doc/verification.rst`.
`.ci/run` installs what it needs, builds the logic and the layouts from
source, runs `make test` and prints `signoff/pending`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block, and the analog top `fustrim_analog.sp` |
| layout/ | Magic Tcl layouts of the comparator and trim DAC, and the kit-rule and picture scripts |
| rtl/ | Control logic and its d_cosim wrapper |
| benches/ | ngspice testbenches, their harnesses and `measure.py` |
| signoff/ | Sign-off configurations (the monitor, and each drawn block alone), locked limits and the open items |
| tests/ | Tests of the measurement and layout scripts, and the planted faults |
| doc/ | Design review table and design notes |
