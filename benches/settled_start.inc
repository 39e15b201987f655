* ----------------------------------------------------------------------------
* settled_start.inc    Operating point guesses of the settled decks
* ----------------------------------------------------------------------------

* A deck that starts with both supplies up solves its operating point with
* the logic in reset. From ngspice's own first guess, typical mismatch
* sample 19 of the monitor failed every gmin and source stepping, with a
* singular matrix in the OV DAC's reference chain. Starting the ten trim
* level shifters at code 16 lets every settled run converge by gmin stepping
* (testbench notes, section 11). Nodesets on all fifteen shifters broke
* sample 11 instead, and on ov_off's alone sample 17.
.nodeset v(xdut.u4_h)={vdd}  v(xdut.u4_b_h)=0       v(xdut.o4_h)={vdd}  v(xdut.o4_b_h)=0
+        v(xdut.u0_h)=0      v(xdut.u0_b_h)={vdd}    v(xdut.o0_h)=0      v(xdut.o0_b_h)={vdd}
+        v(xdut.u1_h)=0      v(xdut.u1_b_h)={vdd}    v(xdut.o1_h)=0      v(xdut.o1_b_h)={vdd}
+        v(xdut.u2_h)=0      v(xdut.u2_b_h)={vdd}    v(xdut.o2_h)=0      v(xdut.o2_b_h)={vdd}
+        v(xdut.u3_h)=0      v(xdut.u3_b_h)={vdd}    v(xdut.o3_h)=0      v(xdut.o3_b_h)={vdd}

* Both DACs' bias lines start at their typical levels. With the merged
* extraction, typical sample 3 and slow sample 16 of the monitor again failed
* every stepping at the OV DAC's reference chain without them (section 12).
.nodeset v(xdut.xdac_uv.vgp)=2.64  v(xdut.xdac_uv.vgn)=0.633  v(xdut.xdac_uv.snp)=0.079
+        v(xdut.xdac_ov.vgp)=2.64  v(xdut.xdac_ov.vgn)=0.633  v(xdut.xdac_ov.snp)=0.079
+        v(xdut.dac_vbn_uv)=0.627  v(xdut.dac_vbn_ov)=0.627
