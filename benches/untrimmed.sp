* untrimmed.sp    Threshold at mid-scale code, hysteresis off, DC sweep

.include analog_harness.inc

* ============================================================================
* Stimulus
* ============================================================================

* code 16 with the divider connected, the armed state before any trim
Vavdd      avdd_src  0  {vdd}
Vvcore     vcore_src 0  {vcore}
.param code=16
.include static_code.inc

* Every named net of the analog part starts at the typical operating point of
* this deck, as in the settled decks (testbench notes, section 12).
.include untrimmed_nodes.inc

.option rshunt=1e12

* The sweep spans 1.14 V to 1.04 V, over 40 mV beyond the trips of every
* corner and sample in the CI runs of commits 6ae6903 and b079ee3 (1.082 V to
* 1.096 V), and stops above core_ok's fall near 1.01 V. Below that the supply check's latch has no solution on
* its former branch, and the sweep point there fell back to ngspice's
* transient start. The measurement checks that every avdd latch sits at a
* rail at every point.
.control
set num_threads=1
save v(vcore) v(low)
+    v(avdd) v(xdut.u0_h) v(xdut.u1_h) v(xdut.u2_h) v(xdut.u3_h) v(xdut.u4_h)
+    v(xdut.sel_div_h) v(xdut.sel_ref_h) v(xdut.hyst_en_h) v(xdut.search_h) v(xdut.avdd_ok_h)
dc Vvcore 1.14 1.04 -0.2m
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata untrimmed.dat v(vcore) v(low)
+    v(avdd) v(xdut.u0_h) v(xdut.u1_h) v(xdut.u2_h) v(xdut.u3_h) v(xdut.u4_h)
+    v(xdut.sel_div_h) v(xdut.sel_ref_h) v(xdut.hyst_en_h) v(xdut.search_h) v(xdut.avdd_ok_h)
.endc

.end
