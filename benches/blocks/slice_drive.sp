clamp slice drive

.include spice/clamp_slice.spice

* gate and drain at the 2 kV working point
vdrain vdd5 0 4.8
vgate gate 0 2.9

xdut vdd5 gate 0 0 clamp_slice

.control
set num_threads=1
save i(vdrain)
echo running slice_drive

* sweep the drain and read the current at 4.8 V
dc vdrain 0 5 0.1
let drain_ma = -1000*i(vdrain)
meas dc slice_drive_ma find drain_ma at=4.8
print slice_drive_ma
.endc
.end
