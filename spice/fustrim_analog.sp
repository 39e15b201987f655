* ----------------------------------------------------------------------------
* fustrim_analog.sp    Analog top of the brown-out monitor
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
+ trim0 trim1 trim2 trim3 trim4 sel_div sel_ref hyst_en search low core_ok

* ============================================================================
* Sense path
* ============================================================================

Xdivider   vcore avss tap                                 divider
Xmux       avss tap vref sense sel_div_h sel_ref_h        sense_mux
Xrs        vref refin avss                                rs

* ============================================================================
* Bias and trim
* ============================================================================

Xbias      avdd avss ibias dac_vbn                      bias_tree
Xdac       avdd avss vref refin dac_vbn
+          t0_h t0_b_h t1_h t1_b_h t2_h t2_b_h t3_h t3_b_h t4_h t4_b_h
+          hyst_h hyst_b_h search_h search_b_h avss       trim_dac

* ============================================================================
* Decision
* ============================================================================

Xcomp      avdd avss ibias sense refin hyst_en_b_h ok_h hyst_h hyst_b_h  comparator
Xdown      vcore avss ok_h avdd_ok_h low                  down_shifter

* ============================================================================
* Supplies
* ============================================================================

* the decision is held at rail low until avdd can run the comparator and
* DAC accurately, and a collapsed vcore restarts the logic
Xsupply    avdd avss ibias vref vcore avdd_ok_h core_ok   supply_check

* ============================================================================
* Control bits up from the core
* ============================================================================

Xls_t0     vcore avdd avss trim0   t0_h      t0_b_h       level_shifter
Xls_t1     vcore avdd avss trim1   t1_h      t1_b_h       level_shifter
Xls_t2     vcore avdd avss trim2   t2_h      t2_b_h       level_shifter
Xls_t3     vcore avdd avss trim3   t3_h      t3_b_h       level_shifter
Xls_t4     vcore avdd avss trim4   t4_h      t4_b_h       level_shifter
Xls_div    vcore avdd avss sel_div sel_div_h sel_div_b_h  level_shifter
Xls_ref    vcore avdd avss sel_ref sel_ref_h sel_ref_b_h  level_shifter
Xls_hyst   vcore avdd avss hyst_en hyst_en_h hyst_en_b_h  level_shifter
Xls_search vcore avdd avss search  search_h  search_b_h   level_shifter

* ============================================================================
* Estimated wire loads between blocks
* ============================================================================

* sense and refin run side by side from the mux and RS to the comparator
XCW_sense  sense   avss cparasitic c=15f
XCW_refin  refin   avss cparasitic c=25f
XCW_tap    tap     avss cparasitic c=10f
XCW_vref   vref    avss cparasitic c=40f
XCW_ok     ok_h    avss cparasitic c=10f
XCW_low    low     avss cparasitic c=10f
XCW_aok    avdd_ok_h avss cparasitic c=10f
XCW_cok    core_ok avss cparasitic c=10f
XCW_ibias  ibias   avss cparasitic c=30f

* The trim, hysteresis and search lines run inside the drawn trim DAC,
* whose extracted netlist carries their wiring.

.ends fustrim_analog
