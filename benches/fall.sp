* fall.sp    Armed monitor, then a fast rail fall through the trip

.include whole_circuit.inc
.include control.inc
.include settled_start.inc

* ============================================================================
* Stimulus
* ============================================================================

* Both supplies are up from the operating point, reset releases at 1 us and
* the monitor is armed by 19.3 us. From 20 us the rail falls 145 mV in 1 us,
* through the trip and core_ok's falling level, and stays at 0.95 V.
Vavdd      avdd_src  0  DC {vdd}
Vvcore     vcore_src 0  PWL(0 {vcore}  17u {vcore}  19u 1.095  20u 1.095  21u 0.95)
Vpor       por_src   0  PWL(0 0  1u 0  1.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
tran 5n 23u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata fall.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
.endc

.end
