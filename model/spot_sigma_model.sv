`timescale 1ns / 1ps

// leaky integrator and threshold quantizer, one step a rising clk edge:
//   u(i) = p u(i-1) + g (x(i-1) - q(u(i-1))),  q(u) = a for u >= t, b below t
module spot_sigma_model #(
    parameter real P = 0.9,
    parameter real G = 0.99,
    parameter real T = 0.01,
    parameter real A = 1.01,
    parameter real B = -0.97,
    parameter real U0 = 0.0
) (
    input  logic clk,
    input  logic rst_n,
    input  real  x,
    output logic bit_out,
    output real  u
);

    function automatic real quantize(input real state);
        return (state >= T) ? A : B;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            u <= U0;
            bit_out <= 1'b0;
        end else begin
            bit_out <= (u >= T);
            u <= P * u + G * (x - quantize(u));
        end
    end

endmodule
