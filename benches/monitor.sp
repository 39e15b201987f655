* monitor.sp    Calibrate, arm, then ramp the rail down through the threshold

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* Both supplies are up from the operating point, where the power-on reset
* holds the logic, so the run carries no power-up decision. Reset releases
* at 1 us and calibration ends near 17 us. The rail then falls at 1 mV/us
* within 15 mV either side of 1.080 V.
Vavdd      avdd_src  0  DC {vdd}
Vvcore     vcore_src 0  PWL(0 {vcore}  17u {vcore}  19u 1.095  49u 1.065)
Vpor       por_src   0  PWL(0 0  1u 0  1.01u {vcore})

.control
set num_threads=1
* latch outputs and core_ok for the check of the operating point
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0) v(avdd) v(core_ok) v(xdut.avdd_ok_h)
+    v(xdut.t0_h) v(xdut.t1_h) v(xdut.t2_h) v(xdut.t3_h) v(xdut.t4_h) v(xdut.sel_div_h)
+    v(xdut.sel_ref_h) v(xdut.hyst_en_h) v(xdut.search_h) v(xdut.xsupply.ok_b_h)

* The run ends 1 us after low trips on the ramp, or 1 us after the ramp
* ends with the rail held at 1.065 V. The analysis is resumed only when the
* trip stopped it, because resume after an analysis that ended or failed
* starts it again.
stop when v(low) > 0.6 when v(vcore) < 1.0951
tran 5n 50u 0 20n
let trip_end = time[length(time) - 1] + 1u
let low_end = v(low)[length(time) - 1]
let rail_end = v(vcore)[length(time) - 1]
if trip_end < 50u and low_end > 0.6 and rail_end < 1.0951
  delete all
  stop when time > $&trip_end
  resume
end

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata monitor.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0) v(avdd) v(core_ok) v(xdut.avdd_ok_h)
+    v(xdut.t0_h) v(xdut.t1_h) v(xdut.t2_h) v(xdut.t3_h) v(xdut.t4_h) v(xdut.sel_div_h)
+    v(xdut.sel_ref_h) v(xdut.hyst_en_h) v(xdut.search_h) v(xdut.xsupply.ok_b_h)
.endc

.end
