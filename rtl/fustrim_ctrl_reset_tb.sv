// ----------------------------------------------------------------------------
// fustrim_ctrl_reset_tb.sv    Unknown outputs of the logic around reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module fustrim_ctrl_reset_tb;

    localparam real CLOCK_NS = 250.0;
    localparam int  COPIES   = 2;

    // ------------------------------------------------------------------------
    // Copies under test
    // ------------------------------------------------------------------------

    // Every input and flip-flop starts unknown. Copy 0 is reset by por_n and
    // copy 1 by core_ok, while the clock and the other inputs are still x.
    logic        clk     [COPIES];
    logic        por_n   [COPIES];
    logic        core_ok [COPIES];
    logic        low     [COPIES];
    logic [11:0] outputs [COPIES];

    string source [COPIES] = '{"por_n", "core_ok"};

    for (genvar copy = 0; copy < COPIES; copy++) begin : logic_copy
        fustrim_ctrl dut (
            .clk      (clk[copy]),
            .por_n    (por_n[copy]),
            .core_ok  (core_ok[copy]),
            .low      (low[copy]),
            .rst_n    (outputs[copy][11]),
            .ready    (outputs[copy][10]),
            .cal_fail (outputs[copy][9]),
            .trim     (outputs[copy][8:4]),
            .sel_div  (outputs[copy][3]),
            .sel_ref  (outputs[copy][2]),
            .hyst_en  (outputs[copy][1]),
            .search   (outputs[copy][0])
        );
    end

    // ------------------------------------------------------------------------
    // Unknown count
    // ------------------------------------------------------------------------

    string names [12] = '{"search", "hyst_en", "sel_ref", "sel_div", "trim[0]", "trim[1]",
                          "trim[2]", "trim[3]", "trim[4]", "cal_fail", "ready", "rst_n"};

    int unknown_outputs = 0;
    int checks          = 0;

    task automatic count_unknown(input string when);
        int    unknown;
        string list;

        for (int copy = 0; copy < COPIES; copy++) begin
            unknown = 0;
            list    = "";
            for (int index = 11; index >= 0; index--)
                if (outputs[copy][index] === 1'bx || outputs[copy][index] === 1'bz) begin
                    unknown++;
                    list = {list, " ", names[index]};
                end
            unknown_outputs += unknown;
            checks++;
            if (unknown == 0)
                $display("check %s %s: 0 unknown", source[copy], when);
            else
                $display("check %s %s: %0d unknown:%s", source[copy], when, unknown, list);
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

    initial begin
        #10;
        por_n[0]   = 1'b0;
        core_ok[1] = 1'b0;
        #10;
        count_unknown("asserted, other inputs unknown");

        for (int copy = 0; copy < COPIES; copy++) begin
            clk[copy] = 1'b0;
            low[copy] = 1'b0;
        end
        core_ok[0] = 1'b1;
        por_n[1]   = 1'b1;
        clock_edges(4);
        count_unknown("asserted, inputs known, 4 clock edges");

        #(CLOCK_NS / 4.0);
        por_n[0]   = 1'b1;
        core_ok[1] = 1'b1;
        clock_edges(8);
        count_unknown("released, 8 clock edges");

        clock_edges(200);
        count_unknown("released, 208 clock edges");

        $display("end of reset test: %0d checks", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
