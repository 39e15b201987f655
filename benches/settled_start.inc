* ----------------------------------------------------------------------------
* settled_start.inc    Level shifter states of the reset, for the operating point
* ----------------------------------------------------------------------------

* A deck that starts with both supplies up solves its operating point with
* the logic in reset. The fifteen level shifters are latches, and from
* ngspice's own first guess one mismatch sample (typical corner, sample 19)
* failed every gmin and source stepping in the OV DAC. These nodesets start
* each latch on the side that its input holds, and are released once the
* solution converges.
.nodeset v(xdut.u4_h)={vdd}       v(xdut.u4_b_h)=0
+        v(xdut.o4_h)={vdd}       v(xdut.o4_b_h)=0
+        v(xdut.u0_h)=0           v(xdut.u0_b_h)={vdd}
+        v(xdut.u1_h)=0           v(xdut.u1_b_h)={vdd}
+        v(xdut.u2_h)=0           v(xdut.u2_b_h)={vdd}
+        v(xdut.u3_h)=0           v(xdut.u3_b_h)={vdd}
+        v(xdut.o0_h)=0           v(xdut.o0_b_h)={vdd}
+        v(xdut.o1_h)=0           v(xdut.o1_b_h)={vdd}
+        v(xdut.o2_h)=0           v(xdut.o2_b_h)={vdd}
+        v(xdut.o3_h)=0           v(xdut.o3_b_h)={vdd}
+        v(xdut.sel_div_h)=0      v(xdut.sel_div_b_h)={vdd}
+        v(xdut.sel_ref_h)=0      v(xdut.sel_ref_b_h)={vdd}
+        v(xdut.hyst_en_h)=0      v(xdut.hyst_en_b_h)={vdd}
+        v(xdut.search_h)=0       v(xdut.search_b_h)={vdd}
+        v(xdut.ov_off_h)={vdd * (1 - ov_en)}  v(xdut.ov_off_b_h)={vdd * ov_en}
