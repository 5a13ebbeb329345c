* injector fire test

.include spice/injector.spice
.include spice/detector.spice

* tester supply
vtest tester 0 3.3
rtest tester vdd5 10
cdom vdd5 0 1n
v18 vdd18 0 {vdd18}

* detector as load
* The trigger drains into 10 pF in place of the hold and clamp, so the rail stays at 3.3 V here.
xdet vdd5 rc_det kick 0 0 detector
ckick kick 0 10p
vrc rc_det rc 0

* fire request
vfire fire_src 0 pulse(0 {vdd18} 200n 0.5n 0.5n 100n 1)
rfire fire_src fire 1k

xdut fire rc vdd5 vdd18 0 injector

.control
set num_threads=1
save v(fire) v(rc) v(vdd5) v(vdd18) v(xdut.fire_b) v(xdut.fire_hv) v(xdut.fire_hv_b)
echo running injector_fire
tran 0.05n 600n

* preset failing values
let half18 = 0.5*v(vdd18)[0]
let rc_on = 3.3-1.5
let delay = 1
let shift = 1
let recover = 1
let rc_min = 10
let rc_held = 10
let hv_high = 0

* time the fire edge
meas tran delay trig v(fire) val=$&half18 rise=1 targ v(rc) val=$&rc_on fall=1
meas tran shift trig v(fire) val=$&half18 rise=1 targ v(xdut.fire_hv) val=1.65 rise=1
meas tran recover trig v(fire) val=$&half18 fall=1 targ v(rc) val=$&rc_on rise=1

* check rc while fire is high
meas tran rc_min min v(rc) from=200n to=300n
meas tran rc_held max v(rc) from=220n to=300n
meas tran hv_high min v(xdut.fire_hv) from=220n to=300n

* find the worst pair on the 1.8 V side
* The cell holds no 01v8 device, so the 1.8 V devices at risk are those of the logic cell that drives fire.
let worst = abs(v(fire)-v(vdd18))
let pair = abs(v(fire))
let worst = (worst+pair+abs(worst-pair))/2
let pair = abs(v(vdd18))
let worst = (worst+pair+abs(worst-pair))/2

let fire_delay_ns = delay*1e9
let shift_delay_ns = shift*1e9
let rc_recover_ns = recover*1e9
let rc_min_v = rc_min
let rc_held_max_v = rc_held
let fire_hv_high_v = hv_high
let fire_hv_b_min_v = vecmin(v(xdut.fire_hv_b))
let rc_end_v = v(rc)[length(v(rc))-1]
let stress_1v8_v = vecmax(worst)
print fire_delay_ns shift_delay_ns rc_recover_ns rc_min_v rc_held_max_v fire_hv_high_v fire_hv_b_min_v rc_end_v stress_1v8_v
.endc
.end
