.subckt sense_core avdd vss vbp vbc en_h enb_h swap_h swapb_h vbe_a vbe_b mon_n mon_p selft=1

* unit array, common centroid
* placed in rows u1 u2 u3 / u4 u5 u6 / u7 u8 u9, with u5 as the 1 and the ring as the 8
* 150 um2 each for 0.3 % (3 sigma) on the 1:8 ratio at -40 C
xmu1 su1 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmu2 su2 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmu3 su3 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmu4 su4 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmu5 su5 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmu6 su6 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmu7 su7 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmu8 su8 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmu9 su9 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* unit cascodes
xmc1 eight vbc su1 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc2 eight vbc su2 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc3 eight vbc su3 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc4 eight vbc su4 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc5 one vbc su5 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc6 eight vbc su6 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc7 eight vbc su7 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc8 eight vbc su8 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc9 eight vbc su9 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* swap steering
* below the cascodes, so switch resistance drops out
xsw1a vbe_a swap_h one vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsw1b vbe_b swapb_h one vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsw8a mid_a swapb_h eight vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsw8b mid_b swap_h eight vss sg13_hv_nmos w=2u l=0.5u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* curvature correction
* the 8 units enter between rsil and rppd, so the difference loses i*(rsil - 7*rppd)
* rsil rises 3100 ppm/K against 170 ppm/K, which makes that loss follow the nf(t) excess
* rsil is 0.0545 and rppd 0.0040 of the ptat resistor, tuned at -40, 27 and 125 C
xrsa1 vbe_a sa1 vss rsil w=0.5u l=53.5u b=0
xrsa2 sa1 sa2 vss rsil w=0.5u l=53.5u b=0
xrsa3 sa2 sa3 vss rsil w=0.5u l=53.5u b=0
xrsa4 sa3 mid_a vss rsil w=0.5u l=53.5u b=0
xrpa mid_a top_a vss rppd w=4u l=3.085u b=0

xrsb1 vbe_b sb1 vss rsil w=0.5u l=53.5u b=0
xrsb2 sb1 sb2 vss rsil w=0.5u l=53.5u b=0
xrsb3 sb2 sb3 vss rsil w=0.5u l=53.5u b=0
xrsb4 sb3 mid_b vss rsil w=0.5u l=53.5u b=0
xrpb mid_b top_b vss rppd w=4u l=3.085u b=0

* sensing pair
xqa top_a top_a vss vss npn13G2 Nx=1 selft={selft}
xqb top_b top_b vss vss npn13G2 Nx=1 selft={selft}

* monitor sources, two units each
* the long limiter caps the current near 12 uA if vbp and vbc ever fall to vss, which
* keeps the lv monitors below 0.75 V
xmmn1 smn1 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmmnc1 cmn vbc smn1 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmmn2 smn2 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmmnc2 cmn vbc smn2 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmmnl mon_n vss cmn avdd sg13_hv_pmos w=1u l=10u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmmp1 smp1 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmmpc1 cmp vbc smp1 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmmp2 smp2 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmmpc2 cmp vbc smp2 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmmpl mon_p vss cmp avdd sg13_hv_pmos w=1u l=10u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* process monitors
* nmos 6/2 um: 12 um2 against mismatch, at a current density low enough that its vgs
* follows the threshold
xmonn mon_n mon_n vss vss sg13_lv_nmos w=6u l=2u ng=1 as=1.8p ad=1.8p ps=12.6u pd=12.6u
xmonp vss vss mon_p mon_p sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* disable
xmoffa vbe_a enb_h vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmoffb vbe_b enb_h vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmoffn mon_n enb_h vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmoffp mon_p enb_h vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u

.ends sense_core
