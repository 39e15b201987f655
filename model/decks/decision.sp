model decision: the model's decision time at the comparator deck's overdrives
* ----------------------------------------------------------------------------
* decision.sp    Decision times of the model through its divider
* ----------------------------------------------------------------------------

.include @HEADER@
.include @CIRCUIT@

* ============================================================================
* Supplies, reference and bias
* ============================================================================

Vavdd      avdd      0         {vdd}
Vref_src   vref_src  0         0.6
Rref       vref_src  vref      1k
Iibias     ibias     0         2u

* The rail steps about the model's own trip by the comparator deck's sense
* steps over the divider ratio, so the model's 247 kohm tap stands for the
* deck's 253 kohm source. The bench's card for this deck puts the OV tap at
* avss, so the OV sense capacitance leaves the UV tap alone. Each case
* saturates the comparator the other way for 2 us first.
.param trip = @TRIP@
.param gain = {1 / @RATIO@}
Vvcore     vcore     0  PWL(
+  0     {trip - 0.3 * gain}     2u    {trip - 0.3 * gain}
+  2.01u {trip + 0.0002 * gain}  5u    {trip + 0.0002 * gain}
+  5.01u {trip + 0.3 * gain}     7u    {trip + 0.3 * gain}
+  7.01u {trip - 0.0002 * gain}  10u   {trip - 0.0002 * gain}
+  10.01u {trip - 0.3 * gain}    12u   {trip - 0.3 * gain}
+  12.01u {trip + 0.001 * gain}  15u   {trip + 0.001 * gain}
+  15.01u {trip + 0.3 * gain}    17u   {trip + 0.3 * gain}
+  17.01u {trip - 0.001 * gain}  20u   {trip - 0.001 * gain}
+  20.01u {trip - 0.3 * gain}    22u   {trip - 0.3 * gain}
+  22.01u {trip + 0.044 * gain}  25u   {trip + 0.044 * gain}
+  25.01u {trip + 0.3 * gain}    27u   {trip + 0.3 * gain}
+  27.01u {trip - 0.044 * gain}  30u   {trip - 0.044 * gain} )

* ============================================================================
* Model at code 16, hysteresis off
* ============================================================================

.param code=16
.include @CODE@
Xdut       avdd 0 vcore vref ibias
+          c_uv0 c_uv1 c_uv2 c_uv3 c_uv4 c_ov0 c_ov1 c_ov2 c_ov3 c_ov4
+          c_div c_ref c_hyst c_search c_ovoff low high_b core_ok
+          fustrim_analog

.control
@PRELOAD@
set num_threads=1
save v(low) v(vcore)
tran 5n 30u

* low against half the rail, which steps with it
let above_half = v(low) - v(vcore) / 2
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
  let window = start[index] + 5n
  let crossing = -1
  if floor(index/2)*2 eq index
    meas tran crossing when above_half=0 fall=1 td=$&window
  else
    meas tran crossing when above_half=0 rise=1 td=$&window
  end
  if crossing > window & crossing < window + 2.9u
    let delay[index] = (crossing - start[index])*1e6
  end
  let index = index + 1
end

* a case that did not decide prints nothing, which the bench rejects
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
