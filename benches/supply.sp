* supply.sp    avdd current at mid-scale codes, then with ov_en low

.include analog_harness.inc

* ============================================================================
* Stimulus
* ============================================================================

* Armed at code 16 on both channels with the rail between the thresholds:
* divider connected, hysteresis enabled, search off. ov_off rises at 30 us,
* which powers the OV channel down as ov_en low does.
Vavdd      avdd_src  0  PWL(0 0  2u {vdd})
Vvcore     vcore_src 0  PWL(0 0  2u {vcore})
Vovoff     ovoff_src 0  PWL(0 0  30u 0  30.01u {vcore})
Ru4        c_uv4     vcore      100
Ro4        c_ov4     vcore      100
Rdiv       c_div     vcore      100
Rhyst      c_hyst    vcore      100
Ru0        c_uv0     0          100
Ru1        c_uv1     0          100
Ru2        c_uv2     0          100
Ru3        c_uv3     0          100
Ro0        c_ov0     0          100
Ro1        c_ov1     0          100
Ro2        c_ov2     0          100
Ro3        c_ov3     0          100
Rref_sel   c_ref     0          100
Rsearch    c_search  0          100
Rovoff     c_ovoff   ovoff_src  100

.control
set num_threads=1
save i(Vavdd) i(Vref_pin) v(low) v(high_b) v(vcore)
tran 10n 60u 0 50n

* both channels running
meas tran iavg avg i(Vavdd) from=20u to=30u
meas tran low_on find v(low) at=30u
meas tran high_on find v(high_b) at=30u
meas tran rail_on find v(vcore) at=30u

* OV channel off, 20 us after ov_off rose. The static pin current is read
* in monitor_ov_off.
meas tran iavg_off avg i(Vavdd) from=50u to=60u
meas tran ivref_off avg i(Vref_pin) from=50u to=60u
meas tran ivref_on avg i(Vref_pin) from=20u to=30u
meas tran low_off find v(low) at=60u

if low_on < 0.1 and high_on > 0.9 * rail_on and low_off < 0.1
  let idd = -iavg * 1e6
  let idd_off = -iavg_off * 1e6
  let ivref_on_na = ivref_on * 1e9
  let ivref_off_na = ivref_off * 1e9
  echo "idd_ua = $&idd"
  echo "idd_ov_off_ua = $&idd_off"
  echo "ivref_na = $&ivref_on_na"
  echo "ivref_ov_off_na = $&ivref_off_na"
else
  echo "supply: a channel reads the rail out of its window, so the current is not the armed one"
end
.endc

.end
