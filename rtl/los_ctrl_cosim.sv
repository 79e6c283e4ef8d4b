// los_ctrl on one input and one output vector, for ngspice's d_cosim
`timescale 1ns / 1ps

// The first node of an XSPICE port list is the vector's most significant bit, so a deck lists
// [clk rst_n det sq_en tsel1 tsel0] and [los sq] in this order.
module los_ctrl_cosim (
    input  logic [5:0] in,
    output logic [1:0] out
);

    los_ctrl logic_core (
        .clk  (in[5]),
        .rst_n(in[4]),
        .det  (in[3]),
        .sq_en(in[2]),
        .tsel (in[1:0]),
        .los  (out[1]),
        .sq   (out[0])
    );

endmodule
