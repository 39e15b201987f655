trim_dac testbench: code sweep, hysteresis, search, vref pin current and settling
* ----------------------------------------------------------------------------
* trim_dac.sp    Trim DAC, bias tree and RS block testbench
* ----------------------------------------------------------------------------

.include trim_dac_circuit.inc

* Run under SPARSE 1.3, not KLU. ngspice refactors a KLU matrix with the
* pivot order of its first factorization and ignores the pivot threshold, and
* with the off_h inverter in the extracted netlist that order left Newton
* unable to converge on the first step of the code change at 1 us.
.option sparse

* sweep marker
Vmark    mark 0 DC 0
Rmark    mark 0 1k

.control
set num_threads=1
let missing = 1e9
let level = vector(32) * 0 + missing
let ivref = vector(32) * 0 + missing
let hyst_level = vector(32) * 0 + missing
let hyst_ivref = vector(32) * 0 + missing
let search_level = missing
let search_ivref = missing
let idd_a = missing
let lsb = missing
let dnl = 0
let settle = 0
let settle_code = missing
let sequence = vector(7)
let points = 0
let failed = 0

* ============================================================================
* Operating points: every code, then with hysteresis, then search
* ============================================================================

* Each sweep sets the marker source to its own number and reads it back, so a
* sweep that did not run cannot leave the figures of the one before.
alter vmark dc = 1
dc vcode 0 31 1
let points = 0
if v(mark)[0] = 1
  let points = length(v(refin))
end
if points = 32
  let level = v(refin) - v(vref)
  let ivref = i(Vref_i)
  let idd_a = i(VDD)[16]
else
  let failed = failed + 1
end

alter vlhy dc = 1
alter vmark dc = 2
dc vcode 0 31 1
let points = 0
if v(mark)[0] = 2
  let points = length(v(refin))
end
if points = 32
  let hyst_level = v(refin) - v(vref)
  let hyst_ivref = i(Vref_i)
else
  let failed = failed + 1
end

alter vlhy dc = 0
alter vlse dc = 1
alter vmark dc = 3
dc vcode 15 16 1
let points = 0
if v(mark)[0] = 3
  let points = length(v(refin))
end
if points = 2
  let search_level = v(refin)[1] - v(vref)[1]
  let search_ivref = i(Vref_i)[1]
else
  let failed = failed + 1
end
alter vlse dc = 0

* ============================================================================
* Step and non-linearity
* ============================================================================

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

* ============================================================================
* Settling at the bit time
* ============================================================================

* The PWL of the controls starts from code 16 and changes the code every
* 2 us from 1 us on. Each level is read 10 ns before the next change and held
* against the operating point of its code, in steps.
tran 10n 15u 0 50n

let sequence[0] = 15
let sequence[1] = 16
let sequence[2] = 8
let sequence[3] = 24
let sequence[4] = 0
let sequence[5] = 31
let sequence[6] = 16
let dref = v(refin) - v(vref)
let change = 0
while change < 7
  let tsample = 1u + 2u * change + 1.99u
  let reached = missing
  meas tran reached find dref at=$&tsample
  if reached = missing
    let failed = failed + 1
  else
    let target = sequence[change]
    let error = (reached - level[target]) / lsb
    if abs(error) > abs(settle)
      let settle = error
      let settle_code = target
    end
  end
  let change = change + 1
end

* ============================================================================
* Figures
* ============================================================================

if failed = 0
  let step_mv = lsb * 1e3
  let midscale_mv = level[16] * 1e3
  let half_unit_mv = (search_level - level[16]) * 1e3
  let hyst_mv = (hyst_level[16] - level[16]) * 1e3
  let code0_hoff = ivref[0] * 1e9
  let code0_hon = hyst_ivref[0] * 1e9
  let code16_hoff = ivref[16] * 1e9
  let code16_hon = hyst_ivref[16] * 1e9
  let code31_hoff = ivref[31] * 1e9
  let code31_hon = hyst_ivref[31] * 1e9
  let search_on = search_ivref * 1e9
  let currents = vector(7)
  let currents[0] = code0_hoff
  let currents[1] = code0_hon
  let currents[2] = code16_hoff
  let currents[3] = code16_hon
  let currents[4] = code31_hoff
  let currents[5] = code31_hon
  let currents[6] = search_on
  let ivref_max = vecmax(abs(currents))
  let idd_ua = -idd_a * 1e6
  let unit_ua = (level[1] - level[0]) / 14.8k * 1e6
  echo "step_mv = $&step_mv"
  echo "dnl_lsb = $&dnl"
  echo "midscale_mv = $&midscale_mv"
  echo "half_unit_mv = $&half_unit_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "ivref_code0_hoff_na = $&code0_hoff"
  echo "ivref_code0_hon_na = $&code0_hon"
  echo "ivref_code16_hoff_na = $&code16_hoff"
  echo "ivref_code16_hon_na = $&code16_hon"
  echo "ivref_code31_hoff_na = $&code31_hoff"
  echo "ivref_code31_hon_na = $&code31_hon"
  echo "ivref_search_na = $&search_on"
  echo "ivref_max_na = $&ivref_max"
  echo "idd_ua = $&idd_ua"
  echo "unit_ua = $&unit_ua"
  echo "settle_lsb = $&settle"
  echo "settle_code = $&settle_code"

  * the transfer, code 0 first, for the datasheet's figure
  let index = 0
  while index < 32
    let code_level_mv = level[index] * 1e3
    echo "code_level_mv = $&code_level_mv"
    let index = index + 1
  end
else
  echo "trim_dac bench: $&failed sweeps or measurements did not run"
end
.endc

.end
