.subckt input_mux avdd vss en_h sel0_h sel1_h in0p in0n in1p in1n in2p in2n in3p in3n outp outn

* enable
xmn_enable enable_b en_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_enable enable_b en_h avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* first level select, even or odd input
* The two gates are cross-coupled, so a rail closes its switches only after the other rail has opened its own.
* Their long devices slow only the closing edges, which sets a gap of 2 to 3 ns.
xmp_even_a even_p1 sel0_h avdd avdd sg13_hv_pmos w=2u l=3u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_even_b pick_even pick_odd even_p1 avdd sg13_hv_pmos w=2u l=3u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_even_a pick_even sel0_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_even_b pick_even pick_odd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_even pick_even_b pick_even vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_even pick_even_b pick_even avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn_odd_a pick_odd_b sel0_h odd_n1 vss sg13_hv_nmos w=1u l=3u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn_odd_b odd_n1 pick_even_b vss vss sg13_hv_nmos w=1u l=3u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_odd_a pick_odd_b sel0_h avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_odd_b pick_odd_b pick_even_b avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn_odd pick_odd pick_odd_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_odd pick_odd pick_odd_b avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* second level select, lower or upper pair, both open while disabled
xmp_lower_a lower_s1 enable_b avdd avdd sg13_hv_pmos w=3u l=3u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_lower_b lower_s2 sel1_h lower_s1 avdd sg13_hv_pmos w=3u l=3u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_lower_c pick_lower pick_upper lower_s2 avdd sg13_hv_pmos w=3u l=3u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmn_lower_a pick_lower enable_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_lower_b pick_lower sel1_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_lower_c pick_lower pick_upper vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_lower pick_lower_b pick_lower vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_lower pick_lower_b pick_lower avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmn_upper_a pick_upper_b sel1_h upper_s1 vss sg13_hv_nmos w=1.5u l=3u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xmn_upper_b upper_s1 pick_lower_b upper_s2 vss sg13_hv_nmos w=1.5u l=3u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xmn_upper_c upper_s2 en_h vss vss sg13_hv_nmos w=1.5u l=3u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
xmp_upper_a pick_upper_b sel1_h avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_upper_b pick_upper_b pick_lower_b avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_upper_c pick_upper_b en_h avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* inner stack nodes held at their rail while disabled
* Floating, they take the channel charge of the long stack devices at enable and leave the rails by volts.
xmp_park_lower lower_s1 en_h avdd avdd sg13_hv_pmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmn_park_upper upper_s2 enable_b vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmn_upper pick_upper pick_upper_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmp_upper pick_upper pick_upper_b avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* output park while either level is open
xmn_park_p1 outp pick_lower_b park_p1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_park_p2 park_p1 pick_upper_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_park_p3 outp pick_even_b park_p2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_park_p4 park_p2 pick_odd_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_park_n1 outn pick_lower_b park_n1 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_park_n2 park_n1 pick_upper_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_park_n3 outn pick_even_b park_n2 vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_park_n4 park_n2 pick_odd_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* first level transmission gates
* two gates in series, under 2.7 kohm at 1.3 v input at ff, 125 c and 3.0 v
xmn_pass0p lower_p pick_even in0p vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_pass0p lower_p pick_even_b in0p avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_pass1p lower_p pick_odd in1p vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_pass1p lower_p pick_odd_b in1p avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_pass2p upper_p pick_even in2p vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_pass2p upper_p pick_even_b in2p avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_pass3p upper_p pick_odd in3p vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_pass3p upper_p pick_odd_b in3p avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_pass0n lower_n pick_even in0n vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_pass0n lower_n pick_even_b in0n avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_pass1n lower_n pick_odd in1n vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_pass1n lower_n pick_odd_b in1n avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_pass2n upper_n pick_even in2n vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_pass2n upper_n pick_even_b in2n avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_pass3n upper_n pick_odd in3n vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_pass3n upper_n pick_odd_b in3n avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* second level transmission gates
xmn_join_lower_p outp pick_lower lower_p vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_join_lower_p outp pick_lower_b lower_p avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_join_upper_p outp pick_upper upper_p vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_join_upper_p outp pick_upper_b upper_p avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_join_lower_n outn pick_lower lower_n vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_join_lower_n outn pick_lower_b lower_n avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmn_join_upper_n outn pick_upper upper_n vss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xmp_join_upper_n outn pick_upper_b upper_n avdd sg13_hv_pmos w=6u l=0.45u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
.ends
