* ----------------------------------------------------------------------------
* fustrim_analog.sp    Analog top of the supply window monitor
* ----------------------------------------------------------------------------

.include divider.sp
.include sense_mux.sp
.include rs.sp
.include bias_tree.sp
.include trim_dac.sp
.include comparator.sp
.include down_shifter.sp
.include level_shifter.sp
.include supply_check.sp

.subckt fustrim_analog avdd avss vcore vref ibias
+ trim_uv0 trim_uv1 trim_uv2 trim_uv3 trim_uv4 trim_ov0 trim_ov1 trim_ov2 trim_ov3 trim_ov4
+ sel_div sel_ref hyst_en search ov_off low high_b core_ok

* ============================================================================
* Divider and bias, shared
* ============================================================================

Xdivider   vcore avss tap_uv tap_ov                       divider
Xbias      avdd avss ibias ov_off_h ov_off_b_h dac_vbn_uv dac_vbn_ov vbp_ov  bias_tree

* ============================================================================
* UV channel
* ============================================================================

Xmux_uv    avss tap_uv vref sense_uv sel_div_h sel_ref_h  sense_mux
Xrs_uv     vref refin_uv avss                             rs
Xdac_uv    avdd avss vref refin_uv dac_vbn_uv
+          u0_h u0_b_h u1_h u1_b_h u2_h u2_b_h u3_h u3_b_h u4_h u4_b_h
+          hyst_uv_h hyst_uv_b_h search_h search_b_h avss trim_dac
Xcomp_uv   avdd avss ibias sense_uv refin_uv hyst_en_b_h ok_uv_h hyst_uv_h hyst_uv_b_h  comparator
Xdown_uv   vcore avss ok_uv_h avdd_ok_h low               down_shifter

* ============================================================================
* OV channel
* ============================================================================

* The same cells on the 4/9 tap. ov_off_h cuts the comparator's bias, the
* DAC's reference copy and its sink gate line.
Xmux_ov    avss tap_ov vref sense_ov sel_div_h sel_ref_h  sense_mux
Xrs_ov     vref refin_ov avss                             rs
Xdac_ov    avdd avss vref refin_ov dac_vbn_ov
+          o0_h o0_b_h o1_h o1_b_h o2_h o2_b_h o3_h o3_b_h o4_h o4_b_h
+          hyst_ov_h hyst_ov_b_h search_h search_b_h ov_off_h trim_dac
Xcomp_ov   avdd avss vbp_ov sense_ov refin_ov hyst_en_b_h ok_ov_h hyst_ov_h hyst_ov_b_h  comparator
Xdown_ov   vcore avss ok_ov_h avdd_ok_h high_b            down_shifter

* ============================================================================
* Supplies
* ============================================================================

* both decisions are held safe until avdd can run the comparators and DACs
* accurately, and a collapsed vcore restarts the logic
Xsupply    avdd avss ibias vref vcore avdd_ok_h core_ok   supply_check

* ============================================================================
* Control bits up from the core
* ============================================================================

Xls_u0     vcore avdd avss trim_uv0 u0_h      u0_b_h       level_shifter
Xls_u1     vcore avdd avss trim_uv1 u1_h      u1_b_h       level_shifter
Xls_u2     vcore avdd avss trim_uv2 u2_h      u2_b_h       level_shifter
Xls_u3     vcore avdd avss trim_uv3 u3_h      u3_b_h       level_shifter
Xls_u4     vcore avdd avss trim_uv4 u4_h      u4_b_h       level_shifter
Xls_o0     vcore avdd avss trim_ov0 o0_h      o0_b_h       level_shifter
Xls_o1     vcore avdd avss trim_ov1 o1_h      o1_b_h       level_shifter
Xls_o2     vcore avdd avss trim_ov2 o2_h      o2_b_h       level_shifter
Xls_o3     vcore avdd avss trim_ov3 o3_h      o3_b_h       level_shifter
Xls_o4     vcore avdd avss trim_ov4 o4_h      o4_b_h       level_shifter
Xls_div    vcore avdd avss sel_div  sel_div_h sel_div_b_h  level_shifter
Xls_ref    vcore avdd avss sel_ref  sel_ref_h sel_ref_b_h  level_shifter
Xls_hyst   vcore avdd avss hyst_en  hyst_en_h hyst_en_b_h  level_shifter
Xls_search vcore avdd avss search   search_h  search_b_h   level_shifter
* ov_en crosses inverted, so the shifter's power-up state (output low) runs
* the OV bias from the moment avdd rises
Xls_ovoff  vcore avdd avss ov_off   ov_off_h  ov_off_b_h   level_shifter

* ============================================================================
* Estimated wire loads between blocks
* ============================================================================

* sense and refin run side by side from the mux and RS to the comparator
XCW_sense_uv  sense_uv  avss cparasitic c=15f
XCW_refin_uv  refin_uv  avss cparasitic c=25f
XCW_sense_ov  sense_ov  avss cparasitic c=15f
XCW_refin_ov  refin_ov  avss cparasitic c=25f
XCW_tap_uv    tap_uv    avss cparasitic c=10f
XCW_tap_ov    tap_ov    avss cparasitic c=10f
* vref runs to both channels
XCW_vref      vref      avss cparasitic c=60f
XCW_ok_uv     ok_uv_h   avss cparasitic c=10f
XCW_ok_ov     ok_ov_h   avss cparasitic c=10f
XCW_low       low       avss cparasitic c=10f
XCW_high      high_b    avss cparasitic c=10f
XCW_aok       avdd_ok_h avss cparasitic c=15f
XCW_cok       core_ok   avss cparasitic c=10f
XCW_ibias     ibias     avss cparasitic c=40f

* The trim, hysteresis and search lines run inside the drawn trim DAC,
* whose extracted netlist carries their wiring.

.ends fustrim_analog
