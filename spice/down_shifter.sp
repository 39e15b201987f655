* ----------------------------------------------------------------------------
* down_shifter.sp    avdd to core inverter for the comparator output
* ----------------------------------------------------------------------------

.subckt down_shifter vcore avss ok_h low

* Thick-oxide devices take the full avdd swing on their gates. The pull-up has
* only vcore of gate drive, so it is made wide to meet the delay at 1.0 V.
XMup      low  ok_h  vcore  vcore  sg13_hv_pmos w=4u l=0.5u   ; 1.0 V gate drive at ss and -40 C
XMdown    low  ok_h  avss   avss   sg13_hv_nmos w=1u l=0.5u   ; full avdd gate drive

XCW_low   low  avss  cparasitic c=3f

.ends down_shifter
