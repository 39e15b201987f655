* ov_hysteresis.sp    OV rising trip and release, each on a 1 mV/us ramp

.include whole_circuit.inc
.include control.inc
.include settled_start.inc

* ============================================================================
* Stimulus
* ============================================================================

* Both supplies are up from the operating point and reset releases at 1 us.
* Once armed, the rail climbs at 1 mV/us within 15 mV of the 1.375 V rising
* trip, then falls at 1 mV/us within 15 mV of the 1.350 V release.
Vavdd      avdd_src  0  DC {vdd}
Vvcore     vcore_src 0  PWL(0 {vcore}  17.5u {vcore}  19u 1.36  49u 1.39  50u 1.365
+                           80u 1.335  81u 1.2)
Vpor       por_src   0  PWL(0 0  1u 0  1.01u {vcore})

.control
set num_threads=1
save v(vcore) v(high_b) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)

* goes on to 81 us, past the flag's release, as the hysteresis testbench
* the step may reach 50 ns on the ramps, as in the monitor testbench
tran 5n 81u 0 50n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ov_hysteresis.dat v(vcore) v(high_b) v(clk) v(por_n) v(ready) v(rst_n) v(ov) v(cal_fail)
.endc

.end
