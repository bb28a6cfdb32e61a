`timescale 1ns / 1ps

module ramp_tb #(
    parameter real P = 0.9,
    parameter real G = 0.99,
    parameter real T = 0.01,
    parameter real A = 1.01,
    parameter real B = -0.97,
    parameter real U0 = 0.0,
    parameter int LENGTH = 131072,
    parameter real RAMP_PEAK = 0.9,
    parameter real START_LEVEL = 0.8,
    parameter real PHASE = 0.0,
    parameter int WIDTH = 20
);

    localparam real STEP = 2.0 * RAMP_PEAK / LENGTH;
    localparam int START_OFFSET = $rtoi((RAMP_PEAK - START_LEVEL) / STEP + 0.5);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic bit_out;
    real x = -RAMP_PEAK;
    real u;

    logic busy, done, failed;
    logic [WIDTH-1:0] rising_v1, rising_v2, rising_first, rising_last;
    logic [WIDTH-1:0] falling_v1, falling_v2, falling_first, falling_last;
    logic signed [WIDTH-1:0] rising_extreme, falling_extreme;
    logic [WIDTH-1:0] rising_extreme_first, rising_extreme_last, rising_end_open;
    logic [WIDTH-1:0] falling_extreme_first, falling_extreme_last, falling_end_open;
    logic signed [WIDTH-1:0] rising_start_low, rising_start_high, rising_end_low, rising_end_high;
    logic signed [WIDTH-1:0] falling_start_low, falling_start_high, falling_end_low, falling_end_high;

    always #500 clk = ~clk;

    spot_sigma_model #(.P(P), .G(G), .T(T), .A(A), .B(B), .U0(U0)) modulator (
        .clk, .rst_n, .x, .bit_out, .u
    );

    spot_sigma_char #(.WIDTH(WIDTH)) engine (
        .clk, .rst_n, .start,
        .ramp_length(WIDTH'(LENGTH)), .start_offset(WIDTH'(START_OFFSET)),
        .bit_in(bit_out), .busy, .done, .failed,
        .rising_v1, .rising_v2, .rising_first, .rising_last, .rising_extreme,
        .rising_extreme_first, .rising_extreme_last, .rising_start_low, .rising_start_high,
        .rising_end_open, .rising_end_low, .rising_end_high,
        .falling_v1, .falling_v2, .falling_first, .falling_last, .falling_extreme,
        .falling_extreme_first, .falling_extreme_last, .falling_start_low, .falling_start_high,
        .falling_end_open, .falling_end_low, .falling_end_high
    );

    // value at the edge that samples bit index k, PHASE steps into the ramp
    function automatic real ramp(input int k);
        if (k < LENGTH)
            return -RAMP_PEAK + STEP * (k + PHASE);
        return RAMP_PEAK - STEP * (k - LENGTH + PHASE);
    endfunction

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // inputs change on the falling edge, away from the sampling edge
        for (int k = 0; k < 2 * LENGTH; k++) begin
            x = ramp(k);
            @(negedge clk);
        end
        repeat (4) @(negedge clk);

        $display("ramp pass=rising first_index=0 length=%0d start_v=%.12e step_v=%.12e",
                 LENGTH, ramp(0), STEP);
        $display("result pass=rising v1=%0d v2=%0d extreme=%0d first=%0d last=%0d",
                 rising_v1, rising_v2, rising_extreme, rising_first, rising_last);
        $display("trend pass=rising extreme_first=%0d extreme_last=%0d start_low=%0d start_high=%0d end_open=%0d end_low=%0d end_high=%0d",
                 rising_extreme_first, rising_extreme_last, rising_start_low, rising_start_high,
                 rising_end_open, rising_end_low, rising_end_high);
        $display("ramp pass=falling first_index=%0d length=%0d start_v=%.12e step_v=%.12e",
                 LENGTH, LENGTH, ramp(LENGTH), -STEP);
        $display("result pass=falling v1=%0d v2=%0d extreme=%0d first=%0d last=%0d",
                 falling_v1, falling_v2, falling_extreme, falling_first, falling_last);
        $display("trend pass=falling extreme_first=%0d extreme_last=%0d start_low=%0d start_high=%0d end_open=%0d end_low=%0d end_high=%0d",
                 falling_extreme_first, falling_extreme_last, falling_start_low, falling_start_high,
                 falling_end_open, falling_end_low, falling_end_high);
        $display("engine done=%0d failed=%0d width=%0d", done, failed, WIDTH);
        $finish(0);
    end

endmodule
