`timescale 1ns / 1ps

module logic_tb #(
    parameter int LENGTH = 131072,
    parameter real START_LEVEL = 0.8,
    parameter int PHASES = 10
);

    localparam real RAMP_PEAK = 0.9;
    localparam real STEP = 2.0 * RAMP_PEAK / LENGTH;
    localparam int START_OFFSET = $rtoi((RAMP_PEAK - START_LEVEL) / STEP + 0.5);
    localparam int ARM_COUNT = 64;
    localparam int SHORT_LENGTH = 4096;

    typedef enum int {RAMP, HOLD, RANDOM} stimulus_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic char_start = 1'b0;
    logic [19:0] ramp_length = '0;
    logic [19:0] start_offset = '0;
    logic [3:0] read_address = '0;
    logic pattern_bit = 1'b0;
    logic use_pattern = 1'b0;
    real x = -RAMP_PEAK;
    real u;

    logic model_bit, bit_in;
    logic en, swap, busy, done, char_busy, char_done, char_failed;
    logic [1:0] sel;
    logic [31:0] read_data;

    bit bits[];
    int total[];
    int sampled = 0;
    int expected[10];
    bit expected_failed;
    int failures = 0;
    int runs = 0;
    int seed = 7;

    always #500 clk = ~clk;

    spot_sigma_model modulator (.clk, .rst_n, .x, .bit_out(model_bit), .u);

    assign bit_in = use_pattern ? pattern_bit : model_bit;

    spot_sigma_ctrl dut (
        .clk, .rst_n, .bit_in,
        .start(1'b0), .mode(2'd0), .half_length(14'd0), .settle_length(8'd0),
        .char_start, .ramp_length, .start_offset, .read_address,
        .en, .sel, .swap, .busy, .done, .char_busy, .char_done, .char_failed, .read_data
    );

    // every bit that the engine samples, by its index
    always @(posedge clk)
        if (char_busy) begin
            if (sampled < bits.size()) begin
                bits[sampled] = bit_in;
                total[sampled] = (sampled ? total[sampled - 1] : 0) + (bit_in ? 1 : -1);
            end
            sampled++;
        end

    function automatic real ramp(input int k, input int length);
        real step = 2.0 * RAMP_PEAK / length;
        if (k < length)
            return -RAMP_PEAK + step * k;
        return RAMP_PEAK - step * (k - length);
    endfunction

    // reference: v1, v2, first, last, extreme of each pass from the logged bits
    task automatic reference_results(input int length, input int offset);
        expected_failed = 1'b0;
        for (int pass = 0; pass < 2; pass++) begin
            int base = pass * length;
            int direction = pass ? 1 : -1;
            int count = 0;
            int extreme = 0;
            int v2 = 0;
            bit armed = 1'b0;
            bit returned = 1'b0;
            int run = 0;
            int run_start = 0;
            int best = 0;
            int first = 0;
            int last = 0;

            for (int k = base + offset; k < base + length; k++) begin
                count += bits[k] ? 1 : -1;
                if (count * direction > extreme * direction)
                    extreme = count;
                if (count == direction * ARM_COUNT)
                    armed = 1'b1;
                if (armed && count == 0) begin
                    v2 = k;
                    returned = 1'b1;
                    break;
                end
            end
            if (!returned)
                expected_failed = 1'b1;

            for (int k = base + 5; k < base + length; k++) begin
                if (total[k] - (k >= 6 ? total[k - 6] : 0) == 2) begin
                    if (run == 0)
                        run_start = k - 5;
                    run++;
                    if (run > best) begin
                        best = run;
                        first = run_start;
                        last = k;
                    end
                end else begin
                    run = 0;
                end
            end

            expected[5 * pass + 0] = base + offset;
            expected[5 * pass + 1] = v2;
            expected[5 * pass + 2] = first;
            expected[5 * pass + 3] = last;
            expected[5 * pass + 4] = extreme;
        end
    endtask

    task automatic read_register(input int address, output int value);
        @(negedge clk);
        read_address = 4'(address);
        @(negedge clk);
        value = read_data;
    endtask

    task automatic check(input string name, input int run, input int engine, input int reference);
        if (engine !== reference) begin
            failures++;
            $display("mismatch run=%0d %s engine=%0d reference=%0d", run, name, engine, reference);
        end
    endtask

    task automatic run_engine(input stimulus_t stimulus, input int length, input int offset);
        string names[10] = '{"rising_v1", "rising_v2", "rising_first", "rising_last", "rising_extreme",
                             "falling_v1", "falling_v2", "falling_first", "falling_last", "falling_extreme"};
        int engine_value;
        int timeout = 0;

        bits = new[2 * length];
        total = new[2 * length];
        sampled = 0;
        ramp_length = 20'(length);
        start_offset = 20'(offset);
        use_pattern = (stimulus == RANDOM);
        x = (stimulus == HOLD) ? 0.0 : -RAMP_PEAK;
        @(negedge clk);
        char_start = 1'b1;
        @(negedge clk);
        char_start = 1'b0;

        for (int k = 0; k < 2 * length; k++) begin
            if (stimulus == RAMP)
                x = ramp(k, length);
            pattern_bit = 1'($random(seed));
            @(negedge clk);
        end
        while (!char_done && timeout < 16) begin
            @(negedge clk);
            timeout++;
        end

        if (!char_done || char_busy) begin
            failures++;
            $display("mismatch run=%0d engine not done after %0d cycles", runs, 2 * length);
        end
        if (sampled != 2 * length) begin
            failures++;
            $display("mismatch run=%0d engine sampled %0d bits, expected %0d", runs, sampled, 2 * length);
        end else begin
            reference_results(length, offset);
            check("failed", runs, char_failed, expected_failed);
            for (int i = 0; i < 10; i++) begin
                read_register(4 + i, engine_value);
                check(names[i], runs, engine_value, expected[i]);
            end
            $display("run %0d stimulus=%s offset=%0d v1=%0d v2=%0d extreme=%0d first=%0d last=%0d v1=%0d v2=%0d extreme=%0d first=%0d last=%0d failed=%0d",
                     runs, stimulus.name(), offset, expected[0], expected[1], expected[4], expected[2], expected[3],
                     expected[5], expected[6], expected[9], expected[7], expected[8], expected_failed);
        end
        runs++;
    endtask

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // successive starting phases of the count on the production ramp
        for (int phase = 0; phase < PHASES; phase++)
            run_engine(RAMP, LENGTH, START_OFFSET + phase);

        // zero input holds the 01 cycle, whose returns to zero come before 64 counts
        run_engine(HOLD, SHORT_LENGTH, 100);

        // arbitrary bits
        run_engine(RANDOM, SHORT_LENGTH, 100);

        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
