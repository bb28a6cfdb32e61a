set period 1000.0
set outside_max [expr {0.2 * $period}]

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# ports
set_input_delay -clock clk -max $outside_max [all_inputs -no_clocks]
set_input_delay -clock clk -min 0 [all_inputs -no_clocks]
set_output_delay -clock clk -max $outside_max [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# bit_in is the comparator decision, which the logic samples on the next rising edge of clk
set_input_delay -clock clk -max 10 [get_ports bit_in]
