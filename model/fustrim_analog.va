// ----------------------------------------------------------------------------
// fustrim_analog.va    Behavioural model of the monitor's analog part
// ----------------------------------------------------------------------------

`include "disciplines.vams"
`include "constants.vams"

// Logistic step of width `width`, 0 below `edge` and 1 above it.
`define STEP(value, edge, width) (0.5 * (1.0 + tanh(((value) - (edge)) / (2.0 * (width)))))

module fustrim_analog(avdd, avss, vcore, vref, ibias,
                      trim_uv0, trim_uv1, trim_uv2, trim_uv3, trim_uv4,
                      trim_ov0, trim_ov1, trim_ov2, trim_ov3, trim_ov4,
                      sel_div, sel_ref, hyst_en, search, ov_off, low, high_b, core_ok);

    inout  avdd, avss, vcore, vref, ibias;
    input  trim_uv0, trim_uv1, trim_uv2, trim_uv3, trim_uv4;
    input  trim_ov0, trim_ov1, trim_ov2, trim_ov3, trim_ov4;
    input  sel_div, sel_ref, hyst_en, search, ov_off;
    output low, high_b, core_ok;
    electrical avdd, avss, vcore, vref, ibias;
    electrical trim_uv0, trim_uv1, trim_uv2, trim_uv3, trim_uv4;
    electrical trim_ov0, trim_ov1, trim_ov2, trim_ov3, trim_ov4;
    electrical sel_div, sel_ref, hyst_en, search, ov_off;
    electrical low, high_b, core_ok;
    electrical tap_uv, sense_uv, refin_uv, stage_uv, decided_uv;
    electrical tap_ov, sense_ov, refin_ov, stage_ov, decided_ov;
    electrical avdd_state, core_state;

    // ========================================================================
    // Parameters
    // ========================================================================

    // divider and sense switches
    parameter real divider_ratio    = 5.0 / 9.0  from (0:1);
    parameter real divider_ratio_ov = 4.0 / 9.0  from (0:1);
    parameter real divider_r        = 1.0e6      from (0:inf);
    parameter real switch_on_r      = 6.0e3      from (0:inf);
    parameter real switch_off_r     = 1.0e12     from (0:inf);
    parameter real sense_c          = 100e-15    from (0:inf);

    // reference resistor and DAC, both channels
    parameter real rs               = 7.4e3      from (0:inf);
    parameter real unit_ratio       = 0.125      from (0:inf);
    parameter real midscale_units   = 0.0;
    parameter real hyst_units       = 6.0;
    parameter real half_units       = 0.5;
    parameter real refin_c          = 200e-15    from (0:inf);

    // ibias pin, a PMOS diode from avdd
    parameter real bias_vth         = 0.75       from (0:inf);
    parameter real bias_beta        = 40e-6      from (0:inf);
    parameter real bias_slope       = 0.05       from (0:inf);
    parameter real bias_c           = 100e-15    from (0:inf);

    // comparators, both channels
    parameter real offset           = 0.0;
    parameter real offset_ov        = 0.0;
    parameter real input_linear     = 0.1        from (0:inf);
    parameter real swing            = 0.1        from (0:inf);
    parameter real integration      = 0.15e-9    from (0:inf);
    parameter real output_delay     = 0.1e-6     from (0:inf);
    parameter real stage_c          = 1e-12      from (0:inf);
    parameter real stage_gain       = 1e4        from (1:inf);
    parameter real clamp_width      = 5e-3       from (0:inf);

    // supply check
    parameter real avdd_rise        = 2.753      from (0:inf);
    parameter real avdd_fall        = 2.638      from (0:inf);
    parameter real core_rise        = 1.035      from (0:inf);
    parameter real core_fall        = 1.007      from (0:inf);
    parameter real supply_width     = 2e-3       from (0:inf);
    parameter real state_tau        = 20e-9      from (0:inf);

    // core-domain inputs and outputs
    parameter real logic_width      = 0.02       from (0:inf);
    parameter real output_r         = 1e3        from (0:inf);

    real vc, code_uv, code_ov;
    real div_on, ref_on, hyst_on, search_on, ov_on;
    real source_gate, bias_current, unit_current, dac_uv, dac_ov;
    real gm, full_current;
    real drive_uv, clamp_uv, ok_uv, drive_ov, clamp_ov, ok_ov;
    real avdd_ok, core_ready, avdd_ready, low_level, high_level;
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
        code_uv   =          `STEP(V(trim_uv0, avss), 0.5 * vc, logic_width)
                    +  2.0 * `STEP(V(trim_uv1, avss), 0.5 * vc, logic_width)
                    +  4.0 * `STEP(V(trim_uv2, avss), 0.5 * vc, logic_width)
                    +  8.0 * `STEP(V(trim_uv3, avss), 0.5 * vc, logic_width)
                    + 16.0 * `STEP(V(trim_uv4, avss), 0.5 * vc, logic_width);
        code_ov   =          `STEP(V(trim_ov0, avss), 0.5 * vc, logic_width)
                    +  2.0 * `STEP(V(trim_ov1, avss), 0.5 * vc, logic_width)
                    +  4.0 * `STEP(V(trim_ov2, avss), 0.5 * vc, logic_width)
                    +  8.0 * `STEP(V(trim_ov3, avss), 0.5 * vc, logic_width)
                    + 16.0 * `STEP(V(trim_ov4, avss), 0.5 * vc, logic_width);
        div_on    = `STEP(V(sel_div, avss), 0.5 * vc, logic_width);
        ref_on    = `STEP(V(sel_ref, avss), 0.5 * vc, logic_width);
        hyst_on   = `STEP(V(hyst_en, avss), 0.5 * vc, logic_width);
        search_on = `STEP(V(search, avss),  0.5 * vc, logic_width);
        ov_on     = 1.0 - `STEP(V(ov_off, avss), 0.5 * vc, logic_width);

        // ====================================================================
        // Divider and sense switches
        // ====================================================================

        // one chain, tap_uv above tap_ov
        I(vcore, tap_uv)  <+ V(vcore, tap_uv) / ((1.0 - divider_ratio) * divider_r);
        I(tap_uv, tap_ov) <+ V(tap_uv, tap_ov) / ((divider_ratio - divider_ratio_ov) * divider_r);
        I(tap_ov, avss)   <+ V(tap_ov, avss) / (divider_ratio_ov * divider_r);

        I(tap_uv, sense_uv) <+ V(tap_uv, sense_uv) * (div_on / switch_on_r + 1.0 / switch_off_r);
        I(vref, sense_uv)   <+ V(vref, sense_uv) * (ref_on / switch_on_r + 1.0 / switch_off_r);
        I(sense_uv, avss)   <+ ddt(sense_c * V(sense_uv, avss));

        I(tap_ov, sense_ov) <+ V(tap_ov, sense_ov) * (div_on / switch_on_r + 1.0 / switch_off_r);
        I(vref, sense_ov)   <+ V(vref, sense_ov) * (ref_on / switch_on_r + 1.0 / switch_off_r);
        I(sense_ov, avss)   <+ ddt(sense_c * V(sense_ov, avss));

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
        // Comparators, offset and integrating first stage
        // ====================================================================

        // Near the trip the stage integrates the overdrive, so a step of vod
        // after saturation needs integration / vod to cross zero.
        gm           = stage_c * swing / integration;
        full_current = gm * input_linear;

        // UV channel
        drive_uv = full_current * tanh((V(sense_uv, refin_uv) - offset) / input_linear);
        clamp_uv = full_current * (softplus((V(stage_uv, avss) - swing) / clamp_width)
                                   - softplus((-V(stage_uv, avss) - swing) / clamp_width));
        I(stage_uv, avss) <+ -drive_uv + clamp_uv + V(stage_uv, avss) * gm / stage_gain;
        I(stage_uv, avss) <+ ddt(stage_c * V(stage_uv, avss));
        ok_uv = `STEP(V(stage_uv, avss), 0.0, 0.1e-3);

        // OV channel
        drive_ov = full_current * tanh((V(sense_ov, refin_ov) - offset_ov) / input_linear);
        clamp_ov = full_current * (softplus((V(stage_ov, avss) - swing) / clamp_width)
                                   - softplus((-V(stage_ov, avss) - swing) / clamp_width));
        I(stage_ov, avss) <+ -drive_ov + clamp_ov + V(stage_ov, avss) * gm / stage_gain;
        I(stage_ov, avss) <+ ddt(stage_c * V(stage_ov, avss));
        ok_ov = `STEP(V(stage_ov, avss), 0.0, 0.1e-3);

        // second stage and down shifter as a first-order lag, crossing half
        // way after output_delay
        I(decided_uv, avss) <+ (V(decided_uv, avss) - ok_uv) / 1e6;
        I(decided_uv, avss) <+ ddt(output_delay / `M_LN2 * 1e-6 * V(decided_uv, avss));
        I(decided_ov, avss) <+ (V(decided_ov, avss) - ok_ov) / 1e6;
        I(decided_ov, avss) <+ ddt(output_delay / `M_LN2 * 1e-6 * V(decided_ov, avss));

        // ====================================================================
        // RS and trim DACs
        // ====================================================================

        I(vref, refin_uv) <+ V(vref, refin_uv) / rs;
        I(refin_uv, avss) <+ ddt(refin_c * V(refin_uv, avss));
        I(vref, refin_ov) <+ V(vref, refin_ov) / rs;
        I(refin_ov, avss) <+ ddt(refin_c * V(refin_ov, avss));

        // code-weighted sources against a 16-unit sink, the six hysteresis
        // units while the channel's comparator reads sense below refin, and
        // the half-unit sink in the search
        dac_uv = unit_current * (code_uv - 16.0 + midscale_units
                                 + hyst_units * hyst_on * (1.0 - ok_uv)
                                 - half_units * search_on);

        // ov_off cuts the OV DAC's reference copy, so neither its sources
        // nor its sinks carry current
        dac_ov = ov_on * unit_current * (code_ov - 16.0 + midscale_units
                                         + hyst_units * hyst_on * (1.0 - ok_ov)
                                         - half_units * search_on);

        // The balancing sinks return the net current from vref, so the pin
        // carries none.
        I(avdd, refin_uv) <+ dac_uv;
        I(avdd, refin_ov) <+ dac_ov;
        I(vref, avss)     <+ dac_uv + dac_ov;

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

        // Both decisions are held safe until avdd can run the comparators
        // (low high, high_b high). high_b is also held high while the OV
        // channel is off, where the transistors leave it undefined.
        avdd_ready = `STEP(V(avdd_state, avss), 0.5, 0.01);
        low_level  = 1.0 - `STEP(V(decided_uv, avss), 0.5, 0.01) * avdd_ready;
        high_level = 1.0 - `STEP(V(decided_ov, avss), 0.5, 0.01) * avdd_ready * ov_on;
        I(low, avss)    <+ (V(low, avss) - vc * low_level) / output_r;
        I(high_b, avss) <+ (V(high_b, avss) - vc * high_level) / output_r;

        I(core_ok, avss) <+ (V(core_ok, avss)
                             - vc * avdd_ready * `STEP(V(core_state, avss), 0.5, 0.01)) / output_r;
    end

endmodule
