supply_check testbench: avdd and vcore detection levels, current
* ----------------------------------------------------------------------------
* supply_check.sp    Supply detector trips, glitch and currents
* ----------------------------------------------------------------------------

.include ../spice/supply_check.sp
.include ../spice/down_shifter.sp

.option method=gear reltol=1e-4

* ============================================================================
* Supplies and bias
* ============================================================================

* vcore comes up first, and avdd follows 20 us later. avdd then ramps up and
* down slowly, returns from 0 in 10 us, dips to 1.0 V and returns in 2 us,
* and vcore ramps down, up and down again. Each slow ramp takes 1 ms (3.3
* mV/us on avdd at the typical corner). The transient in the control section
* must run past t15.
.param ramp = 1m
.param t0   = 25u
.param t1   = {t0 + ramp}
.param t2   = {t1 + 30u}
.param t3   = {t2 + ramp}
.param t4   = {t3 + 10u}
.param t5   = {t4 + 10u}
.param t6   = {t5 + 20u}
.param t7   = {t6 + 100u}
.param t8   = {t7 + 10u}
.param t9   = {t8 + 2u}
.param t10  = {t9 + 20u}
.param t11  = {t10 + 10u}
.param t12  = {t11 + 10u}
.param t13  = {t12 + ramp}
.param t14  = {t13 + 20u}
.param t15  = {t14 + ramp}
Vavdd     avdd       0  PWL(0 0  {t0} 0  {t1} {vdd}  {t2} {vdd}  {t3} 0  {t4} 0  {t5} {vdd}
+                           {t6} {vdd}  {t7} 1.0  {t8} 1.0  {t9} {vdd})
Vblock    avdd_block 0  PWL(0 0  {t0} 0  {t1} {vdd}  {t2} {vdd}  {t3} 0  {t4} 0  {t5} {vdd}
+                           {t6} {vdd}  {t7} 1.0  {t8} 1.0  {t9} {vdd})
Vvcore    vcore      0  PWL(0 0  5u {vcore}  {t10} {vcore}  {t11} 0  {t12} 0  {t13} {vcore}  {t14} {vcore}  {t15} 0)
Vcblock   vcore_block 0 PWL(0 0  5u {vcore}  {t10} {vcore}  {t11} 0  {t12} 0  {t13} {vcore}  {t14} {vcore}  {t15} 0)

* ibias diode and a sink that loses compliance near ground
XPbias    ibias  ibias  avdd  avdd  sg13_hv_pmos w=2u l=4u
Bibias    ibias  0  I = 2u * max(0, 1 - exp(-v(ibias) / 0.03))

* reference through its 1 kohm source
Vref      vref_src   0     0.6
Rsource   vref_src   vref  1k

* ============================================================================
* Device under test and its loads
* ============================================================================

Xdut      avdd_block 0 ibias vref vcore_block avdd_ok_h core_ok supply_check

* The comparator decision is held high at avdd, so low follows avdd_ok_h.
Xdown     vcore 0 avdd avdd_ok_h low down_shifter
Xbuf      low_buf  low      vcore 0 sg13g2_buf_1
Xreset    core_buf core_ok  vcore 0 sg13g2_buf_1

.control
set num_threads=1
save avdd vcore avdd_ok_h core_ok vblock#branch vcblock#branch

tran 20n 4.4m 0 200n

* Ramp ends are found on the waveforms, so the ramp time is set in one place.
let supply_top = 0.99*maximum(v(avdd))
let core_top = 0.99*maximum(v(vcore))
let t_up = -1
let t_down = -1
let t_off = -1
let t_core_drop = -1
let t_core_up = -1
let t_core_down = -1
meas tran t_up        when v(avdd)=$&supply_top rise=1
meas tran t_down      when v(avdd)=$&supply_top fall=1
meas tran t_off       when v(avdd)=0.01 fall=1
meas tran t_core_drop when v(vcore)=0.01 fall=1
meas tran t_core_up   when v(vcore)=$&core_top rise=2
meas tran t_core_down when v(vcore)=$&core_top fall=2
if t_up < 0 | t_down < t_up | t_off < t_down | t_core_drop < t_off | t_core_up < t_core_drop | t_core_down < t_core_up
  echo "supply ramps not found"
  quit
end

* ----------------------------------------------------------------------------
* avdd detection
* ----------------------------------------------------------------------------

* While avdd is still absent, the vcore edge couples into avdd_ok_h through
* the NAND pull-up, and nothing but the bleeder on vref discharges it.
let t_start = -1
meas tran t_start when v(avdd)=1m rise=1
let coupled = -1
meas tran coupled max v(avdd_ok_h) from=0 to=$&t_start
if coupled > -1
  echo "avdd_ok_unpowered_v = $&coupled"
end

* The glitch window is the rising ramp. A margin of 10 mV keeps solver noise
* near avdd = 0 from counting, and the trips take the last crossing of each
* ramp for the same reason.
let excess = v(avdd_ok_h) - v(avdd)/2
let t_limit = -1
meas tran t_limit when v(avdd)=2.5 rise=1
if t_limit > t_start
  let peak = 1
  meas tran peak max excess from=$&t_start to=$&t_limit
  let glitch = peak gt 0.01
  echo "avdd_ok_glitch = $&glitch"
end

* Neither output may leave its low level while avdd is under 2.5 V, through
* the slow ramps, the 10 us return and the dip. The same 10 mV margin holds.
let supply_low = v(avdd) lt 2.5
let aok_low = supply_low * excess
let cok_low = supply_low * (v(core_ok) - v(vcore)/2)
let aok_peak = -10
let cok_peak = -10
meas tran aok_peak max aok_low from=$&t_start
meas tran cok_peak max cok_low from=$&t_start
if aok_peak > -10 & cok_peak > -10
  let low_glitch = (aok_peak gt 0.01) | (cok_peak gt 0.01)
  echo "avdd_low_glitch = $&low_glitch"
end

let t_rise = -1
let t_fall = -1
meas tran t_rise when excess=0 rise=last from=0 to=$&t_up
meas tran t_fall when excess=0 fall=1 from=$&t_down to=$&t_off
if t_rise > 0
  let rise_v = 0
  meas tran rise_v find v(avdd) at=$&t_rise
  echo "avdd_ok_rise_v = $&rise_v"
end
if t_fall > 0
  let fall_v = 0
  meas tran fall_v find v(avdd) at=$&t_fall
  echo "avdd_ok_fall_v = $&fall_v"
end

* ----------------------------------------------------------------------------
* vcore detection
* ----------------------------------------------------------------------------

* core_ok must stay low while vcore comes up with avdd absent
let unpowered = -1
meas tran unpowered max v(core_ok) from=0 to=$&t_start
if unpowered > -1
  echo "core_ok_unpowered_v = $&unpowered"
end

let core_excess = v(core_ok) - v(vcore)/2
let t_core_rise = -1
let t_core_fall = -1
meas tran t_core_rise when core_excess=0 rise=last from=$&t_core_drop to=$&t_core_up
meas tran t_core_fall when core_excess=0 fall=1 from=$&t_core_down
if t_core_rise > 0
  let core_rise_v = 0
  meas tran core_rise_v find v(vcore) at=$&t_core_rise
  echo "core_ok_rise_v = $&core_rise_v"
end
if t_core_fall > 0
  let core_fall_v = 0
  meas tran core_fall_v find v(vcore) at=$&t_core_fall
  echo "core_ok_fall_v = $&core_fall_v"
end

* core_ok when the rail has collapsed to 0.2 V
let t_collapse = -1
meas tran t_collapse when v(vcore)=0.2 fall=1 from=$&t_core_down
if t_collapse > 0
  let collapsed = -1
  meas tran collapsed find v(core_ok) at=$&t_collapse
  echo "core_ok_collapsed_v = $&collapsed"
end

* ----------------------------------------------------------------------------
* avdd current
* ----------------------------------------------------------------------------

let idle_from = t_up + 10u
let idle = 0
meas tran idle avg vblock#branch from=$&idle_from to=$&t_down
if idle < 0
  let idd = -idle*1e6
  echo "idd_ua = $&idd"
end

* ----------------------------------------------------------------------------
* vcore current
* ----------------------------------------------------------------------------

let core_idle = 0
meas tran core_idle avg vcblock#branch from=$&idle_from to=$&t_down
if core_idle < 0
  let core_idd = -core_idle*1e6
  echo "core_ok_vcore_idd_ua = $&core_idd"
end
.endc

.end
