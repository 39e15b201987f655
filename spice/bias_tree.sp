* ----------------------------------------------------------------------------
* bias_tree.sp    ibias diode and the trim DAC reference copy
* ----------------------------------------------------------------------------

.subckt bias_tree avdd avss ibias dac_vbn

* ibias diode
XPD      ibias    ibias avdd     avdd sg13_hv_pmos w=2u l=4u ; shared vbp device, 2 uA

* DAC reference copy, 2 uA / 4.25
* Four vbp units in series and a fifth stage of four in parallel copy 1/4.25 of
* the diode, not 1/4. The 6 % cut takes back the gain of the DAC's own mirrors,
* whose outputs sit about 2 V higher than their diodes, so the step is 1.85 mV
* within 2 % at every corner instead of 4.6 to 7.6 % high. Every bulk sits on
* avdd, so the body effect of the lower devices takes back most of the
* channel-length gain of their higher drain voltage.
XPC0     copy_1   ibias avdd     avdd sg13_hv_pmos w=2u l=4u ; vbp unit, first stage
XPC1     copy_2   ibias copy_1   avdd sg13_hv_pmos w=2u l=4u ; vbp unit, second stage
XPC2     copy_3   ibias copy_2   avdd sg13_hv_pmos w=2u l=4u ; vbp unit, third stage
XPC3     copy_4   ibias copy_3   avdd sg13_hv_pmos w=2u l=4u ; vbp unit, fourth stage
XPQ0     dac_vbn  ibias copy_4   avdd sg13_hv_pmos w=2u l=4u ; quarter stage, saturated
XPQ1     dac_vbn  ibias copy_4   avdd sg13_hv_pmos w=2u l=4u
XPQ2     dac_vbn  ibias copy_4   avdd sg13_hv_pmos w=2u l=4u
XPQ3     dac_vbn  ibias copy_4   avdd sg13_hv_pmos w=2u l=4u

* estimated wire loads
XCW_vbp  ibias   avss cparasitic c=10f
XCW_vbn  dac_vbn avss cparasitic c=10f

.ends bias_tree
