.subckt comparator avdd dvdd vss inp inn cmp q qb bit

* strongarm latch
xm_tail tail cmp vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=0.8p ps=9.6u pd=4.8u
* 16 um2 per side, about 1.8 mv offset (1 sigma) from the pair
xm_inp drain_p inp tail vss sg13_hv_nmos w=16u l=1u ng=4 as=4.8p ad=3.2p ps=26.4u pd=17.6u
xm_inn drain_n inn tail vss sg13_hv_nmos w=16u l=1u ng=4 as=4.8p ad=3.2p ps=26.4u pd=17.6u
* long latch devices to keep their mismatch small
xm_latch_p decide_b decide drain_p vss sg13_hv_nmos w=2u l=1.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm_latch_n decide decide_b drain_n vss sg13_hv_nmos w=2u l=1.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm_load_p decide_b decide avdd avdd sg13_hv_pmos w=2u l=1.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xm_load_n decide decide_b avdd avdd sg13_hv_pmos w=2u l=1.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* reset while cmp is low
xm_reset_out_p decide_b cmp avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm_reset_out_n decide cmp avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm_reset_mid_p drain_p cmp avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xm_reset_mid_n drain_n cmp avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* equal buffers on the latch nodes
* Both buffers are in the same state during reset, so the latch nodes see the same load at every decision.
xmn_buf_set set decide_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_buf_set set decide_b avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_buf_clear clear decide vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_buf_clear clear decide avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_buf_set_b set_b set vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_buf_set_b set_b set avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_buf_clear_b clear_b clear vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_buf_clear_b clear_b clear avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* nand sr latch, holds through reset
xmn_set_in hold set_b set_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_set_fb set_mid hold_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_set_in hold set_b avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_set_fb hold hold_b avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn_clear_in hold_b clear_b clear_mid vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_clear_fb clear_mid hold vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_clear_in hold_b clear_b avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_clear_fb hold_b hold avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* reference switch drivers
xmn_q q hold_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_q q hold_b avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmn_qb qb hold vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_qb qb hold avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* level shift to dvdd
* The pMOS gate swings to avdd above its dvdd source, so it stays off when the input is high.
xmn_bit bit qb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_bit bit qb dvdd dvdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
.ends
