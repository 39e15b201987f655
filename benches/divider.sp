divider testbench
* ----------------------------------------------------------------------------
* divider.sp    Divider ratios and core rail current
* ----------------------------------------------------------------------------

.include ../spice/divider.sp
.include ../spice/sense_mux.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vavdd avdd  0 {vdd}
Vcore vcore 0 {vcore}
Vvref vref_src 0 0.6
Rvref vref_src vref 1k

* ----------------------------------------------------------------------------
* Divider on both muxes, sel_div held on
* ----------------------------------------------------------------------------
XDIV  vcore 0 tap_uv tap_ov divider
XMUX  0 tap_uv vref sense_uv avdd 0 sense_mux
XMUXO 0 tap_ov vref sense_ov avdd 0 sense_mux
Vtail tail 0 1.6
XPIN  tail sense_uv tail avdd sg13_hv_pmos w=4u l=4u
XCIN  sense_uv 0 cap_cmim w=7u l=7u
XPINO tail sense_ov tail avdd sg13_hv_pmos w=4u l=4u
XCINO sense_ov 0 cap_cmim w=7u l=7u

.control
set num_threads=1
op
let ratio = v(tap_uv) / v(vcore)
let error = 100 * (ratio * 9 / 5 - 1)
let ratio_ov = v(tap_ov) / v(vcore)
let error_ov = 100 * (ratio_ov * 9 / 4 - 1)
let idd = -1e6 * i(Vcore)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&error"
echo "ratio_ov = $&ratio_ov"
echo "ov_ratio_error_pct = $&error_ov"
echo "idd_ua = $&idd"
.endc

.end
