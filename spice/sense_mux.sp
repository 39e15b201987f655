* ----------------------------------------------------------------------------
* sense_mux.sp    Divider or reference onto comparator sense input
* ----------------------------------------------------------------------------

.subckt sense_mux avss tap vref sense sel_div_h sel_ref_h

* pass switches
* Minimum width and length keep the gate charge low, because the charge
* lands on the 100 fF comparator input. Ron stays near 6 kohm at 0.6 V.
XN1 sense sel_div_h tap  avss sg13_hv_nmos w=0.3u l=0.45u
XN2 sense sel_ref_h vref avss sg13_hv_nmos w=0.3u l=0.45u

* wire loads
XCW1 sense avss cparasitic c=3f
XCW2 tap   avss cparasitic c=2f
XCW3 vref  avss cparasitic c=2f

.ends sense_mux
