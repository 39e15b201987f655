// ----------------------------------------------------------------------------
// fustrim_ctrl_tb.sv    Self-checking testbench of the control logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fustrim_ctrl_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real CLOCK_NS         = 250.0;
    localparam real VREF_V           = 0.6;
    localparam real STEP_V           = 14.8e3 * 0.125e-6;
    localparam real UV_GAIN          = 9.0 / 5.0;
    localparam real OV_GAIN          = 9.0 / 4.0;
    localparam real UV_TARGET_V      = 1.080;
    localparam real OV_TARGET_V      = 1.350;
    localparam real RAIL_V           = 1.2;
    localparam real OV_RAIL_V        = 1.40;
    localparam real AVDD_V           = 3.3;
    localparam real HYSTERESIS_UNITS = 6.0;
    localparam int  CAL_LIMIT        = 64;
    localparam int  READY_LIMIT      = 400;
    localparam int  RELEASE_EDGES    = 8;

    // 0.2 mV of comparator resolution within a bit, at the comparator
    localparam real RESOLUTION_V     = 0.2e-3;

    // The rail is ramped at 0.1 mV/us across the trip. The first stage then
    // lags by sqrt(2 * 0.2 mV us / 0.056 mV/us) = 2.7 us on the UV tap, or
    // 0.27 mV at the rail, and by 3.0 us or 0.30 mV on the OV tap. The output
    // delay adds 0.01 mV. Each trip may read up to RAMP_LAG_V beyond the
    // static one, away from the other.
    localparam real RAMP_V_PER_NS    = 0.1e-3 / 1.0e3;
    localparam real RAMP_TICK_NS     = 10.0;
    localparam real RAMP_SPAN_V      = 12.0e-3;
    localparam real RAMP_LAG_V       = 0.35e-3;

    // simulated time, a count that ends a hung run
    localparam real TIME_LIMIT_NS    = 100.0e6;

    // sequencer encoding of fustrim_ctrl
    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] QUALIFY   = 3'd1;
    localparam logic [2:0] BREAK     = 3'd2;
    localparam logic [2:0] SEARCH    = 3'd3;
    localparam logic [2:0] RECONNECT = 3'd4;
    localparam logic [2:0] RETRY     = 3'd5;
    localparam logic [2:0] ARMED     = 3'd6;

    localparam bit UV = 1'b0;
    localparam bit OV = 1'b1;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    logic clk                = 1'b0;
    logic clock_on           = 1'b1;
    logic por_n;
    logic core_ok_forced     = 1'b1;
    logic low_stuck          = 1'b0;
    logic high_b_forced_high = 1'b0;
    logic high_b_forced_low  = 1'b0;
    logic ov_en              = 1'b1;

    real vcore     = RAIL_V;
    real avdd      = AVDD_V;
    real vref      = VREF_V;
    real offset_uv = 0.0;
    real offset_ov = 0.0;

    always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------------------
    // Logic and analog model
    // ------------------------------------------------------------------------

    logic       low_model;
    logic       high_b_model;
    logic       core_ok_model;
    logic       low;
    logic       high_b;
    logic       core_ok;
    logic       rst_n;
    logic       ready;
    logic       ov;
    logic       cal_fail;
    logic [4:0] code_uv;
    logic [4:0] code_ov;
    logic       sel_div;
    logic       sel_ref;
    logic       hyst_en;
    logic       search;
    logic       ov_off;

    assign low     = low_model | low_stuck;
    assign high_b  = (high_b_model | high_b_forced_high) & ~high_b_forced_low;
    assign core_ok = core_ok_model & core_ok_forced;

    fustrim_ctrl dut (
        .clk      (clk),
        .por_n    (por_n),
        .core_ok  (core_ok),
        .low      (low),
        .high_b   (high_b),
        .ov_en    (ov_en),
        .rst_n    (rst_n),
        .ready    (ready),
        .ov       (ov),
        .cal_fail (cal_fail),
        .code_uv  (code_uv),
        .code_ov  (code_ov),
        .sel_div  (sel_div),
        .sel_ref  (sel_ref),
        .hyst_en  (hyst_en),
        .search   (search),
        .ov_off   (ov_off)
    );

    fustrim_analog_model analog (
        .vcore     (vcore),
        .avdd      (avdd),
        .vref      (vref),
        .offset_uv (offset_uv),
        .offset_ov (offset_ov),
        .code_uv   (code_uv),
        .code_ov   (code_ov),
        .sel_div   (sel_div),
        .sel_ref   (sel_ref),
        .hyst_en   (hyst_en),
        .search    (search),
        .ov_off    (ov_off),
        .low       (low_model),
        .high_b    (high_b_model),
        .core_ok   (core_ok_model)
    );

    // ------------------------------------------------------------------------
    // Failure count
    // ------------------------------------------------------------------------

    int    failures      = 0;
    int    cases         = 0;
    int    case_failures = 0;
    string case_name     = "power_up";

    task automatic fail(input string reason);
        failures++;
        case_failures++;
        $display("FAIL %s: %s", case_name, reason);
    endtask

    task automatic begin_case(input string name);
        case_name     = name;
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case(input string detail);
        $display("case %s: %s: %s", case_name, detail, (case_failures == 0) ? "pass" : "fail");
    endtask

    initial begin
        #(TIME_LIMIT_NS);
        fail($sformatf("time limit of %0.0f us reached", TIME_LIMIT_NS / 1.0e3));
        $display("failures = %0d", failures);
        $finish(0);
    end

    // ------------------------------------------------------------------------
    // Edge count and release monitors
    // ------------------------------------------------------------------------

    // unsafe_edge is the last edge at which low was high or ready was low,
    // and over_edge the last at which high_b was low while armed with ov_en
    // high. rst_n must rise, and ov fall, exactly RELEASE_EDGES edges later.
    int edges        = 0;
    int unsafe_edge  = 0;
    int over_edge    = -RELEASE_EDGES;
    int release_edge = 0;

    logic reset_released;
    assign reset_released = por_n & core_ok;

    always @(posedge clk) begin
        edges++;
        if (low !== 1'b0 || ready !== 1'b1) unsafe_edge = edges;
        if (ready === 1'b1 && ov_en === 1'b1 && high_b !== 1'b1) over_edge = edges;
    end

    always @(low or ready)
        if (low !== 1'b0 || ready !== 1'b1) unsafe_edge = edges;

    always @(high_b or ready or ov_en)
        if (ready === 1'b1 && ov_en === 1'b1 && high_b !== 1'b1) over_edge = edges;

    always @(negedge ready) over_edge = -RELEASE_EDGES;

    always @(posedge reset_released) release_edge = edges;

    always @(posedge rst_n)
        if (edges - unsafe_edge < RELEASE_EDGES)
            fail($sformatf("rst_n released %0d edges after low fell or ready rose",
                           edges - unsafe_edge));

    always @(posedge clk) begin
        #1;
        if (rst_n !== 1'b1 && edges - unsafe_edge == RELEASE_EDGES)
            fail($sformatf("rst_n still asserted %0d edges after low fell or ready rose",
                           RELEASE_EDGES));
    end

    // rst_n follows low without a clock, and nothing else asserts it while armed
    real rst_fall_ns = 0.0;

    always @(negedge rst_n) begin
        rst_fall_ns = $realtime;
        if (ready === 1'b1 && low !== 1'b1)
            fail($sformatf("rst_n asserted at %0.3f us with low clear", $realtime / 1.0e3));
    end

    always @(posedge low) begin
        #1;
        if (rst_n !== 1'b0) fail("rst_n not asserted 1 ns after low rose");
    end

    // ------------------------------------------------------------------------
    // Over-voltage flag
    // ------------------------------------------------------------------------

    // ov is compared with its expected value 1 ns after every edge, and
    // reported once for each run of wrong edges
    real  ov_rise_ns    = 0.0;
    real  ready_rise_ns = 0.0;
    logic ov_expected;
    bit   ov_wrong      = 1'b0;

    always @(posedge ov)    ov_rise_ns    = $realtime;
    always @(posedge ready) ready_rise_ns = $realtime;

    always @(posedge clk) begin
        #1;
        ov_expected = (ready === 1'b1 && ov_en === 1'b1 && edges - over_edge < RELEASE_EDGES);
        if (ov !== ov_expected) begin
            if (!ov_wrong)
                fail($sformatf("ov %b at %0.3f us, %b expected %0d edges after high_b was last low while armed",
                               ov, $realtime / 1.0e3, ov_expected, edges - over_edge));
            ov_wrong = 1'b1;
        end else begin
            ov_wrong = 1'b0;
        end
    end

    // ov follows high_b without a clock
    always @(negedge high_b) begin
        #1;
        if (ready === 1'b1 && ov_en === 1'b1 && ov !== 1'b1)
            fail($sformatf("ov not asserted 1 ns after high_b fell at %0.3f us", $realtime / 1.0e3));
    end

    always @(ov or ready or ov_en)
        if (ov === 1'b1 && (ready !== 1'b1 || ov_en !== 1'b1))
            fail($sformatf("ov high at %0.3f us with ready %b and ov_en %b",
                           $realtime / 1.0e3, ready, ov_en));

    always @(ov_en or ov_off) begin
        #1;
        if (ov_off !== ~ov_en) fail($sformatf("ov_off %b with ov_en %b", ov_off, ov_en));
    end

    // ------------------------------------------------------------------------
    // Break before make of the sense switches, at every change
    // ------------------------------------------------------------------------

    real div_close_ns = -1.0;
    real div_open_ns  = -1.0;
    real ref_close_ns = -1.0;
    real ref_open_ns  = -1.0;

    task automatic check_switches();
        if (sel_div === 1'b1 && sel_ref === 1'b1)
            fail($sformatf("sel_div and sel_ref both closed at %0.3f us", $realtime / 1.0e3));
        else if (sel_div === 1'b1 && div_close_ns == $realtime && ref_open_ns == $realtime)
            fail($sformatf("sel_div closed on the edge that opened sel_ref at %0.3f us",
                           $realtime / 1.0e3));
        else if (sel_ref === 1'b1 && ref_close_ns == $realtime && div_open_ns == $realtime)
            fail($sformatf("sel_ref closed on the edge that opened sel_div at %0.3f us",
                           $realtime / 1.0e3));
    endtask

    always @(sel_div) begin
        if (sel_div === 1'b1) div_close_ns = $realtime;
        else                  div_open_ns  = $realtime;
        check_switches();
    end

    always @(sel_ref) begin
        if (sel_ref === 1'b1) ref_close_ns = $realtime;
        else                  ref_open_ns  = $realtime;
        check_switches();
    end

    // ------------------------------------------------------------------------
    // Search count
    // ------------------------------------------------------------------------

    // searches are counted on the rising edge of search, and both channels
    // start every search from code 16
    int searches = 0;

    always @(posedge search) begin
        searches++;
        #1;
        if (code_uv !== 5'd16 || code_ov !== 5'd16)
            fail($sformatf("search %0d started at codes %0d and %0d", searches, code_uv, code_ov));
    end

    // ------------------------------------------------------------------------
    // Expected results
    // ------------------------------------------------------------------------

    function automatic real gain_of(input bit channel);
        return (channel == OV) ? OV_GAIN : UV_GAIN;
    endfunction

    function automatic real target_of(input bit channel);
        return (channel == OV) ? OV_TARGET_V : UV_TARGET_V;
    endfunction

    function automatic real rail_step_of(input bit channel);
        return STEP_V * gain_of(channel);
    endfunction

    function automatic real threshold_of(input bit channel, input int code, input real offset_v);
        return (VREF_V + STEP_V * (code - 16) + offset_v) * gain_of(channel);
    endfunction

    function automatic real threshold_error(input bit channel, input int code, input real offset_v);
        real error = threshold_of(channel, code, offset_v) - target_of(channel);
        return (error < 0.0) ? -error : error;
    endfunction

    function automatic int nearest_code(input bit channel, input real offset_v);
        int best = 0;
        for (int code = 1; code < 32; code++)
            if (threshold_error(channel, code, offset_v) < threshold_error(channel, best, offset_v))
                best = code;
        return best;
    endfunction

    // the decision that asserts the channel's flag
    function automatic bit tripped(input bit channel);
        return (channel == OV) ? (high_b === 1'b0) : (low === 1'b1);
    endfunction

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------

    task automatic stop_clock();
        @(negedge clk);
        clock_on = 1'b0;
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    task automatic assert_reset(input bit by_core_ok);
        if (by_core_ok) core_ok_forced = 1'b0;
        else            por_n          = 1'b0;
    endtask

    // release half a cycle away from the edges
    task automatic release_reset();
        @(negedge clk);
        por_n          = 1'b1;
        core_ok_forced = 1'b1;
    endtask

    // each case starts from a fresh power-up of the analog part
    task automatic restart(input bit by_core_ok);
        assert_reset(by_core_ok);
        analog.power_up();
        repeat (3) @(posedge clk);
        release_reset();
    endtask

    // ov_en is static, so it is changed only while por_n holds the logic
    task automatic set_ov_en(input logic value);
        por_n = 1'b0;
        #1;
        ov_en = value;
        #2;
    endtask

    task automatic check_reset_outputs(input string when);
        logic [18:0] outputs;
        outputs = {rst_n, ready, ov, cal_fail, code_uv, code_ov, sel_div, sel_ref, hyst_en, search, ov_off};
        if (outputs !== {4'b0000, 5'd16, 5'd16, 4'b0000, ~ov_en})
            fail($sformatf("%s: rst_n ready ov cal_fail %b%b%b%b, codes %b %b, sel_div sel_ref hyst_en search ov_off %b%b%b%b%b, not the reset values",
                           when, rst_n, ready, ov, cal_fail, code_uv, code_ov,
                           sel_div, sel_ref, hyst_en, search, ov_off));
    endtask

    task automatic wait_state(input logic [2:0] target, input int target_bit, input int limit,
                              output bit reached);
        reached = 1'b0;
        repeat (limit) begin
            @(posedge clk);
            #1;
            if (dut.run_n === 1'b1 && dut.state == target &&
                (target_bit < 0 || dut.bit_index == target_bit)) begin
                reached = 1'b1;
                break;
            end
        end
    endtask

    task automatic wait_ready(input int limit, output int cycles, output bit reached);
        reached = 1'b0;
        repeat (limit) begin
            @(posedge clk);
            #1;
            if (ready === 1'b1) begin
                reached = 1'b1;
                break;
            end
        end
        cycles = edges - release_edge;
    endtask

    task automatic wait_release(input int limit, output int count, output bit released);
        int start = edges;
        released = 1'b0;
        repeat (limit) begin
            @(posedge clk);
            #1;
            if (rst_n === 1'b1) begin
                released = 1'b1;
                break;
            end
        end
        count = edges - start;
    endtask

    task automatic wait_ov_release(input int limit, output int count, output bit released);
        int start = edges;
        released = 1'b0;
        repeat (limit) begin
            @(posedge clk);
            #1;
            if (ov === 1'b0) begin
                released = 1'b1;
                break;
            end
        end
        count = edges - start;
    endtask

    task automatic wait_ov(input int limit, output bit asserted);
        asserted = 1'b0;
        repeat (limit) begin
            @(posedge clk);
            #1;
            if (ov === 1'b1) begin
                asserted = 1'b1;
                break;
            end
        end
    endtask

    // high_b back at 1 within limit_ns, polled every nanosecond, so that a
    // high_b that never rises fails the case instead of hanging the run
    task automatic wait_high_b(input real limit_ns, output bit cleared);
        real start_ns = $realtime;
        while (high_b !== 1'b1 && $realtime - start_ns < limit_ns) #1;
        cleared = (high_b === 1'b1);
        if (!cleared) fail($sformatf("high_b still low %0.1f us later", limit_ns / 1.0e3));
    endtask

    // a rail excursion over the OV threshold, away from the clock edges
    task automatic rail_over(input real duration_ns);
        @(negedge clk);
        vcore = OV_RAIL_V;
        #(duration_ns);
        vcore = RAIL_V;
    endtask

    // ------------------------------------------------------------------------
    // Calibration checks
    // ------------------------------------------------------------------------

    // The code nearest the target. A code next to the nearest is accepted
    // only where the comparator cannot resolve the bit (tie).
    task automatic check_code(input bit channel, input logic [4:0] code, input real offset_v,
                              input bit tie);
        string name     = (channel == OV) ? "OV" : "UV";
        int    expected = nearest_code(channel, offset_v);
        real   error    = threshold_error(channel, int'(code), offset_v);

        if (code === 5'(expected)) return;
        if (!tie || (int'(code) - expected > 1) || (expected - int'(code) > 1))
            fail($sformatf("%s code %0d, nearest %0d", name, code, expected));
        else if (error > rail_step_of(channel) / 2.0 + RESOLUTION_V * gain_of(channel))
            fail($sformatf("%s code %0d leaves %0.3f mV, beyond the quantisation and resolution",
                           name, code, error * 1.0e3));
    endtask

    // ready within CAL_LIMIT cycles of the reset release, no cal_fail, both
    // codes nearest their targets (code_ov 16 with ov_en low) and rst_n
    // released no earlier than RELEASE_EDGES edges later
    task automatic check_calibration(input bit tie_uv, input bit tie_ov, input bit timed,
                                     output int cycles, output bit armed);
        int count;
        bit released;

        wait_ready(READY_LIMIT, cycles, armed);
        if (!armed) begin
            fail($sformatf("ready not raised within %0d cycles", READY_LIMIT));
            return;
        end
        if (timed && cycles > CAL_LIMIT)
            fail($sformatf("ready after %0d cycles, limit %0d", cycles, CAL_LIMIT));
        if (cal_fail !== 1'b0) fail("cal_fail raised");
        if (hyst_en !== 1'b1 || sel_div !== 1'b1 || sel_ref !== 1'b0 || search !== 1'b0)
            fail($sformatf("armed with sel_div sel_ref hyst_en search %b%b%b%b",
                           sel_div, sel_ref, hyst_en, search));

        check_code(UV, code_uv, offset_uv, tie_uv);
        if (ov_en === 1'b1)        check_code(OV, code_ov, offset_ov, tie_ov);
        else if (code_ov !== 5'd16) fail($sformatf("code_ov %0d with ov_en low", code_ov));

        // The monitor judges the exact edge, which comes later than this one
        // when low is still settling from the search as ready rises.
        wait_release(4 * RELEASE_EDGES, count, released);
        if (!released)
            fail($sformatf("rst_n not released within %0d edges of ready", 4 * RELEASE_EDGES));
        else if (count < RELEASE_EDGES)
            fail($sformatf("rst_n released %0d edges after ready", count));
    endtask

    // Ramp the rail through the channel's trip and back at RAMP_V_PER_NS and
    // read its decision. UV trips on the way down at the target, and OV on
    // the way up at the target and the hysteresis.
    task automatic measure_thresholds(input bit channel, output real trip_v, output real return_v,
                                      output bit found);
        string name         = (channel == OV) ? "OV" : "UV";
        real   toward       = (channel == OV) ? 1.0 : -1.0;
        real   hysteresis_v = HYSTERESIS_UNITS * rail_step_of(channel);
        real   trip_at_v    = target_of(channel) + ((channel == OV) ? hysteresis_v : 0.0);
        real   start_v      = trip_at_v - toward * RAMP_SPAN_V;
        real   stop_v       = trip_at_v + toward * RAMP_SPAN_V;
        real   back_v       = start_v - toward * hysteresis_v;
        int    count;
        bit    released;

        found    = 1'b0;
        trip_v   = 0.0;
        return_v = 0.0;
        vcore    = start_v;
        #5000;
        if (tripped(channel)) begin
            fail($sformatf("%s decision set at %0.4f V before the ramp", name, start_v));
            vcore = RAIL_V;
            return;
        end

        while (!tripped(channel) && toward * (stop_v - vcore) > 0.0) begin
            #(RAMP_TICK_NS);
            vcore = vcore + toward * RAMP_V_PER_NS * RAMP_TICK_NS;
        end
        if (!tripped(channel)) begin
            fail($sformatf("no %s trip before %0.4f V", name, stop_v));
            vcore = RAIL_V;
            return;
        end
        trip_v = vcore;

        while (tripped(channel) && toward * (vcore - back_v) > 0.0) begin
            #(RAMP_TICK_NS);
            vcore = vcore - toward * RAMP_V_PER_NS * RAMP_TICK_NS;
        end
        if (tripped(channel)) begin
            fail($sformatf("no %s return before %0.4f V", name, back_v));
            vcore = RAIL_V;
            return;
        end
        return_v = vcore;
        found    = 1'b1;

        if (channel == OV) wait_ov_release(4 * RELEASE_EDGES, count, released);
        else               wait_release(4 * RELEASE_EDGES, count, released);
        if (!released || count != RELEASE_EDGES)
            fail($sformatf("%s released %0d edges after its decision cleared on the return ramp",
                           (channel == OV) ? "ov" : "rst_n", count));
        vcore = RAIL_V;
    endtask

    // The falling threshold is the one at the code, and the rising one lies
    // six units above it.
    task automatic check_thresholds(input bit channel, input bit tie,
                                    output real fall_v, output real rise_v);
        string name         = (channel == OV) ? "OV" : "UV";
        real   target_v     = target_of(channel);
        real   hysteresis_v = HYSTERESIS_UNITS * rail_step_of(channel);
        real   allowed;
        real   trip_v;
        real   return_v;
        bit    found;

        fall_v = 0.0;
        rise_v = 0.0;
        measure_thresholds(channel, trip_v, return_v, found);
        if (!found) return;
        fall_v = (channel == OV) ? return_v : trip_v;
        rise_v = (channel == OV) ? trip_v : return_v;

        allowed = rail_step_of(channel) / 2.0 + (tie ? RESOLUTION_V * gain_of(channel) : 0.0);
        if (fall_v > target_v + allowed || fall_v < target_v - allowed - RAMP_LAG_V)
            fail($sformatf("%s falling threshold %0.4f V, outside %0.4f V within %0.2f mV",
                           name, fall_v, target_v, allowed * 1.0e3));
        if (rise_v - fall_v > hysteresis_v + 2.0 * RAMP_LAG_V || rise_v - fall_v < hysteresis_v)
            fail($sformatf("%s hysteresis %0.2f mV, six units are %0.2f mV",
                           name, (rise_v - fall_v) * 1.0e3, hysteresis_v * 1.0e3));
    endtask

    // ------------------------------------------------------------------------
    // Calibration cases
    // ------------------------------------------------------------------------

    task automatic case_offset(input string name, input real uv_offset_v, input real ov_offset_v,
                               input bit tie_uv, input bit tie_ov);
        int  cycles;
        bit  armed;
        real uv_fall;
        real uv_rise;
        real ov_fall;
        real ov_rise;

        begin_case(name);
        offset_uv = uv_offset_v;
        offset_ov = ov_offset_v;
        restart(1'b0);
        check_calibration(tie_uv, tie_ov, 1'b1, cycles, armed);
        if (!armed) begin
            end_case("not armed");
            return;
        end
        check_thresholds(UV, tie_uv, uv_fall, uv_rise);
        check_thresholds(OV, tie_ov, ov_fall, ov_rise);
        end_case($sformatf("UV %0.2f mV code %0d fall %0.5f V rise %0.5f V, OV %0.2f mV code %0d fall %0.5f V rise %0.5f V, %0d cycles",
                           uv_offset_v * 1.0e3, code_uv, uv_fall, uv_rise,
                           ov_offset_v * 1.0e3, code_ov, ov_fall, ov_rise, cycles));
    endtask

    // Three searches, at least one of which ends at code 0 or 31 on either
    // channel, then cal_fail and both channels armed. A negative end code
    // stands for the code nearest the offset. cal_fail must stay low at the
    // end of the first two searches.
    task automatic case_saturated(input string name, input real uv_offset_v, input real ov_offset_v,
                                  input int uv_end, input int ov_end);
        int   cycles;
        int   count;
        int   uv_expected;
        int   ov_expected;
        bit   released;
        logic searching = 1'b0;

        begin_case(name);
        offset_uv = uv_offset_v;
        offset_ov = ov_offset_v;
        searches  = 0;
        restart(1'b0);

        repeat (4 * READY_LIMIT) begin
            @(posedge clk);
            #1;
            if (searching === 1'b1 && search === 1'b0) begin
                if (searches < 3 && cal_fail !== 1'b0)
                    fail($sformatf("cal_fail raised at the end of search %0d", searches));
                if (searches >= 3 && cal_fail !== 1'b1)
                    fail($sformatf("cal_fail not raised at the end of search %0d", searches));
            end
            searching = search;
            if (ready === 1'b1) break;
        end
        cycles = edges - release_edge;

        uv_expected = (uv_end < 0) ? nearest_code(UV, uv_offset_v) : uv_end;
        ov_expected = (ov_end < 0) ? nearest_code(OV, ov_offset_v) : ov_end;
        if (ready !== 1'b1) begin
            fail($sformatf("ready not raised within %0d cycles", 4 * READY_LIMIT));
        end else begin
            if (searches != 3) fail($sformatf("%0d searches before arming, 3 expected", searches));
            if (cal_fail !== 1'b1) fail("cal_fail not raised");
            if (code_uv !== 5'(uv_expected))
                fail($sformatf("UV code %0d, %0d expected", code_uv, uv_expected));
            if (code_ov !== 5'(ov_expected))
                fail($sformatf("OV code %0d, %0d expected", code_ov, ov_expected));
            if (hyst_en !== 1'b1) fail("hysteresis not enabled");
            wait_release(4 * RELEASE_EDGES, count, released);
            if (!released || count < RELEASE_EDGES)
                fail($sformatf("rst_n released %0d edges after ready", count));
        end
        end_case($sformatf("offsets %0.2f and %0.2f mV, codes %0d and %0d, %0d searches, cal_fail %b, %0d cycles",
                           uv_offset_v * 1.0e3, ov_offset_v * 1.0e3, code_uv, code_ov,
                           searches, cal_fail, cycles));
    endtask

    // a saturated first search on one channel, then an offset in range
    task automatic case_retry_then_pass(input bit channel);
        int cycles;
        bit armed;
        bit reached;

        begin_case((channel == OV) ? "ov_retry_then_pass" : "retry_then_pass");
        offset_uv = (channel == UV) ? 40.0e-3 : 0.0;
        offset_ov = (channel == OV) ? 40.0e-3 : 0.0;
        searches  = 0;
        restart(1'b0);
        wait_state(RETRY, -1, READY_LIMIT, reached);
        if (!reached) fail("RETRY not reached");
        if (channel == OV) offset_ov = 4.0e-3;
        else               offset_uv = 4.0e-3;
        check_calibration(1'b0, 1'b0, 1'b0, cycles, armed);
        if (searches != 2) fail($sformatf("%0d searches, 2 expected", searches));
        end_case($sformatf("codes %0d and %0d after %0d searches, %0d cycles",
                           code_uv, code_ov, searches, cycles));
    endtask

    task automatic case_attempts_cleared(input bit channel);
        int cycles;
        bit armed;
        bit reached;

        begin_case((channel == OV) ? "ov_attempts_cleared_by_reset" : "attempts_cleared_by_reset");
        offset_uv = (channel == UV) ? 40.0e-3 : 0.0;
        offset_ov = (channel == OV) ? 40.0e-3 : 0.0;
        restart(1'b0);
        wait_state(SEARCH, -1, READY_LIMIT, reached);
        wait_state(RETRY, -1, READY_LIMIT, reached);
        wait_state(SEARCH, -1, READY_LIMIT, reached);
        wait_state(RETRY, -1, READY_LIMIT, reached);
        if (!reached) fail("second RETRY not reached");
        searches = 0;
        assert_reset(1'b0);
        #1;
        check_reset_outputs("por_n in the second RETRY");
        repeat (3) @(posedge clk);
        release_reset();
        wait_ready(4 * READY_LIMIT, cycles, armed);
        if (!armed) fail("ready not raised");
        if (searches != 3) fail($sformatf("cal_fail after %0d searches from reset, 3 expected", searches));
        if (cal_fail !== 1'b1) fail("cal_fail not raised");
        end_case($sformatf("%0d searches after the reset, cal_fail %b", searches, cal_fail));
    endtask

    // ------------------------------------------------------------------------
    // Reset cases
    // ------------------------------------------------------------------------

    // Reset asserted mid-cycle in a state with both channels running, outputs
    // back at once, then a full calibration. With by_ov the RETRY comes from
    // the OV channel, and ARMED is entered with ov asserted.
    task automatic case_reset_in(input bit by_core_ok, input logic [2:0] target, input int target_bit,
                                 input string state_name, input bit by_ov);
        string source = by_core_ok ? "core_ok" : "por_n";
        int    cycles;
        int    edge_count;
        int    count;
        bit    armed;
        bit    reached;
        bit    released;
        bit    cleared;

        begin_case($sformatf("%s_in_%s", source, state_name));
        offset_uv = -5.0e-3;
        offset_ov = 7.0e-3;
        if (target == RETRY && by_ov) offset_ov = 40.0e-3;
        if (target == RETRY && !by_ov) offset_uv = 40.0e-3;
        restart(1'b0);

        if (target == ARMED) begin
            check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
            reached = armed;
            if (armed && by_ov) begin
                @(negedge clk);
                vcore = OV_RAIL_V;
                wait_ov(16, reached);
            end
        end else if (target == IDLE && target_bit == -2) begin
            @(posedge clk);
            #1;
            reached = (dut.run_n === 1'b0 && dut.por_sync === 2'b01);
        end else begin
            wait_state(target, target_bit, READY_LIMIT, reached);
        end
        if (!reached) begin
            fail($sformatf("%s not reached", state_name));
            vcore = RAIL_V;
            end_case("not run");
            return;
        end

        #(CLOCK_NS / 4.0);
        edge_count = edges;
        assert_reset(by_core_ok);
        #1;
        if (edges != edge_count) fail("a clock edge came before the check");
        check_reset_outputs($sformatf("1 ns after %s fell", source));
        repeat (3) @(posedge clk);
        #1;
        check_reset_outputs($sformatf("3 edges after %s fell", source));

        // in ARMED_ov_asserted the rail stays at 1.40 V through the new calibration
        offset_uv = -5.0e-3;
        offset_ov = 7.0e-3;
        release_reset();
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        if (armed && vcore > OV_TARGET_V) begin
            if (ov !== 1'b1) fail("ov not asserted when armed with the rail over the threshold");
            @(negedge clk);
            vcore = RAIL_V;
            wait_high_b(10.0e3, cleared);
            wait_ov_release(4 * RELEASE_EDGES, count, released);
            if (!released || count != RELEASE_EDGES)
                fail($sformatf("ov released %0d edges after high_b rose", count));
        end
        end_case($sformatf("reset at %0.3f us, codes %0d and %0d, %0d cycles after release",
                           $realtime / 1.0e3, code_uv, code_ov, cycles));
    endtask

    // low held high through qualification: never ready, never released
    task automatic case_low_held(input string name, input bit by_rail);
        int  cycles;
        bit  armed;
        bit  stayed = 1'b1;

        begin_case(name);
        offset_uv = 0.0;
        offset_ov = 0.0;
        if (by_rail) vcore = 1.06;
        else         low_stuck = 1'b1;
        restart(1'b0);
        repeat (4) @(posedge clk);
        repeat (400) begin
            @(posedge clk);
            #1;
            if (stayed && (dut.state != QUALIFY || ready !== 1'b0 || rst_n !== 1'b0 ||
                           search !== 1'b0 || sel_ref !== 1'b0 || sel_div !== 1'b1)) begin
                fail($sformatf("left qualification with low high, state %0d, ready %b, rst_n %b",
                               dut.state, ready, rst_n));
                stayed = 1'b0;
            end
        end

        @(negedge clk);
        if (by_rail) vcore = RAIL_V;
        else         low_stuck = 1'b0;
        release_edge = edges;
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        end_case($sformatf("held 400 cycles, code %0d, ready %0d cycles after low fell", code_uv, cycles));
    endtask

    // Clock stopped in ARMED, then a brown-out, a rail collapse, por_n or an
    // over-voltage (kinds 0 to 3)
    task automatic case_no_clock(input string name, input int kind);
        int  cycles;
        int  count;
        bit  armed;
        bit  released;
        real drop_ns;
        real rst_before_ns;

        begin_case(name);
        offset_uv = 3.5e-3;
        offset_ov = -3.5e-3;
        restart(1'b0);
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        if (!armed) begin
            end_case("not armed");
            return;
        end

        stop_clock();
        #1000;
        drop_ns       = $realtime;
        rst_before_ns = rst_fall_ns;
        case (kind)
            0: vcore = 1.05;
            1: vcore = 0.90;
            2: por_n = 1'b0;
            3: vcore = OV_RAIL_V;
        endcase
        #3000;
        if (kind == 3) begin
            if (ov !== 1'b1)
                fail("ov not asserted 3 us after the rail rose with the clock stopped");
            else if (ov_rise_ns - drop_ns > 1500.0)
                fail($sformatf("ov rose %0.3f us after the rail", (ov_rise_ns - drop_ns) / 1.0e3));
            if (rst_n !== 1'b1 || rst_fall_ns != rst_before_ns) fail("rst_n asserted by an over-voltage");
        end else begin
            if (rst_n !== 1'b0)
                fail("rst_n not asserted 3 us after the event with the clock stopped");
            else if (rst_fall_ns - drop_ns > 1500.0)
                fail($sformatf("rst_n fell %0.3f us after the event", (rst_fall_ns - drop_ns) / 1.0e3));
            if (ov !== 1'b0) fail("ov asserted with the rail low");
        end
        if (kind == 1 || kind == 2) check_reset_outputs("clock stopped");

        vcore = RAIL_V;
        por_n = 1'b1;
        #5000;
        if (kind == 3 && ov !== 1'b1) fail("ov released with the clock stopped");
        if (kind != 3 && rst_n !== 1'b0) fail("rst_n released with the clock stopped");

        start_clock();
        if (kind == 0 || kind == 3) begin
            if (kind == 3) wait_ov_release(4 * RELEASE_EDGES, count, released);
            else           wait_release(4 * RELEASE_EDGES, count, released);
            if (!released || count != RELEASE_EDGES)
                fail($sformatf("%s released %0d edges after the clock started",
                               (kind == 3) ? "ov" : "rst_n", count));
            if (ready !== 1'b1) fail("ready lost");
        end else begin
            release_edge = edges;
            check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        end
        if (kind == 3)
            end_case($sformatf("ov rose %0.0f ns after the rail, released %0d edges after the clock started",
                               ov_rise_ns - drop_ns, count));
        else
            end_case($sformatf("rst_n fell %0.0f ns after the event, code %0d",
                               rst_fall_ns - drop_ns, code_uv));
    endtask

    // a short dip during the release count restarts it
    task automatic case_release_restart();
        int  cycles;
        int  count;
        bit  armed;
        bit  released;

        begin_case("release_restart");
        offset_uv = 0.0;
        offset_ov = 0.0;
        restart(1'b0);
        wait_ready(READY_LIMIT, cycles, armed);
        if (!armed) begin
            fail("ready not raised");
            end_case("not armed");
            return;
        end
        repeat (3) @(posedge clk);
        vcore = 1.05;
        #500;
        vcore = RAIL_V;
        @(negedge low);
        wait_release(4 * RELEASE_EDGES, count, released);
        if (!released || count != RELEASE_EDGES)
            fail($sformatf("rst_n released %0d edges after low fell", count));
        end_case($sformatf("released %0d edges after the dip", count));
    endtask

    // a supply event in the search resets through core_ok
    task automatic case_supply_in_search(input string name, input bit by_avdd);
        int cycles;
        bit armed;
        bit reached;

        begin_case(name);
        offset_uv = 7.0e-3;
        offset_ov = -7.0e-3;
        restart(1'b0);
        wait_state(SEARCH, 2, READY_LIMIT, reached);
        if (!reached) fail("SEARCH at bit 2 not reached");
        if (by_avdd) avdd = 2.5;
        else         vcore = 0.9;
        #1;
        check_reset_outputs("1 ns after the supply fell");
        #5000;
        avdd  = AVDD_V;
        vcore = RAIL_V;
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        end_case($sformatf("codes %0d and %0d, %0d cycles after core_ok rose", code_uv, code_ov, cycles));
    endtask

    // Every decision takes a flat time, whatever the overdrive. The cycle
    // count is printed and not judged, because the comparator of the budget
    // decides the 67 mV step of the qualify phase in about 0.1 us.
    task automatic case_flat_decision(input string name, input real delay_ns);
        int  cycles;
        bit  armed;
        real uv_fall = 0.0;
        real uv_rise = 0.0;
        real ov_fall = 0.0;
        real ov_rise = 0.0;

        begin_case(name);
        analog.integration_vns = 0.0;
        analog.output_delay_ns = delay_ns;
        offset_uv = 9.0e-3;
        offset_ov = -9.0e-3;
        restart(1'b0);
        check_calibration(1'b0, 1'b0, 1'b0, cycles, armed);
        if (armed) begin
            check_thresholds(UV, 1'b0, uv_fall, uv_rise);
            check_thresholds(OV, 1'b0, ov_fall, ov_rise);
        end
        analog.integration_vns = 0.2;
        analog.output_delay_ns = 100.0;
        end_case($sformatf("%0.0f ns decisions, codes %0d and %0d, %0d cycles not judged, UV fall %0.5f V, OV fall %0.5f V",
                           delay_ns, code_uv, code_ov, cycles, uv_fall, ov_fall));
    endtask

    // A stale low reading from the search must not qualify a low rail. With
    // a flat decision delay the comparator answers the tap only after
    // delay_ns, which the stale and qualify cycles must cover up to 1 us.
    task automatic case_stale_qualify(input string name, input real delay_ns);
        int cycles;
        bit armed;
        bit reached;
        bit stayed = 1'b1;

        begin_case(name);
        if (delay_ns > 0.0) begin
            analog.integration_vns = 0.0;
            analog.output_delay_ns = delay_ns;
        end
        offset_uv = -5.0e-3;
        offset_ov = 0.0;
        restart(1'b0);
        wait_state(SEARCH, 1, READY_LIMIT, reached);
        repeat (6) @(posedge clk);
        if (!reached || low !== 1'b0) fail("no low reading of 0 in the search to start from");
        assert_reset(1'b0);
        vcore = 1.06;
        repeat (3) @(posedge clk);
        release_reset();
        repeat (200) begin
            @(posedge clk);
            #1;
            if (stayed && (dut.state > QUALIFY || ready !== 1'b0 || search !== 1'b0)) begin
                fail($sformatf("qualified with the rail at 1.06 V, state %0d", dut.state));
                stayed = 1'b0;
            end
        end
        @(negedge clk);
        vcore = RAIL_V;
        release_edge = edges;
        check_calibration(1'b0, 1'b0, delay_ns <= 0.0, cycles, armed);
        analog.integration_vns = 0.2;
        analog.output_delay_ns = 100.0;
        end_case($sformatf("held 200 cycles, code %0d, ready %0d cycles after the rail rose", code_uv, cycles));
    endtask

    // a por_n pulse far shorter than a clock period
    task automatic case_short_por();
        int cycles;
        bit armed;

        begin_case("por_n_short_pulse");
        offset_uv = 3.5e-3;
        offset_ov = 3.5e-3;
        restart(1'b0);
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        @(negedge clk);
        #40;
        por_n = 1'b0;
        #20;
        check_reset_outputs("during a 20 ns por_n pulse");
        por_n = 1'b1;
        #1;
        check_reset_outputs("1 ns after a 20 ns por_n pulse");
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        end_case($sformatf("codes %0d and %0d, %0d cycles after the pulse", code_uv, code_ov, cycles));
    endtask

    // ------------------------------------------------------------------------
    // Over-voltage cases
    // ------------------------------------------------------------------------

    // The rail is over the OV threshold from the reset on. The OV channel is
    // not qualified, so the monitor calibrates and arms, and ov rises only
    // with ready.
    task automatic case_ov_rail_high_at_start();
        int cycles;
        int count;
        bit armed;
        bit released;
        bit cleared;

        begin_case("ov_rail_high_at_start");
        offset_uv = -5.0e-3;
        offset_ov = 7.0e-3;
        vcore     = OV_RAIL_V;
        restart(1'b0);
        wait_ready(READY_LIMIT, cycles, armed);
        if (!armed) begin
            fail("ready not raised");
            vcore = RAIL_V;
            end_case("not armed");
            return;
        end
        if (cycles > CAL_LIMIT) fail($sformatf("ready after %0d cycles, limit %0d", cycles, CAL_LIMIT));
        if (ov !== 1'b1) fail("ov not asserted as ready rose");
        check_code(UV, code_uv, offset_uv, 1'b0);
        check_code(OV, code_ov, offset_ov, 1'b0);

        @(negedge clk);
        vcore = RAIL_V;
        wait_high_b(10.0e3, cleared);
        wait_ov_release(4 * RELEASE_EDGES, count, released);
        if (!released || count != RELEASE_EDGES)
            fail($sformatf("ov released %0d edges after high_b rose", count));
        end_case($sformatf("codes %0d and %0d, %0d cycles, ov rose %0.3f ns after ready",
                           code_uv, code_ov, cycles, ov_rise_ns - ready_rise_ns));
    endtask

    // high_b held low from the reset: every OV search ends at 31, and ov
    // stays low until the third search has armed the monitor
    task automatic case_ov_high_b_stuck_low();
        int cycles;
        int count;
        bit armed;
        bit released;

        begin_case("ov_high_b_stuck_low");
        offset_uv         = 0.0;
        offset_ov         = 0.0;
        searches          = 0;
        high_b_forced_low = 1'b1;
        restart(1'b0);
        wait_ready(4 * READY_LIMIT, cycles, armed);
        if (!armed) fail("ready not raised");
        if (searches != 3) fail($sformatf("%0d searches, 3 expected", searches));
        if (cal_fail !== 1'b1) fail("cal_fail not raised");
        if (code_ov !== 5'd31) fail($sformatf("OV code %0d, 31 expected", code_ov));
        check_code(UV, code_uv, offset_uv, 1'b0);
        if (ov !== 1'b1) fail("ov not asserted once armed");

        @(negedge clk);
        high_b_forced_low = 1'b0;
        wait_ov_release(4 * RELEASE_EDGES, count, released);
        if (!released || count != RELEASE_EDGES)
            fail($sformatf("ov released %0d edges after high_b rose", count));
        end_case($sformatf("codes %0d and %0d, %0d searches, cal_fail %b, %0d cycles",
                           code_uv, code_ov, searches, cal_fail, cycles));
    endtask

    // With ov_en low the OV code stays at 16, ov stays low through a rail
    // over the OV threshold, and the model drives high_b unknown.
    task automatic case_ov_en_low();
        int    cycles;
        bit    armed;
        real   uv_fall;
        real   uv_rise;
        string detail;

        begin_case("ov_en_low");
        offset_uv = -5.0e-3;
        offset_ov = 20.0e-3;
        set_ov_en(1'b0);
        restart(1'b0);
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        if (armed) begin
            check_thresholds(UV, 1'b0, uv_fall, uv_rise);
            rail_over(10.0e3);
            #1000;
            if (ov !== 1'b0) fail("ov asserted with ov_en low");
        end
        if (ov_off !== 1'b1) fail("ov_off low with ov_en low");
        detail = $sformatf("codes %0d and %0d, %0d cycles, UV fall %0.5f V",
                           code_uv, code_ov, cycles, uv_fall);
        set_ov_en(1'b1);
        end_case(detail);
    endtask

    // With ov_en low a saturated OV decision causes no retry
    task automatic case_ov_en_low_stuck(input string name, input logic value);
        int    cycles;
        bit    armed;
        string detail;

        begin_case(name);
        offset_uv = 4.0e-3;
        offset_ov = 0.0;
        searches  = 0;
        set_ov_en(1'b0);
        if (value) high_b_forced_high = 1'b1;
        else       high_b_forced_low  = 1'b1;
        restart(1'b0);
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        if (searches != 1) fail($sformatf("%0d searches, 1 expected", searches));
        repeat (20) @(posedge clk);
        #1;
        if (ov !== 1'b0) fail("ov asserted with ov_en low");
        detail = $sformatf("high_b held %b, codes %0d and %0d, %0d searches, %0d cycles",
                           value, code_uv, code_ov, searches, cycles);
        high_b_forced_high = 1'b0;
        high_b_forced_low  = 1'b0;
        set_ov_en(1'b1);
        end_case(detail);
    endtask

    // ov falls exactly RELEASE_EDGES edges after high_b rises, and a second
    // excursion within the count restarts it
    task automatic case_ov_release(input string name, input bit again);
        int cycles;
        int count;
        bit armed;
        bit released;
        bit cleared;

        begin_case(name);
        offset_uv = 2.0e-3;
        offset_ov = -2.0e-3;
        restart(1'b0);
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        if (!armed) begin
            end_case("not armed");
            return;
        end

        rail_over(2000.0);
        wait_high_b(10.0e3, cleared);
        if (again) begin
            repeat (4) @(posedge clk);
            rail_over(2000.0);
            wait_high_b(10.0e3, cleared);
        end
        wait_ov_release(4 * RELEASE_EDGES, count, released);
        if (!released || count != RELEASE_EDGES)
            fail($sformatf("ov released %0d edges after high_b rose", count));
        if (rst_n !== 1'b1) fail("rst_n asserted by an over-voltage");
        end_case($sformatf("released %0d edges after high_b rose", count));
    endtask

    // a high_b pulse shorter than a cycle, away from the edges, while armed
    task automatic case_ov_glitch(input string name, input real width_ns);
        int cycles;
        int count;
        bit armed;
        bit released;

        begin_case(name);
        offset_uv = 0.0;
        offset_ov = 0.0;
        restart(1'b0);
        check_calibration(1'b0, 1'b0, 1'b1, cycles, armed);
        if (!armed) begin
            end_case("not armed");
            return;
        end

        @(negedge clk);
        #20;
        high_b_forced_low = 1'b1;
        #(width_ns);
        high_b_forced_low = 1'b0;
        #1;
        if (ov !== 1'b1) fail($sformatf("ov not asserted after a %0.0f ns pulse on high_b", width_ns));
        wait_ov_release(4 * RELEASE_EDGES, count, released);
        if (!released || count != RELEASE_EDGES)
            fail($sformatf("ov released %0d edges after the pulse", count));
        end_case($sformatf("%0.0f ns pulse, ov released %0d edges later", width_ns, count));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        // por_n falls after time 0, so that the asynchronous reset sees an edge
        #1;
        por_n = 1'b0;
        repeat (4) @(posedge clk);

        // UV offsets across the trim range
        case_offset("offset_m26p5mv",   -26.5e-3, 0.0, 1'b0, 1'b0);
        case_offset("offset_m20mv",     -20.0e-3, 0.0, 1'b0, 1'b0);
        case_offset("offset_m12p3mv",   -12.3e-3, 0.0, 1'b0, 1'b0);
        case_offset("offset_m5p55mv",    -5.55e-3, 0.0, 1'b0, 1'b0);
        case_offset("offset_0mv",         0.0,     0.0, 1'b0, 1'b0);
        case_offset("offset_p4mv",        4.0e-3,  0.0, 1'b0, 1'b0);
        case_offset("offset_p11p1mv",    11.1e-3,  0.0, 1'b0, 1'b0);
        case_offset("offset_p18p6mv",    18.6e-3,  0.0, 1'b0, 1'b0);
        case_offset("offset_p24mv",      24.0e-3,  0.0, 1'b0, 1'b0);
        case_offset("offset_p27p5mv",    27.5e-3,  0.0, 1'b0, 1'b0);
        case_offset("offset_half_step",  -0.92e-3, 0.0, 1'b1, 1'b0);

        // OV offsets across the trim range
        case_offset("ov_offset_m26p5mv",  0.0, -26.5e-3, 1'b0, 1'b0);
        case_offset("ov_offset_m20mv",    0.0, -20.0e-3, 1'b0, 1'b0);
        case_offset("ov_offset_m12p3mv",  0.0, -12.3e-3, 1'b0, 1'b0);
        case_offset("ov_offset_m5p55mv",  0.0,  -5.55e-3, 1'b0, 1'b0);
        case_offset("ov_offset_p4mv",     0.0,   4.0e-3,  1'b0, 1'b0);
        case_offset("ov_offset_p11p1mv",  0.0,  11.1e-3,  1'b0, 1'b0);
        case_offset("ov_offset_p18p6mv",  0.0,  18.6e-3,  1'b0, 1'b0);
        case_offset("ov_offset_p24mv",    0.0,  24.0e-3,  1'b0, 1'b0);
        case_offset("ov_offset_p27p5mv",  0.0,  27.5e-3,  1'b0, 1'b0);
        case_offset("ov_offset_half_step", 0.0, -0.92e-3, 1'b0, 1'b1);

        // both channels offset at once
        case_offset("both_offset_m26p5mv_p27p5mv", -26.5e-3,  27.5e-3, 1'b0, 1'b0);
        case_offset("both_offset_p27p5mv_m26p5mv",  27.5e-3, -26.5e-3, 1'b0, 1'b0);
        case_offset("both_offset_m12p3mv_m12p3mv", -12.3e-3, -12.3e-3, 1'b0, 1'b0);
        case_offset("both_offset_p11p1mv_m5p55mv",  11.1e-3,  -5.55e-3, 1'b0, 1'b0);
        case_offset("both_offset_half_step",        -0.92e-3, -0.92e-3, 1'b1, 1'b1);

        // offsets at and beyond the ends of the range
        case_saturated("saturated_p29mv",     29.0e-3,   7.0e-3,  0, -1);
        case_saturated("saturated_p40mv",     40.0e-3,   7.0e-3,  0, -1);
        case_saturated("saturated_p60mv",     60.0e-3,   7.0e-3,  0, -1);
        case_saturated("saturated_m28mv",    -28.0e-3,   7.0e-3, 31, -1);
        case_saturated("saturated_m40mv",    -40.0e-3,   7.0e-3, 31, -1);
        case_saturated("saturated_m60mv",    -60.0e-3,   7.0e-3, 31, -1);
        case_saturated("ov_saturated_p29mv",  -7.0e-3,  29.0e-3, -1,  0);
        case_saturated("ov_saturated_p40mv",  -7.0e-3,  40.0e-3, -1,  0);
        case_saturated("ov_saturated_p60mv",  -7.0e-3,  60.0e-3, -1,  0);
        case_saturated("ov_saturated_m28mv",  -7.0e-3, -28.0e-3, -1, 31);
        case_saturated("ov_saturated_m40mv",  -7.0e-3, -40.0e-3, -1, 31);
        case_saturated("ov_saturated_m60mv",  -7.0e-3, -60.0e-3, -1, 31);
        case_saturated("both_saturated_p40mv_m40mv", 40.0e-3, -40.0e-3,  0, 31);
        case_saturated("both_saturated_m40mv_p40mv", -40.0e-3, 40.0e-3, 31,  0);
        case_retry_then_pass(UV);
        case_retry_then_pass(OV);
        case_attempts_cleared(UV);
        case_attempts_cleared(OV);

        // reset in every state, by por_n and by core_ok, both channels running
        for (int source = 0; source < 2; source++) begin
            case_reset_in(source[0], IDLE, -2, "SYNC", 1'b0);
            case_reset_in(source[0], IDLE, -1, "IDLE", 1'b0);
            case_reset_in(source[0], QUALIFY, -1, "QUALIFY", 1'b0);
            case_reset_in(source[0], BREAK, -1, "BREAK", 1'b0);
            for (int bit_index = 4; bit_index >= 0; bit_index--)
                case_reset_in(source[0], SEARCH, bit_index, $sformatf("SEARCH_bit%0d", bit_index), 1'b0);
            case_reset_in(source[0], RECONNECT, -1, "RECONNECT", 1'b0);
            case_reset_in(source[0], RETRY, -1, "RETRY", 1'b0);
            case_reset_in(source[0], RETRY, -1, "RETRY_by_ov", 1'b1);
            case_reset_in(source[0], ARMED, -1, "ARMED", 1'b0);
            case_reset_in(source[0], ARMED, -1, "ARMED_ov_asserted", 1'b1);
        end

        // low held high in qualification
        case_low_held("low_stuck_in_qualify", 1'b0);
        case_low_held("rail_low_in_qualify", 1'b1);

        // reset and over-voltage without a clock
        case_no_clock("no_clock_brownout", 0);
        case_no_clock("no_clock_collapse", 1);
        case_no_clock("no_clock_por", 2);
        case_no_clock("no_clock_ov", 3);

        // release count and supply events
        case_release_restart();
        case_supply_in_search("avdd_dip_in_search", 1'b1);
        case_supply_in_search("rail_collapse_in_search", 1'b0);

        case_stale_qualify("rail_low_after_reset_in_search", 0.0);
        case_stale_qualify("rail_low_after_reset_in_search_0u9", 900.0);
        case_short_por();

        // over-voltage flag
        case_ov_rail_high_at_start();
        case_ov_high_b_stuck_low();
        case_ov_en_low();
        case_ov_en_low_stuck("ov_en_low_high_b_stuck_high", 1'b1);
        case_ov_en_low_stuck("ov_en_low_high_b_stuck_low", 1'b0);
        case_ov_release("ov_release_8_edges", 1'b0);
        case_ov_release("ov_release_restart", 1'b1);
        case_ov_glitch("ov_glitch_40ns", 40.0);
        case_ov_glitch("ov_glitch_1ns", 1.0);

        // comparator margin
        case_flat_decision("decision_flat_1u1", 1100.0);
        case_flat_decision("decision_flat_1u4", 1400.0);

        case_name = "end";
        $display("end of bench: %0d cases", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
