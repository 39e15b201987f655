* fall_stopped.sp    Fast rail fall through the trip with the clock stopped

.include whole_circuit.inc
.include control.inc
.include settled_start.inc

* ============================================================================
* Stimulus
* ============================================================================

* The fall of fall.sp, with the clock stopped in its low phase at 19.69 us,
* so only core_ok can reset the logic.
.param clock_stop = 19.69u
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
wrdata fall_stopped.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
.endc

.end
