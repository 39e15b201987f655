* hysteresis.sp    Calibrate, arm, ramp the rail down and back up

.include whole_circuit.inc
.include control.inc
.include settled_start.inc

* ============================================================================
* Stimulus
* ============================================================================

* Both supplies are up from the operating point and reset releases at 1 us.
* Each trip is read on a 1 mV/us ramp within 15 mV either side of its
* expected rail, 1.080 V falling and 1.100 V rising.
Vavdd      avdd_src  0  DC {vdd}
Vvcore     vcore_src 0  PWL(0 {vcore}  17u {vcore}  19u 1.095  49u 1.065
+                           51u 1.085  81u 1.115  83u 1.2)
Vpor       por_src   0  PWL(0 0  1u 0  1.01u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)

* The run goes on to 84 us, past the reset's release, for the window figure
* of the datasheet. A stop at the trip and a resume past it broke the fast
* corner with the nodesets of the settled start (testbench notes, section 12).
* the step may reach 50 ns on the ramps, as in the monitor testbench
tran 5n 84u 0 50n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hysteresis.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
.endc

.end
