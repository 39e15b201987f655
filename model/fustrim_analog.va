// ----------------------------------------------------------------------------
// fustrim_analog.va    Behavioural model of the monitor's analog part
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// Logistic step of width `width`, 0 below `edge` and 1 above it.
`define STEP(value, edge, width) (0.5 * (1.0 + tanh(((value) - (edge)) / (2.0 * (width)))))

module fustrim_analog(avdd, avss, vcore, vref, ibias,
                      trim0, trim1, trim2, trim3, trim4,
                      sel_div, sel_ref, hyst_en, search, low, core_ok);

    inout  avdd, avss, vcore, vref, ibias;
    input  trim0, trim1, trim2, trim3, trim4, sel_div, sel_ref, hyst_en, search;
    output low, core_ok;
    electrical avdd, avss, vcore, vref, ibias;
    electrical trim0, trim1, trim2, trim3, trim4, sel_div, sel_ref, hyst_en, search;
    electrical low, core_ok;
    electrical tap, sense, refin, stage, decided, avdd_state, core_state;

    // ========================================================================
    // Parameters
    // ========================================================================

    // divider and sense switch
    parameter real divider_ratio  = 5.0 / 9.0  from (0:1);
    parameter real divider_r      = 1.0e6      from (0:inf);
    parameter real switch_on_r    = 6.0e3      from (0:inf);
    parameter real switch_off_r   = 1.0e12     from (0:inf);
    parameter real sense_c        = 100e-15    from (0:inf);

    // reference resistor and DAC
    parameter real rs             = 7.4e3      from (0:inf);
    parameter real unit_ratio     = 0.125      from (0:inf);
    parameter real midscale_units = 0.0;
    parameter real hyst_units     = 6.0;
    parameter real half_units     = 0.5;
    parameter real refin_c        = 200e-15    from (0:inf);

    // ibias pin, a PMOS diode from avdd
    parameter real bias_vth       = 0.75       from (0:inf);
    parameter real bias_beta      = 40e-6      from (0:inf);
    parameter real bias_slope     = 0.05       from (0:inf);
    parameter real bias_c         = 100e-15    from (0:inf);

    // comparator
    parameter real offset         = 0.0;
    parameter real input_linear   = 0.1        from (0:inf);
    parameter real swing          = 0.1        from (0:inf);
    parameter real integration    = 0.15e-9    from (0:inf);
    parameter real output_delay   = 0.1e-6     from (0:inf);
    parameter real stage_c        = 1e-12      from (0:inf);
    parameter real stage_gain     = 1e4        from (1:inf);
    parameter real clamp_width    = 5e-3       from (0:inf);

    // supply check
    parameter real avdd_rise      = 2.753      from (0:inf);
    parameter real avdd_fall      = 2.638      from (0:inf);
    parameter real core_rise      = 1.035      from (0:inf);
    parameter real core_fall      = 1.007      from (0:inf);
    parameter real supply_width   = 2e-3       from (0:inf);
    parameter real state_tau      = 20e-9      from (0:inf);

    // core-domain inputs and outputs
    parameter real logic_width    = 0.02       from (0:inf);
    parameter real output_r       = 1e3        from (0:inf);

    real vc, bit0, bit1, bit2, bit3, bit4, code;
    real div_on, ref_on, hyst_on, search_on;
    real source_gate, bias_current, unit_current, dac_current;
    real gm, full_current, drive, overshoot_high, overshoot_low, clamp;
    real ok, avdd_ok, core_ready, low_level;
    real avdd_mid, avdd_half, core_mid, core_half;

    // numerically safe log(1 + exp(x))
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 30.0)
                softplus = x;
            else if (x < -30.0)
                softplus = exp(x);
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    analog begin

        // ====================================================================
        // Core-domain inputs, judged at half the rail
        // ====================================================================

        vc        = max(V(vcore, avss), 0.0);
        bit0      = `STEP(V(trim0, avss),   0.5 * vc, logic_width);
        bit1      = `STEP(V(trim1, avss),   0.5 * vc, logic_width);
        bit2      = `STEP(V(trim2, avss),   0.5 * vc, logic_width);
        bit3      = `STEP(V(trim3, avss),   0.5 * vc, logic_width);
        bit4      = `STEP(V(trim4, avss),   0.5 * vc, logic_width);
        div_on    = `STEP(V(sel_div, avss), 0.5 * vc, logic_width);
        ref_on    = `STEP(V(sel_ref, avss), 0.5 * vc, logic_width);
        hyst_on   = `STEP(V(hyst_en, avss), 0.5 * vc, logic_width);
        search_on = `STEP(V(search, avss),  0.5 * vc, logic_width);
        code      = bit0 + 2.0 * bit1 + 4.0 * bit2 + 8.0 * bit3 + 16.0 * bit4;

        // ====================================================================
        // Divider and sense switch
        // ====================================================================

        I(vcore, tap) <+ V(vcore, tap) / ((1.0 - divider_ratio) * divider_r);
        I(tap, avss)  <+ V(tap, avss) / (divider_ratio * divider_r);

        I(tap, sense)  <+ V(tap, sense) * (div_on / switch_on_r + 1.0 / switch_off_r);
        I(vref, sense) <+ V(vref, sense) * (ref_on / switch_on_r + 1.0 / switch_off_r);
        I(sense, avss) <+ ddt(sense_c * V(sense, avss));

        // ====================================================================
        // Bias diode and unit current
        // ====================================================================

        // The DAC mirrors the current sunk from the ibias pin, so the unit
        // follows the pin and not a fixed number.
        source_gate  = bias_slope * softplus((V(avdd, ibias) - bias_vth) / bias_slope);
        bias_current = 0.5 * bias_beta * source_gate * source_gate;
        I(avdd, ibias) <+ bias_current;

        // The pin needs its gate capacitance. Without it the sink's loss of
        // compliance while avdd rises stopped some runs with "timestep too
        // small" on ibias.
        I(ibias, avss) <+ ddt(bias_c * V(ibias, avss));
        unit_current = unit_ratio * bias_current;

        // ====================================================================
        // Comparator, offset and integrating first stage
        // ====================================================================

        // Near the trip the stage integrates the overdrive, so a step of vod
        // after saturation needs integration / vod to cross zero.
        gm           = stage_c * swing / integration;
        full_current = gm * input_linear;
        drive        = full_current * tanh((V(sense, refin) - offset) / input_linear);

        overshoot_high = softplus((V(stage, avss) - swing) / clamp_width);
        overshoot_low  = softplus((-V(stage, avss) - swing) / clamp_width);
        clamp          = full_current * (overshoot_high - overshoot_low);

        I(stage, avss) <+ -drive + clamp + V(stage, avss) * gm / stage_gain;
        I(stage, avss) <+ ddt(stage_c * V(stage, avss));

        ok = `STEP(V(stage, avss), 0.0, 0.1e-3);

        // second stage and down shifter as a first-order lag, crossing half
        // way after output_delay
        I(decided, avss) <+ (V(decided, avss) - ok) / 1e6;
        I(decided, avss) <+ ddt(output_delay / `M_LN2 * 1e-6 * V(decided, avss));

        // ====================================================================
        // RS and trim DAC
        // ====================================================================

        I(vref, refin)  <+ V(vref, refin) / rs;
        I(refin, avss)  <+ ddt(refin_c * V(refin, avss));

        // code-weighted sources against a 16-unit sink, the six hysteresis
        // units while the rail reads low, and the half-unit sink in the search
        dac_current = unit_current * (code - 16.0 + midscale_units
                                      + hyst_units * hyst_on * (1.0 - ok)
                                      - half_units * search_on);

        // The balancing sink returns the net current from vref, so the pin
        // carries none.
        I(avdd, refin) <+ dac_current;
        I(vref, avss)  <+ dac_current;

        // ====================================================================
        // Supply check, as two continuous latches
        // ====================================================================

        // Each state node drives its own threshold, so the detector trips at
        // the rising level from below and at the falling one from above.
        avdd_mid  = 0.5 * (avdd_rise + avdd_fall);
        avdd_half = 0.5 * (avdd_rise - avdd_fall);
        avdd_ok   = `STEP(V(avdd, avss) + avdd_half * (2.0 * V(avdd_state, avss) - 1.0),
                          avdd_mid, supply_width);
        I(avdd_state, avss) <+ (V(avdd_state, avss) - avdd_ok) / 1e6;
        I(avdd_state, avss) <+ ddt(state_tau * 1e-6 * V(avdd_state, avss));

        core_mid   = 0.5 * (core_rise + core_fall);
        core_half  = 0.5 * (core_rise - core_fall);
        core_ready = `STEP(vc + core_half * (2.0 * V(core_state, avss) - 1.0),
                           core_mid, supply_width);
        I(core_state, avss) <+ (V(core_state, avss) - core_ready) / 1e6;
        I(core_state, avss) <+ ddt(state_tau * 1e-6 * V(core_state, avss));

        // ====================================================================
        // Core-domain outputs
        // ====================================================================

        // low is held high until avdd can run the comparator
        low_level = 1.0 - `STEP(V(decided, avss), 0.5, 0.01)
                        * `STEP(V(avdd_state, avss), 0.5, 0.01);
        I(low, avss) <+ (V(low, avss) - vc * low_level) / output_r;

        I(core_ok, avss) <+ (V(core_ok, avss)
                             - vc * `STEP(V(avdd_state, avss), 0.5, 0.01)
                                  * `STEP(V(core_state, avss), 0.5, 0.01)) / output_r;
    end

endmodule
