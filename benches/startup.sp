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

xptat avdd 0 en_h enb_h vbp vbc ib_ota ib_int started ptat_gen
xcore avdd 0 vbp vbc en_h enb_h swap_h swapb_h vbe_a vbe_b mon_n mon_p sense_core

* mux input and sampling capacitor, estimated until the mux is in the bench
cla vbe_a 0 0.3p
clb vbe_b 0 0.3p
cln mon_n 0 0.3p
clp mon_p 0 0.3p

* clock generator input and routing, estimate
cstarted started 0 20f

* ota and integrator bias sinks, as in the receiving blocks
vmota ib_ota ib_ota_sink 0
xsota ib_ota_sink ib_ota_sink 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
xsint ib_int ib_int 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* expected unit current: (kT/q) ln 8 across a copy of the ptat resistor
* The copy follows the generator in the netlist, so the generator and core keep their draws.
bdvbe dvbe_ideal 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xrc1 dvbe_ideal rc1 0 rppd w=1u l=70u b=0
xrc2 rc1 rc2 0 rppd w=1u l=70u b=0
xrc3 rc2 rc_sense 0 rppd w=1u l=70u b=0
vexpected rc_sense 0 0

.control
save i(vmota) i(vavdd) i(vexpected) v(mon_n) v(mon_p) v(started) v(avdd)
tran 20n 220u 0 50n
let unit = i(vmota) / 2
let expected = i(vexpected)

* settled within 5 % of its own final value
meas tran final_ramp find unit at=99u
meas tran final_enable find unit at=219u
let band_ramp = abs(unit / final_ramp - 1)
let band_enable = abs(unit / final_enable - 1)
meas tran settle_ramp when band_ramp=0.05 cross=last from=0 to=99u
meas tran settle_enable when band_enable=0.05 cross=last from=120u to=219u
let ramp_us = 1e6 * (settle_ramp - 9u)
let enable_us = 1e6 * (settle_enable - 120u)

* within 10 % of the expected ptat current
* A state that ends outside the band counts as not started by the end of its window.
meas tran expected_ramp find expected at=99u
meas tran expected_enable find expected at=219u
let error_ramp = final_ramp / expected_ramp - 1
let error_enable = final_enable / expected_enable - 1
let ptat_ramp = abs(unit / expected - 1)
meas tran ptat_settle_ramp when ptat_ramp=0.1 cross=last from=0 to=99u
meas tran ptat_settle_enable when ptat_ramp=0.1 cross=last from=120u to=219u
let ptat_ramp_us = 1e6 * (ptat_settle_ramp - 9u)
let ptat_enable_us = 1e6 * (ptat_settle_enable - 120u)
if abs(error_ramp) > 0.1
  let ptat_ramp_us = 90
end
if abs(error_enable) > 0.1
  let ptat_enable_us = 99
end
let time_us = max(max(ramp_us, enable_us), max(ptat_ramp_us, ptat_enable_us))
let ptat_error_pct = 100 * error_ramp
if abs(error_enable) > abs(error_ramp)
  let ptat_error_pct = 100 * error_enable
end
let unit_ua = 1e6 * final_enable
let expected_ua = 1e6 * expected_enable

* started for the phases, after enable and while disabled
let half = v(avdd)[length(v(avdd)) - 1] / 2
meas tran started_rise when v(started)=$&half rise=1 from=120u to=219u
meas tran unit_at_start find unit when v(started)=$&half rise=1 from=120u to=219u
meas tran started_off max v(started) from=100.5u to=119u
let started_us = 1e6 * (started_rise - 120u)
let started_fraction = unit_at_start / final_enable
let started_off_v = started_off

meas tran off_current avg i(vavdd) from=110u to=119u
let off_current_na = 1e9 * abs(off_current)
meas tran mon_n_max max v(mon_n)
meas tran mon_p_max max v(mon_p)
echo "time_us = $&time_us"
echo "ramp_us = $&ramp_us"
echo "enable_us = $&enable_us"
echo "ptat_ramp_us = $&ptat_ramp_us"
echo "ptat_enable_us = $&ptat_enable_us"
echo "ptat_error_pct = $&ptat_error_pct"
echo "unit_ua = $&unit_ua"
echo "expected_ua = $&expected_ua"
echo "started_us = $&started_us"
echo "started_fraction = $&started_fraction"
echo "started_off_v = $&started_off_v"
echo "off_current_na = $&off_current_na"
echo "mon_n_max_v = $&mon_n_max"
echo "mon_p_max_v = $&mon_p_max"
.endc
.end
