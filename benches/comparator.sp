comparator testbench: trip point, decision time after saturation, supply current
* ----------------------------------------------------------------------------
* comparator.sp    Comparator trip point, decision time and current
* ----------------------------------------------------------------------------

.include ../spice/comparator.sp
.include ../spice/down_shifter.sp
.include ../spice/rs.sp

.option method=gear reltol=1e-4

* ============================================================================
* Supplies and bias
* ============================================================================

Vavdd     avdd       0  {vdd}
Vcomp     avdd_comp  0  {vdd}
Vvcore    vcore      0  {vcore}

XPbias    vbp  vbp  avdd  avdd  sg13_hv_pmos w=2u l=4u
Ibias     vbp  0    2u

* ============================================================================
* Inputs
* ============================================================================

* reference through its 1 kohm source and RS
Vref      vref_src   0     0.6
Rsource   vref_src   vref  1k
Xrs       vref       refin 0  rs

* Sense is the trip level (Vtrip, set by the DC search) plus relative steps,
* through the divider tap and switch resistance. Each case saturates the
* comparator the other way for 2 us, then steps to the overdrive at the
* times listed in the control section.
Vtrip     sense_trip 0  0.6
Vstep     sense_src  sense_trip  PWL(
+  0     0        10n   -0.3
+  2u    -0.3     2.01u  0.0002
+  5u    0.0002   5.01u  0.3
+  7u    0.3      7.01u -0.0002
+  10u  -0.0002  10.01u -0.3
+  12u  -0.3     12.01u  0.001
+  15u   0.001   15.01u  0.3
+  17u   0.3     17.01u -0.001
+  20u  -0.001   20.01u -0.3
+  22u  -0.3     22.01u  0.044
+  25u   0.044   25.01u  0.3
+  27u   0.3     27.01u -0.044
+  30u  -0.044 )
Rsense    sense_src  sense  267k

* hysteresis enabled, so hyst_h follows the decision
Vhyst_en  hyst_en_b_h 0 0

* ============================================================================
* Device under test and its loads
* ============================================================================

Xdut      avdd_comp 0 vbp sense refin hyst_en_b_h ok_h hyst_h hyst_b_h comparator

* supply gate held enabled
Xdown     vcore 0 ok_h avdd low down_shifter
Xbuf      low_buf low vcore 0 sg13g2_buf_1

* six DAC steering switch gates on each hysteresis line
Vswitch   switch  0  0.6
XLh1      switch hyst_h   switch avdd sg13_hv_pmos w=1u l=1u
XLh2      switch hyst_h   switch avdd sg13_hv_pmos w=1u l=1u
XLh3      switch hyst_h   switch avdd sg13_hv_pmos w=1u l=1u
XLh4      switch hyst_h   switch avdd sg13_hv_pmos w=1u l=1u
XLh5      switch hyst_h   switch avdd sg13_hv_pmos w=1u l=1u
XLh6      switch hyst_h   switch avdd sg13_hv_pmos w=1u l=1u
XLb1      switch hyst_b_h switch avdd sg13_hv_pmos w=1u l=1u
XLb2      switch hyst_b_h switch avdd sg13_hv_pmos w=1u l=1u
XLb3      switch hyst_b_h switch avdd sg13_hv_pmos w=1u l=1u
XLb4      switch hyst_b_h switch avdd sg13_hv_pmos w=1u l=1u
XLb5      switch hyst_b_h switch avdd sg13_hv_pmos w=1u l=1u
XLb6      switch hyst_b_h switch avdd sg13_hv_pmos w=1u l=1u

.control
set num_threads=1
save ok_h avdd refin vcomp#branch xdut.out1 hyst_h hyst_b_h

* ----------------------------------------------------------------------------
* Trip point: coarse then fine DC sweep of the sense level
* ----------------------------------------------------------------------------

op
let vhalf = v(avdd)/2
set half = $&vhalf

dc vtrip 0.57 0.63 100u
let coarse = -1
meas dc coarse when v(ok_h)=$half cross=1
if coarse < 0
  echo "trip point not found in the coarse sweep"
  quit
end

let lower = coarse - 200u
let upper = coarse + 200u
dc vtrip $&lower $&upper 2u
let trip = -1
meas dc trip when v(ok_h)=$half cross=1
if trip < 0
  echo "trip point not found in the fine sweep"
  quit
end
let offset = (trip - v(refin)[0])*1000
echo "offset_mv = $&offset"
let out1_trip = -1
meas dc out1_trip find v(xdut.out1) at=$&trip
set out1_trip = $&out1_trip

* ----------------------------------------------------------------------------
* Decision time after a full decision the other way
* ----------------------------------------------------------------------------

alter vtrip dc = $&trip
tran 5n 30u

* steps start at these times, each case has 3 us to decide
let start = vector(6)
let start[0] = 2u
let start[1] = 7u
let start[2] = 12u
let start[3] = 17u
let start[4] = 22u
let start[5] = 27u
let delay = -unitvec(6)
let valid = 1

let index = 0
while index < 6
  let before = start[index] - 20n
  let window = start[index]
  let rising = floor(index/2)*2 eq index
  let prior = 0
  meas tran prior find v(ok_h) at=$&before
  if rising
    if prior > $half
      let valid = 0
    end
    let crossing = -1
    meas tran crossing when v(ok_h)=$half rise=1 td=$&window
  else
    if prior < $half
      let valid = 0
    end
    let crossing = -1
    meas tran crossing when v(ok_h)=$half fall=1 td=$&window
  end
  if crossing > window
    if crossing < window + 3u
      let delay[index] = (crossing - window)*1e6
    end
  end
  let index = index + 1
end

if valid
  if delay[0] > 0
    let rise_us = delay[0]
    echo "decision_rise_us = $&rise_us"
  end
  if delay[1] > 0
    let fall_us = delay[1]
    echo "decision_fall_us = $&fall_us"
  end
  if delay[0] > 0 & delay[1] > 0
    let worst = delay[0]*(delay[0] ge delay[1]) + delay[1]*(delay[1] gt delay[0])
    echo "decision_us = $&worst"
  end
  if delay[2] > 0 & delay[3] > 0
    let worst = delay[2]*(delay[2] ge delay[3]) + delay[3]*(delay[3] gt delay[2])
    echo "decision_1mv_us = $&worst"
  end
  if delay[4] > 0 & delay[5] > 0
    let worst = delay[4]*(delay[4] ge delay[5]) + delay[5]*(delay[5] gt delay[4])
    echo "decision_44mv_us = $&worst"
  end
else
  echo "comparator was not saturated the other way before a step"
end

* first-stage swing from the trip level, saturated each way
let out1_low = -1
let out1_high = -1
meas tran out1_low find v(xdut.out1) at=1.9u
meas tran out1_high find v(xdut.out1) at=6.9u
if out1_low > 0 & out1_high > 0
  let swing_low = (out1_low - $out1_trip)*1000
  let swing_high = (out1_high - $out1_trip)*1000
  echo "swing_low_mv = $&swing_low"
  echo "swing_high_mv = $&swing_high"
end

* hysteresis gate follows the decision: hyst_h high while ok_h is low
let hyst_low_ok = -1
let hyst_b_low_ok = -1
let hyst_high_ok = -1
let hyst_b_high_ok = -1
meas tran hyst_low_ok find v(hyst_h) at=1.9u
meas tran hyst_b_low_ok find v(hyst_b_h) at=1.9u
meas tran hyst_high_ok find v(hyst_h) at=6.9u
meas tran hyst_b_high_ok find v(hyst_b_h) at=6.9u
let gate_ok = (hyst_low_ok gt 0.9*$half*2) & (hyst_b_low_ok lt 0.1*$half*2) & (hyst_high_ok lt 0.1*$half*2) & (hyst_b_high_ok gt 0.9*$half*2)
echo "hyst_gate_ok = $&gate_ok"

* ----------------------------------------------------------------------------
* Supply current, averaged over a settled low and a settled high decision
* ----------------------------------------------------------------------------

let idd_low = 0
let idd_high = 0
meas tran idd_low avg i(vcomp) from=1u to=2u
meas tran idd_high avg i(vcomp) from=6u to=7u
if idd_low < 0 & idd_high < 0
  let idd = -1e6*(idd_low*(idd_low le idd_high) + idd_high*(idd_high lt idd_low))
  echo "idd_ua = $&idd"
end
.endc

.end
