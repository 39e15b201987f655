* supply.sp    avdd current at mid-scale code, rail above threshold

.include analog_harness.inc

* ============================================================================
* Stimulus
* ============================================================================

* armed at code 16: divider connected, hysteresis enabled, search off
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore})
Rt4        c_t4      vcore  100
Rdiv       c_div     vcore  100
Rhyst      c_hyst    vcore  100
Rt0        c_t0      0      100
Rt1        c_t1      0      100
Rt2        c_t2      0      100
Rt3        c_t3      0      100
Rref_sel   c_ref     0      100
Rsearch    c_search  0      100

.control
set num_threads=1
save i(Vavdd) v(low)
tran 10n 30u 0 50n
meas tran iavg avg i(Vavdd) from=20u to=30u
meas tran low_end find v(low) at=30u
if low_end < 0.1
  let idd = -iavg * 1e6
  echo "idd_ua = $&idd"
else
  echo "supply: the monitor reads the rail low, so the current is not the armed one"
end
.endc

.end
