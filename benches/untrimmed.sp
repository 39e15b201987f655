* untrimmed.sp    Threshold at mid-scale code, hysteresis off, DC sweep

.include analog_harness.inc

* ============================================================================
* Stimulus
* ============================================================================

* code 16 with the divider connected, the armed state before any trim
Vavdd      avdd_src  0  {vdd}
Vvcore     vcore_src 0  {vcore}
Rt4        c_t4      vcore  100
Rdiv       c_div     vcore  100
Rt0        c_t0      0      100
Rt1        c_t1      0      100
Rt2        c_t2      0      100
Rt3        c_t3      0      100
Rref_sel   c_ref     0      100
Rhyst      c_hyst    0      100
Rsearch    c_search  0      100

* a 1 Tohm shunt on every node keeps the matrix regular where a latch or a
* stack node has no DC path, so the operating point seldom needs the
* transient start
.option rshunt=1e12

.control
set num_threads=1
save v(vcore) v(low)
dc Vvcore 1.2 0.95 -0.2m
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata untrimmed.dat v(vcore) v(low)
.endc

.end
