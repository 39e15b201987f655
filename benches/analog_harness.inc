* ----------------------------------------------------------------------------
* analog_harness.inc    Supplies, reference and bias around the monitor
* ----------------------------------------------------------------------------

.include ../spice/fustrim_analog.sp

* The extracted trim DAC's coupling capacitors fill in the default solver's
* matrix. With the first revision's 7,400 of them a disturb run cut to 8 us
* had not ended after 300 s under it, and the compact DAC's block testbench
* still takes 7.6 s under KLU against 14.1 s.
.option klu

* the deck drives avdd_src, vcore_src and the fifteen core-side inputs c_*
Ravdd      avdd_src  avdd      10
Rvcore     vcore_src vcore     1

Vref_src   vref_src  0         0.6
Rref       vref_src  vref_pin  1k
Vref_pin   vref_pin  vref      0

* ibias is 0.6 V over an rppd RB of 300 kohm; the sink loses compliance
* below about 0.1 V like a real one, so an absent avdd leaves the pin at 0
XRB        vref_src  rb_sense  0  rppd w=2u l=2321u
Vrb        rb_sense  0         0
Bibias     ibias     0         I = i(Vrb) * max(0, 1 - exp(-v(ibias) / 0.03))

* kit buffers on vcore stand for the logic's output drivers
Xb_u0      trim_uv0  c_uv0     vcore 0  sg13g2_buf_1
Xb_u1      trim_uv1  c_uv1     vcore 0  sg13g2_buf_1
Xb_u2      trim_uv2  c_uv2     vcore 0  sg13g2_buf_1
Xb_u3      trim_uv3  c_uv3     vcore 0  sg13g2_buf_1
Xb_u4      trim_uv4  c_uv4     vcore 0  sg13g2_buf_1
Xb_o0      trim_ov0  c_ov0     vcore 0  sg13g2_buf_1
Xb_o1      trim_ov1  c_ov1     vcore 0  sg13g2_buf_1
Xb_o2      trim_ov2  c_ov2     vcore 0  sg13g2_buf_1
Xb_o3      trim_ov3  c_ov3     vcore 0  sg13g2_buf_1
Xb_o4      trim_ov4  c_ov4     vcore 0  sg13g2_buf_1
Xb_div     sel_div   c_div     vcore 0  sg13g2_buf_1
Xb_ref     sel_ref   c_ref     vcore 0  sg13g2_buf_1
Xb_hyst    hyst_en   c_hyst    vcore 0  sg13g2_buf_1
Xb_search  search    c_search  vcore 0  sg13g2_buf_1
Xb_ovoff   ov_off    c_ovoff   vcore 0  sg13g2_buf_1

Xdut       avdd 0 vcore vref ibias
+          trim_uv0 trim_uv1 trim_uv2 trim_uv3 trim_uv4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4
+          sel_div sel_ref hyst_en search ov_off low high_b core_ok
+          fustrim_analog
