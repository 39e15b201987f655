* drift.sp    Armed threshold at a fixed code, DC sweep

.include analog_harness.inc

* ============================================================================
* Stimulus
* ============================================================================

* code 14 (01110) with the divider connected, the code that the monitor
* testbench finds at the typical corner, 27 C and 3.3 V
Vavdd      avdd_src  0  {vdd}
Vvcore     vcore_src 0  {vcore}
Rt0        c_t0      0      100
Rt1        c_t1      vcore  100
Rt2        c_t2      vcore  100
Rt3        c_t3      vcore  100
Rt4        c_t4      0      100
Rdiv       c_div     vcore  100
Rref_sel   c_ref     0      100
Rhyst      c_hyst    0      100
Rsearch    c_search  0      100

* same shunt as the untrimmed testbench, for the operating point
.option rshunt=1e12

.control
set num_threads=1
save v(vcore) v(low)

* coarse sweep, then 10 uV steps from 5 mV above the trip it finds
dc Vvcore 1.2 0.95 -1m
let coarse = -1
meas dc coarse when v(low)=v(vcore)/2 rise=1
if coarse > 0
  let start = coarse + 5m
  let stop = coarse - 5m
  dc Vvcore $&start $&stop -10u
  set wr_singlescale
  set wr_vecnames
  option numdgt=7
  wrdata drift.dat v(vcore) v(low)
end
.endc

.end
