* ----------------------------------------------------------------------------
* noise.sp    Comparator input noise during a search decision
* ----------------------------------------------------------------------------

.include ../spice/divider.sp
.include ../spice/rs.sp
.include ../spice/comparator.sp

* the default solver: KLU breaks .noise
.option vntol=1e-10

* ============================================================================
* Supplies, reference and bias
* ============================================================================

Vavdd      avdd       0         {vdd}

Vref_src   vref_src   0         0.6
Rref       vref_src   vref      1k

* the ibias diode with its 2 uA sink, which is noiseless here
XPbias     ibias      ibias     avdd  avdd  sg13_hv_pmos w=2u l=4u
Ibias      ibias      0         2u

* the rail at the trip level, found by bisection below
Vvcore     vcore      0         DC 1.08 AC 1

* ============================================================================
* Device under test
* ============================================================================

* The divider's own rppd units give the 247 kohm Thevenin source at the
* sense input, so the input-referred noise comes out at the rail. The trim
* DAC is left out, because its extracted array makes each operating point
* take minutes without KLU, and KLU breaks .noise. Its unit noise is added in
* the figure by hand (comparator notes, section 5).
Xdivider   vcore 0 sense tap_ov                                 divider
Xrs        vref refin 0                                         rs
Xcomp      avdd 0 ibias sense refin avdd ok_h hyst_h hyst_b_h   comparator

* down shifter input as the comparator's load
XLok       0 ok_h 0 0 sg13_hv_nmos w=1u l=0.5u

* ============================================================================
* rppd thermal noise check, a lone unit of the divider
* ============================================================================

* an ideal current source is noiseless, so the node's noise is the
* resistor's own
Itest      0          rtest     DC 1u AC 1
XRtest     rtest      0         0  rppd w=1.4u l=602u

* ============================================================================
* Resistances for the trim DAC's share, added by hand
* ============================================================================

Irs        0          rs_top    1u
Xrs_alone  rs_top     0 0                                       rs
* one degeneration segment of the trim DAC; a unit resistor is 16 of them
Idegen     0          degen     1u
XRdegen    degen      0         0  rppd w=0.5u l=78.73u

.control
set num_threads=1
option numdgt=15

* ----------------------------------------------------------------------------
* rppd thermal noise against 4kTR
* ----------------------------------------------------------------------------

op
let thermal = 4*1.380649e-23*(273.15 + $temp)*v(rtest)/1u
set thermal = $&thermal
let rs_ohm = v(rs_top)/1u
let degeneration_ohm = 16*v(degen)/1u
let temp_k = 273.15 + $temp
echo "rs_ohm = $&rs_ohm"
echo "degeneration_ohm = $&degeneration_ohm"
echo "temp_k = $&temp_k"
let half = v(avdd)/2
set half = $&half
noise v(rtest) Itest dec 5 100k 1meg
setplot previous
let rppd_noise_ratio = mean(onoise_spectrum^2)/$thermal
echo "rppd_noise_ratio = $&rppd_noise_ratio"

* ----------------------------------------------------------------------------
* Trip level by bisection of the rail
* ----------------------------------------------------------------------------

set lower = 1.04
set upper = 1.12
repeat 40
  let middle = ($lower + $upper)/2
  set middle = $&middle
  alter vvcore dc = $middle
  op
  if v(ok_h) > $half
    set upper = $middle
  else
    set lower = $middle
  end
end
let trip = ($lower + $upper)/2
set trip = $&trip
echo "trip_v = $trip"
alter vvcore dc = $trip
op
let ok_level = v(ok_h)/v(avdd)
echo "ok_level = $&ok_level"

* ----------------------------------------------------------------------------
* Noise at the trip, referred to the rail
* ----------------------------------------------------------------------------

noise v(ok_h) vvcore dec 10 1 100meg
setplot previous
let gain_db = db(onoise_spectrum[0]/inoise_spectrum[0])
echo "gain_db = $&gain_db"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc

.end
