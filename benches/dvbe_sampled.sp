* dvbe_sampled: dVBE across Cs where the right plates open, in both swap states and after each reference
.include $ROOT/cells/integrator.spice

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd_logic}

* enable and swap at avdd levels, as in the dvbe bench
* swap rises 20 ns into phase 2 of the third cycle, after the second sample
ven en_src 0 {vdd}
ren en_src en_h 1k
venb enb_src 0 0
renb enb_src enb_h 1k
vswap swap_src 0 pwl(0 {swap_start*vdd} 2.52u {swap_start*vdd} 2.525u {vdd})
rswap swap_src swap_h 1k
vswapb swapb_src 0 pwl(0 {(1-swap_start)*vdd} 2.52u {(1-swap_start)*vdd} 2.525u 0)
rswapb swapb_src swapb_h 1k

* Generator and core come first and in the order of the dvbe bench, so that a mismatch
* sample draws the same devices in both decks. The generator is disabled, and sources give
* the core and the integrator the generator's settled outputs from the dvbe bench of the
* same corner, temperature and sample (vbp_bias, vbc_bias, ib_ota_bias, ib_int_bias, set
* by the temperature bench): the kit's npn13G2 in a running generator turned this deck's
* operating point into NaN at some corners and temperatures (design notes).
vgen_en gen_en 0 0
vgen_enb gen_enb 0 {vdd}
xptat avdd 0 gen_en gen_enb gen_vbp gen_vbc gen_ib_ota gen_ib_int gen_started ptat_gen selft=0
rgen_ota gen_ib_ota 0 1meg
rgen_int gen_ib_int 0 1meg
vvbp vbp 0 {vbp_bias}
vvbc vbc 0 {vbc_bias}
iib_ota avdd ib_ota {ib_ota_bias}
iib_int avdd ib_int {ib_int_bias}
xcore avdd 0 vbp vbc en_h enb_h swap_h swapb_h vbe_a vbe_b mon_n mon_p sense_core

* mux at the dVBE select, tester parked at the reference common mode
vsel0 sel0_src 0 {vdd}
rsel0 sel0_src sel0_h 1k
vsel1 sel1_src 0 0
rsel1 sel1_src sel1_h 1k
vtin_p tin_p_src 0 0.75
rtin_p tin_p_src tin_p 1k
vtin_n tin_n_src 0 0.75
rtin_n tin_n_src tin_n 1k
xmux avdd 0 en_h sel0_h sel1_h tin_p tin_n vbe_a vbe_b mon_n 0 mon_p 0 mux_p mux_n input_mux

* The clock passes its level shifter, whose unequal edges set the length of phase 1. It
* starts high, so that the operating point is phase 1.
vclk clk_src 0 pulse({vdd_logic} 0 0.5u 2n 2n 498n 1u)
rclk clk_src clk 1k
xclk_shift avdd dvdd 0 clk clk_h clkb_h level_up
* The phases run from en, because the bias is there from the operating point on.
xphase avdd 0 clk_h en_h p1 p1b p1e p1eb p2 p2b p2e p2eb cmp clock_gen

* decisions in place of the comparator: q high for the phase 2 of cycles 1 and 3, low for 2 and 4
vq q_src 0 pulse({vdd} 0 1.02u 1n 1n 999n 2u)
rq q_src q 1k
vqb qb_src 0 pulse(0 {vdd} 1.02u 1n 1n 999n 2u)
rqb qb_src qb 1k

* reference buffer outputs
vrefp_src vrefp_buf 0 1.25
rrefp vrefp_buf vrefp 200
crefp vrefp 0 10p
vrefn_src vrefn_buf 0 0.25
rrefn vrefn_buf vrefn 200
crefn vrefn 0 10p

xint avdd 0 ib_ota ib_int mux_p mux_n vrefp vrefn q qb p1 p1b p1e p1eb p2 p2b p2e p2eb out_p out_n en_h enb_h integrator

* wire loads of the macro, comparator input and clock estimated
cvbe_a vbe_a 0 40f
cvbe_b vbe_b 0 40f
cmux_p mux_p 0 30f
cmux_n mux_n 0 30f
ccmp_p out_p 0 50f
ccmp_n out_n 0 50f
ccmp cmp 0 30f

btemp tkelvin 0 v=temper+273.15
rtemp tkelvin 0 1meg

* The summing nodes, outputs and cmfb hold their common mode as charge, which settles
* over about 20 cycles, so they start at their settled levels instead: the plates' charge
* balance plus the charge of the switches, with constants fitted to long runs (design notes),
* and cmfb where the ota puts it in a first phase 1.
.param swap_start=1 sum_start=1.9 out_start=1.7 cmfb_start=0.8
.ic v(xint.sump)={sum_start} v(xint.sumn)={sum_start} v(out_p)={out_start} v(out_n)={out_start}
.ic v(xint.cmfb)={cmfb_start}

* rshunt gives the floating summing and cmfb nodes a path for the operating point
.option method=gear reltol=1e-3 klu gmin=1e-10 trtol=1 rshunt=1e12

.control
save v(avdd) v(tkelvin) v(vbe_a) v(vbe_b) v(ib_int) v(vrefp) v(vrefn) v(xint.vocm) v(xint.vbcm) v(p1) v(p2)
save v(xint.cmfb)
save v(xint.leftp) v(xint.rightp) v(xint.leftn) v(xint.rightn) v(p1eb) v(xint.sump) v(xint.sumn)

* operating point with swap high, for its dVBE and the levels to start from
tran 1n 1n
let taps = v(vbe_a) - v(vbe_b)
meas tran dc_high find taps at=0
let vdd_now = v(avdd)[0]
let celsius = v(tkelvin)[0] - 273.15
let plates = v(ib_int)[0] + (v(vrefp)[0] + v(vrefn)[0] - v(vbe_a)[0] - v(vbe_b)[0]) / 2
let sum_level = plates + 1e-3 * (24.4 * vdd_now - 0.224 * celsius - 58.5)
let cmfb_level = v(xint.vbcm)[0] + 21.4e-3
let feedback_drop = v(xint.vocm)[0] - v(xint.vbcm)[0] + 1e-3 * (56.7 * vdd_now - 0.091 * celsius - 145.2)
let out_level = cmfb_level + feedback_drop
set drop = $&feedback_drop
alterparam sum_start = $&sum_level
alterparam out_start = $&out_level
alterparam cmfb_start = $&cmfb_level
reset

* phase 1 alone, in which the ota's own common-mode loop sets the level of cmfb
tran 2n 0.45u 0 20n
meas tran cmfb_settled find v(xint.cmfb) at=0.45u
let out_level = cmfb_settled + $drop
alterparam swap_start = 0
alterparam out_start = $&out_level
alterparam cmfb_start = $&cmfb_settled
reset

* four cycles, swap low for the first two
tran 2n 4.51u 0 20n
let taps = v(vbe_a) - v(vbe_b)
meas tran dc_low find taps at=0
let supply = v(avdd)[0]
let p1_start = v(p1)[0]
let p2_start = v(p2)[0]
let temp_k = v(tkelvin)[0]
let across = v(xint.leftp) - v(xint.rightp) - v(xint.leftn) + v(xint.rightn)
let summing = (v(xint.sump) + v(xint.sumn)) / 2
let half = v(avdd)[0] / 2
meas tran open_1 when v(p1eb)=$&half rise=2
meas tran open_2 when v(p1eb)=$&half rise=3
meas tran open_3 when v(p1eb)=$&half rise=4
meas tran open_4 when v(p1eb)=$&half rise=5
meas tran low_refp find across at=$&open_1
meas tran low_refn find across at=$&open_2
meas tran high_refp find across at=$&open_3
meas tran high_refn find across at=$&open_4
* the summing level at each sample, from which the temperature bench extrapolates the
* settled level of a start that misses it
meas tran summing_first find summing at=$&open_1
meas tran summing_second find summing at=$&open_2
meas tran summing_third find summing at=$&open_3
meas tran summing_last find summing at=$&open_4
let summing_drift_mv = 1e3 * (summing_last - summing_first)
echo "summing_drift_mv = $&summing_drift_mv"
echo "supply = $&supply"
echo "p1_start = $&p1_start"
echo "p2_start = $&p2_start"
echo "temp_k = $&temp_k"
.endc
.end
