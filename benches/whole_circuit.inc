* ----------------------------------------------------------------------------
* whole_circuit.inc    Testbench harness around monitor and logic
* ----------------------------------------------------------------------------

.include analog_harness.inc

* Whole-circuit runs keep the configuration's reltol of 1e-4. Under reltol
* 1e-3 and trtol 7 a Newton iterate now and then turns to NaN at the avdd
* detector's regenerative decision at power-up, and the run stops with
* "timestep too small" (testbench notes, sections 3 and 9). Decks that start
* settled keep 1e-4 too, because under 1e-3 the comparator's decision at the
* trip stopped one of 60 monitor runs the same way (section 8).
* They keep ngspice's truncation tolerance of 1 with an XSPICE device
* present. trtol 3 took a sixth off the Newton iterations but stopped two of
* 60 monitor runs at a comparator's decision, as trtol 7 had stopped one
* (testbench notes, sections 10 and 12).
* Every node also has 1 Tohm to ground (rshunt), 1 pA a volt, far below any
* bias current of the monitor (the smallest is the detector's 0.4 nA bleed
* at the slow corner).
.option rshunt=1e12

* ============================================================================
* Clock and power-on reset, real edges from the core domain
* ============================================================================

* 4 MHz with edges of about 5 ns, from a smooth source. The corners of a
* pulse source restarted the time step at every edge, and a capacitor on clk
* held the steps short through each edge, which together took about half of
* a monitor run's CPU time. A deck stops the clock, in a low phase, by
* setting clock_stop.
.param clock_stop = 1
Bclk       clk_src   0         V = time < {clock_stop} ?
+                              0.5 * {vcore} * (1 + tanh(17.5 * sin(2 * pi * 4e6 * (time - 2.5n)))) : 0
Rclk       clk_src   clk       200

* Both buffers drive 5 fF, the input and wire load of the logic. Unloaded,
* low_b switched on little more than the buffer's own drain junctions, and a
* low edge inside the avdd detector's decision stopped runs with "timestep
* too small".
Rpor       por_src   por_n     200
Xpor_buf   por_b     por_n     vcore 0  sg13g2_buf_1
Cpor_b     por_b     0         5f

* the logic reads both decisions through core inputs
Xlow_buf   low_b     low       vcore 0  sg13g2_buf_1
Clow_b     low_b     0         5f
Xhigh_buf  high_bb   high_b    vcore 0  sg13g2_buf_1
Chigh_bb   high_bb   0         5f

* ov_en is a static pin; a deck turns the OV channel off by setting ov_en = 0
.param ov_en = 1
Boven_r    oven_r    0         V = {ov_en}

* the logic judges each input at half its own rail, so a level that follows
* a collapsed rail still reads high; one bridge threshold, because an unknown
* band between two would turn every clock edge into two posedges (0 to x,
* then x to 1) inside the logic
* The por, low and high_b bridges feed their output back as 0.05 of the rail, so
* these inputs change at 0.55 and 0.45 of it. Their unpowered buffers sit
* near half the rail and otherwise toggled the logic at every time step.
Bclk_r     clk_r     0         V = v(clk) / max(v(vcore), 0.05)
Bpor_r     por_r     0         V = v(por_b) / max(v(vcore), 0.05) + 0.1 * (v(por_fb) - 0.5)
Bok_r      ok_r      0         V = v(core_ok) / max(v(vcore), 0.05)
Blow_r     low_r     0         V = v(low_b) / max(v(vcore), 0.05) + 0.1 * (v(low_fb) - 0.5)
Bhigh_r    high_r    0         V = v(high_bb) / max(v(vcore), 0.05) + 0.1 * (v(high_fb) - 0.5)
* The bridges pass each crossing on after 1 ps, one tick of the logic,
* rather than the default 1 ns. ngspice runs the logic up to an event before
* it solves the analog step that holds it, and a step rejected inside that
* delay left Icarus ahead of the analog time ("time reversal in Icarus Shim
* VPI"), which it cannot undo.
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
Aadc       [clk_r por_r ok_r low_r high_r oven_r] [d_clk d_por d_ok d_low d_high d_oven] to_logic

.model to_margin dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
Amargin    [d_por d_low d_high] [por_fb low_fb high_fb] to_margin

* ============================================================================
* Logic outputs into the core domain
* ============================================================================

* the deck instantiates the logic between these bridges
.model to_core dac_bridge out_low=0 out_high={vcore} t_rise=2n t_fall=2n
Adac       [d_rst d_ready d_ov d_fail d_uv4 d_uv3 d_uv2 d_uv1 d_uv0 d_ov4 d_ov3 d_ov2 d_ov1 d_ov0
+           d_div d_ref d_hyst d_search d_ovoff]
+          [rst_n ready ov cal_fail c_uv4 c_uv3 c_uv2 c_uv1 c_uv0 c_ov4 c_ov3 c_ov2 c_ov1 c_ov0
+           c_div c_ref c_hyst c_search c_ovoff]
+          to_core

Crst       rst_n     0         5f
Cready     ready     0         5f
Cov        ov        0         5f
Cfail      cal_fail  0         5f
