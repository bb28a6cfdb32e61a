spot-sigma power-up: whole macro, enable against the supply ramps
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/spot_sigma.spice

* case timing, replaced before each run in the control block
.param t_dvdd=0 t_en=0 en_rise=3u t_clk=2u

* supplies with their source resistance
vavdd avdd_source 0 pwl(0 0 3u {vdd})
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 pwl(0 0 {t_dvdd + 1n} 0 {t_dvdd + 3u} {vdd_logic})
rdvdd dvdd_source dvdd 0.5

* reference and tester come up with avdd
vrefp_source vrefp_buffer 0 pwl(0 0 3u 1.25)
rrefp vrefp_buffer vrefp 200
crefp vrefp 0 10p
vrefn_source vrefn_buffer 0 pwl(0 0 3u 0.25)
rrefn vrefn_buffer vrefn 200
crefn vrefn 0 10p
vtin_p tin_p_source 0 pwl(0 0 3u 0.75)
rtin_p tin_p_source tin_p 1k
vtin_n tin_n_source 0 pwl(0 0 3u 0.75)
rtin_n tin_n_source tin_n 1k

* SoC controls at dvdd levels, nMOS monitor selected before enable
vclk clk_source 0 pulse(0 {vdd_logic} {t_clk} 2n 2n 498n 1u)
rclk clk_source clk 1k
ven en_source 0 pwl(0 0 {t_en + 1n} 0 {t_en + en_rise} {vdd_logic})
ren en_source en 1k
vsel1 sel1_source 0 pwl(0 0 {t_dvdd + 1n} 0 {t_dvdd + 3u} {vdd_logic})
rsel1 sel1_source sel1 1k
vsel0 sel0_source 0 0
rsel0 sel0_source sel0 1k
vswap swap_source 0 0
rswap swap_source swap 1k
cbit bit 0 30f

xdut avdd dvdd 0 tin_p tin_n vrefp vrefn clk en sel0 sel1 swap bit spot_sigma

* ideal generator dVBE, kT/q ln 8
bideal ideal 0 v='8.617333e-5 * (temper + 273.15) * ln(8)'

* the whole-circuit option set (trtol 1 as XSPICE sets it in the sequencer decks) and a 1 ns
* maximum step: with 20 ns, or at the default trtol of 7, cases stopped with a NaN solution
* at switching events in the ramp, at enable and at clock edges (design notes)
.option method=gear reltol=1e-3 klu gmin=1e-10 trtol=1
.control
save v(xdut.xbias.e2) v(xdut.xbias.e8) v(xdut.mon_n) v(xdut.mon_p) v(ideal)

* cases: en with the supplies, en 1 us and 20 us after them, avdd 10 us before dvdd
set names = ( with_supplies after_1us after_20us avdd_first )
set dvdd_at = ( 0 0 0 10u )
set en_at = ( 0 4u 23u 10u )
set en_ramp = ( 3u 3n 3n 3u )
set clk_at = ( 2u 2u 22u 13u )
set stop_at = ( 15u 16u 35u 25u )

let worst_us = 0
let started = 0
let index = 1
repeat 4
  alterparam t_dvdd = $dvdd_at[$&index]
  alterparam t_en = $en_at[$&index]
  alterparam en_rise = $en_ramp[$&index]
  alterparam t_clk = $clk_at[$&index]
  reset
  altermod xdut.xcore.xqa:npn13g2_nx_vbic rth=0
  altermod xdut.xcore.xqb:npn13g2_nx_vbic rth=0
  tran 0.5n $stop_at[$&index] 0 1n

  * a run that stopped early leaves its case, and time_us, unprinted
  let stop = $stop_at[$&index]
  let ended = time[length(time) - 1]
  if ended > 0.999 * stop
    let dvbe = v(xdut.xbias.e2) - v(xdut.xbias.e8)
    let average_from = stop - 1u
    meas tran final avg dvbe from=$&average_from to=$&stop
    meas tran expected avg v(ideal) from=$&average_from to=$&stop
    let band = abs(dvbe / final - 1)
    meas tran settle when band=0.05 cross=last
    meas tran lv_n max v(xdut.mon_n)
    meas tran lv_p max v(xdut.mon_p)
    let start = $en_at[$&index]
    let case_us = 1e6 * (settle - start)
    let case_ratio = final / expected
    let case_lv = lv_n
    if lv_p > case_lv
      let case_lv = lv_p
    end
    echo "$names[$&index]_us = $&case_us"
    echo "$names[$&index]_dvbe_ratio = $&case_ratio"
    echo "$names[$&index]_lv_max_v = $&case_lv"

    * started: the generator dVBE within 10 % of kT/q ln 8
    if abs(case_ratio - 1) < 0.1
      let started = started + 1
    end
    if case_us > worst_us
      let worst_us = case_us
    end
  else
    echo "$names[$&index] stopped at $&ended s"
  end
  destroy
  let index = index + 1
end

if started = 4
  echo "time_us = $&worst_us"
end
.endc
.end
