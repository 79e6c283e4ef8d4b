// Self-checking testbench of los_ctrl around a model of the detector
`timescale 1ns / 1ps

module los_ctrl_tb;

    localparam real PERIOD = 6.4;
    localparam real SIGNAL_UA = 20.0;
    localparam real ASSERT_UA = 8.0;
    localparam real DEASSERT_UA = 11.3;
    localparam int MAX_REPORTS = 50;

    // The detector's delay is a whole number of periods, so det moves at the same offset from
    // clk as the light did. Light moves only between 0.4 and 6.0 ns after a rising edge, which
    // makes the synchroniser's latency exact.
    localparam int DETECT_CYCLES = 15;
    localparam real DETECT_DELAY = DETECT_CYCLES * PERIOD;

    logic clk = 1'b0;
    logic rst_n;
    logic det = 1'b0;
    logic sq_en = 1'b1;
    logic [1:0] tsel = 2'b00;
    logic los;
    logic sq;

    los_ctrl dut (
        .clk  (clk),
        .rst_n(rst_n),
        .det  (det),
        .sq_en(sq_en),
        .tsel (tsel),
        .los  (los),
        .sq   (sq)
    );

    always #(PERIOD / 2) clk = !clk;

    // rising edges so far
    int cycle = 0;
    realtime last_rise = 0.0;

    always @(posedge clk) begin
        cycle = cycle + 1;
        last_rise = $realtime;
    end

    // detector model: a comparator with hysteresis on the light's amplitude, delayed
    real light = 0.0;
    logic level = 1'b0;

    task automatic shine(input real amplitude);
        light = amplitude;
        if (light >= DEASSERT_UA)
            level = 1'b1;
        else if (light < ASSERT_UA)
            level = 1'b0;
        det <= #(DETECT_DELAY) level;
    endtask

    // checks
    int checks = 0;
    int failures = 0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= MAX_REPORTS)
            $display("FAIL %0.1f ns, cycle %0d: %s", $realtime, cycle, what);
    endtask

    task automatic check(input logic ok, input string what);
        checks = checks + 1;
        if (ok !== 1'b1)
            fail(what);
    endtask

    // expected changes of los, in order
    logic due_value [0:63];
    int due_cycle [0:63];
    int head = 0;
    int tail = 0;

    task automatic expect_los(input logic value, input int at_cycle);
        due_value[tail % 64] = value;
        due_cycle[tail % 64] = at_cycle;
        tail = tail + 1;
    endtask

    always @(det)
        check(($realtime - last_rise) > 0.2 && ($realtime - last_rise) < PERIOD - 0.2,
              "bench: det moved next to a clk edge");

    always @(los)
        if (rst_n !== 1'b1)
            check(los === 1'b1, $sformatf("los went to %b in reset", los));
        else if (head == tail)
            fail($sformatf("los went to %b with no change due", los));
        else begin
            check(los === due_value[head % 64] && cycle == due_cycle[head % 64],
                  $sformatf("los went to %b, due to go to %b at cycle %0d",
                            los, due_value[head % 64], due_cycle[head % 64]));
            head = head + 1;
        end

    // Every falling edge checks sq and that a due change has not been missed.
    always @(negedge clk)
        if (rst_n !== 1'bx) begin
            checks = checks + 2;
            if ($isunknown(los))
                fail("los unknown");
            if (sq !== (sq_en & los))
                fail($sformatf("sq is %b with sq_en %b and los %b", sq, sq_en, los));
            while (head != tail && due_cycle[head % 64] < cycle) begin
                fail($sformatf("los did not go to %b at cycle %0d", due_value[head % 64], due_cycle[head % 64]));
                head = head + 1;
            end
        end

    // stimulus helpers
    int seed = 11;
    int count = 4;
    int released;
    int detected;

    task automatic off_edge;
        @(posedge clk);
        #($dist_uniform(seed, 4, 60) / 10.0);
    endtask

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge clk);
    endtask

    // until every due change has come, and long enough after det's last move for a wrong one
    task automatic settle;
        wait (head == tail);
        wait_cycles(DETECT_CYCLES + count + 4);
    endtask

    // light to amplitude now; los must take los_after on the edge that the count gives
    task automatic change_light(input real amplitude, input logic los_after);
        fork
            shine(amplitude);
            begin
                @(det);
                expect_los(los_after, cycle + count + 2);
            end
        join
        settle();
    endtask

    // light at amplitude for exactly the given number of rising clk edges, then back
    task automatic flash(input real amplitude, input int edges);
        real previous;
        previous = light;
        off_edge();
        shine(amplitude);
        #(edges * PERIOD);
        shine(previous);
    endtask

    function automatic int hold_count(input logic [1:0] select);
        case (select)
            2'b00:   return 4;
            2'b01:   return 256;
            2'b10:   return 4096;
            default: return 8192;
        endcase
    endfunction

    // rst_n low for three cycles, giving the cycle of its release
    task automatic pulse_reset(output int release_cycle);
        off_edge();
        rst_n = 1'b0;
        #0.1;
        check(los === 1'b1, "los not set at once by reset");
        check(sq === sq_en, "sq does not follow sq_en in reset");
        wait_cycles(3);
        off_edge();
        rst_n = 1'b1;
        release_cycle = cycle;
    endtask

    initial begin
        // power-up: rst_n unknown, then asserted in the dark
        #0.5 rst_n = 1'b0;
        #0.5 check(los === 1'b1 && sq === 1'b1, "outputs after reset asserted");
        wait_cycles(3);
        off_edge();
        rst_n = 1'b1;
        wait_cycles(4);
        check(los === 1'b1, "los after release in the dark");

        // every hold count, with the squelch off and on
        for (int select = 0; select < 4; select++)
            for (int enable = 0; enable < 2; enable++) begin
                count = hold_count(select[1:0]);
                off_edge();
                tsel = select[1:0];
                sq_en = enable[0];

                // signal returns
                change_light(SIGNAL_UA, 1'b0);

                // dropouts: between two edges, one cycle, one short of the count
                @(posedge clk);
                #1.0 shine(0.0);
                #3.0 shine(SIGNAL_UA);
                settle();
                flash(0.0, 1);
                settle();
                flash(0.0, count - 1);
                settle();

                // a dropout of exactly the count sets los, and the light's return clears it
                fork
                    flash(0.0, count);
                    begin
                        @(det);
                        expect_los(1'b1, cycle + count + 2);
                        @(det);
                        expect_los(1'b0, cycle + count + 2);
                    end
                join
                settle();

                // signal lost
                off_edge();
                change_light(0.0, 1'b1);

                // squelch follows sq_en while los is set
                off_edge();
                sq_en = !sq_en;
                wait_cycles(2);
                off_edge();
                sq_en = enable[0];

                // flashes in the dark: one cycle, one short of the count
                flash(SIGNAL_UA, 1);
                settle();
                flash(SIGNAL_UA, count - 1);
                settle();
            end

        // reset halfway through a count that would clear los
        off_edge();
        tsel = 2'b01;
        sq_en = 1'b1;
        count = hold_count(tsel);
        shine(SIGNAL_UA);
        @(det);
        detected = cycle;
        wait (cycle == detected + count / 2);
        pulse_reset(released);
        // two flops release the reset and two more carry det
        expect_los(1'b0, released + count + 4);
        settle();

        // reset halfway through a count that would set los
        off_edge();
        shine(0.0);
        @(det);
        detected = cycle;
        wait (cycle == detected + count / 2);
        pulse_reset(released);
        wait_cycles(2 * count);
        check(los === 1'b1, "los after a reset in the dark");

        // light returns after the reset
        off_edge();
        change_light(SIGNAL_UA, 1'b0);

        $display("SUMMARY checks=%0d failures=%0d", checks, failures);
        $finish;
    end

    // A hung sequence leaves no summary, which the bench's script refuses.
    initial begin
        #(4_000_000 * PERIOD);
        $display("bench: watchdog after 4000000 cycles");
        $fatal(1);
    end

endmodule
