* ----------------------------------------------------------------------------
* control_scramble.inc    Control logic whose state a deck can scramble
* ----------------------------------------------------------------------------

* the deck drives node scramble; its rising edge loads armed at code 3
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/fustrim_ctrl_collapse.vvp"]
* 1 ps, as the bridges of whole_circuit.inc, so Icarus never runs ahead
.model scramble_bridge adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Ascramble  [scramble] [d_scramble] scramble_bridge
Actrl      [d_clk d_por d_ok d_low d_scramble]
+          [d_rst d_ready d_fail d_t4 d_t3 d_t2 d_t1 d_t0 d_div d_ref d_hyst d_search]
+          control
