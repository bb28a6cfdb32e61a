`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int OUTPUT_BITS = 42;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic bit_in = 1'b0;
    logic start = 1'b0;
    logic [1:0] mode = 2'd1;
    logic [13:0] half_length = 14'd128;
    logic [7:0] settle_length = 8'd16;
    logic char_start = 1'b0;
    logic [19:0] ramp_length = 20'd4096;
    logic [19:0] start_offset = 20'd100;
    logic [4:0] read_address = '0;

    logic en, swap, busy, done, char_busy, char_done, char_failed;
    logic [1:0] sel;
    logic [31:0] read_data;
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown = '0;
    int unknown_before_reset;
    int seed = 3;

    always #500 clk = ~clk;

    spot_sigma_ctrl dut (
        .clk, .rst_n, .bit_in, .start, .mode, .half_length, .settle_length,
        .char_start, .ramp_length, .start_offset, .read_address,
        .en, .sel, .swap, .busy, .done, .char_busy, .char_done, .char_failed, .read_data
    );

    assign outputs = {en, sel, swap, busy, done, char_busy, char_done, char_failed, read_data};

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        int total = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(value[i]))
                total++;
        return total;
    endfunction

    // every output bit that is ever unknown from the first edge in reset on
    task automatic sample;
        @(negedge clk);
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i]))
                unknown[i] = 1'b1;
    endtask

    initial begin
        // registers power up unknown, which the check must be able to see
        repeat (2) @(negedge clk);
        bit_in = 1'($random(seed));
        unknown_before_reset = unknown_bits(outputs);

        rst_n = 1'b0;
        @(posedge clk);
        repeat (3) sample();
        rst_n = 1'b1;

        // idle after reset, every result register read back
        for (int address = 0; address < 32; address++) begin
            read_address = 5'(address);
            bit_in = 1'($random(seed));
            sample();
        end

        // both machines started on random bits
        start = 1'b1;
        char_start = 1'b1;
        sample();
        start = 1'b0;
        char_start = 1'b0;
        for (int k = 0; k < 300; k++) begin
            read_address = 5'(k);
            bit_in = 1'($random(seed));
            sample();
        end

        if (unknown_before_reset == 0)
            $fatal(1, "no output was unknown before reset, so the check cannot see one");
        $display("unknown_before_reset = %0d", unknown_before_reset);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish(0);
    end

endmodule
