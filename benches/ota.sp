ota loop gain and phase margin in the integrating phase

.param vcm_out=1.65

* supplies, and bias from the generator
vavdd avdd 0 {vdd}
vsense avdd avdd_ota 0
ven en_h 0 {vdd}
venb enb_h 0 0
xbias avdd 0 en_h enb_h vbp vbc ib_gen vcmi started ptat_gen
vib ib_gen ib 0
* clock generator input and routing, estimate
cstarted started 0 20f
vrefp vrefp 0 1.25
vrefn vrefn 0 0.25

xdut avdd_ota 0 ib inp inn outp outn cmfb en_h enb_h ota

* integrating capacitors, probe on the output side
vdif_p outp fbp dc 0 ac 0
idif_p 0 fbp dc 0 ac 0
vdif_n outn fbn dc 0 ac 0
idif_n 0 fbn dc 0 ac 0
xci_p inn fbp cap_cmim w=25.8u l=25.8u
xci_n inp fbn cap_cmim w=25.8u l=25.8u
cci_p fbp 0 150f
cci_n fbn 0 150f

* sampling capacitors on the reference, switches on
rsw_rp inn csr_p 3k
rsw_rn inp csr_n 3k
xcs_p csr_p csl_p cap_cmim w=12.9u l=12.9u
xcs_n csr_n csl_n cap_cmim w=12.9u l=12.9u
ccs_p csl_p 0 38f
ccs_n csl_n 0 38f
rsw_lp csl_p vrefp 3k
rsw_ln csl_n vrefn 3k

* comparator input, estimate
ccmp_p outp 0 50f
ccmp_n outn 0 50f
* wire load estimate
cw_p outp 0 20f
cw_n outn 0 20f
cw_ip inp 0 10f
cw_in inn 0 10f

* common-mode feedback capacitors in phase 2, probe at the cmfb input
xcc_p outp cms cap_cmim w=8.1u l=8.1u
xcc_n outn cms cap_cmim w=8.1u l=8.1u
rsw_cp outp crt_p 3k
rsw_cn outn crt_n 3k
xcr_p crt_p crb_p cap_cmim w=5.7u l=5.7u
xcr_n crt_n crb_n cap_cmim w=5.7u l=5.7u
rsw_bp crb_p cms 3k
rsw_bn crb_n cms 3k
ccc_p outp 0 15f
ccc_n outn 0 15f
ccr_p crt_p 0 8f
ccr_n crt_n 0 8f
vcm_inj cms cmfb dc 0 ac 0
icm_inj 0 cmfb dc 0 ac 0

* input common mode, vcmi + 0.75 V - the selected input's common mode, with vcmi
* from a copy of the integrator's level network on the generator's ib_int
xr_cmi vcmi vocm 0 rppd w=0.5u l=195u b=0
xr_cmo vocm vbcm 0 rppd w=0.5u l=830u b=0
xm_cmb vbcm vbcm 0 0 sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
vinput_cm input_cm 0 1.3

* The capacitor charges are not defined at dc, so a large inductor sets
* them from the outputs. It closes the loops only far below 1 Hz.
bshift_p inn shift_p v = v(vcmi) + 0.75 - v(input_cm) - vcm_out
bshift_n inp shift_n v = v(vcmi) + 0.75 - v(input_cm) - vcm_out
ldc_p outp shift_p 1e12
ldc_n outn shift_n 1e12
bcm cm_drive 0 v = 0.8 + 10*((v(outp)+v(outn))/2 - vcm_out)
ldc_cm cm_drive cms 1e12

.option method=gear reltol=1e-4
.save outp outn inp inn fbp fbn cms cmfb vcmi xdut.tail vdif_p#branch vcm_inj#branch vsense#branch vib#branch

.control
* a test input at the top of its range, then the monitors read against vss
foreach input_cm 1.3 0.1
alter vinput_cm dc=$input_cm
op
let current_ua = i(vsense)*1e6
let bias_ua = i(vib)*1e6
let vcmi_v = v(vcmi)
let ota_cm_v = (v(inp)+v(inn))/2
let tail_v = v(xdut.tail)
echo "input_cm_v = $input_cm"
echo "vcmi_v = $&vcmi_v"
echo "ota_cm_v = $&ota_cm_v"
echo "tail_v = $&tail_v"
echo "current_ua = $&current_ua"
echo "bias_ua = $&bias_ua"

* differential loop, voltage then current injection
alter vdif_p ac=1
alter vdif_n ac=-1
ac dec 20 10 1g
set voltage_plot = $curplot
let tv = -v(outp)/v(fbp)
let gain = (v(outp)-v(outn))/(v(inp)-v(inn))
let divider = (v(inn)-v(inp))/(v(fbp)-v(fbn))
alter vdif_p ac=0
alter vdif_n ac=0
alter idif_p ac=1
alter idif_n ac=-1
ac dec 20 10 1g
let ti = -i(vdif_p)/(1+i(vdif_p))
let tdif = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let tmag = mag(tdif)
let tph = 180 + 180*ph(tdif)/pi
wrdata loop_gain_$input_cm tmag tph
* gain at 10 Hz, feedback divider at 100 kHz, both clear of the dc inductors
let gain_db = db({$voltage_plot}.gain[0])
let beta = mag({$voltage_plot}.divider[80])
meas ac fdif when tmag=1
meas ac phase_dif find tph at=fdif
let pm_deg = phase_dif
let ugf_mhz = fdif/beta/1e6
let loop_mhz = fdif/1e6
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "loop_mhz = $&loop_mhz"

* common-mode loop
alter idif_p ac=0
alter idif_n ac=0
alter vcm_inj ac=1
ac dec 20 10 1g
set voltage_plot = $curplot
let tvc = -v(cms)/v(cmfb)
alter vcm_inj ac=0
alter icm_inj ac=1
ac dec 20 10 1g
let tic = -i(vcm_inj)/(1+i(vcm_inj))
let tcm = ({$voltage_plot}.tvc*tic - 1)/({$voltage_plot}.tvc + tic + 2)
let tcmag = mag(tcm)
let tcph = 180 + 180*ph(tcm)/pi
meas ac fcm when tcmag=1
meas ac phase_cm find tcph at=fcm
let cm_pm_deg = phase_cm
let cm_mhz = fcm/1e6
let cm_gain_db = db(tcm[0])
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_mhz = $&cm_mhz"
echo "cm_loop_db = $&cm_gain_db"
alter icm_inj ac=0
end
.endc
.end
