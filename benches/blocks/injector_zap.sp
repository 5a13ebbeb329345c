* injector fast rail edge

.include spice/injector.spice
.include spice/detector.spice

* zap-like edge with vdd18 floating from 0 V
vzap vdd5 0 pwl(0 0 10n 0 11n 6)
c18 vdd18 0 1n
.ic v(vdd18)=0

* detector as load
xdet vdd5 rc_det kick 0 detector
ckick kick 0 10p
vrc rc_det rc 0

* fire held low
rfire fire 0 10k

xdut fire rc vdd5 vdd18 0 injector

.control
set num_threads=1
save v(vdd5) v(vdd18) v(fire) v(rc) v(xdut.fire_b) v(xdut.fire_hv) v(xdut.fire_hv_b) v(xdut.mid) v(xdut.fire_mf) i(vrc)
echo running injector_zap
tran 0.02n 500n

* find the worst pair on the 5 V devices
let worst5 = abs(v(xdut.fire_hv_b)-v(fire))
let pair = abs(v(xdut.fire_hv_b))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(fire))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_hv)-v(xdut.fire_b))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_hv))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_b))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_hv_b)-v(xdut.fire_hv))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_hv_b)-v(vdd5))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_hv)-v(vdd5))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(vdd5))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(rc)-v(xdut.fire_hv))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(rc)-v(xdut.mid))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(rc))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_hv)-v(xdut.mid))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.mid))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.mid)-v(xdut.fire_mf))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_mf))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_b)-v(fire))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_b)-v(vdd18))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(fire)-v(vdd18))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(vdd18))
let worst5 = (worst5+pair+abs(worst5-pair))/2

* find the worst pair on the 1.8 V side
* The cell holds no 01v8 device, so the 1.8 V devices at risk are those of the logic cell that drives fire.
let worst18 = abs(v(fire)-v(vdd18))
let pair = abs(v(fire))
let worst18 = (worst18+pair+abs(worst18-pair))/2
let pair = abs(v(vdd18))
let worst18 = (worst18+pair+abs(worst18-pair))/2

* The rc pin current also carries the charging of xmi's drain junction as rc jumps.
let zap_injector_ua = vecmax(abs(i(vrc)))*1e6
let zap_fire_hv_peak_v = vecmax(v(xdut.fire_hv))
let zap_vdd18_peak_v = vecmax(v(vdd18))
let zap_mid_peak_v = vecmax(v(xdut.mid))
let peak_rail_v = vecmax(v(vdd5))
let stress_5v_ratio = vecmax(worst5)/peak_rail_v
let stress_1v8_v = vecmax(worst18)
print zap_injector_ua zap_fire_hv_peak_v zap_mid_peak_v zap_vdd18_peak_v peak_rail_v stress_5v_ratio stress_1v8_v
.endc
.end
