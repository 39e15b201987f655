// ----------------------------------------------------------------------------
// fustrim_analog_model.sv    Behavioural analog part for the logic testbench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fustrim_analog_model (
    input  real        vcore,
    input  real        avdd,
    input  real        vref,
    input  real        offset_uv,
    input  real        offset_ov,
    input  logic [4:0] code_uv,
    input  logic [4:0] code_ov,
    input  logic       sel_div,
    input  logic       sel_ref,
    input  logic       hyst_en,
    input  logic       search,
    input  logic       ov_off,
    output logic       low,
    output logic       high_b,
    output logic       core_ok
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real UV_RATIO         = 5.0 / 9.0;
    localparam real OV_RATIO         = 4.0 / 9.0;
    localparam real RS_OHM           = 14.8e3;
    localparam real UNIT_A           = 0.125e-6;
    localparam real STEP_V           = RS_OHM * UNIT_A;
    localparam real MID_CODE         = 16.0;
    localparam real HYSTERESIS_UNITS = 6.0;
    localparam real AVDD_RISE_V      = 2.75;
    localparam real AVDD_FALL_V      = 2.64;
    localparam real CORE_RISE_V      = 1.035;
    localparam real CORE_FALL_V      = 1.01;

    // The tick is off the 125 ns grid of the clock edges, so the model never
    // reads the logic outputs in the time step in which they change.
    localparam real TICK_NS          = 10.0;
    localparam real TICK_PHASE_NS    = 3.0;

    // ------------------------------------------------------------------------
    // Comparator timing, changed by the margin cases
    // ------------------------------------------------------------------------

    // The first stage integrates the overdrive between clamps at -1 and +1,
    // so a decision against a full one the other way takes integration_vns
    // over the overdrive (0.2 mV us, 1 us at 0.2 mV). Zero makes it instant.
    // Both comparators share these values.
    real integration_vns = 0.2e-3 * 1.0e3;
    real output_delay_ns = 100.0;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real  sense_uv  = 0.0;
    real  sense_ov  = 0.0;
    real  refin_uv  = 0.0;
    real  refin_ov  = 0.0;
    real  stage_uv  = -1.0;
    real  stage_ov  = -1.0;
    logic ok        = 1'b0;
    logic over      = 1'b0;
    logic ok_late   = 1'b0;
    logic over_late = 1'b0;
    logic avdd_ok   = 1'b0;
    logic vcore_ok  = 1'b0;

    // ------------------------------------------------------------------------
    // Supply check
    // ------------------------------------------------------------------------

    task automatic check_supplies();
        if (avdd > AVDD_RISE_V)       avdd_ok = 1'b1;
        else if (avdd < AVDD_FALL_V)  avdd_ok = 1'b0;
        if (vcore > CORE_RISE_V)      vcore_ok = 1'b1;
        else if (vcore < CORE_FALL_V) vcore_ok = 1'b0;
    endtask

    always @(avdd or vcore) check_supplies();

    assign core_ok = avdd_ok & vcore_ok;

    // ------------------------------------------------------------------------
    // Reference node and first stage, one of each channel
    // ------------------------------------------------------------------------

    // hysteresis raises the reference while sense reads below it
    function automatic real reference(input logic [4:0] code, input logic above);
        real units = $itor(code) - MID_CODE;
        if (search === 1'b1)                   units = units - 0.5;
        if (hyst_en === 1'b1 && above == 1'b0) units = units + HYSTERESIS_UNITS;
        return vref + STEP_V * units;
    endfunction

    function automatic real integrate(input real stage, input real overdrive);
        real next;
        if (integration_vns <= 0.0)
            next = (overdrive > 0.0) ? 1.0 : -1.0;
        else
            next = stage + TICK_NS * overdrive / integration_vns;
        if (next > 1.0)  next = 1.0;
        if (next < -1.0) next = -1.0;
        return next;
    endfunction

    function automatic logic decide(input logic [4:0] code, input real stage, input logic last);
        if ((^{code, search, hyst_en}) === 1'bx) return 1'bx;
        if (stage > 0.0)                         return 1'b1;
        if (stage < 0.0)                         return 1'b0;
        return last;
    endfunction

    // ------------------------------------------------------------------------
    // Sense mux and model step
    // ------------------------------------------------------------------------

    // Each sense node keeps its last value while both switches are open. With
    // both closed the 1 kohm reference source outweighs the tap.
    task automatic step_model();
        check_supplies();

        if (sel_ref === 1'b1) begin
            sense_uv = vref;
            sense_ov = vref;
        end else if (sel_div === 1'b1) begin
            sense_uv = UV_RATIO * vcore;
            sense_ov = OV_RATIO * vcore;
        end

        refin_uv = reference(code_uv, ok);
        stage_uv = integrate(stage_uv, sense_uv - (refin_uv + offset_uv));
        ok       = decide(code_uv, stage_uv, ok);

        // without its bias the OV comparator rests at its power-up reading
        if (ov_off !== 1'b0) begin
            stage_ov = -1.0;
            over     = 1'b0;
        end else begin
            refin_ov = reference(code_ov, over);
            stage_ov = integrate(stage_ov, sense_ov - (refin_ov + offset_ov));
            over     = decide(code_ov, stage_ov, over);
        end
    endtask

    // a fresh power-up: both sense nodes discharged, both comparators low
    task automatic power_up();
        sense_uv = 0.0;
        sense_ov = 0.0;
        stage_uv = -1.0;
        stage_ov = -1.0;
        ok       = 1'b0;
        over     = 1'b0;
    endtask

    initial begin
        #(TICK_PHASE_NS);
        forever begin
            step_model();
            #(TICK_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Second stages and down shifters
    // ------------------------------------------------------------------------

    always @(ok)   ok_late   <= #(output_delay_ns) ok;
    always @(over) over_late <= #(output_delay_ns) over;

    // high_b is driven unknown while the OV bias is off, so that any use of
    // it by the logic shows in the testbench
    assign low    = ~(ok_late & avdd_ok);
    assign high_b = (ov_off === 1'b0) ? ~(over_late & avdd_ok) : 1'bx;

endmodule
