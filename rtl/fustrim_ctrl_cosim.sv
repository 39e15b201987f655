// ----------------------------------------------------------------------------
// fustrim_ctrl_cosim.sv    Vector wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim hands Icarus one input and one output vector, most significant
// node first, because vlnggen reorders separate ports
module fustrim_ctrl_cosim (
    input  logic [3:0]  stimulus,
    output logic [11:0] response
);

    logic       rst_n;
    logic       ready;
    logic       cal_fail;
    logic [4:0] trim;
    logic       sel_div;
    logic       sel_ref;
    logic       hyst_en;
    logic       search;

    fustrim_ctrl control (
        .clk      (stimulus[3]),
        .por_n    (stimulus[2]),
        .core_ok  (stimulus[1]),
        .low      (stimulus[0]),
        .rst_n    (rst_n),
        .ready    (ready),
        .cal_fail (cal_fail),
        .trim     (trim),
        .sel_div  (sel_div),
        .sel_ref  (sel_ref),
        .hyst_en  (hyst_en),
        .search   (search)
    );

    assign response = {rst_n, ready, cal_fail, trim, sel_div, sel_ref, hyst_en, search};

endmodule
