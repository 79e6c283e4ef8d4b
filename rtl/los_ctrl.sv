// Loss-of-signal control: los tells the link that the light is gone, and sq mutes the limiting
// amplifier while sq_en is set. det comes from the detector's comparator with no relation to
// clk, so it passes two flops before a counter, which toggles los after N clk cycles in a row in
// which det disagrees with it (low while los is clear, high while it is set). Any cycle in which
// det agrees restarts the count. N is 4, 256, 4096 or 8192 by tsel, and rst_n sets los at once.

`timescale 1ns / 1ps

module los_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       det,
    input  logic       sq_en,
    input  logic [1:0] tsel,
    output logic       los,
    output logic       sq
);

    // rst_n is asynchronous as well. It clears at once and is released on clk through two
    // flops, so every flop below leaves reset on the same edge.
    logic reset_meta_n;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_n, reset_meta_n} <= 2'b00;
        else        {reset_n, reset_meta_n} <= {reset_meta_n, 1'b1};

    // det synchroniser
    logic det_meta;
    logic det_sync;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {det_sync, det_meta} <= 2'b00;
        else          {det_sync, det_meta} <= {det_meta, det};

    // hold count
    logic [12:0] last;
    logic [12:0] count;

    always_comb
        case (tsel)
            2'b00:   last = 13'd3;
            2'b01:   last = 13'd255;
            2'b10:   last = 13'd4095;
            default: last = 13'd8191;
        endcase

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            los   <= 1'b1;
        end else if (det_sync != los) begin
            count <= '0;
        end else if (count >= last) begin
            count <= '0;
            los   <= !los;
        end else begin
            count <= count + 13'd1;
        end

    assign sq = sq_en & los;

endmodule
