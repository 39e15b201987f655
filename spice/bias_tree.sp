* ----------------------------------------------------------------------------
* bias_tree.sp    ibias diode and the copies of both channels
* ----------------------------------------------------------------------------

.subckt bias_tree avdd avss ibias ov_off_h ov_off_b_h dac_vbn_uv dac_vbn_ov vbp_ov

XPD      ibias      ibias      avdd       avdd sg13_hv_pmos w=2u l=4u   ; shared vbp device, 2 uA

* ============================================================================
* UV DAC reference copy, 2 uA / 4.25
* ============================================================================

* Four vbp units in series and a fifth stage of four in parallel copy 1/4.25 of
* the diode, not 1/4. The 6 % cut takes back the gain of the DAC's own mirrors,
* whose outputs sit about 2 V higher than their diodes, so the step is 1.85 mV
* within 2 % at every corner instead of 4.6 to 7.6 % high. Every bulk sits on
* avdd, so the body effect of the lower devices takes back most of the
* channel-length gain of their higher drain voltage.
XPU0     uv_1       ibias      avdd       avdd sg13_hv_pmos w=2u l=4u   ; vbp unit, first stage
XPU1     uv_2       ibias      uv_1       avdd sg13_hv_pmos w=2u l=4u   ; vbp unit, second stage
XPU2     uv_3       ibias      uv_2       avdd sg13_hv_pmos w=2u l=4u   ; vbp unit, third stage
XPU3     uv_4       ibias      uv_3       avdd sg13_hv_pmos w=2u l=4u   ; vbp unit, fourth stage
XPUQ0    uv_q       ibias      uv_4       avdd sg13_hv_pmos w=2u l=4u   ; quarter stage, saturated
XPUQ1    uv_q       ibias      uv_4       avdd sg13_hv_pmos w=2u l=4u
XPUQ2    uv_q       ibias      uv_4       avdd sg13_hv_pmos w=2u l=4u
XPUQ3    uv_q       ibias      uv_4       avdd sg13_hv_pmos w=2u l=4u
* always on, so both copies see the same drain drop
XNUS     uv_q       avdd       dac_vbn_uv avss sg13_hv_nmos w=1u l=0.5u ; matches XNOS

* ============================================================================
* OV DAC reference copy, cut off by ov_off_h
* ============================================================================

XPO0     ov_1       ibias      avdd       avdd sg13_hv_pmos w=2u l=4u   ; as the UV copy
XPO1     ov_2       ibias      ov_1       avdd sg13_hv_pmos w=2u l=4u
XPO2     ov_3       ibias      ov_2       avdd sg13_hv_pmos w=2u l=4u
XPO3     ov_4       ibias      ov_3       avdd sg13_hv_pmos w=2u l=4u
XPOQ0    ov_q       ibias      ov_4       avdd sg13_hv_pmos w=2u l=4u
XPOQ1    ov_q       ibias      ov_4       avdd sg13_hv_pmos w=2u l=4u
XPOQ2    ov_q       ibias      ov_4       avdd sg13_hv_pmos w=2u l=4u
XPOQ3    ov_q       ibias      ov_4       avdd sg13_hv_pmos w=2u l=4u
* The switch sits at the drain, where 2.5 V of gate drive leaves about 1 mV
* across it, so the copy's ratio does not depend on it.
XNOS     ov_q       ov_off_b_h dac_vbn_ov avss sg13_hv_nmos w=1u l=0.5u ; off with the channel
XNOD     dac_vbn_ov ov_off_h   avss       avss sg13_hv_nmos w=1u l=0.5u ; holds the DAC reference off

* ============================================================================
* OV comparator bias, cut off by ov_off_h
* ============================================================================

* the pass device carries no DC current, only the comparator's gate charge
XPOP     vbp_ov     ov_off_h   ibias      avdd sg13_hv_pmos w=1u l=0.5u ; pass, on with 2.3 V of drive
XPOU     vbp_ov     ov_off_b_h avdd       avdd sg13_hv_pmos w=1u l=0.5u ; tail and load off

* estimated wire loads
XCW_vbp  ibias      avss cparasitic c=10f
XCW_uv   dac_vbn_uv avss cparasitic c=10f
XCW_ov   dac_vbn_ov avss cparasitic c=10f
XCW_vbpo vbp_ov     avss cparasitic c=10f

.ends bias_tree
