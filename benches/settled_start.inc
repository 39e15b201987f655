* ----------------------------------------------------------------------------
* settled_start.inc    Trim code states of the reset, for the operating point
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
