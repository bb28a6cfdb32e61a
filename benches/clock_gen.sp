clock_gen phases, gaps and stop

vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u 0 3u {vdd_logic})

* clock and enable at dvdd levels through 1 kohm and the level shifters
vclock clock_source 0 pulse(0 {vdd_logic} 5u 2n 2n 498n 1u)
rclock clock_source clk 1k
venable enable_source 0 pwl(0 0 4u 0 4.002u {vdd_logic} 9.2u {vdd_logic} 9.202u 0)
renable enable_source en 1k
xclock_shift avdd dvdd 0 clk clk_h clkb_h level_up
xenable_shift avdd dvdd 0 en en_h enb_h level_up
cclkb clkb_h 0 10f
cenb enb_h 0 10f

* separate supply branch for the generator current
vsense avdd avdd_clock 0
xdut avdd_clock 0 clk_h en_h p1 p1b p1e p1eb p2 p2b p2e p2eb cmp clock_gen

* integrator switch gates with its 50 ff of routing on each phase
* six 1u nmos or 2u pmos gates on p1, p1b, p2, p2b, two 2u nmos or 4u pmos gates on the early phases
cp1 p1 0 65f
cp1b p1b 0 70f
cp2 p2 0 65f
cp2b p2b 0 70f
cp1e p1e 0 60f
cp1eb p1eb 0 65f
cp2e p2e 0 60f
cp2eb p2eb 0 65f
* comparator tail and reset gates with routing
ccmp cmp 0 35f

.control
save p1 p1b p1e p1eb p2 p2e p2eb p2b cmp avdd vsense#branch
tran 1n 12u

let half = v(avdd)[length(v(avdd))-1]/2
meas tran gap12 trig v(p1) val=$&half td=6.9u fall=1 targ v(p2) val=$&half td=6.9u rise=1
meas tran gap21 trig v(p2) val=$&half td=6.9u fall=1 targ v(p1) val=$&half td=6.9u rise=1
meas tran early1 trig v(p1e) val=$&half td=6.9u fall=1 targ v(p1) val=$&half td=6.9u fall=1
meas tran early2 trig v(p2e) val=$&half td=6.9u fall=1 targ v(p2) val=$&half td=6.9u fall=1
meas tran cmp_rise trig v(p1) val=$&half td=6.9u rise=1 targ v(cmp) val=$&half td=6.9u rise=1
meas tran cmp_lead trig v(cmp) val=$&half td=6.9u fall=1 targ v(p2) val=$&half td=6.9u rise=1
meas tran skew1 trig v(p1) val=$&half td=6.9u fall=1 targ v(p1b) val=$&half td=6.9u rise=1
meas tran skew2 trig v(p2) val=$&half td=6.9u fall=1 targ v(p2b) val=$&half td=6.9u rise=1
meas tran skew1e trig v(p1e) val=$&half td=6.9u fall=1 targ v(p1eb) val=$&half td=6.9u rise=1
meas tran skew2e trig v(p2e) val=$&half td=6.9u fall=1 targ v(p2eb) val=$&half td=6.9u rise=1
meas tran skew1r trig v(p1) val=$&half td=6.9u rise=1 targ v(p1b) val=$&half td=6.9u fall=1
meas tran skew1er trig v(p1e) val=$&half td=6.9u rise=1 targ v(p1eb) val=$&half td=6.9u fall=1
meas tran supply avg i(vsense) from=6u to=9u
meas tran width1 trig v(p1) val=$&half td=6.9u rise=1 targ v(p1) val=$&half td=6.9u fall=1

let nonoverlap = min(vecmin(gap12), vecmin(gap21))*1e9
let early = min(vecmin(early1), vecmin(early2))*1e9
let cmp_delay = cmp_rise*1e9
let cmp_lead_ns = cmp_lead*1e9
let skew = max(max(max(abs(skew1), abs(skew2)), max(abs(skew1e), abs(skew2e))), max(abs(skew1r), abs(skew1er)))*1e9
let supply_ua = abs(supply)*1e6
let width = width1*1e9

* edges on p1 and p2 after en falls
let window = time gt 9.8u
let high1 = v(p1) gt half
let high2 = v(p2) gt half
let last = length(time)-1
let changes = abs(high1[1,last] - high1[0,last-1]) + abs(high2[1,last] - high2[0,last-1])
let stopped = mean(changes*window[1,last])*last

echo "nonoverlap_ns = $&nonoverlap"
echo "early_ns = $&early"
echo "cmp_delay_ns = $&cmp_delay"
echo "cmp_lead_ns = $&cmp_lead_ns"
echo "complement_skew_ns = $&skew"
echo "p1_width_ns = $&width"
echo "stopped_edges = $&stopped"
echo "supply_ua = $&supply_ua"
.endc
.end
