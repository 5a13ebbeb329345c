* injector with the rail sagged

.include spice/injector.spice
.include spice/detector.spice

* tester supply stepping down to the sagged rail
vtest tester 0 pwl(0 3.3 220n 3.3 222n 1.4)
rtest tester vdd5 10
cdom vdd5 0 1n
v18 vdd18 0 {vdd18}

* detector as load
xdet vdd5 rc_det kick 0 0 detector
ckick kick 0 10p
vrc rc_det rc 0

* fire request
vfire fire_src 0 pulse(0 {vdd18} 200n 0.5n 0.5n 100n 1)
rfire fire_src fire 1k

xdut fire rc vdd5 vdd18 0 injector

.control
set num_threads=1
save v(fire) v(rc) v(vdd5) v(vdd18) v(xdut.fire_hv)
echo running injector_sag
tran 0.05n 600n

* preset failing values
let half18 = 0.5*v(vdd18)[0]
let rc_on = 3.3-1.5
let delay = 1
let rc_sag = 10
let rail_sag = 10
let hv_sag = 0
let hv_after = 10

* check rc on the sagged rail
meas tran delay trig v(fire) val=$&half18 rise=1 targ v(rc) val=$&rc_on fall=1
meas tran rc_sag max v(rc) from=260n to=300n
meas tran rail_sag max v(vdd5) from=260n to=300n
meas tran hv_sag min v(xdut.fire_hv) from=260n to=300n

* check the shifter returns on the sagged rail
meas tran hv_after max v(xdut.fire_hv) from=350n to=600n

let fire_delay_ns = delay*1e9
let rc_sag_max_v = rc_sag
let rail_sag_max_v = rail_sag
let trigger_drive_v = rail_sag-rc_sag
let fire_hv_sag_min_v = hv_sag
let fire_hv_after_v = hv_after
print fire_delay_ns rc_sag_max_v rail_sag_max_v trigger_drive_v fire_hv_sag_min_v fire_hv_after_v
.endc
.end
