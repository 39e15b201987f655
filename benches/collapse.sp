* collapse.sp    Core rail collapse with the logic state scrambled

.include whole_circuit.inc
.include control_scramble.inc

* ============================================================================
* Stimulus
* ============================================================================

* armed near 19 us, the rail collapses to 0.2 V from 20 us to 32 us with
* por_n following it, and the state is scrambled at 26 us unless core_ok
* holds the logic in reset then; the rail then falls at 1 mV/us through the
* threshold once the monitor is armed again
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore}  20u {vcore}  21u 0.2  31u 0.2  32u {vcore}
+                           48u {vcore}  52u 1.095  82u 1.065)
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore}  20u {vcore}  21u 0.2  31u 0.2  32u {vcore})
Vscramble  scramble  0  PWL(0 0  26u 0  26.01u 1)

.control
set num_threads=1
set xtrtol=7
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0) v(avdd) v(xdut.sel_div_h) v(xdut.sel_ref_h)
tran 5n 83u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata collapse.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_t4) v(c_t3) v(c_t2) v(c_t1) v(c_t0) v(avdd) v(xdut.sel_div_h) v(xdut.sel_ref_h)
.endc

.end
