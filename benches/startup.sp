* startup: ptat start-up after the supply ramp and after enable

vavdd avdd 0 pwl(0 0 10u {vdd})

* enable follows the supply, then drops for 20 us
ven en_src 0 pwl(0 0 10u {vdd} 100u {vdd} 100.005u 0 120u 0 120.005u {vdd})
ren en_src en_h 1k
venb enb_src 0 pwl(0 0 100u 0 100.005u {vdd} 120u {vdd} 120.005u 0)
renb enb_src enb_h 1k
vswap swap_src 0 0
rswap swap_src swap_h 1k
vswapb swapb_src 0 pwl(0 0 10u {vdd})
rswapb swapb_src swapb_h 1k

xptat avdd 0 en_h enb_h vbp vbc ib_ota ib_int ptat_gen
xcore avdd 0 vbp vbc en_h enb_h swap_h swapb_h vbe_a vbe_b mon_n mon_p sense_core

* mux input and sampling capacitor, estimated until the mux is in the bench
cla vbe_a 0 0.3p
clb vbe_b 0 0.3p
cln mon_n 0 0.3p
clp mon_p 0 0.3p

* ota and integrator bias sinks, as in the receiving blocks
vmota ib_ota ib_ota_sink 0
xsota ib_ota_sink ib_ota_sink 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsint ib_int ib_int 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

.control
save i(vmota) i(vavdd) v(mon_n) v(mon_p)
tran 20n 220u 0 50n
let unit = i(vmota) / 2
meas tran final_ramp find unit at=99u
meas tran final_enable find unit at=219u
let band_ramp = abs(unit / final_ramp - 1)
let band_enable = abs(unit / final_enable - 1)
meas tran settle_ramp when band_ramp=0.05 cross=last from=0 to=99u
meas tran settle_enable when band_enable=0.05 cross=last from=120u to=219u
let ramp_us = 1e6 * (settle_ramp - 9u)
let enable_us = 1e6 * (settle_enable - 120u)
let time_us = max(ramp_us, enable_us)
meas tran off_current avg i(vavdd) from=110u to=119u
let off_current_na = 1e9 * abs(off_current)
meas tran mon_n_max max v(mon_n)
meas tran mon_p_max max v(mon_p)
echo "time_us = $&time_us"
echo "ramp_us = $&ramp_us"
echo "enable_us = $&enable_us"
echo "off_current_na = $&off_current_na"
echo "mon_n_max_v = $&mon_n_max"
echo "mon_p_max_v = $&mon_p_max"
.endc
.end
