// ----------------------------------------------------------------------------
// fustrim_analog_model.sv    Behavioural analog part for the logic testbench
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fustrim_analog_model (
    input  real        vcore,
    input  real        avdd,
    input  real        vref,
    input  real        offset,
    input  logic [4:0] trim,
    input  logic       sel_div,
    input  logic       sel_ref,
    input  logic       hyst_en,
    input  logic       search,
    output logic       low,
    output logic       core_ok
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real DIVIDER_RATIO    = 5.0 / 9.0;
    localparam real RS_OHM           = 7.4e3;
    localparam real UNIT_A           = 0.25e-6;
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
    real integration_vns = 0.2e-3 * 1.0e3;
    real output_delay_ns = 100.0;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real  sense     = 0.0;
    real  refin     = 0.0;
    real  overdrive = 0.0;
    real  stage     = -1.0;
    logic ok        = 1'b0;
    logic ok_late   = 1'b0;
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
    // Sense mux, reference node and first stage
    // ------------------------------------------------------------------------

    // sense keeps its last value while both switches are open. With both
    // closed the 1 kohm reference source outweighs the 247 kohm tap.
    task automatic step_model();
        real units;

        check_supplies();

        if (sel_ref === 1'b1)      sense = vref;
        else if (sel_div === 1'b1) sense = DIVIDER_RATIO * vcore;

        units = $itor(trim) - MID_CODE;
        if (search === 1'b1)              units = units - 0.5;
        if (hyst_en === 1'b1 && ok == 1'b0) units = units + HYSTERESIS_UNITS;
        refin = vref + STEP_V * units;

        overdrive = sense - (refin + offset);
        if (integration_vns <= 0.0)
            stage = (overdrive > 0.0) ? 1.0 : -1.0;
        else
            stage = stage + TICK_NS * overdrive / integration_vns;
        if (stage > 1.0)  stage = 1.0;
        if (stage < -1.0) stage = -1.0;

        if ((^{trim, search, hyst_en}) === 1'bx) ok = 1'bx;
        else if (stage > 0.0)                    ok = 1'b1;
        else if (stage < 0.0)                    ok = 1'b0;
    endtask

    // a fresh power-up: sense discharged and the comparator reading low
    task automatic power_up();
        sense = 0.0;
        stage = -1.0;
        ok    = 1'b0;
    endtask

    initial begin
        #(TICK_PHASE_NS);
        forever begin
            step_model();
            #(TICK_NS);
        end
    end

    // ------------------------------------------------------------------------
    // Second stage and down shifter
    // ------------------------------------------------------------------------

    always @(ok) ok_late <= #(output_delay_ns) ok;

    assign low = ~(ok_late & avdd_ok);

endmodule
