`timescale 1ns / 1ps

module spot_sigma_seq #(
    parameter int GAP = 4
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic [1:0]         mode,
    input  logic [13:0]        half_length,
    input  logic [7:0]         settle_length,
    input  logic               bit_in,
    output logic               en,
    output logic [1:0]         sel,
    output logic               swap,
    output logic               busy,
    output logic               done,
    output logic signed [31:0] first_sum,
    output logic signed [31:0] second_sum,
    output logic signed [15:0] first_count,
    output logic signed [15:0] second_count
);

    localparam logic [1:0] MODE_TEMPERATURE = 2'd1;

    typedef enum logic [2:0] {IDLE, SETTLING, FIRST, GAP_WAIT, SECOND} state_t;

    state_t state;
    logic [13:0] index;
    logic [13:0] peak;
    logic [13:0] weight;
    logic chopped;
    logic last_index;

    // triangular window: weight 1, 2 .. peak, peak .. 2, 1 over one half
    assign peak = half_length >> 1;
    assign weight = (index < peak) ? index + 14'd1 : half_length - index;
    assign last_index = (index == half_length - 14'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            index <= '0;
            en <= 1'b0;
            sel <= 2'd0;
            swap <= 1'b0;
            chopped <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            first_sum <= '0;
            second_sum <= '0;
            first_count <= '0;
            second_count <= '0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state <= SETTLING;
                        index <= '0;
                        en <= 1'b1;
                        sel <= mode;
                        swap <= 1'b0;
                        chopped <= (mode == MODE_TEMPERATURE);
                        busy <= 1'b1;
                        done <= 1'b0;
                        first_sum <= '0;
                        second_sum <= '0;
                        first_count <= '0;
                        second_count <= '0;
                    end
                end

                // bias start-up and the first decisions are not counted
                SETTLING: begin
                    if (index >= 14'(settle_length)) begin
                        state <= FIRST;
                        index <= '0;
                    end else begin
                        index <= index + 14'd1;
                    end
                end

                // bit_in is the decision on the sample of the previous cycle
                FIRST: begin
                    first_sum <= bit_in ? first_sum + 32'(weight) : first_sum - 32'(weight);
                    first_count <= bit_in ? first_count + 16'sd1 : first_count - 16'sd1;
                    if (last_index) begin
                        state <= GAP_WAIT;
                        index <= '0;
                        swap <= chopped;
                    end else begin
                        index <= index + 14'd1;
                    end
                end

                // decisions still made on the old assignment are dropped
                GAP_WAIT: begin
                    if (index == 14'(GAP - 1)) begin
                        state <= SECOND;
                        index <= '0;
                    end else begin
                        index <= index + 14'd1;
                    end
                end

                SECOND: begin
                    second_sum <= bit_in ? second_sum + 32'(weight) : second_sum - 32'(weight);
                    second_count <= bit_in ? second_count + 16'sd1 : second_count - 16'sd1;
                    if (last_index) begin
                        state <= IDLE;
                        index <= '0;
                        en <= 1'b0;
                        swap <= 1'b0;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        index <= index + 14'd1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule
