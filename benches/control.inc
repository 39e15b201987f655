* ----------------------------------------------------------------------------
* control.inc    Control logic RTL through d_cosim
* ----------------------------------------------------------------------------

.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fustrim_ctrl.vvp"]
Actrl      [d_clk d_por d_ok d_low d_high d_oven]
+          [d_rst d_ready d_ov d_fail d_uv4 d_uv3 d_uv2 d_uv1 d_uv0 d_ov4 d_ov3 d_ov2 d_ov1 d_ov0
+           d_div d_ref d_hyst d_search d_ovoff]
+          control
