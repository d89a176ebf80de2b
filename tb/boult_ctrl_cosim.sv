// One input and one output vector around the controller, for ngspice's d_cosim.

`timescale 1ns / 1ns

// d_cosim hands over the first node of an XSPICE vector as the most significant bit.
module boult_ctrl_cosim (
    input  logic [2:0] in,   // clk, rst_n, comp
    output logic [8:0] out   // hold, cal, trim_sign, trim[0] to trim[4], ready
);

    logic [4:0] trim;

    boult_ctrl controller (
        .clk      (in[2]),
        .rst_n    (in[1]),
        .comp     (in[0]),
        .hold     (out[8]),
        .cal      (out[7]),
        .trim_sign(out[6]),
        .trim     (trim),
        .ready    (out[0])
    );

    assign out[5:1] = {trim[0], trim[1], trim[2], trim[3], trim[4]};

endmodule
