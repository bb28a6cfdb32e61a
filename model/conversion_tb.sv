`timescale 1ns / 1ps

// conversion on the model: x_first for first_cycles, rising by x_step a cycle, then
// x_second; one bit a line
module conversion_tb;

    parameter real P = 0.9;
    parameter real G = 0.99;
    parameter real T = 0.01;
    parameter real A = 1.01;
    parameter real B = -0.97;
    parameter real U0 = 0.0;
    parameter real X_FIRST = 0.0;
    parameter real X_SECOND = 0.0;
    parameter real X_STEP = 0.0;
    parameter int FIRST_CYCLES = 192;
    parameter int SECOND_CYCLES = 0;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    real x = X_FIRST;
    logic bit_out;
    real u;
    integer cycle;

    spot_sigma_model #(.P(P), .G(G), .T(T), .A(A), .B(B), .U0(U0)) modulator (
        .clk(clk), .rst_n(rst_n), .x(x), .bit_out(bit_out), .u(u)
    );

    always #500 clk = ~clk;

    initial begin
        #10 rst_n = 1'b0;
        #90 rst_n = 1'b1;
        $display("u0 = %.9e", u);
        for (cycle = 0; cycle < FIRST_CYCLES + SECOND_CYCLES; cycle = cycle + 1) begin
            if (cycle == FIRST_CYCLES) x = X_SECOND;
            else if (cycle > 0 && cycle < FIRST_CYCLES) x = x + X_STEP;
            @(posedge clk);
            #1 $display("bit %0d %0d", cycle, bit_out);
        end
        $display("end");
        $finish;
    end

endmodule
