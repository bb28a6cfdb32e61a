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
    localparam int HALF_WINDOW = 64;
    localparam int END_LEVEL = 53;
    localparam int DEEP_COUNT = ARM_COUNT + END_LEVEL;
    localparam int SHORT_LENGTH = 4096;
    localparam int RESULTS = 12;
    localparam int TREND_AGREEMENT_CYCLES = 4;

    typedef enum int {RAMP, HOLD, RANDOM} stimulus_t;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic char_start = 1'b0;
    logic [19:0] ramp_length = '0;
    logic [19:0] start_offset = '0;
    logic [4:0] read_address = '0;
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
    int expected[2][RESULTS];
    int readback[2][RESULTS];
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

    // result fields of each pass, and their read addresses
    typedef enum int {
        V1, V2, FIRST, LAST, EXTREME, EXTREME_FIRST, EXTREME_LAST,
        START_LOW, START_HIGH, END_OPEN, END_LOW, END_HIGH
    } result_t;

    function automatic int address(input int pass, input int field);
        if (field <= EXTREME)
            return 4 + 5 * pass + field;
        return 14 + 7 * pass + field - EXTREME_FIRST;
    endfunction

    string field_names[RESULTS] = '{"v1", "v2", "first", "last", "extreme", "extreme_first",
                                    "extreme_last", "start_low", "start_high", "end_open",
                                    "end_low", "end_high"};

    function automatic string pass_name(input int pass);
        if (pass)
            return "falling";
        return "rising";
    endfunction

    function automatic string result_name(input int pass, input int field);
        return {pass_name(pass), "_", field_names[field]};
    endfunction

    // reference from the logged bits. The count runs from v1 until its end window closes
    // or the ramp ends, and the extreme is kept up to the return to zero.
    task automatic reference_results(input int length, input int offset);
        expected_failed = 1'b0;
        for (int pass = 0; pass < 2; pass++) begin
            int base = pass * length;
            int direction = pass ? 1 : -1;
            int count = 0;
            int extreme = 0;
            int extreme_first = 0;
            int extreme_last = 0;
            int v2 = 0;
            bit armed = 1'b0;
            bit returned = 1'b0;
            int deep_at = -1;
            int opened = -1;
            int sum = 0;
            int start_low = 0;
            int start_high = 0;
            int end_low = 0;
            int end_high = 0;
            bit closed = 1'b0;
            int run = 0;
            int run_start = 0;
            int best = 0;
            int first = 0;
            int last = 0;

            for (int k = base + offset; k < base + length && !closed; k++) begin
                int since = k - base - offset;
                int toward;

                count += bits[k] ? 1 : -1;
                toward = count * direction;

                if (!returned) begin
                    if (toward > extreme * direction) begin
                        extreme = count;
                        extreme_first = k;
                        extreme_last = k;
                    end else if (count == extreme) begin
                        extreme_last = k;
                    end
                    if (count == direction * ARM_COUNT)
                        armed = 1'b1;
                    if (armed && count == 0) begin
                        v2 = k;
                        returned = 1'b1;
                    end
                end

                // two windows from v1, two from the return to END_LEVEL once DEEP_COUNT deep
                if (opened < 0 && deep_at >= 0 && since > deep_at && since >= 2 * HALF_WINDOW
                        && toward <= END_LEVEL)
                    opened = since;
                if (deep_at < 0 && toward >= DEEP_COUNT)
                    deep_at = since;
                if (since < 2 * HALF_WINDOW || opened >= 0) begin
                    int position = (opened >= 0) ? since - opened : since;
                    sum = (position % HALF_WINDOW == 0) ? count : sum + count;
                    if (position == HALF_WINDOW - 1) begin
                        if (opened >= 0)
                            end_low = sum;
                        else
                            start_low = sum;
                    end
                    if (position == 2 * HALF_WINDOW - 1) begin
                        if (opened >= 0) begin
                            end_high = sum;
                            closed = 1'b1;
                        end else begin
                            start_high = sum;
                        end
                    end
                end
            end
            if (!returned || !closed)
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

            expected[pass][V1] = base + offset;
            expected[pass][V2] = v2;
            expected[pass][FIRST] = first;
            expected[pass][LAST] = last;
            expected[pass][EXTREME] = extreme;
            expected[pass][EXTREME_FIRST] = extreme_first;
            expected[pass][EXTREME_LAST] = extreme_last;
            expected[pass][START_LOW] = start_low;
            expected[pass][START_HIGH] = start_high;
            expected[pass][END_OPEN] = (opened >= 0) ? base + offset + opened : 0;
            expected[pass][END_LOW] = end_low;
            expected[pass][END_HIGH] = end_high;
        end
    endtask

    task automatic read_register(input int address, output int value);
        @(negedge clk);
        read_address = 5'(address);
        @(negedge clk);
        value = read_data;
    endtask

    task automatic check(input string name, input int run, input int engine, input int reference);
        if (engine !== reference) begin
            failures++;
            $display("mismatch run=%0d %s engine=%0d reference=%0d", run, name, engine, reference);
        end
    endtask

    task automatic check_that(input bit holds, input string what);
        if (!holds) begin
            failures++;
            $display("mismatch run=%0d %s", runs, what);
        end
    endtask

    // cycles after v1 at which the end trend is back at the level of the start trend
    function automatic real trend_crossing(input int pass);
        real half = HALF_WINDOW;
        real start_slope = (readback[pass][START_HIGH] - readback[pass][START_LOW]) / (half * half);
        real end_slope = (readback[pass][END_HIGH] - readback[pass][END_LOW]) / (half * half);
        real level = readback[pass][START_LOW] / half - start_slope * (half + 1.0) / 2.0;
        real centre = readback[pass][END_OPEN] - readback[pass][V1] + (half - 1.0) / 2.0;
        return centre + (level - readback[pass][END_LOW] / half) / end_slope;
    endfunction

    // a clean production ramp: extreme inside the count, end windows around v2, trend back at v2
    task automatic check_ramp(input int pass, input int length);
        string name = pass_name(pass);
        int direction = pass ? 1 : -1;
        int ramp_end = (pass + 1) * length;
        int v1 = readback[pass][V1];
        int v2 = readback[pass][V2];
        int extreme_first = readback[pass][EXTREME_FIRST];
        int extreme_last = readback[pass][EXTREME_LAST];
        int start_low = readback[pass][START_LOW];
        int start_high = readback[pass][START_HIGH];
        int end_open = readback[pass][END_OPEN];
        int end_low = readback[pass][END_LOW];
        int end_high = readback[pass][END_HIGH];
        real crossing = v1 + trend_crossing(pass);

        check_that(v1 < extreme_first && extreme_first <= extreme_last && extreme_last < v2,
                   $sformatf("%s extreme at %0d to %0d outside v1=%0d to v2=%0d",
                             name, extreme_first, extreme_last, v1, v2));
        check_that(v1 + 2 * HALF_WINDOW <= end_open && end_open < v2 && v2 < end_open + 2 * HALF_WINDOW
                   && end_open + 2 * HALF_WINDOW <= ramp_end,
                   $sformatf("%s end window at %0d does not straddle v2=%0d", name, end_open, v2));
        check_that(direction * start_high > direction * start_low && direction * end_high < direction * end_low,
                   $sformatf("%s trend sums %0d %0d %0d %0d have the wrong sign",
                             name, start_low, start_high, end_low, end_high));

        // equal end sums give an infinite or undefined crossing, which fails the bound
        check_that(crossing >= v2 - TREND_AGREEMENT_CYCLES && crossing <= v2 + TREND_AGREEMENT_CYCLES,
                   $sformatf("%s trend returns at %.1f, v2=%0d", name, crossing, v2));
        $display("trend run=%0d pass=%s crossing_from_v2=%.2f", runs, name, crossing - v2);
    endtask

    task automatic run_engine(input stimulus_t stimulus, input int length, input int offset);
        int value;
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
            for (int pass = 0; pass < 2; pass++) begin
                for (int field = 0; field < RESULTS; field++) begin
                    read_register(address(pass, field), value);
                    readback[pass][field] = value;
                    check(result_name(pass, field), runs, readback[pass][field], expected[pass][field]);
                end
                if (stimulus == RAMP)
                    check_ramp(pass, length);
            end
            for (int pass = 0; pass < 2; pass++)
                $display("run %0d stimulus=%s pass=%s v1=%0d v2=%0d extreme=%0d first=%0d last=%0d extreme_first=%0d extreme_last=%0d start_low=%0d start_high=%0d end_open=%0d end_low=%0d end_high=%0d",
                         runs, stimulus.name(), pass_name(pass), expected[pass][V1], expected[pass][V2],
                         expected[pass][EXTREME], expected[pass][FIRST], expected[pass][LAST],
                         expected[pass][EXTREME_FIRST], expected[pass][EXTREME_LAST], expected[pass][START_LOW],
                         expected[pass][START_HIGH], expected[pass][END_OPEN], expected[pass][END_LOW],
                         expected[pass][END_HIGH]);
            $display("run %0d failed=%0d", runs, expected_failed);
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

        // addresses above the results read zero
        for (int address = 28; address < 32; address++) begin
            int value;
            read_register(address, value);
            check($sformatf("address %0d", address), runs, value, 0);
        end

        $display("runs = %0d", runs);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
