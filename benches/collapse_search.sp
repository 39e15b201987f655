* collapse_search.sp    Rail collapse in the search, slow return

.include whole_circuit.inc
.include control.inc

* ============================================================================
* Stimulus
* ============================================================================

* the rail collapses at 11 us while bit 3 is under test, with por_n
* following it, and comes back at 20 mV/us from 17 us to 67 us; the level
* shifters hold the search state until the rail can flip them again
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore}  11u {vcore}  11.5u 0.2  17u 0.2  67u 1.2
+                           72u {vcore}  76u 1.095  106u 1.065)
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore}  11u {vcore}  11.5u 0.2  17u 0.2  67u 1.2  72u {vcore})

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(avdd) v(xdut.sel_div_h) v(xdut.sel_ref_h)
* the step may reach 50 ns, as in the monitor deck (testbench notes, section 12)
tran 5n 107u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata collapse_search.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(avdd) v(xdut.sel_div_h) v(xdut.sel_ref_h)
.endc

.end
