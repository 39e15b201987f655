* powerup.sp    Rail and power-on reset first, avdd 20 us later

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* the logic leaves reset at 4 us with avdd absent and must wait in qualify;
* avdd then rises in 5 us from 22 us, and the rail falls at 1 mV/us
* through the threshold once the monitor is armed
* The rail then returns and a power-on reset pulse at 83 us starts a second
* calibration with every bias long settled. Its first decision is the
* reference for refin at the first decision after the power-up.
Vavdd      avdd_src  0  PWL(0 0  22u 0  27u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore}  46u {vcore}  50u 1.095  80u 1.065  82u {vcore})
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore}  83u {vcore}  83.01u 0  84u 0  84.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail) v(c_search)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(c_ov4) v(c_ov3) v(c_ov2) v(c_ov1) v(c_ov0)
+    v(xdut.refin_uv) v(xdut.refin_ov) v(vref)
* the step may reach 50 ns, as in the monitor deck (testbench notes, section 12)
tran 5n 91u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerup.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail) v(c_search)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(c_ov4) v(c_ov3) v(c_ov2) v(c_ov1) v(c_ov0)
+    v(xdut.refin_uv) v(xdut.refin_ov) v(vref)
.endc

.end
