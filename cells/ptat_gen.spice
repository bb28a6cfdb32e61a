.subckt ptat_gen avdd vss en_h enb_h vbp vbc ib_ota ib_int started selft=1

* pmos mirror, unit and cascode
* unit of 150 um2 for the 1:8 ratio at -40 C, short cascode for low vsg
xmp1 s1 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc1 vg vbc s1 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmp2 s2 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmc2 vbp vbc s2 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* cascode bias
* about 0.28 V across rhigh, nearly flat over temperature
xrb1 vbp rb vss rhigh w=0.5u l=42u b=0
xrb2 rb vbc vss rhigh w=0.5u l=42u b=0

* gate-tied nmos pair
* 100 um2 keeps the ptat current error near 1 % (1 sigma)
xmn1 vg vg e1 vss sg13_hv_nmos w=20u l=5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u
xmn2 vbc vg e2 vss sg13_hv_nmos w=20u l=5u ng=1 as=8p ad=8p ps=40.8u pd=40.8u

* ptat resistor
xr1 e2 r1 vss rppd w=1u l=70u b=0
xr2 r1 r2 vss rppd w=1u l=70u b=0
xr3 r2 e8 vss rppd w=1u l=70u b=0

* bipolar pair, 4 and 32
* four instances per unit average the 10 % area spread of each npn13G2
xq1_0 e1 e1 vss vss npn13G2 Nx=1 selft={selft}
xq1_1 e1 e1 vss vss npn13G2 Nx=1 selft={selft}
xq1_2 e1 e1 vss vss npn13G2 Nx=1 selft={selft}
xq1_3 e1 e1 vss vss npn13G2 Nx=1 selft={selft}
xq8_0 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_1 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_2 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_3 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_4 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_5 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_6 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_7 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_8 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_9 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_10 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_11 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_12 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_13 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_14 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_15 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_16 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_17 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_18 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_19 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_20 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_21 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_22 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_23 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_24 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_25 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_26 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_27 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_28 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_29 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_30 e8 e8 vss vss npn13G2 Nx=1 selft={selft}
xq8_31 e8 e8 vss vss npn13G2 Nx=1 selft={selft}

* ota bias, two units
xmo1 so1 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmoc1 ib_ota vbc so1 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmo2 so2 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmoc2 ib_ota vbc so2 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* integrator bias, two units
xmi1 si1 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmic1 ib_int vbc si1 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmi2 si2 vbp avdd avdd sg13_hv_pmos w=6u l=25u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xmic2 ib_int vbc si2 avdd sg13_hv_pmos w=6u l=2u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* start-up
* a third-size copy of the unit pulls ok up against a 0.1 uA sink, and the injector
* stays on until the mirror carries about a third of its final current
* the long pair keeps its gates at vss behind a small switch, because switching their
* gate area at enable pulls wref far below vss
xmweak1 weak1 vss avdd avdd sg13_hv_pmos w=0.3u l=150u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xmweak2 weak2 vss weak1 avdd sg13_hv_pmos w=0.3u l=150u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
xmweaken wref enb_h weak2 avdd sg13_hv_pmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmref wref wref vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsink ok wref vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* The drain junctions of two off nMOS hold weak1 and weak2 above -0.6 V while the switch is
* open, because the channel charge of the long pair is drawn from these floating nodes as
* avdd passes the threshold.
xmclamp1 weak1 vss vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmclamp2 weak2 vss vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmcopy ok vbp avdd avdd sg13_hv_pmos w=2u l=25u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
* The injector drives vg directly, with xmoffk holding its gate at avdd while disabled. An
* enable switch in series would leave a node between two off pMOS, which the channel charge
* of both gates kicks far below vss at enable.
xminj vg ok avdd avdd sg13_hv_pmos w=1u l=6u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* disable
xmoffp vbp en_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmoffc vbc en_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* slow on purpose, because a fast gate pull-down kicks e1 below vss
xmoffg vg enb_h vss vss sg13_hv_nmos w=0.45u l=5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmoffe1 e1 enb_h vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmoffe2 e2 enb_h vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
xmoffk ok en_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* started, for the phases
* A second third-size copy against its own 0.1 uA sink, held low while disabled. ok cannot
* serve, because xmoffk holds it high until the sink pulls it down after enable.
xmsense sense vbp avdd avdd sg13_hv_pmos w=2u l=25u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmsensek sense wref vss vss sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmsenseoff sense enb_h vss vss sg13_hv_nmos w=0.45u l=0.5u ng=1 as=0.18p ad=0.18p ps=1.7u pd=1.7u
* The long pull-down into 37 ff makes startb fall over tens of ns, because a sharp edge far
* from any clock edge is where the kit's PSP103 can stop a whole-circuit run with a timestep
* error. The short pull-up drops started at once on disable.
xmstartn startb sense vss vss sg13_hv_nmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmstartp startb sense avdd avdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xc_startb startb vss cap_cmim w=5u l=5u
xmrunn started startb vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmrunp started startb avdd avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* wire load estimate
cw1 vbp vss 50f
cw2 vbc vss 50f

.ends ptat_gen
