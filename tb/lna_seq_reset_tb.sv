`timescale 1ns/1ps

// Reset test of lna_seq: outputs at 0 in reset, never x or z after it
module lna_seq_reset_tb;

    localparam real HALF = 15.625;
    localparam int  CYCLE_LIMIT = 1000;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       sampling = 1'b0;
    logic       rst_n;
    logic       wake;
    logic [3:0] count;
    logic       en;
    logic       fc;

    int samples = 0;
    int unknowns = 0;
    int setup_errors = 0;

    lna_seq dut (
        .clk   (clk),
        .rst_n (rst_n),
        .wake  (wake),
        .count (count),
        .en    (en),
        .fc    (fc)
    );

    // The clock stays low for the first 100 ns to show that reset needs no edge
    always #HALF if (clock_running) clk = ~clk;

    // Cycle limit
    initial begin
        wait (clock_running);
        repeat (CYCLE_LIMIT) @(posedge clk);
        $display("error: reset test still running after %0d clock cycles", CYCLE_LIMIT);
        $finish;
    end

    // Output samples
    // In reset each output must read a defined 0. Out of reset it must only
    // be defined, since wake may legitimately raise it.
    task automatic check_output(input string name, input logic value);
        logic bad;
        bad = rst_n === 1'b0 ? value !== 1'b0 : $isunknown(value);
        if (bad) begin
            unknowns++;
            if (unknowns <= 10)
                $display("at %0.3f ns, rst_n %b: %s = %b", $realtime, rst_n, name, value);
        end
    endtask

    task automatic sample();
        samples++;
        check_output("en", en);
        check_output("fc", fc);
    endtask

    always @(clk) begin
        #1;
        if (sampling)
            sample();
    end

    task automatic after_edges(input int edges);
        repeat (edges) @(posedge clk);
        #5;
    endtask

    initial begin
        // Power-up in reset, inputs unknown, no clock
        wake = 1'bx;
        count = 4'bxxxx;
        #3 rst_n = 1'b0;
        sampling = 1'b1;
        repeat (3) begin
            #30;
            sample();
        end
        clock_running = 1'b1;

        // Clocked in reset with unknown, extreme and floating inputs
        after_edges(8);
        wake = 1'b1;
        count = 4'd15;
        after_edges(4);
        wake = 1'b0;
        count = 4'd0;
        after_edges(4);
        wake = 1'bz;
        count = 4'bx1z0;
        after_edges(4);

        // Release with wake low and count still unknown
        wake = 1'b0;
        count = 4'bxxxx;
        after_edges(2);
        rst_n = 1'b1;
        after_edges(20);

        // Reset in the middle of a fast charge, between clock edges
        count = 4'd8;
        wake = 1'b1;
        after_edges(5);
        if (en !== 1'b1 || fc !== 1'b1) begin
            setup_errors++;
            $display("error: no fast charge running before the reset (en %b, fc %b)", en, fc);
        end
        rst_n = 1'b0;
        #1 sample();
        wake = 1'bx;
        count = 4'bxxxx;
        after_edges(6);

        // Release on a rising edge, which the synchroniser must absorb
        wake = 1'b0;
        @(posedge clk) rst_n = 1'b1;
        after_edges(10);

        // A wake after that release
        count = 4'd3;
        wake = 1'b1;
        after_edges(10);
        wake = 1'b0;
        after_edges(5);
        sampling = 1'b0;

        $display("reset samples = %0d", samples);
        if (setup_errors == 0)
            $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
