* ----------------------------------------------------------------------------
* level_shifter.sp    Core to avdd latch, powers up with out_h low
* ----------------------------------------------------------------------------

.subckt level_shifter vcore avdd avss in out_h out_b_h

* input complement on vcore
* near-minimum inverter, it drives N2 only
XPI in_b in vcore vcore sg13_lv_pmos w=0.6u l=0.13u
XNI in_b in avss  avss  sg13_lv_nmos w=0.3u l=0.13u

* pull-downs
* Wide enough to overpower the loads from a 1.0 V gate at ss and -40 C, with
* the flip still working down to 0.85 V.
XN1 out_b_h in   avss avss sg13_hv_nmos w=4u l=0.45u ng=2
XN2 out_h   in_b avss avss sg13_hv_nmos w=4u l=0.45u ng=2

* cross-coupled loads
* narrow and long so a 1.0 V input always overpowers them
XP1 out_b_h out_h   avdd avdd sg13_hv_pmos w=0.3u l=2u
XP2 out_h   out_b_h avdd avdd sg13_hv_pmos w=0.3u l=2u

* cross-coupled keepers
* Hold the low side while both inputs are at 0 (vcore absent), where it would
* otherwise float and be coupled up by the gates it drives. N4 is the wider
* one so the latch leans towards out_h low.
XN3 out_b_h out_h   avss avss sg13_hv_nmos w=0.3u l=1u
XN4 out_h   out_b_h avss avss sg13_hv_nmos w=0.6u l=1u

* power-up skew
* With vcore at 0 both pull-downs are off, so the latch settles from its node
* voltages as avdd rises. The caps hold out_h at avss and lift out_b_h with
* avdd, so P1 wins and out_h powers up low. The bench checks this with 16 DAC
* switch gates on out_h alone, which pull it towards avdd. Under mismatch the
* skew starts to fail near a quarter of this area.
XCS1 out_b_h avdd cap_cmim w=6u l=6u
XCS2 out_h   avss cap_cmim w=6u l=6u

* wire loads
XCW1 in_b    avss cparasitic c=1f
XCW2 out_h   avss cparasitic c=3f
XCW3 out_b_h avss cparasitic c=3f

.ends level_shifter
