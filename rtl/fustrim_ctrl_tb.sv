// ----------------------------------------------------------------------------
// fustrim_ctrl_tb.sv    Self-checking testbench of the control logic
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fustrim_ctrl_tb;

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real CLOCK_NS        = 250.0;
    localparam real VREF_V          = 0.6;
    localparam real STEP_V          = 7.4e3 * 0.25e-6;
    localparam real RAIL_STEP_V     = STEP_V * 9.0 / 5.0;
    localparam real TARGET_V        = 1.080;
    localparam real RAIL_V          = 1.2;
    localparam real AVDD_V          = 3.3;
    localparam int  CAL_LIMIT       = 64;
    localparam int  READY_LIMIT     = 400;
    localparam int  RELEASE_EDGES   = 8;
    localparam real HYSTERESIS_V    = 6.0 * RAIL_STEP_V;

    // 0.2 mV of comparator resolution within a bit, at the comparator
    localparam real RESOLUTION_V    = 0.2e-3;

    // The rail is ramped at 0.1 mV/us across the trip. The first stage then
    // lags by sqrt(2 * 0.2 mV us / 0.056 mV/us) = 2.7 us, or 0.27 mV at the
    // rail, and the output delay adds 0.01 mV. Each trip may read up to
    // RAMP_LAG_V beyond the static one, away from the other.
    localparam real RAMP_V_PER_NS   = 0.1e-3 / 1.0e3;
    localparam real RAMP_TICK_NS    = 10.0;
    localparam real RAMP_SPAN_V     = 12.0e-3;
    localparam real RAMP_LAG_V      = 0.35e-3;

    // simulated time, a count that ends a hung run
    localparam real TIME_LIMIT_NS   = 40.0e6;

    // sequencer encoding of fustrim_ctrl
    localparam logic [2:0] IDLE      = 3'd0;
    localparam logic [2:0] QUALIFY   = 3'd1;
    localparam logic [2:0] BREAK     = 3'd2;
    localparam logic [2:0] SEARCH    = 3'd3;
    localparam logic [2:0] RECONNECT = 3'd4;
    localparam logic [2:0] RETRY     = 3'd5;
    localparam logic [2:0] ARMED     = 3'd6;

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    logic clk            = 1'b0;
    logic clock_on       = 1'b1;
    logic por_n;
    logic core_ok_forced = 1'b1;
    logic low_stuck      = 1'b0;

    real vcore  = RAIL_V;
    real avdd   = AVDD_V;
    real vref   = VREF_V;
    real offset = 0.0;

    always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------------------
    // Logic and analog model
    // ------------------------------------------------------------------------

    logic       low_model;
    logic       core_ok_model;
    logic       low;
    logic       core_ok;
    logic       rst_n;
    logic       ready;
    logic       cal_fail;
    logic [4:0] trim;
    logic       sel_div;
    logic       sel_ref;
    logic       hyst_en;
    logic       search;

    assign low     = low_model | low_stuck;
    assign core_ok = core_ok_model & core_ok_forced;

    fustrim_ctrl dut (
        .clk      (clk),
        .por_n    (por_n),
        .core_ok  (core_ok),
        .low      (low),
        .rst_n    (rst_n),
        .ready    (ready),
        .cal_fail (cal_fail),
        .trim     (trim),
        .sel_div  (sel_div),
        .sel_ref  (sel_ref),
        .hyst_en  (hyst_en),
        .search   (search)
    );

    fustrim_analog_model analog (
        .vcore   (vcore),
        .avdd    (avdd),
        .vref    (vref),
        .offset  (offset),
        .trim    (trim),
        .sel_div (sel_div),
        .sel_ref (sel_ref),
        .hyst_en (hyst_en),
        .search  (search),
        .low     (low_model),
        .core_ok (core_ok_model)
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
    // Edge count and release monitor
    // ------------------------------------------------------------------------

    // unsafe_edge is the last edge at which low was high or ready was low.
    // rst_n must rise exactly RELEASE_EDGES edges later, never before.
    int edges        = 0;
    int unsafe_edge  = 0;
    int release_edge = 0;

    logic reset_released;
    assign reset_released = por_n & core_ok;

    always @(posedge clk) begin
        edges++;
        if (low !== 1'b0 || ready !== 1'b1) unsafe_edge = edges;
    end

    always @(low or ready)
        if (low !== 1'b0 || ready !== 1'b1) unsafe_edge = edges;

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

    // rst_n follows low without a clock
    real rst_fall_ns = 0.0;

    always @(negedge rst_n) rst_fall_ns = $realtime;

    always @(posedge low) begin
        #1;
        if (rst_n !== 1'b0) fail("rst_n not asserted 1 ns after low rose");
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
    // Expected results
    // ------------------------------------------------------------------------

    function automatic real threshold_of(input int code, input real offset_v);
        return (VREF_V + STEP_V * (code - 16) + offset_v) * 9.0 / 5.0;
    endfunction

    function automatic real threshold_error(input int code, input real offset_v);
        real error = threshold_of(code, offset_v) - TARGET_V;
        return (error < 0.0) ? -error : error;
    endfunction

    function automatic int nearest_code(input real offset_v);
        int best = 0;
        for (int code = 1; code < 32; code++)
            if (threshold_error(code, offset_v) < threshold_error(best, offset_v)) best = code;
        return best;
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

    task automatic check_reset_outputs(input string when);
        logic [11:0] outputs;
        outputs = {rst_n, ready, cal_fail, trim, sel_div, sel_ref, hyst_en, search};
        if (outputs !== {3'b000, 5'd16, 4'b0000})
            fail($sformatf("%s: rst_n ready cal_fail %b%b%b, trim %b, sel_div sel_ref hyst_en search %b%b%b%b, not the reset values",
                           when, rst_n, ready, cal_fail, trim, sel_div, sel_ref, hyst_en, search));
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

    // searches are counted on the rising edge of search
    int searches = 0;

    always @(posedge search) searches++;

    // ------------------------------------------------------------------------
    // Calibration checks
    // ------------------------------------------------------------------------

    // ready within CAL_LIMIT cycles of the reset release, no cal_fail, the
    // code nearest the target and rst_n released no earlier than
    // RELEASE_EDGES edges later. A code next to the nearest is accepted only
    // where the comparator cannot resolve the bit (tie).
    task automatic check_calibration(input real offset_v, input bit tie, input bit timed,
                                     output int cycles, output bit armed);
        int expected;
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

        expected = nearest_code(offset_v);
        if (trim !== 5'(expected)) begin
            if (!tie || (int'(trim) - expected > 1) || (expected - int'(trim) > 1))
                fail($sformatf("code %0d, nearest %0d", trim, expected));
            else if (threshold_error(int'(trim), offset_v) > RAIL_STEP_V / 2.0 + RESOLUTION_V * 9.0 / 5.0)
                fail($sformatf("code %0d leaves %0.3f mV, beyond the quantisation and resolution",
                               trim, threshold_error(int'(trim), offset_v) * 1.0e3));
        end

        // The monitor judges the exact edge, which comes later than this one
        // when low is still settling from the search as ready rises.
        wait_release(4 * RELEASE_EDGES, count, released);
        if (!released)
            fail($sformatf("rst_n not released within %0d edges of ready", 4 * RELEASE_EDGES));
        else if (count < RELEASE_EDGES)
            fail($sformatf("rst_n released %0d edges after ready", count));
    endtask

    // ramp the rail down and back up at RAMP_V_PER_NS and read low
    task automatic measure_thresholds(output real fall_v, output real rise_v, output bit found);
        real start_v = TARGET_V + RAMP_SPAN_V;
        real stop_v  = TARGET_V - RAMP_SPAN_V;
        int  count;
        bit  released;

        found  = 1'b0;
        fall_v = 0.0;
        rise_v = 0.0;
        vcore  = start_v;
        #5000;
        if (low !== 1'b0) begin
            fail($sformatf("low high at %0.4f V before the falling ramp", start_v));
            vcore = RAIL_V;
            return;
        end

        while (low === 1'b0 && vcore > stop_v) begin
            #(RAMP_TICK_NS);
            vcore = vcore - RAMP_V_PER_NS * RAMP_TICK_NS;
        end
        if (low !== 1'b1) begin
            fail($sformatf("no falling trip above %0.4f V", stop_v));
            vcore = RAIL_V;
            return;
        end
        fall_v = vcore;
        #1;
        if (rst_n !== 1'b0) fail("rst_n not asserted as low rose on the falling ramp");

        while (low === 1'b1 && vcore < start_v + HYSTERESIS_V) begin
            #(RAMP_TICK_NS);
            vcore = vcore + RAMP_V_PER_NS * RAMP_TICK_NS;
        end
        if (low !== 1'b0) begin
            fail($sformatf("no rising trip below %0.4f V", start_v + HYSTERESIS_V));
            vcore = RAIL_V;
            return;
        end
        rise_v = vcore;
        found  = 1'b1;

        wait_release(4 * RELEASE_EDGES, count, released);
        if (!released || count != RELEASE_EDGES)
            fail($sformatf("rst_n released %0d edges after low fell on the rising ramp", count));
        vcore = RAIL_V;
    endtask

    task automatic check_thresholds(input bit tie, output real fall_v, output real rise_v);
        bit  found;
        real allowed;

        measure_thresholds(fall_v, rise_v, found);
        if (!found) return;

        allowed = RAIL_STEP_V / 2.0 + (tie ? RESOLUTION_V * 9.0 / 5.0 : 0.0);
        if (fall_v > TARGET_V + allowed || fall_v < TARGET_V - allowed - RAMP_LAG_V)
            fail($sformatf("falling threshold %0.4f V, outside %0.4f V within %0.2f mV",
                           fall_v, TARGET_V, allowed * 1.0e3));
        if (rise_v - fall_v > HYSTERESIS_V + 2.0 * RAMP_LAG_V || rise_v - fall_v < HYSTERESIS_V)
            fail($sformatf("hysteresis %0.2f mV, six units are %0.2f mV",
                           (rise_v - fall_v) * 1.0e3, HYSTERESIS_V * 1.0e3));
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic case_offset(input string name, input real offset_v, input bit tie);
        int  cycles;
        bit  armed;
        real fall_v;
        real rise_v;

        begin_case(name);
        offset = offset_v;
        restart(1'b0);
        check_calibration(offset_v, tie, 1'b1, cycles, armed);
        if (!armed) begin
            end_case("not armed");
            return;
        end
        check_thresholds(tie, fall_v, rise_v);
        end_case($sformatf("offset %0.2f mV, code %0d, %0d cycles, fall %0.5f V, rise %0.5f V",
                           offset_v * 1.0e3, trim, cycles, fall_v, rise_v));
    endtask

    // Three searches that end at code 0 or 31, then cal_fail. cal_fail must
    // stay low at the end of the first two.
    task automatic case_saturated(input string name, input real offset_v, input int end_code);
        int   cycles;
        logic searching = 1'b0;

        begin_case(name);
        offset   = offset_v;
        searches = 0;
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

        if (ready !== 1'b1) begin
            fail($sformatf("ready not raised within %0d cycles", 4 * READY_LIMIT));
        end else begin
            if (searches != 3) fail($sformatf("%0d searches before arming, 3 expected", searches));
            if (cal_fail !== 1'b1) fail("cal_fail not raised");
            if (trim !== 5'(end_code)) fail($sformatf("code %0d, saturated at %0d expected", trim, end_code));
            if (hyst_en !== 1'b1) fail("hysteresis not enabled");
        end
        end_case($sformatf("offset %0.2f mV, code %0d, %0d searches, cal_fail %b, %0d cycles",
                           offset_v * 1.0e3, trim, searches, cal_fail, cycles));
    endtask

    task automatic case_retry_then_pass();
        int cycles;
        bit armed;
        bit reached;

        begin_case("retry_then_pass");
        offset   = 40.0e-3;
        searches = 0;
        restart(1'b0);
        wait_state(RETRY, -1, READY_LIMIT, reached);
        if (!reached) fail("RETRY not reached");
        offset = 4.0e-3;
        check_calibration(offset, 1'b0, 1'b0, cycles, armed);
        if (searches != 2) fail($sformatf("%0d searches, 2 expected", searches));
        end_case($sformatf("code %0d after %0d searches, %0d cycles", trim, searches, cycles));
    endtask

    task automatic case_attempts_cleared();
        int cycles;
        bit armed;
        bit reached;

        begin_case("attempts_cleared_by_reset");
        offset = 40.0e-3;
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

    // reset asserted mid-cycle in a state, outputs back at once, then a full calibration
    task automatic case_reset_in(input bit by_core_ok, input logic [2:0] target, input int target_bit,
                                 input string state_name);
        string source = by_core_ok ? "core_ok" : "por_n";
        int    cycles;
        int    edge_count;
        bit    armed;
        bit    reached;

        begin_case($sformatf("%s_in_%s", source, state_name));
        offset = (target == RETRY) ? 40.0e-3 : -5.0e-3;
        restart(1'b0);

        if (target == ARMED) begin
            check_calibration(offset, 1'b0, 1'b1, cycles, armed);
            reached = armed;
        end else if (target == IDLE && target_bit == -2) begin
            @(posedge clk);
            #1;
            reached = (dut.run_n === 1'b0 && dut.por_sync === 2'b01);
        end else begin
            wait_state(target, target_bit, READY_LIMIT, reached);
        end
        if (!reached) begin
            fail($sformatf("%s not reached", state_name));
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

        offset = -5.0e-3;
        release_reset();
        check_calibration(offset, 1'b0, 1'b1, cycles, armed);
        end_case($sformatf("reset at %0.3f us, code %0d, %0d cycles after release",
                           $realtime / 1.0e3, trim, cycles));
    endtask

    // low held high through qualification: never ready, never released
    task automatic case_low_held(input string name, input bit by_rail);
        int  cycles;
        bit  armed;
        bit  stayed = 1'b1;

        begin_case(name);
        offset = 0.0;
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
        check_calibration(offset, 1'b0, 1'b1, cycles, armed);
        end_case($sformatf("held 400 cycles, code %0d, ready %0d cycles after low fell", trim, cycles));
    endtask

    // clock stopped in ARMED, then a brown-out, a rail collapse or por_n
    task automatic case_no_clock(input string name, input int kind);
        int  cycles;
        int  count;
        bit  armed;
        bit  released;
        real drop_ns;

        begin_case(name);
        offset = 3.5e-3;
        restart(1'b0);
        check_calibration(offset, 1'b0, 1'b1, cycles, armed);
        if (!armed) begin
            end_case("not armed");
            return;
        end

        stop_clock();
        #1000;
        drop_ns = $realtime;
        case (kind)
            0: vcore = 1.05;
            1: vcore = 0.90;
            2: por_n = 1'b0;
        endcase
        #3000;
        if (rst_n !== 1'b0)
            fail("rst_n not asserted 3 us after the event with the clock stopped");
        else if (rst_fall_ns - drop_ns > 1500.0)
            fail($sformatf("rst_n fell %0.3f us after the event", (rst_fall_ns - drop_ns) / 1.0e3));
        if (kind != 0) check_reset_outputs("clock stopped");

        vcore = RAIL_V;
        por_n = 1'b1;
        #5000;
        if (rst_n !== 1'b0) fail("rst_n released with the clock stopped");

        start_clock();
        if (kind == 0) begin
            wait_release(4 * RELEASE_EDGES, count, released);
            if (!released || count != RELEASE_EDGES)
                fail($sformatf("rst_n released %0d edges after the clock started", count));
            if (ready !== 1'b1) fail("ready lost in a brown-out");
        end else begin
            release_edge = edges;
            check_calibration(offset, 1'b0, 1'b1, cycles, armed);
        end
        end_case($sformatf("rst_n fell %0.0f ns after the event, code %0d", rst_fall_ns - drop_ns, trim));
    endtask

    // a short dip during the release count restarts it
    task automatic case_release_restart();
        int  cycles;
        int  count;
        bit  armed;
        bit  released;

        begin_case("release_restart");
        offset = 0.0;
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
        offset = 7.0e-3;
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
        check_calibration(offset, 1'b0, 1'b1, cycles, armed);
        end_case($sformatf("code %0d, %0d cycles after core_ok rose", trim, cycles));
    endtask

    // Every decision takes a flat time, whatever the overdrive. The cycle
    // count is printed and not judged, because the comparator of the budget
    // decides the 67 mV step of the qualify phase in about 0.1 us.
    task automatic case_flat_decision(input string name, input real delay_ns);
        int  cycles;
        bit  armed;
        real fall_v = 0.0;
        real rise_v = 0.0;

        begin_case(name);
        analog.integration_vns = 0.0;
        analog.output_delay_ns = delay_ns;
        offset = 9.0e-3;
        restart(1'b0);
        check_calibration(offset, 1'b0, 1'b0, cycles, armed);
        if (armed) check_thresholds(1'b0, fall_v, rise_v);
        analog.integration_vns = 0.2;
        analog.output_delay_ns = 100.0;
        end_case($sformatf("%0.0f ns decisions, code %0d, %0d cycles not judged, fall %0.5f V",
                           delay_ns, trim, cycles, fall_v));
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
        offset = -5.0e-3;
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
        check_calibration(offset, 1'b0, delay_ns <= 0.0, cycles, armed);
        analog.integration_vns = 0.2;
        analog.output_delay_ns = 100.0;
        end_case($sformatf("held 200 cycles, code %0d, ready %0d cycles after the rail rose", trim, cycles));
    endtask

    // a por_n pulse far shorter than a clock period
    task automatic case_short_por();
        int cycles;
        bit armed;

        begin_case("por_n_short_pulse");
        offset = 3.5e-3;
        restart(1'b0);
        check_calibration(offset, 1'b0, 1'b1, cycles, armed);
        @(negedge clk);
        #40;
        por_n = 1'b0;
        #20;
        check_reset_outputs("during a 20 ns por_n pulse");
        por_n = 1'b1;
        #1;
        check_reset_outputs("1 ns after a 20 ns por_n pulse");
        check_calibration(offset, 1'b0, 1'b1, cycles, armed);
        end_case($sformatf("code %0d, %0d cycles after the pulse", trim, cycles));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        // por_n falls after time 0, so that the asynchronous reset sees an edge
        #1;
        por_n = 1'b0;
        repeat (4) @(posedge clk);

        // offsets across the trim range
        case_offset("offset_m26p5mv",  -26.5e-3, 1'b0);
        case_offset("offset_m20mv",    -20.0e-3, 1'b0);
        case_offset("offset_m12p3mv",  -12.3e-3, 1'b0);
        case_offset("offset_m5p55mv",   -5.55e-3, 1'b0);
        case_offset("offset_0mv",        0.0,     1'b0);
        case_offset("offset_p4mv",       4.0e-3,  1'b0);
        case_offset("offset_p11p1mv",   11.1e-3,  1'b0);
        case_offset("offset_p18p6mv",   18.6e-3,  1'b0);
        case_offset("offset_p24mv",     24.0e-3,  1'b0);
        case_offset("offset_p27p5mv",   27.5e-3,  1'b0);
        case_offset("offset_half_step", -0.92e-3, 1'b1);

        // offsets at and beyond the ends of the range
        case_saturated("saturated_p29mv",  29.0e-3,  0);
        case_saturated("saturated_p40mv",  40.0e-3,  0);
        case_saturated("saturated_p60mv",  60.0e-3,  0);
        case_saturated("saturated_m28mv", -28.0e-3, 31);
        case_saturated("saturated_m40mv", -40.0e-3, 31);
        case_saturated("saturated_m60mv", -60.0e-3, 31);
        case_retry_then_pass();
        case_attempts_cleared();

        // reset in every state, by por_n and by core_ok
        for (int source = 0; source < 2; source++) begin
            case_reset_in(source[0], IDLE, -2, "SYNC");
            case_reset_in(source[0], IDLE, -1, "IDLE");
            case_reset_in(source[0], QUALIFY, -1, "QUALIFY");
            case_reset_in(source[0], BREAK, -1, "BREAK");
            for (int bit_index = 4; bit_index >= 0; bit_index--)
                case_reset_in(source[0], SEARCH, bit_index, $sformatf("SEARCH_bit%0d", bit_index));
            case_reset_in(source[0], RECONNECT, -1, "RECONNECT");
            case_reset_in(source[0], RETRY, -1, "RETRY");
            case_reset_in(source[0], ARMED, -1, "ARMED");
        end

        // low held high in qualification
        case_low_held("low_stuck_in_qualify", 1'b0);
        case_low_held("rail_low_in_qualify", 1'b1);

        // reset without a clock
        case_no_clock("no_clock_brownout", 0);
        case_no_clock("no_clock_collapse", 1);
        case_no_clock("no_clock_por", 2);

        // release count and supply events
        case_release_restart();
        case_supply_in_search("avdd_dip_in_search", 1'b1);
        case_supply_in_search("rail_collapse_in_search", 1'b0);

        case_stale_qualify("rail_low_after_reset_in_search", 0.0);
        case_stale_qualify("rail_low_after_reset_in_search_0u9", 900.0);
        case_short_por();

        // comparator margin
        case_flat_decision("decision_flat_1u1", 1100.0);
        case_flat_decision("decision_flat_1u4", 1400.0);

        case_name = "end";
        $display("end of bench: %0d cases", cases);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
