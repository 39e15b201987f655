model comparator: trip point and decision time into the down shifter
* ----------------------------------------------------------------------------
* comparator.sp    Comparator trip and decision time for the model fit
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.option klu

* ============================================================================
* Supplies, reference and bias as in the analog harness
* ============================================================================

Vavdd      avdd      0         {vdd}
Vvcore     vcore     0         {vcore}

Vref_src   vref_src  0         0.6
Rref       vref_src  vref      1k
Xrs        vref      refin     0   rs

XRB        vref_src  rb_sense  0   rppd w=2u l=2321u
Vrb        rb_sense  0         0
Fibias     ibias     0         Vrb 1
Xbias      avdd 0 ibias avdd 0 dac_vbn dac_vbn_ov vbp_ov  bias_tree
Rdac_vbn   dac_vbn   0         1e12

* ============================================================================
* Sense input
* ============================================================================

* Sense is the trip level plus steps through the divider's 247 kohm and the
* switch. Each case saturates the comparator the other way for 2 us first.
Vtrip      sense_trip 0  0.6
Vstep      sense_src  sense_trip  PWL(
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
Rsense     sense_src  sense  253k

* ============================================================================
* Comparator, down shifter and the logic input
* ============================================================================

Vhyst_off  hyst_en_b_h 0 {vdd}
Xcomp      avdd 0 ibias sense refin hyst_en_b_h ok_h hyst_h hyst_b_h  comparator
Xdown      vcore 0 ok_h avdd low  down_shifter
Xbuf       low_buf low vcore 0    sg13g2_buf_1

.control
set num_threads=1
save v(low) v(refin) v(vcore)

* ----------------------------------------------------------------------------
* Trip, where low falls on a rising sense
* ----------------------------------------------------------------------------

op
let vhalf = v(vcore)/2
set half = $&vhalf

dc vtrip 0.56 0.64 100u
let coarse = -1
meas dc coarse when v(low)=$half fall=1
if coarse < 0
  echo "model comparator: trip not found in the coarse sweep"
  quit 1
end

let lower = coarse - 200u
let upper = coarse + 200u
dc vtrip $&lower $&upper 1u
let trip = -1
meas dc trip when v(low)=$half fall=1
if trip < 0
  echo "model comparator: trip not found in the fine sweep"
  quit 1
end
let offset = (trip - v(refin)[0])*1000
let refin_v = v(refin)[0]
echo "trip_v = $&trip"
echo "refin_v = $&refin_v"
echo "offset_mv = $&offset"

* ----------------------------------------------------------------------------
* Decision times, low read at half the rail
* ----------------------------------------------------------------------------

alter vtrip dc = $&trip
tran 5n 30u

let start = vector(6)
let start[0] = 2u
let start[1] = 7u
let start[2] = 12u
let start[3] = 17u
let start[4] = 22u
let start[5] = 27u
let delay = -unitvec(6)
let index = 0
while index < 6
  let window = start[index]
  let crossing = -1
  if floor(index/2)*2 eq index
    meas tran crossing when v(low)=$half fall=1 td=$&window
  else
    meas tran crossing when v(low)=$half rise=1 td=$&window
  end
  if crossing > window & crossing < window + 2.9u
    let delay[index] = (crossing - window)*1e6
  end
  let index = index + 1
end

* a case that did not decide prints nothing, which the fit rejects
let fall_0p2 = delay[0]
let rise_0p2 = delay[1]
let fall_1 = delay[2]
let rise_1 = delay[3]
let fall_44 = delay[4]
let rise_44 = delay[5]
if fall_0p2 > 0
  echo "decision_fall_0p2_us = $&fall_0p2"
end
if rise_0p2 > 0
  echo "decision_rise_0p2_us = $&rise_0p2"
end
if fall_1 > 0
  echo "decision_fall_1_us = $&fall_1"
end
if rise_1 > 0
  echo "decision_rise_1_us = $&rise_1"
end
if fall_44 > 0
  echo "decision_fall_44_us = $&fall_44"
end
if rise_44 > 0
  echo "decision_rise_44_us = $&rise_44"
end
.endc

.end
