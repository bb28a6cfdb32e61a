.subckt ota avdd vss ib inp inn outp outn cmfb en_h enb_h

* bias
xmb_in ib ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmb_pn vbp ib vss vss sg13_hv_nmos w=8u l=4u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmb_pd vbp vbp avdd avdd sg13_hv_pmos w=4u l=2u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmb_cn vbpc ib vss vss sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
* The drop across xmb_ct sets the folding sources' vds. It grows faster with temperature than their
* saturation voltage, so the device is kept short enough that at 125 c and 3.0 v the pmos cascodes
* stay saturated with the outputs at the integrator's hot common mode plus the full swing.
xmb_ct ptop vbpc avdd avdd sg13_hv_pmos w=1u l=3u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmb_cd vbpc vbpc ptop avdd sg13_hv_pmos w=2.7u l=1u ng=1 as=1.08p ad=1.08p ps=6.2u pd=6.2u
xmb_np vbnc vbp avdd avdd sg13_hv_pmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmb_nd vbnc vbnc nbot vss sg13_hv_nmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmb_nb nbot vbnc vss vss sg13_hv_nmos w=1u l=8u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
* keeps switch edges off the tail and sink gates
xc_ib ib vss cap_cmim w=18u l=18u

* input pair and tail
xm_tail tail ib vss vss sg13_hv_nmos w=40u l=4u ng=10 as=8p ad=8p ps=40.8u pd=40.8u
xm_inp folda inp tail vss sg13_hv_nmos w=20u l=2.5u ng=4 as=4p ad=4p ps=20.8u pd=20.8u
xm_inn foldb inn tail vss sg13_hv_nmos w=20u l=2.5u ng=4 as=4p ad=4p ps=20.8u pd=20.8u

* folding sources and cascodes
xm_srca folda vbp avdd avdd sg13_hv_pmos w=16u l=2u ng=4 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xm_srcb foldb vbp avdd avdd sg13_hv_pmos w=16u l=2u ng=4 as=3.2p ad=3.2p ps=16.8u pd=16.8u
xm_pcasa outn vbpc folda avdd sg13_hv_pmos w=8u l=1u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xm_pcasb outp vbpc foldb avdd sg13_hv_pmos w=8u l=1u ng=2 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xm_ncasa outn vbnc sinka vss sg13_hv_nmos w=6u l=1u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u
xm_ncasb outp vbnc sinkb vss sg13_hv_nmos w=6u l=1u ng=1 as=2.4p ad=2.4p ps=12.8u pd=12.8u

* bottom sources, half of each on the cmfb input
xm_sinka sinka ib vss vss sg13_hv_nmos w=6u l=4u ng=2 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xm_sinkb sinkb ib vss vss sg13_hv_nmos w=6u l=4u ng=2 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xm_cmfba sinka cmfb vss vss sg13_hv_nmos w=6u l=4u ng=2 as=1.2p ad=1.2p ps=6.8u pd=6.8u
xm_cmfbb sinkb cmfb vss vss sg13_hv_nmos w=6u l=4u ng=2 as=1.2p ad=1.2p ps=6.8u pd=6.8u

* disable
xme_ib ib enb_h vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xme_vbp vbp en_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xme_vbpc vbpc en_h avdd avdd sg13_hv_pmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xme_vbnc vbnc enb_h vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xme_cmfb cmfb enb_h vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xme_outp outp enb_h vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xme_outn outn enb_h vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

.ends ota
