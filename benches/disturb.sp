* disturb.sp    Ripple on an armed rail, then a 1.2 V to 1.0 V step

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* 30 mV peak at 10 MHz on 1.15 V from 24 us to 29 us, then the rail
* returns to 1.2 V and steps to 1.0 V in 10 ns at 36 us
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_rip 0  PWL(0 0  2u {vcore}  20u {vcore}  22u 1.15  31u 1.15  33u 1.2
+                           36u 1.2  36.01u 1.0)
Bripple    vcore_src vcore_rip  V = (time >= 24u && time < 29u) ? 0.03 * sin(2 * pi * 10e6 * (time - 24u)) : 0
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
tran 2n 40u 0 5n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata disturb.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
.endc

.end
