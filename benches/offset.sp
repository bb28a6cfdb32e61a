integrator offset from the output drift at zero input
.include $ROOT/cells/integrator.spice

.param vcm_in=0.68
.param start=4u

* supplies, bias and enable
vavdd avdd 0 pwl(0 0 2u {vdd})
bib_ota avdd ib_ota i = 2u*(temper+273.15)/300.15
bib_int avdd ib_int i = 2u*(temper+273.15)/300.15
* bias generator output, estimate
rib_ota avdd ib_ota 100meg
rib_int avdd ib_int 100meg
cib_ota ib_ota 0 50f
cib_int ib_int 0 50f
ven en_source 0 pwl(0 0 3u 0 3.003u {vdd})
venb enb_source 0 pwl(0 0 2u {vdd} 3u {vdd} 3.003u 0)
ren en_source en_h 1k
renb enb_source enb_h 1k

* clock through the phase generator
vclock clock_source 0 pulse(0 {vdd} {start} 2n 2n 498n 1u)
rclock clock_source clk_h 1k
xphase avdd 0 clk_h en_h p1 p1b p1e p1eb p2 p2b p2e p2eb cmp clock_gen
* estimated comparator clock input
ccmp cmp 0 50f

* feedback alternates, switched early in phase 1
vq q_source 0 pulse(0 {vdd} {start+100n} 2n 2n 998n 2u)
vqb qb_source 0 pulse({vdd} 0 {start+100n} 2n 2n 998n 2u)
rq q_source q 100
rqb qb_source qb 100

* zero input at the temperature-mode common mode
vinp inp_source 0 {vcm_in}
vinn inn_source 0 {vcm_in}
rinp inp_source inp 1k
rinn inn_source inn 1k
* estimated mux output
cmux_p inp 0 30f
cmux_n inn 0 30f

vrefp vrefp_source 0 1.25
vrefn vrefn_source 0 0.25
rrefp vrefp_source vrefp 1k
rrefn vrefn_source vrefn 1k

xdut avdd 0 ib_ota ib_int inp inn vrefp vrefn q qb p1 p1b p1e p1eb p2 p2b p2e p2eb outp outn en_h enb_h integrator

* comparator input, estimate
ccmp_p outp 0 50f
ccmp_n outn 0 50f

.option method=gear reltol=1e-4
.save outp outn

.control
let t_end = 4u + 34u
* 5 ns maximum step, because at 20 ns two of the twenty mismatch samples stopped at the first
* clock edge with a failed Newton step, which the kit's PSP103 does not recover from
tran 2n $&t_end 0 5n

* sample late in phase 1, where the output holds the last phase 2 result
linearize v(outp) v(outn)
let u = v(outp) - v(outn)
let n = 25
let samples = vector(n)
let k = 0
while k < n
  let index = (4u + (8 + k)*1u + 400n)/2n
  let samples[k] = u[index]
  let k = k + 1
end

* even steps have q high (feedback +1), odd steps q low
let steps = samples[1,24] - samples[0,23]
let up = 0
let down = 0
let k = 0
while k < 24
  if k - 2*floor(k/2) = 0
    let down = down + steps[k]
  else
    let up = up + steps[k]
  end
  let k = k + 1
end
let g = (up - down)/24
let drift = (samples[24] - samples[0])/24
let offset_mv = 1000*drift/g
let cm_out = (v(outp)[length(time)-1] + v(outn)[length(time)-1])/2
echo "g = $&g"
echo "offset_mv = $&offset_mv"
echo "cm_out = $&cm_out"
.endc
.end
