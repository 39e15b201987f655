// ----------------------------------------------------------------------------
// fustrim_ctrl_cosim.sv    Vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim hands Icarus one input and one output vector, most significant
// node first, because vlnggen reorders separate ports
module fustrim_ctrl_cosim (
    input  logic [5:0]  stimulus,
    output logic [18:0] response
);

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

    fustrim_ctrl control (
        .clk      (stimulus[5]),
        .por_n    (stimulus[4]),
        .core_ok  (stimulus[3]),
        .low      (stimulus[2]),
        .high_b   (stimulus[1]),
        .ov_en    (stimulus[0]),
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

    assign response = {rst_n, ready, ov, cal_fail, code_uv, code_ov,
                       sel_div, sel_ref, hyst_en, search, ov_off};

endmodule
