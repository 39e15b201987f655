* disturb.sp    Ripple and steps on an armed rail, both channels

.include whole_circuit.inc
.include control.inc
.include settled_start.inc

* ============================================================================
* Stimulus
* ============================================================================

* Both supplies are up from the operating point and reset releases at 1 us.
* 30 mV peak at 10 MHz on 1.15 V from 21 us to 26 us, the same on 1.30 V
* from 31 us to 36 us, then a 1.30 V to 1.45 V step in 10 ns at 38 us. The
* rail returns to 1.2 V and steps to 1.0 V in 10 ns at 45 us. That step
* comes last, because core_ok resets the logic a little above 1.0 V.
Vavdd      avdd_src  0  DC {vdd}
Vvcore     vcore_rip 0  PWL(0 {vcore}  17u {vcore}  19u 1.15  28u 1.15  30u 1.30
+                           38u 1.30  38.01u 1.45  40.5u 1.45  42.5u 1.2
+                           45u 1.2  45.01u 1.0)
Bripple    vcore_src vcore_rip  V = ((time >= 21u && time < 26u) || (time >= 31u && time < 36u))
+                                   ? 0.03 * sin(2 * pi * 10e6 * time) : 0
Vpor       por_src   0  PWL(0 0  1u 0  1.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(high_b) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
tran 5n 48u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata disturb.dat v(vcore) v(low) v(high_b) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
.endc

.end
