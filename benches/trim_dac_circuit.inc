* ----------------------------------------------------------------------------
* trim_dac_circuit.inc    Trim DAC, bias tree and RS with their controls
* ----------------------------------------------------------------------------

.include ../spice/rs.sp
.include ../spice/bias_tree.sp
.include ../spice/trim_dac.sp

* the extracted array's coupling capacitors fill in the default solver's
* matrix, so this testbench runs under KLU
.option klu

* The extracted DAC has coupling capacitors of 10 aF and less, some of them on
* floating metal, and Newton took about 25 iterations a transient time point
* with them. 100 Tohm from every node to ground (rshunt) brings that to about
* five. 1 Tohm did better still, but its leakage from the segment nodes near
* avdd moved the step by 0.1 %.
.option rshunt=1e14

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

* the OV copy is cut off, as in a part with ov_en low
Xbias    avdd 0 ibias avdd 0 dac_vbn dac_vbn_ov vbp_ov           bias_tree
Xrs      vref refin 0                                           rs
Xdac     avdd 0 vref refin dac_vbn
+        t0_h t0_b_h t1_h t1_b_h t2_h t2_b_h t3_h t3_b_h t4_h t4_b_h
+        hyst_h hyst_b_h search_h search_b_h 0                  trim_dac

* comparator input gate on refin
XLOAD    avdd refin avdd avdd sg13_hv_pmos w=20u l=4u

* ============================================================================
* Controls
* ============================================================================

* An operating-point sweep of code sets the five bits. A transient leaves code
* at 0 and follows the PWL patterns p0 to p4 instead, which hold every code
* for one bit time of 2 us from 1 us on (16, 15, 16, 8, 24, 0, 31, 16) with
* 20 ns edges. lhy and lse switch hysteresis and search. Every control swings
* 0 to vdd with its complement, through a level shifter's output resistance.
Vcode    code 0 DC 0
Vp0      p0   0 DC 0 PWL(0 0 1u 0 1.02u 1 3u 1 3.02u 0 11u 0 11.02u 1 13u 1 13.02u 0)
Vp1      p1   0 DC 0 PWL(0 0 1u 0 1.02u 1 3u 1 3.02u 0 11u 0 11.02u 1 13u 1 13.02u 0)
Vp2      p2   0 DC 0 PWL(0 0 1u 0 1.02u 1 3u 1 3.02u 0 11u 0 11.02u 1 13u 1 13.02u 0)
Vp3      p3   0 DC 0 PWL(0 0 1u 0 1.02u 1 3u 1 3.02u 0 5u 0 5.02u 1 9u 1 9.02u 0
+                          11u 0 11.02u 1 13u 1 13.02u 0)
Vp4      p4   0 DC 0 PWL(0 1 1u 1 1.02u 0 3u 0 3.02u 1 5u 1 5.02u 0 7u 0 7.02u 1
+                          9u 1 9.02u 0 11u 0 11.02u 1)
Vlhy     lhy  0 DC 0
Vlse     lse  0 DC 0

* bits of code
Bd0      d0    0 V = floor(v(code) + 0.25)      - 2 * floor((v(code) + 0.25) / 2)
Bd1      d1    0 V = floor((v(code) + 0.25) / 2) - 2 * floor((v(code) + 0.25) / 4)
Bd2      d2    0 V = floor((v(code) + 0.25) / 4) - 2 * floor((v(code) + 0.25) / 8)
Bd3      d3    0 V = floor((v(code) + 0.25) / 8) - 2 * floor((v(code) + 0.25) / 16)
Bd4      d4    0 V = floor((v(code) + 0.25) / 16)

* One POLY source a control, which ngspice makes an XSPICE device. The same
* sum as a B source, or as two linear sources in series, took about ten
* times the transient iterations.
Et0      t0_s  0    POLY(2) d0 0 p0 0 0 {vdd} {vdd}
Et1      t1_s  0    POLY(2) d1 0 p1 0 0 {vdd} {vdd}
Et2      t2_s  0    POLY(2) d2 0 p2 0 0 {vdd} {vdd}
Et3      t3_s  0    POLY(2) d3 0 p3 0 0 {vdd} {vdd}
Et4      t4_s  0    POLY(2) d4 0 p4 0 0 {vdd} {vdd}
Ehy      hy_s  0    lhy  0 {vdd}
Ese      se_s  0    lse  0 {vdd}
Et0b     t0_bs avdd t0_s 0 -1
Et1b     t1_bs avdd t1_s 0 -1
Et2b     t2_bs avdd t2_s 0 -1
Et3b     t3_bs avdd t3_s 0 -1
Et4b     t4_bs avdd t4_s 0 -1
Ehyb     hy_bs avdd hy_s 0 -1
Eseb     se_bs avdd se_s 0 -1

.param rctl=5k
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
