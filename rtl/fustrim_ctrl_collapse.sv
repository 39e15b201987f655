// ----------------------------------------------------------------------------
// fustrim_ctrl_collapse.sv    d_cosim wrapper that scrambles the logic state
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// RTL in d_cosim keeps its state through a core rail collapse, where the
// flip-flops would not. A rising scramble bit loads the state they could wake
// in: armed with codes 3 (UV) and 28 (OV), ready high, cal_fail low and ov
// asserted. Flip-flops held in asynchronous reset cannot wake with any other
// state, so nothing is loaded while the reset is asserted.
module fustrim_ctrl_collapse (
    input  logic [6:0]  stimulus,
    output logic [18:0] response
);

    fustrim_ctrl_cosim wrapper (
        .stimulus (stimulus[6:1]),
        .response (response)
    );

    always @(posedge stimulus[0]) if (wrapper.control.reset_n) begin
        wrapper.control.por_sync      = 2'b11;
        wrapper.control.low_sync      = 2'b00;
        wrapper.control.high_b_sync   = 2'b00;
        wrapper.control.state         = wrapper.control.ARMED;
        wrapper.control.count         = 4'd0;
        wrapper.control.bit_index     = 3'd0;
        wrapper.control.attempts      = 2'd0;
        wrapper.control.code_uv       = 5'd3;
        wrapper.control.code_ov       = 5'd28;
        wrapper.control.sel_div       = 1'b1;
        wrapper.control.sel_ref       = 1'b0;
        wrapper.control.hyst_en       = 1'b1;
        wrapper.control.search        = 1'b0;
        wrapper.control.ready         = 1'b1;
        wrapper.control.cal_fail      = 1'b0;
        wrapper.control.release_chain = '1;
        wrapper.control.ov_chain      = '0;
    end

endmodule
