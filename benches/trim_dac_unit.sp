trim_dac_unit testbench: unit current and non-linearity of one mismatch sample
* ----------------------------------------------------------------------------
* trim_dac_unit.sp    Trim DAC code sweep for the mismatch samples
* ----------------------------------------------------------------------------

.include trim_dac_circuit.inc

.control
set num_threads=1
let missing = 1e9
let level = vector(32) * 0 + missing
let failed = 1

* operating points at every code, hysteresis and search off
dc vcode 0 31 1
if length(v(refin)) = 32
  let level = v(refin) - v(vref)
  let failed = 0
end

if failed = 0
  let lsb = (level[31] - level[0]) / 31
  let dnl = 0
  let index = 1
  while index < 32
    let deviation = (level[index] - level[index - 1] - lsb) / lsb
    if abs(deviation) > abs(dnl)
      let dnl = deviation
    end
    let index = index + 1
  end

  * RS is 14.8 kohm, so a unit current of 0.125 uA moves refin by 1.85 mV
  let unit_ua = (level[1] - level[0]) / 14.8k * 1e6
  let step_mv = lsb * 1e3
  echo "unit_ua = $&unit_ua"
  echo "dnl_lsb = $&dnl"
  echo "step_mv = $&step_mv"
else
  echo "trim_dac_unit bench: the code sweep did not run"
end
.endc

.end
