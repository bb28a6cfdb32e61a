.subckt spot_sigma avdd dvdd vss tin_p tin_n vrefp vrefn clk en sel0 sel1 swap bit

* dvdd to avdd controls
xclk_shift avdd dvdd vss clk clk_h clkb_h level_up
xen_shift avdd dvdd vss en en_h enb_h level_up
xsel0_shift avdd dvdd vss sel0 sel0_h sel0b_h level_up
xsel1_shift avdd dvdd vss sel1 sel1_h sel1b_h level_up
xswap_shift avdd dvdd vss swap swap_h swapb_h level_up

* bias and sensing
* npn13G2 self-heating is off in the generator, because the kit model stalls ngspice
* at zero current during supply ramps. The drawn core is simulated as its extracted
* netlist, which takes no parameter, so the whole-circuit decks set rth=0 on its two
* npn13G2 models instead. The function reading is compared with the dVBE of the same run.
xbias avdd vss en_h enb_h vbp vbc ib_ota ib_int started ptat_gen selft=0
xcore avdd vss vbp vbc en_h enb_h swap_h swapb_h vbe_a vbe_b mon_n mon_p sense_core

* input selection
xmux avdd vss en_h sel0_h sel1_h tin_p tin_n vbe_a vbe_b mon_n vss mon_p vss mux_p mux_n input_mux

* modulator
* The phases wait for the generator's started, because phases that run before the OTA is
* biased drive the summing nodes and plates below vss.
xphase avdd vss clk_h started p1 p1b p1e p1eb p2 p2b p2e p2eb cmp clock_gen
xint avdd vss ib_ota ib_int mux_p mux_n vrefp vrefn q qb p1 p1b p1e p1eb p2 p2b p2e p2eb out_p out_n en_h enb_h integrator
xcmp avdd dvdd vss out_p out_n cmp q qb bit comparator

* wire load estimates
cvbe_a vbe_a vss 40f
cvbe_b vbe_b vss 40f
cmux_p mux_p vss 30f
cmux_n mux_n vss 30f
cvbp vbp vss 60f
cvbc vbc vss 60f
cstarted started vss 20f
.ends
