* supplies and reference of the whole-circuit benches

* supplies with their source resistance
vavdd avdd_source 0 pwl(0 0 3u {vdd})
ravdd avdd_source avdd 0.5
vdvdd dvdd_source 0 pwl(0 0 3u {vdd_logic})
rdvdd dvdd_source dvdd 0.5

* reference buffer outputs
* the reference and the tester come up with avdd
vrefp_source vrefp_buffer 0 pwl(0 0 3u 1.25)
rrefp vrefp_buffer vrefp 200
crefp vrefp 0 10p
vrefn_source vrefn_buffer 0 pwl(0 0 3u 0.25)
rrefn vrefn_buffer vrefn 200
crefn vrefn 0 10p
