sense_mux testbench
* ----------------------------------------------------------------------------
* sense_mux.sp    Mux on resistance, leakage and charge injection
* ----------------------------------------------------------------------------

.include ../spice/sense_mux.sp
.include ../spice/level_shifter.sp
.include ../spice/divider.sp

* ----------------------------------------------------------------------------
* Supplies and select bits
* ----------------------------------------------------------------------------
Vavdd avdd  0 PWL(0 0 10u {vdd})
Vcore vcore 0 {vcore}

* Select bits ahead of the core buffers. sel_div is on 12 to 20 us, sel_ref
* 20.25 to 28 us, both off 20 to 20.25 us (break before make) and after.
Vdiv div 0 PWL(0 0 12u 0 12.001u {vcore} 20u {vcore} 20.001u 0)
Vref ref 0 PWL(0 0 20.25u 0 20.251u {vcore} 28u {vcore} 28.001u 0)
Rdiv div div_r 1k
Rref ref ref_r 1k

* ----------------------------------------------------------------------------
* On resistance: 10 mV across the switch at 0.6 V
* ----------------------------------------------------------------------------
XBR1 in_div div_r vcore 0 sg13g2_buf_1
XBR2 in_ref ref_r vcore 0 sg13g2_buf_1
XSR1 vcore avdd 0 in_div sel_div sel_div_b level_shifter
XSR2 vcore avdd 0 in_ref sel_ref sel_ref_b level_shifter
XMR 0 tap_r vref_r sense_r sel_div sel_ref sense_mux
Vtap_r  tap_r   0 0.6
Vvref_r vref_r  0 0.6
Vsns_r  sense_r 0 0.59

* ----------------------------------------------------------------------------
* Leakage: both switches off, sense at 0.6 V, both inputs 0.1 V low then high
* ----------------------------------------------------------------------------
XML 0 tap_l vref_l sense_l 0 0 sense_mux
Vtap_l  tap_l   0 PWL(0 0.5 30u 0.5 30.1u 0.7)
Vvref_l vref_l  0 PWL(0 0.5 30u 0.5 30.1u 0.7)
Vsns_l  sense_l 0 0.6

* ----------------------------------------------------------------------------
* In use: divider tap, 1 kohm reference, comparator input of about 100 fF
* ----------------------------------------------------------------------------
* One input device at its tail voltage, the rest of the load as a MIM cap
* ----------------------------------------------------------------------------
XDQ vcore 0 tap_q tap_q_ov divider
Vvref_q vref_src 0 0.6
Rvref_q vref_src vref_q 1k
XMQ 0 tap_q vref_q sense_q sel_div sel_ref sense_mux
Vtail tail 0 1.6
XPQ tail sense_q tail avdd sg13_hv_pmos w=4u l=4u
XCQ sense_q 0 cap_cmim w=7u l=7u

* With both switches open sense_q has no DC path, and the operating point fell
* back to ngspice's transient start. 1 Tohm gives it one. It moves sense_q by
* under 2 uV in the 0.25 us injection windows and is not on sense_l, whose
* leakage is measured.
Rq_rest sense_q 0 1T

.option method=gear reltol=1e-4
.save v(sense_q) i(Vtap_r) i(Vvref_r) i(Vsns_l)

.control
set num_threads=1

* The run starts from rest, as at power-up, because sense_q has no DC path
* with both switches open and the operating point would not converge.
tran 2n 50u 0 20n

* on resistance of each switch
meas tran i_div avg i(Vtap_r)  from=18u to=19.9u
meas tran i_ref avg i(Vvref_r) from=26u to=27.9u
let ron = 0.01 / abs(i_div)
if abs(i_ref) lt abs(i_div)
  let ron = 0.01 / abs(i_ref)
end
let ron = ron / 1000
echo "ron_kohm = $&ron"

* off leakage into sense through the tap resistance
meas tran i_low  avg i(Vsns_l) from=28u to=29.9u
meas tran i_high avg i(Vsns_l) from=48u to=49.9u
let leak = abs(i_low)
if abs(i_high) gt leak
  let leak = abs(i_high)
end
let leak = leak * 247e3 * 1e3
echo "leak_mv = $&leak"

* charge on sense when each switch opens with the other still off
meas tran v_div_on  find v(sense_q) at=19.99u
meas tran v_div_off find v(sense_q) at=20.24u
meas tran v_ref_on  find v(sense_q) at=27.99u
meas tran v_ref_off find v(sense_q) at=28.5u
let kick = abs(v_div_off - v_div_on)
if abs(v_ref_off - v_ref_on) gt kick
  let kick = abs(v_ref_off - v_ref_on)
end
let kick = kick * 1e3
echo "injection_mv = $&kick"
.endc

.end
