* disturb.sp    Ripple on an armed rail, then a 1.2 V to 1.0 V step

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* Both supplies are up from the operating point and reset releases at 1 us.
* 30 mV peak at 10 MHz on 1.15 V from 21 us to 26 us, then the rail returns
* to 1.2 V and steps to 1.0 V in 10 ns at 33 us.
Vavdd      avdd_src  0  DC {vdd}
Vvcore     vcore_rip 0  PWL(0 {vcore}  17u {vcore}  19u 1.15  28u 1.15  30u 1.2
+                           33u 1.2  33.01u 1.0)
Bripple    vcore_src vcore_rip  V = (time >= 21u && time < 26u) ? 0.03 * sin(2 * pi * 10e6 * (time - 21u)) : 0
Vpor       por_src   0  PWL(0 0  1u 0  1.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
* The truncation error holds the step near 8 ns through the ripple, so the
* run needs no tighter maximum step than the other decks.
tran 5n 36u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata disturb.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
.endc

.end
