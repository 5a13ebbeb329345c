detector drive on a powered rail step

.include spice/detector.spice

* rail settled at vdd, then stepped by 2 V in 0.2 ns through 1 ohm
vrail rail_src 0 pwl(0 {vdd} 20n {vdd} 20.2n {vdd+2})
rrail rail_src vdd5 1

* clamp gate held at 1 V through an ammeter
vkick kick 0 1

xdut vdd5 rc kick step 0 detector
rstep step 0 10k

.control
set num_threads=1
save v(vdd5) v(rc) i(vkick)
echo running detector_drive
tran 0.01n 40n

* preset a failing value
let kick_ma = 0

* read the trigger current 1 ns after the step starts
let drive_ma = 1000*i(vkick)
meas tran kick_ma find drive_ma at=21n
meas tran rc_rise_v find v(rc) at=21n
let rc_follow_pct = 100*(rc_rise_v-v(rc)[0])/2
print kick_ma rc_follow_pct
.endc
.end
