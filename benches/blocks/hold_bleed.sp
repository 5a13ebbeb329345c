hold bleed time constant

.include spice/hold.spice

* rail up and the keeper switched off by Mk
vrail vdd5 0 {vdd}
vkeep_off keep_off_src 0 {vdd18}
rkeep_off keep_off_src keep_off 1k

* trigger stand-in, kick driven to 6 V for 100 ns through 10 ohm
vkick kick_src 0 pwl(0 0 100n 0 101n 6 200n 6 201n 0)
rkick kick_src kick 10

* clamp gate stand-in, 6 mm at the on-state 1.74 fF/um
cgate gate 0 10.4p

xdut vdd5 kick gate well keep_off 0 hold

.control
set num_threads=1
save v(gate) v(kick)
echo running hold_bleed
tran 1n 20u

* time the decay from 3 V to 3/e V
meas tran gate_peak_v max v(gate) from=100n to=1u
meas tran decay_start when v(gate)=3 fall=1
meas tran decay_end when v(gate)=1.1036 fall=1
let tau_us = 1e6*(decay_end - decay_start)
print tau_us gate_peak_v
.endc
.end
