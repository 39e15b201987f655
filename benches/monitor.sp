* monitor.sp    Calibrate, arm, then ramp the rail down through the threshold

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* supplies up first, power-on reset released at 4 us, calibration ends near
* 17 us; the rail then falls at 1 mV/us within 15 mV either side of 1.080 V
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore}  20u {vcore}  24u 1.095  54u 1.065)
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
tran 5n 55u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata monitor.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0)
.endc

.end
