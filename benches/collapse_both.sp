* collapse_both.sp    Both rails collapse, vcore returns before avdd

.include whole_circuit.inc
.include control_scramble.inc

* ============================================================================
* Stimulus
* ============================================================================

* armed near 21 us, both rails fall to 0.2 V from 22 us to 23 us with por_n
* following vcore, vcore returns at 34 us and avdd only from 42 us to 47 us,
* and the state is scrambled at 37 us, while avdd is still absent, unless
* core_ok holds the logic in reset then
Vavdd      avdd_src  0  PWL(0 0  2u {vdd}  22u {vdd}  23u 0.2  42u 0.2  47u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore}  22u {vcore}  23u 0.2  33u 0.2  34u {vcore}
+                           64u {vcore}  68u 1.095  98u 1.065)
Vpor       por_src   0  PWL(0 0  4u 0  4.01u {vcore}  22u {vcore}  23u 0.2  33u 0.2  34u {vcore})
Vscramble  scramble  0  PWL(0 0  37u 0  37.01u 1)

.control
set num_threads=1
save v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(avdd) v(xdut.sel_div_h) v(xdut.sel_ref_h)
* the step may reach 50 ns, as in the monitor deck (testbench notes, section 12)
tran 5n 99u 0 50n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata collapse_both.dat v(vcore) v(low) v(clk) v(por_n) v(ready) v(rst_n) v(cal_fail)
+    v(c_uv4) v(c_uv3) v(c_uv2) v(c_uv1) v(c_uv0) v(avdd) v(xdut.sel_div_h) v(xdut.sel_ref_h)
.endc

.end
