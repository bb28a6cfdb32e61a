.subckt level_up avdd dvdd vss in out outb

* input inverter on dvdd
xmi_n inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
xmi_p inb in dvdd dvdd sg13_hv_pmos w=3u l=0.45u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u

* cross-coupled stage
* pull-downs win against the pull-ups at 1.08 v gate drive, ss, -40 c
xm_set outb_int in vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u
xm_reset out_int inb vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u
xm_up_outb outb_int out_int avdd avdd sg13_hv_pmos w=0.6u l=1u ng=1 as=0.24p ad=0.24p ps=2u pd=2u
xm_up_out out_int outb_int avdd avdd sg13_hv_pmos w=0.4u l=1u ng=1 as=0.16p ad=0.16p ps=1.6u pd=1.6u
xm_hold out_int outb_int vss vss sg13_hv_nmos w=0.4u l=0.45u ng=1 as=0.16p ad=0.16p ps=1.6u pd=1.6u

* out low while dvdd is absent
* The stronger outb pull-up and this capacitor tip the latch to out low as avdd ramps with dvdd still off.
xc_start outb_int avdd cap_cmim w=3u l=3u
cstart_bottom avdd vss 2f

* output drivers
xmb_n outb out_int vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmb_p outb out_int avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
xmo_n out outb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xmo_p out outb avdd avdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
.ends
