model: peak-hold diode, its parasitic PNP, bleed and keeper

.include header.spice
.include cells.spice

* hold with kick, gate and rail forced; the PNP as the top places it
xhold rail kick gate well keep_off 0 hold
xpnp 0 well kick sky130_fd_pr__pnp_05v5_W3p40L3p40 m=5
vrail rail 0 dc 0
vkick kick 0 dc 0
vgate gate 0 dc 0
vkeep_off keep_off 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the diode with the keeper unpowered; kick current out and gate current in
dc vkick 0 7 0.05 vgate 0 4 0.5
let ik = -i(vkick)
let ig = i(vgate)
wrdata hold_iv.txt v(gate) ik ig
destroy all

* sweep the gate with the rail up, to show the bleed and the keeper with its release
alter vrail dc = 5.5
dc vgate 0 3 0.02
let ig = i(vgate)
wrdata hold_keeper.txt ig v(xhold.keep)
destroy all

* same with the keeper switched off
alter vkeep_off dc = 5.5
dc vgate 0 3 0.02
let ig = i(vgate)
wrdata hold_bleed.txt ig
destroy all

* time the keeper's turn-on after a rail step, with the gate at 0.1 V
alter vkeep_off dc = 0
alter vgate dc = 0.1
alter @vrail[pulse] = [ 0 5.5 10n 1n 1n 1 2 ]
tran 0.1n 400n
let ig = i(vgate)
wrdata hold_keep_step.txt ig
.endc
.end
