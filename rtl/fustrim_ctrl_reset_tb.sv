// ----------------------------------------------------------------------------
// fustrim_ctrl_reset_tb.sv    Unknown outputs of the logic around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fustrim_ctrl_reset_tb;

    localparam real CLOCK_NS = 250.0;
    localparam int  COPIES   = 4;
    localparam int  OUTPUTS  = 19;

    // ------------------------------------------------------------------------
    // Copies under test
    // ------------------------------------------------------------------------

    // Every input and flip-flop starts unknown, except ov_en. It is a static
    // strap and ov_off follows it without a flip-flop, so an unknown ov_en
    // would leave ov_off unknown whatever the reset. Copies 0 and 1 run with
    // ov_en high, copies 2 and 3 with it low. Copies 0 and 2 are reset by
    // por_n and copies 1 and 3 by core_ok, while the clock and the other
    // inputs are still x.
    logic               clk     [COPIES];
    logic               por_n   [COPIES];
    logic               core_ok [COPIES];
    logic               low     [COPIES];
    logic               high_b  [COPIES];
    logic               ov_en   [COPIES] = '{1'b1, 1'b1, 1'b0, 1'b0};
    logic [OUTPUTS-1:0] outputs [COPIES];

    string source [COPIES] = '{"por_n", "core_ok", "por_n", "core_ok"};

    for (genvar copy = 0; copy < COPIES; copy++) begin : logic_copy
        fustrim_ctrl dut (
            .clk      (clk[copy]),
            .por_n    (por_n[copy]),
            .core_ok  (core_ok[copy]),
            .low      (low[copy]),
            .high_b   (high_b[copy]),
            .ov_en    (ov_en[copy]),
            .rst_n    (outputs[copy][18]),
            .ready    (outputs[copy][17]),
            .ov       (outputs[copy][16]),
            .cal_fail (outputs[copy][15]),
            .code_uv  (outputs[copy][14:10]),
            .code_ov  (outputs[copy][9:5]),
            .sel_div  (outputs[copy][4]),
            .sel_ref  (outputs[copy][3]),
            .hyst_en  (outputs[copy][2]),
            .search   (outputs[copy][1]),
            .ov_off   (outputs[copy][0])
        );
    end

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------

    string names [OUTPUTS] = '{"ov_off", "search", "hyst_en", "sel_ref", "sel_div",
                               "code_ov[0]", "code_ov[1]", "code_ov[2]", "code_ov[3]", "code_ov[4]",
                               "code_uv[0]", "code_uv[1]", "code_uv[2]", "code_uv[3]", "code_uv[4]",
                               "cal_fail", "ov", "ready", "rst_n"};

    int unknown_outputs = 0;
    int checks          = 0;

    task automatic count_unknown(input string when);
        int    unknown;
        string list;

        for (int copy = 0; copy < COPIES; copy++) begin
            unknown = 0;
            list    = "";
            for (int index = OUTPUTS - 1; index >= 0; index--)
                if (outputs[copy][index] === 1'bx || outputs[copy][index] === 1'bz) begin
                    unknown++;
                    list = {list, " ", names[index]};
                end
            unknown_outputs += unknown;
            checks++;
            if (unknown == 0)
                $display("check %s ov_en %b, %s: 0 unknown", source[copy], ov_en[copy], when);
            else
                $display("check %s ov_en %b, %s: %0d unknown:%s", source[copy], ov_en[copy], when,
                         unknown, list);
        end
    endtask

    task automatic clock_edges(input int count);
        repeat (count) begin
            #(CLOCK_NS / 2.0);
            for (int copy = 0; copy < COPIES; copy++) clk[copy] = 1'b1;
            #(CLOCK_NS / 2.0);
            for (int copy = 0; copy < COPIES; copy++) clk[copy] = 1'b0;
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    // After the release low stays 0 and high_b 1, so both searches saturate
    // and the copies arm with cal_fail after three of them.
    initial begin
        #10;
        for (int copy = 0; copy < COPIES; copy++)
            if (source[copy] == "por_n") por_n[copy]   = 1'b0;
            else                         core_ok[copy] = 1'b0;
        #10;
        count_unknown("asserted, other inputs unknown");

        for (int copy = 0; copy < COPIES; copy++) begin
            clk[copy]    = 1'b0;
            low[copy]    = 1'b0;
            high_b[copy] = 1'b1;
            if (source[copy] == "por_n") core_ok[copy] = 1'b1;
            else                         por_n[copy]   = 1'b1;
        end
        clock_edges(4);
        count_unknown("asserted, inputs known, 4 clock edges");

        #(CLOCK_NS / 4.0);
        for (int copy = 0; copy < COPIES; copy++) begin
            por_n[copy]   = 1'b1;
            core_ok[copy] = 1'b1;
        end
        clock_edges(8);
        count_unknown("released, 8 clock edges");

        clock_edges(200);
        count_unknown("released, 208 clock edges");

        $display("end of reset test: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
