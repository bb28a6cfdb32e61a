level_up delay, duty and power-up state

* supplies: avdd ramps first, dvdd follows
vavdd avdd 0 pwl(0 0 5u {vdd})
vdvdd dvdd 0 pwl(0 0 10u 0 12u {vdd_logic})

* 1 MHz clock at dvdd levels through 1 kohm
vclock source 0 pulse(0 {vdd_logic} 14u 2n 2n 498n 1u)
rsource source in 1k

xdut avdd dvdd 0 in out outb level_up

* clock_gen input and routing estimate
cout out 0 50f
* estimated clkb_h wiring, no gate load
coutb outb 0 20f

.control
save in out avdd dvdd
tran 0.2n 20u

meas tran out_off find v(out) at=9.5u
let logic_half = v(dvdd)[length(v(dvdd))-1]/2
let analog_half = v(avdd)[length(v(avdd))-1]/2
meas tran rise_delay trig v(in) val=$&logic_half rise=4 targ v(out) val=$&analog_half rise=4
meas tran fall_delay trig v(in) val=$&logic_half fall=4 targ v(out) val=$&analog_half fall=4
let rise_ns = abs(rise_delay)*1e9
let fall_ns = abs(fall_delay)*1e9
let duty_ns = abs(fall_delay - rise_delay)*1e9
echo "delay_rise_ns = $&rise_ns"
echo "delay_fall_ns = $&fall_ns"
echo "duty_error_ns = $&duty_ns"
echo "out_dvdd_off_v = $&out_off"
.endc
.end
