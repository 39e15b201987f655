===========================
Control logic flow notes
===========================

1. Flow
=======

The control logic (rtl/fustrim_ctrl.sv, top fustrim_ctrl) is placed and
routed by the stock OpenROAD-flow-scripts flow of the ihp-sg13g2 platform,
from synthesis to the final report (`make finish`). The RTL is read by the
slang frontend built into Yosys. The settings and the constraints are in
`flow/`, and nothing of the flow itself is copied into the repository.

`flow/run.sh` runs the flow, reads the violation count of the detailed
router, and then times the routed design at the slow and the fast Liberty
corner, one corner to an OpenROAD session, with a 5 % derate. It prints
`route_violations`, `setup_slack_ns` and `hold_slack_ns`, the slacks being
the worst over both corners. It works in `$SIGNOFF_DIR/orfs` when the sign-off
runs it as the `flow` command bench, and in `build/flow` when it is run by
hand. Every run starts from an empty work folder, so make cannot reuse a stale
result.

The script exits non-zero when the flow stops, when a result or report is
missing, when the violation count that the router logged differs from the
number of violations in its report, when `check_setup` finds an unconstrained
or unclocked endpoint, when a corner has no timed path, or when a slack cannot
be read from the STA log.

2. Settings
===========

The flow settings in `flow/config.mk` are listed below. Everything else is
the platform's default.

================================  ==========================================
Setting                           Value
================================  ==========================================
SYNTH_HDL_FRONTEND                slang
CORNERS                           slow fast
SLOW_LIB_FILES                    sg13g2_stdcell_slow_1p08V_125C.lib
FAST_LIB_FILES                    sg13g2_stdcell_fast_1p32V_m40C.lib
HOLD_SLACK_MARGIN                 0.1 ns
DIE_AREA                          0 0 136 136 (um)
CORE_AREA                         17.76 18.9 118.08 117.18 (um)
PLACE_DENSITY                     0.6
CTS_CLUSTER_SIZE                  8
CTS_BUF_DISTANCE                  100 um
MAKE_TRACKS                       0.48 um in x, 0.42 um in y, Metal1 to Metal5
FASTROUTE_TCL                     layer adjustment 0.3, Metal2 to Metal5
FILL_CELLS                        sg13g2_fill_1 sg13g2_fill_2
OR_SEED                           7
NUM_CORES                         2
================================  ==========================================

The core corners lie on the site grid (0.48 um by 3.78 um), so the floorplan
keeps them as written. The core is 100.32 um by 98.28 um (26 rows), which
holds the 4,218 um² of cells from synthesis at about half utilisation. The
default margin of 17.5 um is kept for the platform's TopMetal power ring.

The Liberty fanout limit of 8 also holds on the clock net, so the clock tree
is built with clusters of at most 8 sinks. The platform's own tracks miss the
cells' grid, so the tracks are made on that grid, which also shortens
detailed routing. The decap cells are left out of the filler list, as the
sign-off tool's notes on this kit require.

3. Constraints
==============

The constraints in `flow/constraint.sdc` are read by the flow and, unchanged,
by the STA of the script. They are listed below.

=====================================  =====================================
Item                                   Constraint
=====================================  =====================================
clk                                    250 ns (4 MHz)
Clock uncertainty                      0.2 ns setup, 0.05 ns hold
Inputs                                 driven by sg13g2_buf_4
Outputs                                10 fF, output delay 0
Fanout                                 at most 8
por_n, core_ok, low, high_b, ov_en     input delay 0, at most 100 ns to any
                                       endpoint, no hold check
=====================================  =====================================

por_n, core_ok, low and high_b are asynchronous. Each reaches only the
two-stage synchronisers and the asynchronous clears of the registers, so each
keeps a maximum delay and loses its hold check. The 100 ns bound is the part
of the reset response budget that is given to the logic. ov_en is a static
strap. It also reaches the OV code's next-state logic and ov_off, and is
bounded in the same way. The level shifters latch nothing, so every output
only has to settle within the cycle that launched it.

The STA enables OpenSTA's preset and clear arcs (`sta_preset_clear_arcs_enabled`).
Otherwise the paths from low and high_b through the clears of the two release
chains to rst_n and ov are not timed at all. With the arcs enabled, a
separate session with the script's settings on the routed design of section 4
gives 1.01 ns for the assertion of rst_n from low and 1.38 ns for that of ov
from high_b at the slow corner, against the 100 ns bound. The flow itself does not enable
them, which is why its own last setup slack (98.20 ns) is larger than the
script's.

4. Results
==========

The figures below come from one run of the following command, in 164 s of
wall time on 2 cores.

::

    flow/run.sh

The same figures came from the bench under the sign-off, in 174 s, with the
command below.

::

    signoff sim signoff/fustrim.toml flow --corner typ

Both runs were made on the RTL and flow files of commit eaa56e1, the first
with the over-voltage channel.

The routed design is summarised in the table below.

================================  ==========================================
Item                              Value
================================  ==========================================
Die                               136 um by 136 um
Cell area after synthesis         4,218 um² (235 cells, 51 registers)
Cell area after routing           4,703 um², 48 % of the core
Cells after routing               288, and 1,462 fillers
Clock tree                        9 buffers, 2 on every path, 5 dummy loads
Buffers from synthesis            13, all removed before placement
Buffers inserted by the flow      5 input, 19 output, 21 for fanout, 10 hold
Wire length                       6,399 um, on Metal2 to Metal4
================================  ==========================================

The detailed router ended with 0 violations after 4 iterations (94, 34, 38
and 0 violations). Global routing found no antenna violation, and the
detailed router's antenna report is empty. The parasitics are those that the
flow extracted with OpenRCX from the routed design, with the platform's only
rule set (nominal), for both corners. Every loaded net is annotated, and only
the outputs of the 5 dummy clock loads, which drive nothing, are not. The
derate is applied to cell and net delays alike. The slacks at each corner are
given in the table below.

================================  ============  ============
Figure                            Slow          Fast
================================  ============  ============
Setup slack                       95.667 ns     98.214 ns
Hold slack                        0.346 ns      0.118 ns
================================  ============  ============

The worst setup path runs from core_ok through the clear of the reset
synchroniser to the attempts register of the sequencer (4.14 ns against the
100 ns bound). The worst clocked setup slack is 245.79 ns. The worst hold
path is the step from ov_chain[6] to ov_chain[7] through the chain's fill
gate at the fast corner. It keeps 0.118 ns after the flow added 10 hold
buffers against its own margin of 0.1 ns, and the flow's own final report,
without the derate, gives 0.13 ns on the same chain.

The flow also makes a picture of the routed block, at
`build/flow/reports/ihp-sg13g2/fustrim_ctrl/base/final_routing.webp.png`
(a PNG, 1,100 by 1,100 pixels).

5. Checks of the script
=======================

The checks in this section were made on the first revision's single-channel
logic and have not been repeated. A detailed route of the same global route
stopped after its second iteration logged 18 violations, and its report listed 18. That is the count and report
pair that the script compares, so a non-zero count is read as such. With the
output delays removed from a copy of the constraints, `sta.tcl` stopped with
12 unconstrained endpoints and a non-zero exit.

The kit's minimal KLayout deck, run once on the final GDS with the flow's
`make drc`, reported 15 items. Every one is a density rule over the whole
block (the Activ, GatPoly, Metal and TopMetal density and fill rules), because
the block carries no metal fill. No width, space or enclosure rule was
broken, which also covers the filler cells that are placed after the router's
last count. The flow's `make lvs` was not run, because it fails as installed.

6. Failures and fixes
=====================

6.1 RTL path lost
-----------------

The first synthesis stopped with "No rule to make target
'//rtl/fustrim_ctrl.sv'". ORFS sets DESIGN_DIR only after it has read the
design's `config.mk`, so a path built on it was empty. The folder of
`config.mk` is now taken from MAKEFILE_LIST.

6.2 Core corners moved
----------------------

The floorplan moved the core's lower corner from (17.5, 17.5) to
(17.76, 18.9) with warning IFP-0028. The core corners are now written on the
site grid, so the floorplan keeps them.

6.3 Placement density exceeded
------------------------------

The first flow run with the over-voltage channel, on the former 120 um die,
routed with 0 violations and met both slacks, but global placement warned
that the target density of 0.6 was too low for the free area (GPL-0302) and
raised it to 0.68 itself. The 51 registers and their logic fill 67 % of the
84.48 um by 83.16 um core. The die is now 136 um square, which brings the
utilisation back to 48 % under the configured density.
