`timescale 1ns / 1ps

module cosim_ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic bit_in,
    output logic en,
    output logic sel1,
    output logic sel0,
    output logic swap
);

    logic busy, done, started, reported;
    logic [1:0] sel;
    logic signed [31:0] first_sum, second_sum;
    logic signed [15:0] first_count, second_count;
    int mode = 1;
    int half = 128;
    int settle = 16;

    initial begin
        void'($value$plusargs("mode=%d", mode));
        void'($value$plusargs("half=%d", half));
        void'($value$plusargs("settle=%d", settle));
    end

    spot_sigma_seq sequencer (
        .clk, .rst_n, .start(!started),
        .mode(2'(mode)), .half_length(14'(half)), .settle_length(8'(settle)),
        .bit_in, .en, .sel, .swap, .busy, .done,
        .first_sum, .second_sum, .first_count, .second_count
    );

    assign sel1 = sel[1];
    assign sel0 = sel[0];

    // one conversion a run
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            started <= 1'b0;
            reported <= 1'b0;
        end else begin
            started <= 1'b1;
            if (done)
                reported <= 1'b1;
        end
    end

    // every sampled decision and the final sums go to the simulator log
    always @(posedge clk) begin
        if (rst_n && busy)
            $display("logic_bit t=%0t state=%0d bit=%0d", $time, sequencer.state, bit_in);
        if (rst_n && done && !reported) begin
            $display("logic_result mode=%0d half=%0d first_sum=%0d second_sum=%0d first_count=%0d second_count=%0d",
                     mode, half, first_sum, second_sum, first_count, second_count);
            $fflush();
        end
    end

endmodule
