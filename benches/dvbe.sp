* dvbe: sensing core dVBE in both swap states against (kT/q) ln 8

vavdd avdd 0 pwl(0 0 5u {vdd})

* enable and swap from the level shifters
* en rises after the supply ramp, because npn13G2 self-heating can stall a cold ramp
* near zero current
ven en_src 0 pwl(0 0 6u 0 6.005u {vdd})
ren en_src en_h 1k
venb enb_src 0 pwl(0 0 5u {vdd} 6u {vdd} 6.005u 0)
renb enb_src enb_h 1k
vswap swap_src 0 pwl(0 0 60u 0 60.005u {vdd})
rswap swap_src swap_h 1k
vswapb swapb_src 0 pwl(0 0 5u {vdd} 60u {vdd} 60.005u 0)
rswapb swapb_src swapb_h 1k

xptat avdd 0 en_h enb_h vbp vbc ib_ota ib_int started ptat_gen
xcore avdd 0 vbp vbc en_h enb_h swap_h swapb_h vbe_a vbe_b mon_n mon_p sense_core

* mux input and sampling capacitor, estimated until the mux is in the bench
cla vbe_a 0 0.3p
clb vbe_b 0 0.3p
* monitor loads, same estimate
cln mon_n 0 0.3p
clp mon_p 0 0.3p

* clock generator input and routing, estimate
cstarted started 0 20f

* ota and integrator bias sinks, as in the receiving blocks
vmota ib_ota ib_ota_sink 0
xsota ib_ota_sink ib_ota_sink 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
vmint ib_int ib_int_sink 0
xsint ib_int_sink ib_int_sink 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* temperature in kelvin as a node voltage
btemp tkelvin 0 v=temper+273.15
rtemp tkelvin 0 1meg

.control
save v(vbe_a) v(vbe_b) i(vmota) i(vmint) v(vbp) v(vbc) v(tkelvin)
tran 20n 100u 0 0.1u
let diff = v(vbe_a) - v(vbe_b)
meas tran d_low avg diff from=55u to=59u
meas tran d_high avg diff from=95u to=99u
meas tran i_ota find i(vmota) at=99u
* the generator's settled outputs, which the temperature bench's sampling deck takes as its bias
meas tran i_int find i(vmint) at=99u
meas tran bias_vbp_v find v(vbp) at=99u
meas tran bias_vbc_v find v(vbc) at=99u
meas tran tk find v(tkelvin) at=99u
let ideal = 1.380649e-23 * tk / 1.602176634e-19 * ln(8)
let dvbe_a_mv = 1000 * d_low
let dvbe_b_mv = -1000 * d_high
let error_pct = 100 * ((d_low - d_high) / 2 / ideal - 1)
let ibias_ua = 1e6 * i_ota / 2
echo "error_pct = $&error_pct"
echo "dvbe_a_mv = $&dvbe_a_mv"
echo "dvbe_b_mv = $&dvbe_b_mv"
echo "ibias_ua = $&ibias_ua"
echo "temp_k = $&tk"
let bias_ota_ua = 1e6 * i_ota
let bias_int_ua = 1e6 * i_int
echo "bias_ota_ua = $&bias_ota_ua"
echo "bias_int_ua = $&bias_int_ua"
echo "bias_vbp_v = $&bias_vbp_v"
echo "bias_vbc_v = $&bias_vbc_v"
.endc
.end
