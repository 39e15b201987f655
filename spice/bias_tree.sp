* ----------------------------------------------------------------------------
* bias_tree.sp    ibias diode and the trim DAC reference copy
* ----------------------------------------------------------------------------

.subckt bias_tree avdd avss ibias dac_vbn

* ibias diode
XPD      ibias    ibias avdd     avdd sg13_hv_pmos w=2u l=4u ; shared vbp device, 2 uA

* DAC reference copy, 1 uA
* Two copy devices in series halve the current and keep the layout unit of the
* diode. Both bulks sit on avdd, so the body effect of the lower one takes back
* most of the channel-length gain of its higher drain voltage.
XPC0     copy_mid ibias avdd     avdd sg13_hv_pmos w=2u l=4u ; vbp unit, upper half
XPC1     dac_vbn  ibias copy_mid avdd sg13_hv_pmos w=2u l=4u ; vbp unit, lower half

* estimated wire loads
XCW_vbp  ibias   avss cparasitic c=10f
XCW_vbn  dac_vbn avss cparasitic c=10f

.ends bias_tree
