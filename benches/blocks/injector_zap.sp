* injector fast rail edge

.include spice/injector.spice
.include spice/detector.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* zap-like edge with vdd18 floating from 0 V
vzap vdd5 0 pwl(0 0 10n 0 11n 6)
c18 vdd18 0 1n
.ic v(vdd18)=0

* detector as load
xdet vdd5 rc_det kick 0 0 detector
ckick kick 0 10p
vrc rc_det rc 0

* fire held low
rfire fire 0 10k

xdut fire rc vdd5 vdd18 0 injector

* powered: the domain at 5.5 V steps to 8 V in 1 ns, vdd18 up and fire held low by the logic's cell
vpowered_zap powered_vdd5 0 pwl(0 5.5 10n 5.5 11n 8)
vpowered_vdd18 powered_vdd18 0 {vdd18}
xpowered_det powered_vdd5 powered_rc_det powered_kick 0 0 detector
cpowered_kick powered_kick 0 10p
vpowered_rc powered_rc_det powered_rc 0
xpowered_fire 0 0 0 powered_vdd18 powered_vdd18 powered_fire sky130_fd_sc_hd__clkdlybuf4s15_1
xpowered powered_fire powered_rc powered_vdd5 powered_vdd18 0 injector

.control
set num_threads=1
save v(vdd5) v(vdd18) v(fire) v(rc) v(xdut.fire_b) v(xdut.fire_hv) v(xdut.fire_hv_b) v(xdut.mid) v(xdut.fire_mf) i(vrc)
+ v(xdut.fire_gate) v(powered_fire) v(powered_vdd18)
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
let pair = abs(v(xdut.mid)-v(xdut.fire_gate))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_hv_b)-v(xdut.fire_gate))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_gate))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.mid)-v(xdut.fire_mf))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_mf))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_b)-v(fire))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_b)-v(xdut.fire_gate))
let worst5 = (worst5+pair+abs(worst5-pair))/2
let pair = abs(v(xdut.fire_gate)-v(vdd18))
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

* find how far the held fire pin moves in the powered step
let fire_pin_mv = vecmax(abs(v(powered_fire)))*1e3
let fire_cell_stress_v = vecmax(abs(v(powered_fire)-v(powered_vdd18)))
print fire_pin_mv fire_cell_stress_v
print zap_injector_ua zap_fire_hv_peak_v zap_mid_peak_v zap_vdd18_peak_v peak_rail_v stress_5v_ratio stress_1v8_v
.endc
.end
