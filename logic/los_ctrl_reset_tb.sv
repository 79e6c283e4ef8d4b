// Reset test of los_ctrl: no output may be unknown once rst_n has been asserted
`timescale 1ns / 1ps

module los_ctrl_reset_tb;

    localparam real PERIOD = 6.4;
    localparam int COPIES = 16;
    localparam int LONGEST = 8192;
    localparam int MAX_REPORTS = 20;

    logic clk = 1'b0;
    logic rst_n;
    logic [COPIES-1:0] det;
    logic [COPIES-1:0] los;
    logic [COPIES-1:0] sq;

    always #(PERIOD / 2) clk = !clk;

    // one copy for each tsel, sq_en and det level after reset: copy i has sq_en = i[0],
    // tsel = i[2:1] and det = i[3]
    for (genvar i = 0; i < COPIES; i++) begin : copy
        localparam logic SQ_EN = (i % 2) == 1;
        localparam logic [1:0] TSEL = (i / 2) % 4;

        los_ctrl dut (
            .clk  (clk),
            .rst_n(rst_n),
            .det  (det[i]),
            .sq_en(SQ_EN),
            .tsel (TSEL),
            .los  (los[i]),
            .sq   (sq[i])
        );
    end

    logic sampling = 1'b0;
    int samples = 0;
    int unknowns = 0;

    // four samples a cycle, each halfway between two clk edges
    initial begin
        #(PERIOD / 8);
        forever begin
            if (sampling) begin
                samples = samples + 2 * COPIES;
                if ($isunknown({los, sq}))
                    for (int i = 0; i < COPIES; i++) begin
                        if ($isunknown(los[i])) begin
                            unknowns = unknowns + 1;
                            if (unknowns <= MAX_REPORTS)
                                $display("UNKNOWN %0.2f ns: los of copy %0d is %b", $realtime, i, los[i]);
                        end
                        if ($isunknown(sq[i])) begin
                            unknowns = unknowns + 1;
                            if (unknowns <= MAX_REPORTS)
                                $display("UNKNOWN %0.2f ns: sq of copy %0d is %b", $realtime, i, sq[i]);
                        end
                    end
            end
            #(PERIOD / 4);
        end
    end

    // Every copy starts with unknown flops, an unknown rst_n and an unknown det, as at
    // power-up. det stays unknown until rst_n is released.
    initial begin
        det = 'x;
        #1.1 rst_n = 1'b0;
        #0.5 sampling = 1'b1;

        // released with det steady at each copy's level, then det inverted
        repeat (4) @(posedge clk);
        #2.3 rst_n = 1'b1;
        det = {{COPIES / 2{1'b1}}, {COPIES / 2{1'b0}}};
        repeat (LONGEST + 16) @(posedge clk);
        #1.7 det = ~det;
        repeat (LONGEST + 16) @(posedge clk);

        // reset again with det unknown
        #4.1 rst_n = 1'b0;
        det = 'x;
        repeat (3) @(posedge clk);
        #2.9 rst_n = 1'b1;
        det = {{COPIES / 2{1'b0}}, {COPIES / 2{1'b1}}};
        repeat (LONGEST + 16) @(posedge clk);

        sampling = 1'b0;
        $display("SUMMARY samples=%0d unknowns=%0d", samples, unknowns);
        $finish;
    end

endmodule
