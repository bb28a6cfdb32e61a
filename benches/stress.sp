spot-sigma stress: supply ramp, disabled with the clock running, select changes, enable into each monitor
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/spot_sigma.spice

* supplies ramp together
.include $ROOT/benches/supplies.spice

* test input at the top of its range
vtin_p tin_p_source 0 pwl(0 0 3u 1.3)
rtin_p tin_p_source tin_p 1k
vtin_n tin_n_source 0 pwl(0 0 3u 1.2)
rtin_n tin_n_source tin_n 1k

* controls from the SoC at dvdd levels
vclk clk_source 0 pulse(0 {vdd_logic} 5u 2n 2n 498n 1u)
rclk clk_source clk 1k

* enable with the test input and every select in turn, then enable straight into
* each monitor, as the sequencer does
ven en_source 0 pwl(0 0 15u 0 15.002u {vdd_logic} 92u {vdd_logic} 92.002u 0
+ 95u 0 95.002u {vdd_logic} 105u {vdd_logic} 105.002u 0
+ 108u 0 108.002u {vdd_logic} 118u {vdd_logic} 118.002u 0)
ren en_source en 1k
vsel0 sel0_source 0 pwl(0 0 62u 0 62.002u {vdd_logic} 72u {vdd_logic} 72.002u 0 78u 0 78.002u {vdd_logic}
+ 93u {vdd_logic} 93.002u 0 106u 0 106.002u {vdd_logic})
rsel0 sel0_source sel0 1k
vsel1 sel1_source 0 pwl(0 0 45u 0 45.002u {vdd_logic} 55u {vdd_logic} 55.002u 0 62u 0 62.002u {vdd_logic} 72u {vdd_logic} 72.002u 0
+ 93u 0 93.002u {vdd_logic})
rsel1 sel1_source sel1 1k
vswap swap_source 0 pwl(0 0 85u 0 85.002u {vdd_logic})
rswap swap_source swap 1k
cbit bit 0 30f

xdut avdd dvdd 0 tin_p tin_n vrefp vrefn clk en sel0 sel1 swap bit spot_sigma

* the whole-circuit option set: gear, reltol 1e-3, KLU, and trtol 1 as XSPICE sets it in
* the sequencer decks; at ngspice's default trtol of 7 this deck stopped at clock edges
.option method=gear reltol=1e-3 klu gmin=1e-10 trtol=1
.control
save v(xdut.xbias.e1) v(xdut.xbias.e8) v(xdut.xcore.top_a) v(xdut.xcore.top_b) v(xdut.mon_n) v(xdut.mon_p)
save v(xdut.mux_p) v(xdut.mux_n) v(xdut.xint.leftp) v(xdut.xint.leftn)
save v(xdut.xint.rightp) v(xdut.xint.rightn) v(xdut.xint.sump) v(xdut.xint.sumn)
* core npn13G2 without self-heating, as in the other whole-circuit decks
altermod xdut.xcore.xqa:npn13g2_nx_vbic rth=0
altermod xdut.xcore.xqb:npn13g2_nx_vbic rth=0
tran 5n 119u 0 20n

* every npn13G2 is diode-connected, so VCE is its collector voltage
meas tran vce_ptat_1 max v(xdut.xbias.e1)
meas tran vce_ptat_8 max v(xdut.xbias.e8)
meas tran vce_core_a max v(xdut.xcore.top_a)
meas tran vce_core_b max v(xdut.xcore.top_b)
let vce_max_v = vce_ptat_1
if vce_ptat_8 > vce_max_v
  let vce_max_v = vce_ptat_8
end
if vce_core_a > vce_max_v
  let vce_max_v = vce_core_a
end
if vce_core_b > vce_max_v
  let vce_max_v = vce_core_b
end

* sg13_lv monitors
meas tran lv_mon_n max v(xdut.mon_n)
meas tran lv_mon_p max v(xdut.mon_p)
let lv_max_v = lv_mon_n
if lv_mon_p > lv_max_v
  let lv_max_v = lv_mon_p
end

* mux side of the sampling capacitors, which the monitors see when selected
meas tran mux_p_max max v(xdut.mux_p)
meas tran mux_n_max max v(xdut.mux_n)
meas tran plate_p_max max v(xdut.xint.leftp)
meas tran plate_n_max max v(xdut.xint.leftn)
let plate_max_v = mux_p_max
if mux_n_max > plate_max_v
  let plate_max_v = mux_n_max
end
if plate_p_max > plate_max_v
  let plate_max_v = plate_p_max
end
if plate_n_max > plate_max_v
  let plate_max_v = plate_n_max
end

* lowest input plate, and both extremes of the right plates and summing nodes
meas tran plate_p_min min v(xdut.xint.leftp)
meas tran plate_n_min min v(xdut.xint.leftn)
let plate_min_v = min(plate_p_min, plate_n_min)
meas tran right_p_max max v(xdut.xint.rightp)
meas tran right_n_max max v(xdut.xint.rightn)
meas tran right_p_min min v(xdut.xint.rightp)
meas tran right_n_min min v(xdut.xint.rightn)
let right_plate_max_v = max(right_p_max, right_n_max)
let right_plate_min_v = min(right_p_min, right_n_min)
meas tran sum_p_max max v(xdut.xint.sump)
meas tran sum_n_max max v(xdut.xint.sumn)
meas tran sum_p_min min v(xdut.xint.sump)
meas tran sum_n_min min v(xdut.xint.sumn)
let sum_max_v = max(sum_p_max, sum_n_max)
let sum_min_v = min(sum_p_min, sum_n_min)

echo "vce_max_v = $&vce_max_v"
echo "lv_max_v = $&lv_max_v"
echo "plate_max_v = $&plate_max_v"
echo "plate_min_v = $&plate_min_v"
echo "right_plate_max_v = $&right_plate_max_v"
echo "right_plate_min_v = $&right_plate_min_v"
echo "sum_max_v = $&sum_max_v"
echo "sum_min_v = $&sum_min_v"
.endc
.end
