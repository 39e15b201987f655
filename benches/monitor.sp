* monitor.sp    Calibrate, arm, cross the OV window, then the UV threshold

.include whole_circuit.inc
.include control.inc
.include settled_start.inc

* ============================================================================
* Stimulus
* ============================================================================

* Both supplies are up from the operating point, where the power-on reset
* holds the logic, so the run carries no power-up decision. Reset releases
* at 1 us and calibration ends near 17 us. The rail then climbs over the OV
* trip, falls at 1 mV/us within 15 mV either side of the 1.350 V release,
* and falls on to the UV ramp at 1 mV/us within 15 mV of 1.080 V.
Vavdd      avdd_src  0  DC {vdd}
Vvcore     vcore_src 0  PWL(0 {vcore}  17.5u {vcore}  19u 1.40  21u 1.40  22u 1.365
+                           52u 1.335  56u 1.095  86u 1.065)
Vpor       por_src   0  PWL(0 0  1u 0  1.01u {vcore})

.control
set num_threads=1
* latch outputs and core_ok for the check of the operating point
save v(vcore) v(low) v(high_b) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(c_ov4) v(c_ov3) v(c_ov2) v(c_ov1) v(c_ov0)
+    v(avdd) v(core_ok) v(xdut.avdd_ok_h) v(xdut.ov_off_h)
+    v(xdut.u0_h) v(xdut.u1_h) v(xdut.u2_h) v(xdut.u3_h) v(xdut.u4_h)
+    v(xdut.o0_h) v(xdut.o1_h) v(xdut.o2_h) v(xdut.o3_h) v(xdut.o4_h) v(xdut.sel_div_h)
+    v(xdut.sel_ref_h) v(xdut.hyst_en_h) v(xdut.search_h) v(xdut.xsupply.ok_b_h)

* The step may reach 50 ns on the ramps, which takes about a tenth off the
* CPU time and moved neither threshold by 0.01 mV. ngspice's analog
* truncation tolerance of 7 took a further third off, but stopped one run of
* 13 with "timestep too small" at the OV comparator's decision (testbench
* notes, section 10), and trtol 3 two of 60 (section 12).

* The run ends where low trips on the UV ramp, past half the rail. It is not
* resumed: with the nodesets of the settled start, every fast-corner run
* stopped with "timestep too small" at the first step after a resume
* (testbench notes, section 12).
stop when v(low) > 0.6 when v(vcore) < 1.0951
tran 5n 87u 0 50n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata monitor.dat v(vcore) v(low) v(high_b) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(c_ov4) v(c_ov3) v(c_ov2) v(c_ov1) v(c_ov0)
+    v(avdd) v(core_ok) v(xdut.avdd_ok_h) v(xdut.ov_off_h)
+    v(xdut.u0_h) v(xdut.u1_h) v(xdut.u2_h) v(xdut.u3_h) v(xdut.u4_h)
+    v(xdut.o0_h) v(xdut.o1_h) v(xdut.o2_h) v(xdut.o3_h) v(xdut.o4_h) v(xdut.sel_div_h)
+    v(xdut.sel_ref_h) v(xdut.hyst_en_h) v(xdut.search_h) v(xdut.xsupply.ok_b_h)
.endc

.end
