divider testbench
* ----------------------------------------------------------------------------
* divider.sp    Divider ratio and core rail current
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
* Divider on the mux, sel_div held on
* ----------------------------------------------------------------------------
XDIV vcore 0 tap divider
XMUX 0 tap vref sense avdd 0 sense_mux
Vtail tail 0 1.6
XPIN tail sense tail avdd sg13_hv_pmos w=4u l=4u
XCIN sense 0 cap_cmim w=7u l=7u

.control
set num_threads=1
op
let ratio = v(tap) / v(vcore)
let error = 100 * (ratio * 9 / 5 - 1)
let idd = -1e6 * i(Vcore)
echo "ratio = $&ratio"
echo "ratio_error_pct = $&error"
echo "idd_ua = $&idd"
.endc

.end
