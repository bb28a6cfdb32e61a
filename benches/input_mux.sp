input_mux settling, break-before-make and park

vavdd avdd 0 pwl(0 0 1u {vdd})

* inputs: test through 1 kohm, sensing nodes through 25 kohm
* A second run sets every input to 1.3 v and loads the outputs to read the path resistance.
.param high = 0 rload = 1t
vin0p source0p 0 {high ? 1.3 : 0.2}
vin0n source0n 0 {high ? 1.3 : 0.3}
vin1p source1p 0 {high ? 1.3 : 0.65}
vin1n source1n 0 {high ? 1.3 : 0.7}
vin2p source2p 0 {high ? 1.3 : 0.5}
vin2n source2n 0 {high ? 1.3 : 0}
vin3p source3p 0 {high ? 1.3 : 0.6}
vin3n source3n 0 {high ? 1.3 : 0}
r0p source0p in0p 1k
r0n source0n in0n 1k
r1p source1p in1p 25k
r1n source1n in1n 25k
r2p source2p in2p 25k
r2n source2n in2n 25k
r3p source3p in3p 25k
r3n source3n in3n 25k

* selects at avdd levels through 1 kohm: 0, 1, 2, 3, 0, then en low
vsel0 sel0_source 0 pwl(0 0 3u 0 3.002u {vdd} 4u {vdd} 4.002u 0 5u 0 5.002u {vdd} 6u {vdd} 6.002u 0)
vsel1 sel1_source 0 pwl(0 0 4u 0 4.002u {vdd} 6u {vdd} 6.002u 0)
ven en_source 0 pwl(0 0 1.5u 0 1.502u {vdd} 7u {vdd} 7.002u 0)
rsel0 sel0_source sel0_h 1k
rsel1 sel1_source sel1_h 1k
ren en_source en_h 1k

xdut avdd 0 en_h sel0_h sel1_h in0p in0n in1p in1n in2p in2n in3p in3n outp outn input_mux

* sampling capacitor with bottom plate and routing
cloadp outp 0 0.3p
cloadn outn 0 0.3p
rloadp outp 0 {rload}
rloadn outn 0 {rload}

.control
save outp outn avdd in1p in1n in2p in3p xdut.pick_even xdut.pick_odd xdut.pick_lower xdut.pick_upper
tran 0.2n 7.5u

let half = v(avdd)[length(v(avdd))-1]/2

* a path conducts while both of its nmos gates are high, so take the lower of the two
let path0 = (v(xdut.pick_even) + v(xdut.pick_lower) - abs(v(xdut.pick_even) - v(xdut.pick_lower)))/2
let path1 = (v(xdut.pick_odd) + v(xdut.pick_lower) - abs(v(xdut.pick_odd) - v(xdut.pick_lower)))/2
let path2 = (v(xdut.pick_even) + v(xdut.pick_upper) - abs(v(xdut.pick_even) - v(xdut.pick_upper)))/2
let path3 = (v(xdut.pick_odd) + v(xdut.pick_upper) - abs(v(xdut.pick_odd) - v(xdut.pick_upper)))/2

* select change at 3 us, path 0 to path 1
meas tran final_p0 find v(outp) at=3.95u
meas tran final_n0 find v(outn) at=3.95u
let window = (time gt 3u) * (time lt 3.95u)
let late_p = (abs(v(outp) - final_p0) gt 1m) * window * (time - 3u)
let late_n = (abs(v(outn) - final_n0) gt 1m) * window * (time - 3u)
let settle0 = max(vecmax(late_p), vecmax(late_n))
meas tran open0 when path0=$&half fall=1 td=2.99u
meas tran close0 when path1=$&half rise=1 td=2.99u
let gap0 = close0 - open0

* select change at 4 us, path 1 to path 2
meas tran final_p1 find v(outp) at=4.95u
meas tran final_n1 find v(outn) at=4.95u
let window = (time gt 4u) * (time lt 4.95u)
let late_p = (abs(v(outp) - final_p1) gt 1m) * window * (time - 4u)
let late_n = (abs(v(outn) - final_n1) gt 1m) * window * (time - 4u)
let settle1 = max(vecmax(late_p), vecmax(late_n))
meas tran open1 when path1=$&half fall=1 td=3.99u
meas tran close1 when path2=$&half rise=1 td=3.99u
let gap1 = close1 - open1

* select change at 5 us, path 2 to path 3
meas tran final_p2 find v(outp) at=5.95u
meas tran final_n2 find v(outn) at=5.95u
let window = (time gt 5u) * (time lt 5.95u)
let late_p = (abs(v(outp) - final_p2) gt 1m) * window * (time - 5u)
let late_n = (abs(v(outn) - final_n2) gt 1m) * window * (time - 5u)
let settle2 = max(vecmax(late_p), vecmax(late_n))
meas tran open2 when path2=$&half fall=1 td=4.99u
meas tran close2 when path3=$&half rise=1 td=4.99u
let gap2 = close2 - open2

* select change at 6 us, path 3 to path 0
meas tran final_p3 find v(outp) at=6.95u
meas tran final_n3 find v(outn) at=6.95u
let window = (time gt 6u) * (time lt 6.95u)
let late_p = (abs(v(outp) - final_p3) gt 1m) * window * (time - 6u)
let late_n = (abs(v(outn) - final_n3) gt 1m) * window * (time - 6u)
let settle3 = max(vecmax(late_p), vecmax(late_n))
meas tran open3 when path3=$&half fall=1 td=5.99u
meas tran close3 when path0=$&half rise=1 td=5.99u
let gap3 = close3 - open3

meas tran park_p find v(outp) at=7.4u
meas tran park_n find v(outn) at=7.4u
let settle_ns = max(max(settle0, settle1), max(settle2, settle3))*1e9
let gap_ns = min(min(gap0, gap1), min(gap2, gap3))*1e9
let park = max(abs(park_p), abs(park_n))
echo "settle_ns = $&settle_ns"
echo "bbm_gap_ns = $&gap_ns"
echo "park_v = $&park"

* paths that are neither old nor new while both select bits change
let window = (time gt 4u) * (time lt 4.2u)
let stray1 = max(vecmax(path0*window), vecmax(path3*window))
let window = (time gt 6u) * (time lt 6.2u)
let stray3 = max(vecmax(path1*window), vecmax(path2*window))
let stray = max(stray1, stray3)
echo "stray_gate_v = $&stray"

* sensing inputs must stay below 1.32 v
meas tran peak1p max v(in1p) from=1u to=7.5u
meas tran peak1n max v(in1n) from=1u to=7.5u
meas tran peak2 max v(in2p) from=1u to=7.5u
meas tran peak3 max v(in3p) from=1u to=7.5u
let input_peak = max(max(peak1p, peak1n), max(peak2, peak3))
echo "input_peak_v = $&input_peak"

alterparam high = 1
alterparam rload = 1meg
reset
save outp outn in0p in0n in1p in1n in2p in2n in3p in3n
tran 1n 6.9u
meas tran input_p0 find v(in0p) at=2.9u
meas tran input_n0 find v(in0n) at=2.9u
meas tran output_p0 find v(outp) at=2.9u
meas tran output_n0 find v(outn) at=2.9u
let ron0 = max((input_p0 - output_p0)/output_p0, (input_n0 - output_n0)/output_n0)*1000
meas tran input_p1 find v(in1p) at=3.9u
meas tran input_n1 find v(in1n) at=3.9u
meas tran output_p1 find v(outp) at=3.9u
meas tran output_n1 find v(outn) at=3.9u
let ron1 = max((input_p1 - output_p1)/output_p1, (input_n1 - output_n1)/output_n1)*1000
meas tran input_p2 find v(in2p) at=4.9u
meas tran input_n2 find v(in2n) at=4.9u
meas tran output_p2 find v(outp) at=4.9u
meas tran output_n2 find v(outn) at=4.9u
let ron2 = max((input_p2 - output_p2)/output_p2, (input_n2 - output_n2)/output_n2)*1000
meas tran input_p3 find v(in3p) at=5.9u
meas tran input_n3 find v(in3n) at=5.9u
meas tran output_p3 find v(outp) at=5.9u
meas tran output_n3 find v(outn) at=5.9u
let ron3 = max((input_p3 - output_p3)/output_p3, (input_n3 - output_n3)/output_n3)*1000
let ron_kohm = max(max(ron0, ron1), max(ron2, ron3))
echo "ron_kohm = $&ron_kohm"
.endc
.end
