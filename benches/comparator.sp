comparator offset, decision time and current

vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {vdd_logic})

* first run: differential ramp from -15 mv to +15 mv and back
* second run: +-2 mv steps around the offset found in the first
.param common = 1.65 ramping = 1 stepping = 0 center = 0
vramp diff step_node pwl(0 {-15m*ramping} 5.5u {-15m*ramping} 65.5u {15m*ramping} 125.5u {-15m*ramping})
vstep step_node 0 pwl(0 {stepping*(center-2m)} 5.5u {stepping*(center-2m)} 5.51u {stepping*(center+2m)}
+ 6.5u {stepping*(center+2m)} 6.51u {stepping*(center-2m)} 7.5u {stepping*(center-2m)}
+ 7.51u {stepping*(center+2m)} 8.5u {stepping*(center+2m)} 8.51u {stepping*(center-2m)})
ecommon_p plus_source 0 vol='common + v(diff)/2'
ecommon_n minus_source 0 vol='common - v(diff)/2'
rplus plus_source inp 1k
rminus minus_source inn 1k

* comparator clock at avdd levels, high for 470 ns while the inputs hold
vclock clock_source 0 pulse(0 {vdd} 3u 2n 2n 470n 1u)
rclock clock_source cmp 1k

xdut avdd dvdd 0 inp inn cmp q qb bit comparator

* reference switch gates of the integrator, estimated
cq q 0 100f
cqb qb 0 100f
* logic flip-flop input and routing, estimated
cbit bit 0 20f

.control
save v(diff) v(cmp) v(bit) avdd dvdd vavdd#branch
tran 1n 126u

let logic_half = v(dvdd)[length(v(dvdd))-1]/2
let analog_half = v(avdd)[length(v(avdd))-1]/2
meas tran up_time when v(bit)=$&logic_half rise=1 td=5.5u
meas tran down_time when v(bit)=$&logic_half fall=1 td=65.5u
meas tran up_level find v(diff) at=up_time
meas tran down_level find v(diff) at=down_time
let offset = abs(up_level + down_level)/2*1e3
let hysteresis = abs(up_level - down_level)*1e3
let center_value = (up_level + down_level)/2
echo "offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"

alterparam ramping = 0
alterparam stepping = 1
alterparam center = $&center_value
reset
save v(cmp) v(bit) avdd dvdd vavdd#branch
tran 1n 10u
let logic_half = v(dvdd)[length(v(dvdd))-1]/2
let analog_half = v(avdd)[length(v(avdd))-1]/2
meas tran rise_decision trig v(cmp) val=$&analog_half td=5.9u rise=1 targ v(bit) val=$&logic_half td=5.9u rise=1
meas tran fall_decision trig v(cmp) val=$&analog_half td=6.9u rise=1 targ v(bit) val=$&logic_half td=6.9u fall=1
meas tran supply_current avg vavdd#branch from=5u to=9u
let decision = max(rise_decision, fall_decision)*1e9
let current = abs(supply_current)*1e6
echo "decision_ns = $&decision"
echo "current_ua = $&current"
.endc
.end
