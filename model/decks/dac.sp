model dac: trim DAC levels at refin, unit, half unit and hysteresis
* ----------------------------------------------------------------------------
* dac.sp    Trim DAC operating points for the model fit
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

.option klu

.param b0=0 b1=0 b2=0 b3=0 b4=0 hy=0 se=0

* ============================================================================
* Supply, reference and bias as in the analog harness
* ============================================================================

VDD        avdd      0         {vdd}

Vref_src   vref_src  0         0.6
Vref_i     vref_src  vref_i    0
Rref       vref_i    vref      1k

XRB        vref_src  rb_sense  0  rppd w=2u l=2321u
Vrb        rb_sense  0         0
Fibias     ibias     0         Vrb 1

* ============================================================================
* Device under test
* ============================================================================

Xbias      avdd 0 ibias avdd 0 dac_vbn dac_vbn_ov vbp_ov           bias_tree
Xrs        vref refin 0                                           rs
Xdac       avdd 0 vref refin dac_vbn
+          t0_h t0_b_h t1_h t1_b_h t2_h t2_b_h t3_h t3_b_h t4_h t4_b_h
+          hyst_h hyst_b_h search_h search_b_h 0                  trim_dac

* comparator input gate on refin
XLOAD      avdd refin avdd avdd sg13_hv_pmos w=20u l=4u

* RS alone, for its value at this corner
Itest      0 rs_top  1u
Xrs_alone  rs_top 0 0                                             rs

* ============================================================================
* Controls at 0 or vdd
* ============================================================================

Vt0        t0_h     0 {b0*vdd}
Vt0b       t0_b_h   0 {(1-b0)*vdd}
Vt1        t1_h     0 {b1*vdd}
Vt1b       t1_b_h   0 {(1-b1)*vdd}
Vt2        t2_h     0 {b2*vdd}
Vt2b       t2_b_h   0 {(1-b2)*vdd}
Vt3        t3_h     0 {b3*vdd}
Vt3b       t3_b_h   0 {(1-b3)*vdd}
Vt4        t4_h     0 {b4*vdd}
Vt4b       t4_b_h   0 {(1-b4)*vdd}
Vhy        hyst_h   0 {hy*vdd}
Vhyb       hyst_b_h 0 {(1-hy)*vdd}
Vse        search_h   0 {se*vdd}
Vseb       search_b_h 0 {(1-se)*vdd}

.control
set num_threads=1

* code 0
op
let value = v(refin) - v(vref)
set level_0 = $&value
let value = i(Vrb)
set bias_a = $&value
let value = v(rs_top) / 1u
set rs_ohm = $&value

* code 31
alterparam b0=1
alterparam b1=1
alterparam b2=1
alterparam b3=1
alterparam b4=1
reset
op
let value = v(refin) - v(vref)
set level_31 = $&value

* code 16
alterparam b0=0
alterparam b1=0
alterparam b2=0
alterparam b3=0
reset
op
let value = v(refin) - v(vref)
set level_16 = $&value
let value = i(Vref_i)
set ivref_16 = $&value

* code 16, hysteresis units on
alterparam hy=1
reset
op
let value = v(refin) - v(vref)
set hyst_16 = $&value

* code 16, search
alterparam hy=0
alterparam se=1
reset
op
let value = v(refin) - v(vref)
set search_16 = $&value

let step_mv = ($level_31 - $level_0) / 31 * 1e3
let midscale_mv = $level_16 * 1e3
let hyst_mv = ($hyst_16 - $level_16) * 1e3
let half_unit_mv = ($search_16 - $level_16) * 1e3
let ibias_ua = $bias_a * 1e6
let ivref_na = $ivref_16 * 1e9
echo "step_mv = $&step_mv"
echo "midscale_mv = $&midscale_mv"
echo "hyst_mv = $&hyst_mv"
echo "half_unit_mv = $&half_unit_mv"
echo "ibias_ua = $&ibias_ua"
echo "rs_ohm = $rs_ohm"
echo "ivref_na = $&ivref_na"
.endc

.end
