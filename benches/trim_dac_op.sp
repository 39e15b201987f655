trim_dac_op testbench: operating points of the trim DAC devices at the code extremes
* ----------------------------------------------------------------------------
* trim_dac_op.sp    Saturation and degeneration of the trim DAC devices
* ----------------------------------------------------------------------------

* Device parameters are read by instance name, so this testbench runs on
* the schematic only (signoff sim ... --schematic).

.include trim_dac_circuit.inc

.control
set num_threads=1
let margin = 1e9
let margin_state = 0
let gm_rdeg_p = 1e9
let gm_rdeg_n = 1e9
let vdeg_p = 0
let vdeg_n = 0
let switch_drop = 0
let state = 0

* ============================================================================
* Code 0, code 31 with hysteresis, code 16 with search
* ============================================================================

while state < 3
  if state = 0
    alter vcode dc = 0
  end
  if state = 1
    alter vcode dc = 31
    alter vlhy dc = 1
  end
  if state = 2
    alter vcode dc = 16
    alter vlhy dc = 0
    alter vlse dc = 1
  end
  op

  * Vds over Vdsat. The half-unit stack is judged on its upper device,
  * because the lower one works in triode by design.
  foreach device xpb0_0 xpb1_0 xpb2_0 xpb3_0 xpb4_0 xph4_0 xph2_0 xpr_0 xpf_0
    let over = abs(@n.xdac.{$device}.nsg13_hv_pmos[vds]) - abs(@n.xdac.{$device}.nsg13_hv_pmos[vdss])
    if over < margin
      let margin = over
      let margin_state = state
    end
  end
  foreach device xnr_0 xnp_0 xnf_0 xns_0 xns_15 xnh_0 xnb
    let over = abs(@n.xdac.{$device}.nsg13_hv_nmos[vds]) - abs(@n.xdac.{$device}.nsg13_hv_nmos[vdss])
    if over < margin
      let margin = over
      let margin_state = state
    end
  end

  * gm times the degeneration of one unit, Vdeg times gm/I
  let vdeg_p = v(avdd) - v(xdac.sp_b0)
  let vdeg_n = v(xdac.sns)
  let gmi = @n.xdac.xpb0_0.nsg13_hv_pmos[gm] / abs(@n.xdac.xpb0_0.nsg13_hv_pmos[ids])
  if gmi * vdeg_p < gm_rdeg_p
    let gm_rdeg_p = gmi * vdeg_p
  end
  let gmi = @n.xdac.xns_0.nsg13_hv_nmos[gm] / abs(@n.xdac.xns_0.nsg13_hv_nmos[ids])
  if gmi * vdeg_n < gm_rdeg_n
    let gm_rdeg_n = gmi * vdeg_n
  end

  * b4 switches carry 16 units
  let drop = abs(@n.xdac.xsrb4.nsg13_hv_nmos[vds])
  if state = 0
    let drop = abs(@n.xdac.xsvb4.nsg13_hv_nmos[vds])
  end
  if drop > switch_drop
    let switch_drop = drop
  end
  let state = state + 1
end

* ============================================================================
* Figures
* ============================================================================

let vdeg_p_mv = vdeg_p * 1e3
let vdeg_n_mv = vdeg_n * 1e3
let switch_drop_mv = switch_drop * 1e3
echo "saturation_margin_v = $&margin"
echo "saturation_margin_state = $&margin_state"
echo "gm_rdeg_p = $&gm_rdeg_p"
echo "gm_rdeg_n = $&gm_rdeg_n"
echo "vdeg_p_mv = $&vdeg_p_mv"
echo "vdeg_n_mv = $&vdeg_n_mv"
echo "switch_drop_mv = $&switch_drop_mv"
.endc

.end
