spot-sigma nMOS monitor code, 64-cycle triangular reading
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/spot_sigma.spice
.include $ROOT/benches/harness.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cosim_ctrl.vvp" "+mode=2" "+half=32" "+settle=32"]

vtin_p tin_p_source 0 pwl(0 0 3u 0.75)
rtin_p tin_p_source tin_p 1k
vtin_n tin_n_source 0 pwl(0 0 3u 0.75)
rtin_n tin_n_source tin_n 1k

* gear, because trapezoidal integration stops at clock edges in the generator's npn13G2
.option method=gear reltol=1e-3 klu gmin=1e-10
.control
save v(en) v(xdut.mon_n)
* core npn13G2 without self-heating, as the generator's selft=0, because the kit's
* thermal network stalls ngspice at zero current and an extracted core takes no selft
altermod xdut.xcore.xqa:npn13g2_nx_vbic rth=0
altermod xdut.xcore.xqb:npn13g2_nx_vbic rth=0
* where the kit's PSP103 stops the run, the bench's command runs it again with a
* maximum step of 19 ns, then 21 ns (spotsigma/spice.py)
tran 5n 109u 0 20n
meas tran mon_n_v find v(xdut.mon_n) at=100u
echo "mon_n_v = $&mon_n_v"
.endc
.end
