* powerup_ramp.sp    Rail and power-on reset first, avdd rising slowly

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* avdd reaches 1.5 V quickly and then rises at about 18 mV/us, so the
* comparator and DAC work, starved, for tens of microseconds before avdd
* is full; the rail falls through the threshold once the monitor is armed
Vavdd      avdd_src  0  PWL(0 0  6u 0  8u 1.5  108u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore}  112u {vcore}  116u 1.095  146u 1.065)
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0)
* the step may reach 50 ns, as in the monitor deck (testbench notes, section 12)
tran 5n 147u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata powerup_ramp.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0)
.endc

.end
