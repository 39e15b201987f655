* drift.sp    Armed threshold at a fixed code, DC sweep

.include analog_harness.inc

* ============================================================================
* Stimulus
* ============================================================================

* code 14 (01110) with the divider connected, the code that the monitor
* testbench finds at the typical corner, 27 C and 3.3 V
Vavdd      avdd_src  0  {vdd}
Vvcore     vcore_src 0  {vcore}
.param code=14
.include static_code.inc

* same shunt as the untrimmed testbench
.option rshunt=1e12

.control
set num_threads=1
save v(vcore) v(low)
+    v(avdd) v(xdut.u0_h) v(xdut.u1_h) v(xdut.u2_h) v(xdut.u3_h) v(xdut.u4_h)
+    v(xdut.sel_div_h) v(xdut.sel_ref_h) v(xdut.hyst_en_h) v(xdut.search_h) v(xdut.avdd_ok_h)

* Coarse sweep in the untrimmed testbench's steps, then 10 uV steps from
* 1 mV above the trip it finds. With 1 mV steps the sweep point next to the
* trip failed to converge at tt, -40 C and 3.0 V.
dc Vvcore 1.2 1.03 -0.2m
let coarse = -1
meas dc coarse when v(low)=v(vcore)/2 rise=1
if coarse > 0
  let start = coarse + 1m
  let stop = coarse - 1m
  dc Vvcore $&start $&stop -10u
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata drift.dat v(vcore) v(low)
+    v(avdd) v(xdut.u0_h) v(xdut.u1_h) v(xdut.u2_h) v(xdut.u3_h) v(xdut.u4_h)
+    v(xdut.sel_div_h) v(xdut.sel_ref_h) v(xdut.hyst_en_h) v(xdut.search_h) v(xdut.avdd_ok_h)
end
.endc

.end
