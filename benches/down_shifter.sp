down_shifter testbench: delay at a 1.0 V core rail and supply gating
* ----------------------------------------------------------------------------
* down_shifter.sp    Down shifter delay, gating and idle current
* ----------------------------------------------------------------------------

.include ../spice/down_shifter.sp

.option method=gear reltol=1e-4

* The delay limit is stated at the lowest core rail that must still be
* served, so the rail is fixed at 1.0 V here for every corner.
Vvcore    vcore  0  1.0
Vavdd     avdd   0  {vdd}

* ok_h and avdd_ok_h from hv output inverters, about 20 kohm with 10 ns
* edges. ok_h pulses twice. avdd_ok_h drops during the second pulse, which
* must force low high.
Vok       ok_src 0  PWL(0 0  1u 0  1.01u {vdd}  3u {vdd}  3.01u 0  5u 0  5.01u {vdd})
Rok       ok_src ok_h 20k
Cok       ok_h   0  10f
Vsupply   supply_src 0  PWL(0 {vdd}  6u {vdd}  6.01u 0)
Rsupply   supply_src avdd_ok_h 20k
Csupply   avdd_ok_h  0  10f

Xdut      vcore 0 ok_h avdd_ok_h low down_shifter
Xbuf      low_buf low vcore 0 sg13g2_buf_1

.control
set num_threads=1
save ok_h avdd_ok_h low avdd vvcore#branch

tran 1n 8u
* The pull-down switches well before ok_h reaches avdd/2, so each delay runs
* from the start of the ok_h edge (10 % of its swing) to low at vcore/2.
let okstart = v(avdd)[0]*0.1
let okend = v(avdd)[0]*0.9
set okstart = $&okstart
set okend = $&okend

let ok_rise = -1
let low_fall = -1
let ok_fall = -1
let low_rise = -1
meas tran ok_rise  when v(ok_h)=$okstart rise=1
meas tran low_fall when v(low)=0.5 fall=1
meas tran ok_fall  when v(ok_h)=$okend fall=1
meas tran low_rise when v(low)=0.5 rise=1

if ok_rise > 0 & low_fall > ok_rise & ok_fall > low_fall & low_rise > ok_fall
  let fall_ns = (low_fall - ok_rise)*1e9
  let rise_ns = (low_rise - ok_fall)*1e9
  let worst = fall_ns*(fall_ns ge rise_ns) + rise_ns*(rise_ns gt fall_ns)
  echo "delay_fall_ns = $&fall_ns"
  echo "delay_rise_ns = $&rise_ns"
  echo "delay_ns = $&worst"
end

* supply gating
* low must return to the rail while ok_h is high and avdd_ok_h is low.
let before_gate = 0
let gated = 0
meas tran before_gate find v(low) at=5.9u
meas tran gated find v(low) at=7.9u
if before_gate < 0.1
  echo "gated_low_v = $&gated"
end

* idle rail current with low settled high, settled low and gated high
let idle_high = 0
let idle_low = 0
let idle_gated = 0
meas tran idle_high avg i(vvcore) from=0.5u to=1u
meas tran idle_low avg i(vvcore) from=2.5u to=3u
meas tran idle_gated avg i(vvcore) from=7.5u to=8u
let worst = idle_high*(idle_high le idle_low) + idle_low*(idle_low lt idle_high)
let worst = worst*(worst le idle_gated) + idle_gated*(idle_gated lt worst)
let idle = -1e9*worst
echo "idd_na = $&idle"
.endc

.end
