model divider: ratios at both sense inputs near their thresholds
* ----------------------------------------------------------------------------
* divider.sp    Divider ratios through the sense switches for the model fit
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

Vavdd      avdd      0         {vdd}
Vcore      vcore     0         1.08
Vvref      vref_src  0         0.6
Rvref      vref_src  vref      1k

Xdiv       vcore 0 tap_uv tap_ov             divider
Xmux_uv    0 tap_uv vref sense_uv avdd 0     sense_mux
Xmux_ov    0 tap_ov vref sense_ov avdd 0     sense_mux

* comparator input gates on sense
XPIN_uv    avdd sense_uv avdd avdd sg13_hv_pmos w=30u l=1u ng=6
XPIN_ov    avdd sense_ov avdd avdd sg13_hv_pmos w=30u l=1u ng=6

.control
set num_threads=1

* UV tap at the falling threshold
op
let ratio = v(sense_uv) / v(vcore)
let resistance = v(vcore) / -i(Vcore)
echo "divider_ratio = $&ratio"
echo "divider_ohm = $&resistance"

* OV tap at the release threshold
alter Vcore dc = 1.35
op
let ratio_ov = v(sense_ov) / v(vcore)
echo "divider_ratio_ov = $&ratio_ov"
.endc

.end
