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
    input  logic [4:0]  read_address,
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
    logic [WIDTH-1:0] rising_extreme_first, rising_extreme_last, rising_end_open;
    logic [WIDTH-1:0] falling_extreme_first, falling_extreme_last, falling_end_open;
    logic signed [WIDTH-1:0] rising_start_low, rising_start_high, rising_end_low, rising_end_high;
    logic signed [WIDTH-1:0] falling_start_low, falling_start_high, falling_end_low, falling_end_high;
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
        .rising_extreme_first, .rising_extreme_last, .rising_start_low, .rising_start_high,
        .rising_end_open, .rising_end_low, .rising_end_high,
        .falling_v1, .falling_v2, .falling_first, .falling_last, .falling_extreme,
        .falling_extreme_first, .falling_extreme_last, .falling_start_low, .falling_start_high,
        .falling_end_open, .falling_end_low, .falling_end_high
    );

    // the engine holds the modulator on the test input while it runs
    assign en = seq_en || char_busy;
    assign sel = char_busy ? 2'd0 : seq_sel;
    assign swap = seq_swap && !char_busy;

    // result registers
    always_comb begin
        case (read_address)
            5'd0: selected = first_sum;
            5'd1: selected = second_sum;
            5'd2: selected = 32'(first_count);
            5'd3: selected = 32'(second_count);
            5'd4: selected = 32'(rising_v1);
            5'd5: selected = 32'(rising_v2);
            5'd6: selected = 32'(rising_first);
            5'd7: selected = 32'(rising_last);
            5'd8: selected = 32'(rising_extreme);
            5'd9: selected = 32'(falling_v1);
            5'd10: selected = 32'(falling_v2);
            5'd11: selected = 32'(falling_first);
            5'd12: selected = 32'(falling_last);
            5'd13: selected = 32'(falling_extreme);
            5'd14: selected = 32'(rising_extreme_first);
            5'd15: selected = 32'(rising_extreme_last);
            5'd16: selected = 32'(rising_start_low);
            5'd17: selected = 32'(rising_start_high);
            5'd18: selected = 32'(rising_end_open);
            5'd19: selected = 32'(rising_end_low);
            5'd20: selected = 32'(rising_end_high);
            5'd21: selected = 32'(falling_extreme_first);
            5'd22: selected = 32'(falling_extreme_last);
            5'd23: selected = 32'(falling_start_low);
            5'd24: selected = 32'(falling_start_high);
            5'd25: selected = 32'(falling_end_open);
            5'd26: selected = 32'(falling_end_low);
            5'd27: selected = 32'(falling_end_high);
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
