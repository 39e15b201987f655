trim_dac testbench: code sweep, hysteresis, search and vref pin current
* ----------------------------------------------------------------------------
* trim_dac.sp    Trim DAC, bias tree and RS block testbench
* ----------------------------------------------------------------------------

.include trim_dac_circuit.inc

.control
set num_threads=1
save v(refin) v(vref) i(Vref_i) i(VDD)
tran 10n 166u

let period = 2u
let start = 4u
let missing = 1e9
let dref = v(refin) - v(vref)

* ============================================================================
* Refin against vref at every code, hysteresis and search off
* ============================================================================

let level = vector(32)
let ivref_code = vector(32)
let failed = 0
let code = 0
while code < 32
  let tmeas = start + (code + 1) * period - 100n
  let dv = missing
  let ii = missing
  meas tran dv find dref at=$&tmeas
  meas tran ii find i(Vref_i) at=$&tmeas
  if dv = missing
    let failed = failed + 1
  end
  if ii = missing
    let failed = failed + 1
  end
  let level[code] = dv
  let ivref_code[code] = ii
  let code = code + 1
end

let lsb = (level[31] - level[0]) / 31
let dnl = 0
let code = 1
while code < 32
  let deviation = abs(level[code] - level[code - 1] - lsb) / lsb
  if deviation > dnl
    let dnl = deviation
  end
  let code = code + 1
end

* ============================================================================
* Hysteresis and search states
* ============================================================================

let hon0 = missing
let hon16 = missing
let hon31 = missing
let ion0 = missing
let ion16 = missing
let ion31 = missing
let search16 = missing
let isearch = missing

let tmeas = start + 33 * period - 100n
meas tran hon0 find dref at=$&tmeas
meas tran ion0 find i(Vref_i) at=$&tmeas
let tmeas = start + 49 * period - 100n
meas tran hon16 find dref at=$&tmeas
meas tran ion16 find i(Vref_i) at=$&tmeas
let tmeas = start + 64 * period - 100n
meas tran hon31 find dref at=$&tmeas
meas tran ion31 find i(Vref_i) at=$&tmeas
let tmeas = start + 81 * period - 100n
meas tran search16 find dref at=$&tmeas
meas tran isearch find i(Vref_i) at=$&tmeas

let states = vector(8)
let states[0] = hon0
let states[1] = hon16
let states[2] = hon31
let states[3] = ion0
let states[4] = ion16
let states[5] = ion31
let states[6] = search16
let states[7] = isearch
let index = 0
while index < 8
  if states[index] = missing
    let failed = failed + 1
  end
  let index = index + 1
end

* ============================================================================
* Supply current at code 16
* ============================================================================

let iavg = missing
let tfrom = start + 16 * period + 200n
let tto = start + 17 * period - 100n
meas tran iavg avg i(VDD) from=$&tfrom to=$&tto
if iavg = missing
  let failed = failed + 1
end

* ============================================================================
* Figures
* ============================================================================

if failed = 0
  let step_mv = lsb * 1e3
  let midscale_mv = level[16] * 1e3
  let half_unit_mv = (search16 - level[16]) * 1e3
  let hyst_mv = (hon16 - level[16]) * 1e3
  let code0_hoff = ivref_code[0] * 1e9
  let code0_hon = ion0 * 1e9
  let code16_hoff = ivref_code[16] * 1e9
  let code16_hon = ion16 * 1e9
  let code31_hoff = ivref_code[31] * 1e9
  let code31_hon = ion31 * 1e9
  let search_on = isearch * 1e9
  let currents = vector(7)
  let currents[0] = code0_hoff
  let currents[1] = code0_hon
  let currents[2] = code16_hoff
  let currents[3] = code16_hon
  let currents[4] = code31_hoff
  let currents[5] = code31_hon
  let currents[6] = search_on
  let ivref_max = vecmax(abs(currents))
  let idd_ua = -iavg * 1e6
  let unit_ua = (level[1] - level[0]) / 7.4k * 1e6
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
else
  echo "trim_dac bench: $&failed measurements did not run"
end
.endc

.end
