* injector power-up with vdd18 off

.include spice/injector.spice

* rail ramps of 1 us and 10 us, one injector each
vsup1 sup1 0 pwl(0 0 1u 5.5)
rsup1 sup1 vdd5a 1
vsup10 sup10 0 pwl(0 0 10u 5.5)
rsup10 sup10 vdd5b 1

* 1.8 V domain held off
v18 off18 0 0
r18a off18 vdd18a 1k
r18b off18 vdd18b 1k

* detector loads
xrdeta vdd5a rca_det 0 sky130_fd_pr__res_high_po w=1.41 l=50
xcdeta rca_det 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vrca rca_det rca 0
xrdetb vdd5b rcb_det 0 sky130_fd_pr__res_high_po w=1.41 l=50
xcdetb rcb_det 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
vrcb rcb_det rcb 0

* fire left to the internal pull-down
xduta firea rca vdd5a vdd18a 0 injector
xdutb fireb rcb vdd5b vdd18b 0 injector

.control
set num_threads=1
save v(vdd5a) v(vdd5b) v(xduta.fire_hv) v(xdutb.fire_hv) v(firea) v(fireb) i(vrca) i(vrcb)
echo running injector_ramp
tran 2n 15u

* take the peaks of both ramps
* The rc pin current also carries the charging of xmi's drain junction as rc follows the rail.
let ramp_1us_ua = vecmax(abs(i(vrca)))*1e6
let ramp_10us_ua = vecmax(abs(i(vrcb)))*1e6
let hva = vecmax(v(xduta.fire_hv))
let hvb = vecmax(v(xdutb.fire_hv))
let injector_peak_ua = (ramp_1us_ua+ramp_10us_ua+abs(ramp_1us_ua-ramp_10us_ua))/2
let fire_hv_peak_v = (hva+hvb+abs(hva-hvb))/2
let fire_hv_end_v = v(xdutb.fire_hv)[length(v(xdutb.fire_hv))-1]
print ramp_1us_ua ramp_10us_ua injector_peak_ua fire_hv_peak_v fire_hv_end_v
.endc
.end
