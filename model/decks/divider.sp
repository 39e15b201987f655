model divider: ratio at the sense input near the falling threshold
* ----------------------------------------------------------------------------
* divider.sp    Divider ratio through the sense switch for the model fit
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

Vavdd      avdd      0         {vdd}
Vcore      vcore     0         1.08
Vvref      vref_src  0         0.6
Rvref      vref_src  vref      1k

Xdiv       vcore 0 tap                     divider
Xmux       0 tap vref sense avdd 0         sense_mux

* comparator input gate on sense
XPIN       avdd sense avdd avdd sg13_hv_pmos w=30u l=1u ng=6

.control
set num_threads=1
op
let ratio = v(sense) / v(vcore)
let resistance = v(vcore) / -i(Vcore)
echo "divider_ratio = $&ratio"
echo "divider_ohm = $&resistance"
.endc

.end
