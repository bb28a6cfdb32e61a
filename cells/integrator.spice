.subckt integrator avdd vss ib_ota ib_int inp inn vrefp vrefn q qb p1 p1b p1e p1eb p2 p2b p2e p2eb outp outn en_h enb_h

xota avdd vss ib_ota sump sumn outp outn cmfb en_h enb_h ota

* common-mode levels
* The ib_int node is also the right-plate level in phase 1. The PTAT current
* in rppd tracks the bias generator, and its rise with temperature offsets
* the fall of the diode voltage.
xr_cmi ib_int vocm vss rppd w=0.5u l=195u b=0
xr_cmo vocm vbcm vss rppd w=0.5u l=830u b=0
xm_cmb vbcm vbcm vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xc_cmi ib_int vss cap_cmim w=18u l=18u
xc_cmo vocm vss cap_cmim w=18u l=18u
xm_cmoff ib_int enb_h vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* input sampling
xmn_inp inp p1 leftp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_inp inp p1b leftp avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_inn inn p1 leftn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_inn inn p1b leftn avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* reference select
xmn_selpp vrefp q selp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_selpp vrefp qb selp avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_selpn vrefn qb selp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_selpn vrefn q selp avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_selnn vrefn q seln vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_selnn vrefn qb seln avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_selnp vrefp qb seln vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_selnp vrefp q seln avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* reference onto the left plates
xmn_refp selp p2 leftp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_refp selp p2b leftp avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_refn seln p2 leftn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_refn seln p2b leftn avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* park while disabled
* Both phases are open while en is low, so the plates and summing nodes would float and
* keep whatever charge the last conversion or the supply ramp left. They are held at vss
* so that every enable starts from the same charge and no plate carries a level back to
* the mux side.
xmn_park_lp leftp enb_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_park_ln leftn enb_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_park_rp rightp enb_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_park_rn rightn enb_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_park_sp sump enb_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
xmn_park_sn sumn enb_h vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* sampling capacitors, bottom plate on the left
xcs_p rightp leftp cap_cmim w=12.9u l=12.9u
xcs_n rightn leftn cap_cmim w=12.9u l=12.9u
cbot_sp leftp vss 38f
cbot_sn leftn vss 38f

* right plates, opened first
xmn_cmip slowp p1e ib_int vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_cmip slowp p1eb ib_int avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmn_cmin slown p1e ib_int vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_cmin slown p1eb ib_int avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* About 75 kohm in each right plate's phase-1 path. With the 1-unit leg of the core in
* series, Cs settles to the sampled dVBE well within phase 1 at ss, wcs and -40 C, while
* the mux path (2.7 kohm) still takes the plate's step about 28 times faster, so the step
* does not lift the input plate.
* The resistors sit on the plate side of the switches. A switch node held at vcmi beside
* the plate would share the step from the summing-node level with the plate faster than
* the mux path can take it. Behind the resistor the right plate may also close before the
* left one. Each plate has its own resistor, so the step of one plate does not pass to the
* other.
xr_slowp rightp slowp vss rppd w=0.5u l=145u b=0
xr_slown rightn slown vss rppd w=0.5u l=145u b=0
xmn_sump rightp p2e sumn vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_sump rightp p2eb sumn avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmn_sumn rightn p2e sump vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmp_sumn rightn p2eb sump avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u

* integrating capacitors, bottom plate on the output
xci_p sumn outp cap_cmim w=25.8u l=25.8u
xci_n sump outn cap_cmim w=25.8u l=25.8u
cbot_ip outp vss 150f
cbot_in outn vss 150f

* common-mode feedback
xcc_p cmfb outp cap_cmim w=8.1u l=8.1u
xcc_n cmfb outn cap_cmim w=8.1u l=8.1u
cbot_cp outp vss 15f
cbot_cn outn vss 15f
xcr_p crgatep croutp cap_cmim w=5.7u l=5.7u
xcr_n crgaten croutn cap_cmim w=5.7u l=5.7u
cbot_rp croutp vss 8f
cbot_rn croutn vss 8f
xmn_crop1 croutp p1 vocm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_crop1 croutp p1b vocm avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_cron1 croutn p1 vocm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_cron1 croutn p1b vocm avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_crgp1 crgatep p1 vbcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_crgp1 crgatep p1b vbcm avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_crgn1 crgaten p1 vbcm vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_crgn1 crgaten p1b vbcm avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_crop2 croutp p2 outp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_crop2 croutp p2b outp avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_cron2 croutn p2 outn vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_cron2 croutn p2b outn avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_crgp2 crgatep p2 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_crgp2 crgatep p2b cmfb avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmn_crgn2 crgaten p2 cmfb vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmp_crgn2 crgaten p2b cmfb avdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* wire load estimate
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_sump sump vss 5f
cw_sumn sumn vss 5f
cw_cmi ib_int vss 10f
cw_p1 p1 vss 50f
cw_p1b p1b vss 50f
cw_p1e p1e vss 50f
cw_p1eb p1eb vss 50f
cw_p2 p2 vss 50f
cw_p2b p2b vss 50f
cw_p2e p2e vss 50f
cw_p2eb p2eb vss 50f
cw_q q vss 20f
cw_qb qb vss 20f

.ends integrator
