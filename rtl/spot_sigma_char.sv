`timescale 1ns / 1ps

module spot_sigma_char #(
    parameter int WIDTH = 20,
    parameter int ARM_COUNT = 64
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic [WIDTH-1:0]        ramp_length,
    input  logic [WIDTH-1:0]        start_offset,
    input  logic                    bit_in,
    output logic                    busy,
    output logic                    done,
    output logic                    failed,
    output logic [WIDTH-1:0]        rising_v1,
    output logic [WIDTH-1:0]        rising_v2,
    output logic [WIDTH-1:0]        rising_first,
    output logic [WIDTH-1:0]        rising_last,
    output logic signed [WIDTH-1:0] rising_extreme,
    output logic [WIDTH-1:0]        rising_extreme_first,
    output logic [WIDTH-1:0]        rising_extreme_last,
    output logic signed [WIDTH-1:0] rising_start_low,
    output logic signed [WIDTH-1:0] rising_start_high,
    output logic [WIDTH-1:0]        rising_end_open,
    output logic signed [WIDTH-1:0] rising_end_low,
    output logic signed [WIDTH-1:0] rising_end_high,
    output logic [WIDTH-1:0]        falling_v1,
    output logic [WIDTH-1:0]        falling_v2,
    output logic [WIDTH-1:0]        falling_first,
    output logic [WIDTH-1:0]        falling_last,
    output logic signed [WIDTH-1:0] falling_extreme,
    output logic [WIDTH-1:0]        falling_extreme_first,
    output logic [WIDTH-1:0]        falling_extreme_last,
    output logic signed [WIDTH-1:0] falling_start_low,
    output logic signed [WIDTH-1:0] falling_start_high,
    output logic [WIDTH-1:0]        falling_end_open,
    output logic signed [WIDTH-1:0] falling_end_low,
    output logic signed [WIDTH-1:0] falling_end_high
);

    localparam int RISING = 0;
    localparam int FALLING = 1;
    localparam logic signed [3:0] LIMIT_CYCLE_SUM = 4'sd2;

    // trend windows of the count: two halves of 64 cycles from v1, and two more that open
    // where the returning count comes back to END_LEVEL, about 65 cycles before v2
    localparam int HALF_WINDOW = 64;
    localparam int END_LEVEL = 53;
    localparam int DEEP_COUNT = ARM_COUNT + END_LEVEL;

    // results, indexed by pass
    logic [1:0][WIDTH-1:0] v1_index;
    logic [1:0][WIDTH-1:0] v2_index;
    logic [1:0][WIDTH-1:0] first_index;
    logic [1:0][WIDTH-1:0] last_index;
    logic [1:0][WIDTH-1:0] extreme;
    logic [1:0][WIDTH-1:0] extreme_first;
    logic [1:0][WIDTH-1:0] extreme_last;
    logic [1:0][WIDTH-1:0] start_low;
    logic [1:0][WIDTH-1:0] start_high;
    logic [1:0][WIDTH-1:0] end_open;
    logic [1:0][WIDTH-1:0] end_low;
    logic [1:0][WIDTH-1:0] end_high;

    // cycle numbers the bits sampled since start, and the falling pass begins at
    // ramp_length. ramp_length must not exceed 2**(WIDTH-1) for both to fit.
    logic falling;
    logic [WIDTH-1:0] cycle;
    logic [WIDTH-1:0] position;
    logic signed [WIDTH-1:0] count;
    logic counting;
    logic armed;
    logic returned;

    // trend windows
    logic begun;
    logic deep;
    logic ending;
    logic closed;
    logic [7:0] window_cycles;
    logic signed [WIDTH-1:0] window_total;

    // running sum and 011 runs
    logic [5:0] window;
    logic [2:0] filled;
    logic signed [3:0] window_sum;
    logic [WIDTH-1:0] run_start;
    logic [WIDTH-1:0] run_length;
    logic [WIDTH-1:0] best_length;

    logic signed [WIDTH-1:0] increment;
    logic signed [WIDTH-1:0] count_next;
    logic signed [WIDTH-1:0] arm_level;
    logic signed [3:0] sum_next;
    logic signed [3:0] leaving;
    logic window_full;
    logic in_limit_cycle;
    logic [WIDTH-1:0] run_start_next;
    logic [WIDTH-1:0] run_length_next;
    logic at_start;
    logic at_end;
    logic counting_now;
    logic returns;
    logic beyond;
    logic tracking;
    logic at_extreme;
    logic signed [WIDTH-1:0] toward;
    logic opens;
    logic in_window;
    logic half_done;
    logic signed [WIDTH-1:0] total_next;

    assign increment = bit_in ? WIDTH'(1) : -WIDTH'(1);
    assign count_next = count + increment;
    assign arm_level = falling ? WIDTH'(ARM_COUNT) : -WIDTH'(ARM_COUNT);
    assign at_start = (position == start_offset);
    assign at_end = (position == ramp_length - WIDTH'(1));
    assign counting_now = counting || at_start;
    assign returns = counting && armed && !returned && (count_next == '0);
    assign tracking = counting_now && !returned;
    assign beyond = falling ? (count_next > $signed(extreme[FALLING]))
                            : (count_next < $signed(extreme[RISING]));
    assign at_extreme = (count_next == $signed(extreme[falling]));

    // the count in the ramp's direction, and the trend windows
    assign toward = falling ? count_next : -count_next;
    assign opens = counting && begun && deep && !ending && !closed && (toward <= WIDTH'(END_LEVEL));
    assign in_window = counting_now && !closed && (!begun || ending || opens);
    assign total_next = (window_cycles[5:0] == 6'd0 ? '0 : window_total) + count_next;
    assign half_done = in_window && (window_cycles[5:0] == 6'd63);

    assign leaving = (filled == 3'd6) ? (window[5] ? 4'sd1 : -4'sd1) : 4'sd0;
    assign sum_next = window_sum + (bit_in ? 4'sd1 : -4'sd1) - leaving;
    assign window_full = (filled >= 3'd5);
    assign in_limit_cycle = window_full && (sum_next == LIMIT_CYCLE_SUM);
    assign run_start_next = (run_length == '0) ? cycle - WIDTH'(5) : run_start;
    assign run_length_next = run_length + WIDTH'(1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            failed <= 1'b0;
            falling <= 1'b0;
            cycle <= '0;
            position <= '0;
            count <= '0;
            counting <= 1'b0;
            armed <= 1'b0;
            returned <= 1'b0;
            begun <= 1'b0;
            deep <= 1'b0;
            ending <= 1'b0;
            closed <= 1'b0;
            window_cycles <= '0;
            window_total <= '0;
            window <= '0;
            filled <= '0;
            window_sum <= '0;
            run_start <= '0;
            run_length <= '0;
            best_length <= '0;
            v1_index <= '0;
            v2_index <= '0;
            first_index <= '0;
            last_index <= '0;
            extreme <= '0;
            extreme_first <= '0;
            extreme_last <= '0;
            start_low <= '0;
            start_high <= '0;
            end_open <= '0;
            end_low <= '0;
            end_high <= '0;
        end else if (!busy) begin
            if (start) begin
                busy <= 1'b1;
                done <= 1'b0;
                failed <= 1'b0;
                falling <= 1'b0;
                cycle <= '0;
                position <= '0;
                count <= '0;
                counting <= 1'b0;
                armed <= 1'b0;
                returned <= 1'b0;
                begun <= 1'b0;
                deep <= 1'b0;
                ending <= 1'b0;
                closed <= 1'b0;
                window_cycles <= '0;
                window_total <= '0;
                window <= '0;
                filled <= '0;
                window_sum <= '0;
                run_start <= '0;
                run_length <= '0;
                best_length <= '0;
                v1_index <= '0;
                v2_index <= '0;
                first_index <= '0;
                last_index <= '0;
                extreme <= '0;
                extreme_first <= '0;
                extreme_last <= '0;
                start_low <= '0;
                start_high <= '0;
                end_open <= '0;
                end_low <= '0;
                end_high <= '0;
            end
        end else begin
            cycle <= cycle + WIDTH'(1);
            position <= position + WIDTH'(1);

            // up/down count from v1, past its return to zero until the end window closes
            if (at_start) begin
                v1_index[falling] <= cycle;
                counting <= 1'b1;
            end
            if (counting_now && !closed)
                count <= count_next;
            if (tracking) begin
                if (count_next == arm_level)
                    armed <= 1'b1;
                if (beyond) begin
                    extreme[falling] <= count_next;
                    extreme_first[falling] <= cycle;
                    extreme_last[falling] <= cycle;
                end else if (at_extreme) begin
                    extreme_last[falling] <= cycle;
                end
            end
            if (returns) begin
                v2_index[falling] <= cycle;
                returned <= 1'b1;
            end

            // sums of the count over the trend windows
            if (counting_now && !deep && toward >= WIDTH'(DEEP_COUNT))
                deep <= 1'b1;
            if (opens) begin
                ending <= 1'b1;
                end_open[falling] <= cycle;
            end
            if (in_window) begin
                window_cycles <= window_cycles + 8'd1;
                window_total <= total_next;
            end
            if (half_done) begin
                case ({ending || opens, window_cycles[6]})
                    2'b00: start_low[falling] <= total_next;
                    2'b01: start_high[falling] <= total_next;
                    2'b10: end_low[falling] <= total_next;
                    default: end_high[falling] <= total_next;
                endcase
                if (window_cycles[6]) begin
                    window_cycles <= '0;
                    begun <= 1'b1;
                    if (ending) begin
                        ending <= 1'b0;
                        closed <= 1'b1;
                        counting <= 1'b0;
                    end
                end
            end

            // six-bit running sum
            window <= {window[4:0], bit_in};
            window_sum <= sum_next;
            if (filled != 3'd6)
                filled <= filled + 3'd1;

            // longest run at the 011 sum
            if (in_limit_cycle) begin
                run_start <= run_start_next;
                run_length <= run_length_next;
                if (run_length_next > best_length) begin
                    best_length <= run_length_next;
                    first_index[falling] <= run_start_next;
                    last_index[falling] <= cycle;
                end
            end else begin
                run_length <= '0;
            end

            // end of a ramp: the count must have returned by now
            if (at_end) begin
                if (!(returned || returns) || !(closed || (half_done && ending && window_cycles[6])))
                    failed <= 1'b1;
                position <= '0;
                count <= '0;
                counting <= 1'b0;
                armed <= 1'b0;
                returned <= 1'b0;
                begun <= 1'b0;
                deep <= 1'b0;
                ending <= 1'b0;
                closed <= 1'b0;
                window_cycles <= '0;
                window_total <= '0;
                window <= '0;
                filled <= '0;
                window_sum <= '0;
                run_length <= '0;
                best_length <= '0;
                if (falling) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    falling <= 1'b1;
                end
            end
        end
    end

    assign rising_v1 = v1_index[RISING];
    assign rising_v2 = v2_index[RISING];
    assign rising_first = first_index[RISING];
    assign rising_last = last_index[RISING];
    assign rising_extreme = extreme[RISING];
    assign falling_v1 = v1_index[FALLING];
    assign falling_v2 = v2_index[FALLING];
    assign falling_first = first_index[FALLING];
    assign falling_last = last_index[FALLING];
    assign falling_extreme = extreme[FALLING];
    assign rising_extreme_first = extreme_first[RISING];
    assign rising_extreme_last = extreme_last[RISING];
    assign rising_start_low = start_low[RISING];
    assign rising_start_high = start_high[RISING];
    assign rising_end_open = end_open[RISING];
    assign rising_end_low = end_low[RISING];
    assign rising_end_high = end_high[RISING];
    assign falling_extreme_first = extreme_first[FALLING];
    assign falling_extreme_last = extreme_last[FALLING];
    assign falling_start_low = start_low[FALLING];
    assign falling_start_high = start_high[FALLING];
    assign falling_end_open = end_open[FALLING];
    assign falling_end_low = end_low[FALLING];
    assign falling_end_high = end_high[FALLING];

endmodule
