* whole-circuit harness: supplies, reference, clock, sequencer and the macro

.include $ROOT/benches/supplies.spice

* 1 MHz clock from the SoC, 2 ns edges
vclk clk_source 0 pulse(0 {vdd_logic} 2u 2n 2n 498n 1u)
rclk clk_source clk 1k

* sequencer in Icarus, reset released once the supplies are up
vrst rst_n 0 pwl(0 0 4u 0 4.01u {vdd_logic})
arx [clk rst_n bit] [clk_d rst_n_d bit_d] logic_in
.model logic_in adc_bridge(in_low={vdd_logic/2} in_high={vdd_logic/2} rise_delay=100p fall_delay=100p)
asequencer [clk_d rst_n_d bit_d] [en_d sel1_d sel0_d swap_d] sequencer
atx [en_d sel1_d sel0_d swap_d] [en_q sel1_q sel0_q swap_q] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd_logic} t_rise=100p t_fall=100p)

.include $ROOT/benches/logic_buffers.spice

xdut avdd dvdd 0 tin_p tin_n vrefp vrefn clk en sel0 sel1 swap bit spot_sigma
