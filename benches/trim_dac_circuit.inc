* ----------------------------------------------------------------------------
* trim_dac_circuit.inc    Trim DAC, bias tree and RS with their code stimulus
* ----------------------------------------------------------------------------

* shared by the code sweep (trim_dac.sp) and the unit-current run of the
* mismatch samples (trim_dac_unit.sp), so both see the same circuit and edges

.include ../spice/rs.sp
.include ../spice/bias_tree.sp
.include ../spice/trim_dac.sp

* the extracted array's coupling capacitors fill in the default solver's
* matrix, so this bench runs under KLU
.option klu

* Every code is held for period, so bit N toggles every 2^N periods. The
* sweep runs three times: plain, with hysteresis, then with search up to code 16.
.param period=2u start=4u edge=20n rctl=5k

* ============================================================================
* Supply, reference and bias
* ============================================================================

VDD      avdd      0         {vdd}

Vref_src vref_src  0         0.6
Vref_i   vref_src  vref_i    0
Rref     vref_i    vref      1k

* ibias is 0.6 V over an rppd RB of 300 kohm, mirrored into the pin
Vrb_src  rb_top    0         0.6
XRB      rb_top    rb_sense  0  rppd w=2u l=2321u
Vrb      rb_sense  0         0
Fibias   ibias     0         Vrb 1

* ============================================================================
* Device under test
* ============================================================================

Xbias    avdd 0 ibias dac_vbn                                   bias_tree
Xrs      vref refin 0                                           rs
Xdac     avdd 0 vref refin dac_vbn
+        t0_h t0_b_h t1_h t1_b_h t2_h t2_b_h t3_h t3_b_h t4_h t4_b_h
+        hyst_h hyst_b_h search_h search_b_h                    trim_dac

* comparator input gate on refin
XLOAD    avdd refin avdd avdd sg13_hv_pmos w=20u l=4u

* ============================================================================
* Controls, 0 or vdd through a level shifter's output resistance
* ============================================================================

Vt0      t0_s   0 PULSE(0 {vdd} {start+1*period}  {edge} {edge} {1*period-edge}  {2*period})
Vt0b     t0_bs  0 PULSE({vdd} 0 {start+1*period}  {edge} {edge} {1*period-edge}  {2*period})
Vt1      t1_s   0 PULSE(0 {vdd} {start+2*period}  {edge} {edge} {2*period-edge}  {4*period})
Vt1b     t1_bs  0 PULSE({vdd} 0 {start+2*period}  {edge} {edge} {2*period-edge}  {4*period})
Vt2      t2_s   0 PULSE(0 {vdd} {start+4*period}  {edge} {edge} {4*period-edge}  {8*period})
Vt2b     t2_bs  0 PULSE({vdd} 0 {start+4*period}  {edge} {edge} {4*period-edge}  {8*period})
Vt3      t3_s   0 PULSE(0 {vdd} {start+8*period}  {edge} {edge} {8*period-edge}  {16*period})
Vt3b     t3_bs  0 PULSE({vdd} 0 {start+8*period}  {edge} {edge} {8*period-edge}  {16*period})
Vt4      t4_s   0 PULSE(0 {vdd} {start+16*period} {edge} {edge} {16*period-edge} {32*period})
Vt4b     t4_bs  0 PULSE({vdd} 0 {start+16*period} {edge} {edge} {16*period-edge} {32*period})
Vhy      hy_s   0 PULSE(0 {vdd} {start+32*period} {edge} {edge} {32*period-edge} {200*period})
Vhyb     hy_bs  0 PULSE({vdd} 0 {start+32*period} {edge} {edge} {32*period-edge} {200*period})
Vse      se_s   0 PULSE(0 {vdd} {start+64*period} {edge} {edge} {100*period}      {200*period})
Vseb     se_bs  0 PULSE({vdd} 0 {start+64*period} {edge} {edge} {100*period}      {200*period})

Rt0      t0_s   t0_h       {rctl}
Rt0b     t0_bs  t0_b_h     {rctl}
Rt1      t1_s   t1_h       {rctl}
Rt1b     t1_bs  t1_b_h     {rctl}
Rt2      t2_s   t2_h       {rctl}
Rt2b     t2_bs  t2_b_h     {rctl}
Rt3      t3_s   t3_h       {rctl}
Rt3b     t3_bs  t3_b_h     {rctl}
Rt4      t4_s   t4_h       {rctl}
Rt4b     t4_bs  t4_b_h     {rctl}
Rhy      hy_s   hyst_h     {rctl}
Rhyb     hy_bs  hyst_b_h   {rctl}
Rse      se_s   search_h   {rctl}
Rseb     se_bs  search_b_h {rctl}

.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14
