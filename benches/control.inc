* ----------------------------------------------------------------------------
* control.inc    Control logic RTL through d_cosim
* ----------------------------------------------------------------------------

.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fustrim_ctrl.vvp"]
Actrl      [d_clk d_por d_ok d_low]
+          [d_rst d_ready d_fail d_t4 d_t3 d_t2 d_t1 d_t0 d_div d_ref d_hyst d_search]
+          control
