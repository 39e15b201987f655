* ----------------------------------------------------------------------------
* control_scramble.inc    Control logic whose state a deck can scramble
* ----------------------------------------------------------------------------

* the deck drives node scramble; its rising edge loads the armed state at
* UV code 3 and OV code 28
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fustrim_ctrl_collapse.vvp"]
* 1 ps, as the bridges of whole_circuit.inc, so Icarus never runs ahead
.model scramble_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Ascramble  [scramble] [d_scramble] scramble_bridge
Actrl      [d_clk d_por d_ok d_low d_high d_oven d_scramble]
+          [d_rst d_ready d_ov d_fail d_uv4 d_uv3 d_uv2 d_uv1 d_uv0 d_ov4 d_ov3 d_ov2 d_ov1 d_ov0
+           d_div d_ref d_hyst d_search d_ovoff]
+          control
