.subckt clock_gen avdd vss clk_h run_h p1 p1b p1e p1eb p2 p2b p2e p2eb cmp

* clock input
xmn_clock clock_b clk_h vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_clock clock_b clk_h avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* phase 1 start
xmn_start1a p1eb clear2 start1_n1 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_start1b start1_n1 clk_h start1_n2 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_start1c start1_n2 run_h vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_start1a p1eb clear2 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_start1b p1eb clk_h avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_start1c p1eb run_h avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_early1 p1e p1eb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=0.8p ps=9.6u pd=4.8u
xmp_early1 p1e p1eb avdd avdd sg13_hv_pmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u

* phase 1 late copy
* long devices into 37 ff set the early-to-late and comparator clock delays
xmn_delay1 late1_slow p1eb vss vss sg13_hv_nmos w=0.5u l=6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_delay1 late1_slow p1eb avdd avdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xc_delay1 late1_slow vss cap_cmim w=5u l=5u
xmn_sharp1 late1_b late1_slow vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_sharp1 late1_b late1_slow avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn_phase1a p1 p1eb phase1_n1 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_phase1b phase1_n1 late1_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_phase1a p1 p1eb avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_phase1b p1 late1_b avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_phase1 p1b p1 vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=0.8p ps=9.6u pd=4.8u
xmp_phase1 p1b p1 avdd avdd sg13_hv_pmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u

* phase 1 low detect
* long pull-down into 84 ff sets the non-overlap gap, bottom plate on vss
xmn_busy1 busy1 p1b vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_busy1 busy1 p1b avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xc_busy1 busy1 vss cap_cmim w=7.5u l=7.5u
xmn_clear1 clear1 busy1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_clear1 clear1 busy1 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* phase 2 start
xmn_start2a p2eb clear1 start2_n1 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_start2b start2_n1 clock_b start2_n2 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_start2c start2_n2 run_h vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_start2a p2eb clear1 avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_start2b p2eb clock_b avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_start2c p2eb run_h avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_early2 p2e p2eb vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=0.8p ps=9.6u pd=4.8u
xmp_early2 p2e p2eb avdd avdd sg13_hv_pmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u

* phase 2 late copy
xmn_delay2 late2_slow p2eb vss vss sg13_hv_nmos w=0.5u l=6u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_delay2 late2_slow p2eb avdd avdd sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xc_delay2 late2_slow vss cap_cmim w=5u l=5u
xmn_sharp2 late2_b late2_slow vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_sharp2 late2_b late2_slow avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn_phase2a p2 p2eb phase2_n1 vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_phase2b phase2_n1 late2_b vss vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_phase2a p2 p2eb avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_phase2b p2 late2_b avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_phase2 p2b p2 vss vss sg13_hv_nmos w=4u l=0.45u ng=2 as=1.6p ad=0.8p ps=9.6u pd=4.8u
xmp_phase2 p2b p2 avdd avdd sg13_hv_pmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u

* phase 2 low detect
xmn_busy2 busy2 p2b vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_busy2 busy2 p2b avdd avdd sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xc_busy2 busy2 vss cap_cmim w=7.5u l=7.5u
xmn_clear2 clear2 busy2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_clear2 clear2 busy2 avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* comparator clock, rises after the late copy and falls with p1e
xmp_cmpa cmp_p1 p1eb avdd avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_cmpb cmp late1_b cmp_p1 avdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_cmpa cmp p1eb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn_cmpb cmp late1_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
.ends
