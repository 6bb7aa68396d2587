`timescale 1ns/1ps

// Wake-up sequencer of the LNA, clocked at 32 MHz on its own digital supply.
// The asynchronous wake request from the microcontroller passes a two-flop
// synchroniser, and its rising edge asserts en and fc on the same clock edge.
// fc is released after count clock cycles but never fewer than
// FAST_CHARGE_FLOOR (count is sampled with the wake edge, and zero gives the
// floor). A falling wake clears both outputs, and a wake that falls during fast
// charge and rises again restarts the count from the new edge, as long as a
// clock edge samples it low in between.
module lna_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic [3:0] count,
    output logic       en,
    output logic       fc
);

    // Shortest fast charge, 8 cycles (250 ns). A shorter pulse leaves the
    // gate line to finish charging through the RC filter, which takes
    // microseconds at ss_cold.
    localparam logic [3:0] FAST_CHARGE_FLOOR = 4'd8;

    logic       wake_meta;
    logic       wake_sync;
    logic [3:0] remaining;

    // Wake synchroniser
    // rst_n is released without its own synchroniser. Every flop other than
    // wake_meta sees its reset value on D until a wake arrives, so a release
    // close to a clock edge cannot upset the state.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    // Enable and fast-charge timer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en        <= 1'b0;
            fc        <= 1'b0;
            remaining <= 4'd0;
        end else if (!wake_sync) begin
            en        <= 1'b0;
            fc        <= 1'b0;
            remaining <= 4'd0;
        end else if (!en) begin
            en        <= 1'b1;
            fc        <= 1'b1;
            remaining <= (count < FAST_CHARGE_FLOOR) ? FAST_CHARGE_FLOOR : count;
        end else if (fc) begin
            fc        <= (remaining != 4'd1);
            remaining <= remaining - 4'd1;
        end
    end

endmodule
