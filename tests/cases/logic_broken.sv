// los_ctrl with a missing semicolon, for the bench's compile-error test
module los_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       det,
    input  logic       sq_en,
    input  logic [1:0] tsel,
    output logic       los,
    output logic       sq
);
    assign los = 1'b1
    assign sq = sq_en & los;
endmodule
