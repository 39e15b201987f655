trim_dac_unit testbench: one unit's current, for the mismatch samples
* ----------------------------------------------------------------------------
* trim_dac_unit.sp    Unit current of the trim DAC from codes 0 and 1
* ----------------------------------------------------------------------------

* The code sweep holds code 0 and code 1 for the first two periods, so this
* run stops after them and reads the same two levels at the same times as
* the sweep in trim_dac.sp. It runs 8 us where the sweep runs 166 us, which
* matters for the 20 mismatch samples.

.include trim_dac_circuit.inc

.control
set num_threads=1
save v(refin) v(vref)
tran 10n 8u

let period = 2u
let start = 4u
let missing = 1e9
let dref = v(refin) - v(vref)

let level0 = missing
let level1 = missing
let tmeas = start + period - 100n
meas tran level0 find dref at=$&tmeas
let tmeas = start + 2 * period - 100n
meas tran level1 find dref at=$&tmeas

if level0 = missing
  echo "trim_dac_unit bench: code 0 was not measured"
else
  if level1 = missing
    echo "trim_dac_unit bench: code 1 was not measured"
  else
    * RS is 7.4 kohm, so a unit's current moves refin by 7.4 mV per uA
    let unit_ua = (level1 - level0) / 7.4k * 1e6
    echo "unit_ua = $&unit_ua"
  end
end
.endc

.end
