`timescale 1ns / 1ps

module spot_sigma_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    input  logic        start,
    input  logic [1:0]  mode,
    input  logic [13:0] half_length,
    input  logic [7:0]  settle_length,
    input  logic        char_start,
    input  logic [19:0] ramp_length,
    input  logic [19:0] start_offset,
    input  logic [3:0]  read_address,
    output logic        en,
    output logic [1:0]  sel,
    output logic        swap,
    output logic        busy,
    output logic        done,
    output logic        char_busy,
    output logic        char_done,
    output logic        char_failed,
    output logic [31:0] read_data
);

    localparam int WIDTH = 20;

    logic seq_en, seq_swap;
    logic [1:0] seq_sel;
    logic signed [31:0] first_sum, second_sum;
    logic signed [15:0] first_count, second_count;
    logic [WIDTH-1:0] rising_v1, rising_v2, rising_first, rising_last;
    logic [WIDTH-1:0] falling_v1, falling_v2, falling_first, falling_last;
    logic signed [WIDTH-1:0] rising_extreme, falling_extreme;
    logic [31:0] selected;

    spot_sigma_seq sequencer (
        .clk, .rst_n, .start, .mode, .half_length, .settle_length, .bit_in,
        .en(seq_en), .sel(seq_sel), .swap(seq_swap), .busy, .done,
        .first_sum, .second_sum, .first_count, .second_count
    );

    spot_sigma_char #(.WIDTH(WIDTH)) engine (
        .clk, .rst_n, .start(char_start), .ramp_length, .start_offset, .bit_in,
        .busy(char_busy), .done(char_done), .failed(char_failed),
        .rising_v1, .rising_v2, .rising_first, .rising_last, .rising_extreme,
        .falling_v1, .falling_v2, .falling_first, .falling_last, .falling_extreme
    );

    // the engine holds the modulator on the test input while it runs
    assign en = seq_en || char_busy;
    assign sel = char_busy ? 2'd0 : seq_sel;
    assign swap = seq_swap && !char_busy;

    // result registers
    always_comb begin
        case (read_address)
            4'd0: selected = first_sum;
            4'd1: selected = second_sum;
            4'd2: selected = 32'(first_count);
            4'd3: selected = 32'(second_count);
            4'd4: selected = 32'(rising_v1);
            4'd5: selected = 32'(rising_v2);
            4'd6: selected = 32'(rising_first);
            4'd7: selected = 32'(rising_last);
            4'd8: selected = 32'(rising_extreme);
            4'd9: selected = 32'(falling_v1);
            4'd10: selected = 32'(falling_v2);
            4'd11: selected = 32'(falling_first);
            4'd12: selected = 32'(falling_last);
            4'd13: selected = 32'(falling_extreme);
            default: selected = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            read_data <= '0;
        else
            read_data <= selected;
    end

endmodule
