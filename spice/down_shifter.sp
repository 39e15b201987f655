* ----------------------------------------------------------------------------
* down_shifter.sp    avdd to core NAND gating the comparator output
* ----------------------------------------------------------------------------

.subckt down_shifter vcore avss ok_h avdd_ok_h low

* Thick-oxide devices take the full avdd swing on their gates. The pull-ups
* have only vcore of gate drive, so the one on the delay path is made wide to
* meet the delay at 1.0 V. ok_h is the late input and sits next to the output.
XMup_ok       low    ok_h       vcore  vcore  sg13_hv_pmos w=4u l=0.5u  ; 1.0 V gate drive at ss and -40 C
XMup_supply   low    avdd_ok_h  vcore  vcore  sg13_hv_pmos w=1u l=0.5u  ; off the delay path
XMdown_ok     low    ok_h       stack  avss   sg13_hv_nmos w=2u l=0.5u  ; series pair, twice the single width
XMdown_supply stack  avdd_ok_h  avss   avss   sg13_hv_nmos w=2u l=0.5u  ; series pair, twice the single width

XCW_low       low    avss  cparasitic c=3f
XCW_stack     stack  avss  cparasitic c=1f

.ends down_shifter
