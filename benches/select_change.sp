spot-sigma select change: nMOS monitor read 32 and 200 cycles after leaving the test input
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/spot_sigma.spice
.include $ROOT/benches/supplies.spice

* test input at the top of its common-mode range
vtin_p tin_p_source 0 pwl(0 0 3u 1.3)
rtin_p tin_p_source tin_p 1k
vtin_n tin_n_source 0 pwl(0 0 3u 1.3)
rtin_n tin_n_source tin_n 1k

* clock, edges at 4 us + k us
vclk clk_source 0 pulse(0 {vdd_logic} 4u 2n 2n 498n 1u)
rclk clk_source clk 1k

* en with the test input at 6 us, sel to the nMOS monitor on the edge at 36 us
ven en_q 0 pwl(0 0 6.005u 0 6.0052u {vdd_logic})
vsel1 sel1_q 0 pwl(0 0 36.005u 0 36.0052u {vdd_logic})
vsel0 sel0_q 0 0
vswap swap_q 0 0

.include $ROOT/benches/logic_buffers.spice

xdut avdd dvdd 0 tin_p tin_n vrefp vrefn clk en sel0 sel1 swap bit spot_sigma

* reltol=1e-4 as in the stress bench, because the generator's npn13G2 stalled at 1e-3 at slow_cold
.option method=gear reltol=1e-4 klu gmin=1e-10
.control
save v(bit) v(xdut.mon_n) v(xdut.xint.sump) v(xdut.xint.sumn)
* core npn13G2 without self-heating, as in the other whole-circuit decks
altermod xdut.xcore.xqa:npn13g2_nx_vbic rth=0
altermod xdut.xcore.xqb:npn13g2_nx_vbic rth=0
tran 5n 375u 0 20n
meas tran ota_cm_test_v find v(xdut.xint.sump) at=35.5u
meas tran ota_cm_monitor_v find v(xdut.xint.sump) at=370.5u
meas tran mon_n_v find v(xdut.mon_n) at=300u
echo "ota_cm_test_v = $&ota_cm_test_v"
echo "ota_cm_monitor_v = $&ota_cm_monitor_v"
echo "mon_n_v = $&mon_n_v"

* triangular reading of the sequencer, 64 decisions, 4 dropped, 64 decisions
* The sequencer first counts the decision on edge settle + 2, and a decision is
* read 20 ns before its edge.
linearize v(bit)
let level = v(bit) - 0.5
foreach settle 32 33 34 35 200 201 202 203
  let total = 0
  let n = 0
  while n < 64
    let weight = n + 1
    if n > 31
      let weight = 64 - n
    end
    let first = floor((36e-6 + ($settle + 2 + n)*1e-6 - 20e-9)/5e-9 + 0.5)
    let second = floor((36e-6 + ($settle + 70 + n)*1e-6 - 20e-9)/5e-9 + 0.5)
    let total = total + weight*level[first]/abs(level[first]) + weight*level[second]/abs(level[second])
    let n = n + 1
  end
  let reading = total/2112
  echo "code_settle_$settle = $&reading"
end
.endc
.end
