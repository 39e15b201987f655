* monitor_ov_off.sp    UV threshold with ov_en low and the OV channel off

.include whole_circuit.inc
.include control.inc
.include settled_start.inc

.param ov_en = 0

* ============================================================================
* Stimulus
* ============================================================================

* as the monitor testbench without the OV crossing: calibration ends near
* 17 us and the rail falls at 1 mV/us within 15 mV either side of 1.080 V
Vavdd      avdd_src  0  DC {vdd}
Vvcore     vcore_src 0  PWL(0 {vcore}  17u {vcore}  19u 1.095  49u 1.065)
Vpor       por_src   0  PWL(0 0  1u 0  1.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(c_ov4) v(c_ov3) v(c_ov2) v(c_ov1) v(c_ov0)
+    v(avdd) v(core_ok) v(xdut.avdd_ok_h) v(xdut.ov_off_h) i(Vref_pin)

* ends at the trip, as the monitor testbench
stop when v(low) > 0.6 when v(vcore) < 1.0951
* the step may reach 50 ns on the ramps, as in the monitor testbench
tran 5n 50u 0 50n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata monitor_ov_off.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(c_ov4) v(c_ov3) v(c_ov2) v(c_ov1) v(c_ov0)
+    v(avdd) v(core_ok) v(xdut.avdd_ok_h) v(xdut.ov_off_h) i(Vref_pin)
.endc

.end
