spot-sigma function: temperature mode, 256-bit chopped reading
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/spot_sigma.spice
.include $ROOT/benches/harness.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim_ctrl.vvp" "+mode=1" "+half=128" "+settle=32"]

* test input parked at the reference common mode
vtin_p tin_p_source 0 pwl(0 0 3u 0.75)
rtin_p tin_p_source tin_p 1k
vtin_n tin_n_source 0 pwl(0 0 3u 0.75)
rtin_n tin_n_source tin_n 1k

* gear, because trapezoidal integration stops at clock edges in the generator's npn13G2
.option method=gear reltol=1e-3 klu gmin=1e-10
.control
save v(xdut.vbe_a) v(xdut.vbe_b) v(en) v(avdd_source) v(dvdd_source) i(vavdd) i(vdvdd)
* core npn13G2 without self-heating, as the generator's selft=0, because the kit's
* thermal network stalls ngspice at zero current and an extracted core takes no selft
altermod xdut.xcore.xqa:npn13g2_nx_vbic rth=0
altermod xdut.xcore.xqb:npn13g2_nx_vbic rth=0
tran 5n 301u 0 20n
let dvbe = v(xdut.vbe_a) - v(xdut.vbe_b)
wrdata dvbe.txt dvbe
let supply_power = -(v(avdd_source) * i(vavdd) + v(dvdd_source) * i(vdvdd))
meas tran enable_on when v(en)=0.5 rise=1
meas tran enable_off when v(en)=0.5 fall=1
meas tran power_w avg supply_power from=$&enable_on to=$&enable_off
let power_mw = 1e3 * power_w
echo "power_mw = $&power_mw"
.endc
.end
