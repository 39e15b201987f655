* hysteresis.sp    Calibrate, arm, ramp the rail down and back up

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* each trip is read on a 1 mV/us ramp within 15 mV either side of its
* expected rail, 1.080 V falling and 1.100 V rising
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore}  20u {vcore}  24u 1.095  54u 1.065
+                           56u 1.085  86u 1.115  88u 1.2)
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
tran 5n 89u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hysteresis.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
.endc

.end
