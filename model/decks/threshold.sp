model threshold: analog part at mid-scale code, hysteresis off, DC sweeps
* ----------------------------------------------------------------------------
* threshold.sp    UV falling and OV release thresholds at code 16
* ----------------------------------------------------------------------------

.include @HEADER@
.include @CIRCUIT@
.include @HARNESS@

* ============================================================================
* Stimulus
* ============================================================================

* code 16 in both channels with the divider connected, as in the untrimmed
* testbench, and the OV channel on
Vavdd      avdd_src  0  {vdd}
Vvcore     vcore_src 0  {vcore}
.param code=16
.include @CODE@

.option rshunt=1e12

.control
@PRELOAD@
set num_threads=1
save v(vcore) v(low) v(high_b)
set wr_singlescale
set wr_vecnames
option numdgt=7

* ----------------------------------------------------------------------------
* UV falling threshold, where low rises on a falling rail
* ----------------------------------------------------------------------------

* Coarse sweep as in the untrimmed testbench, carried on to 0.85 V so that
* a divider tap one unit high still trips inside it.
dc Vvcore 1.2 0.85 -0.2m
wrdata @DATA@ v(vcore) v(low)

* The low output steps within one point of the coarse sweep, so the trip is
* read again on a 2 uV grid around it.
let above_half = v(low) - v(vcore)/2
let coarse = -1
meas dc coarse when above_half=0 rise=1
if coarse < 0
  echo "model threshold: no falling trip in the coarse sweep"
  quit 1
end
let upper = coarse + 0.4m
let lower = coarse - 0.4m
dc Vvcore $&upper $&lower -2u
wrdata fine_@DATA@ v(vcore) v(low)

* ----------------------------------------------------------------------------
* OV release threshold, where high_b falls on a rising rail
* ----------------------------------------------------------------------------

* With hysteresis off the OV channel trips and releases at the same level.
dc Vvcore 1.3 1.45 0.2m
wrdata ov_@DATA@ v(vcore) v(high_b)

let above_half_ov = v(high_b) - v(vcore)/2
let coarse_ov = -1
meas dc coarse_ov when above_half_ov=0 fall=1
if coarse_ov < 0
  echo "model threshold: no OV trip in the coarse sweep"
  quit 1
end
let lower_ov = coarse_ov - 0.4m
let upper_ov = coarse_ov + 0.4m
dc Vvcore $&lower_ov $&upper_ov 2u
wrdata fine_ov_@DATA@ v(vcore) v(high_b)
.endc

.end
