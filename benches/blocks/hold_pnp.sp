hold_pnp: charge that Mh's parasitic PNP sends to the substrate while the gate charges

.include spice/detector.spice
.include spice/hold.spice

* rail stepped like the first nanoseconds of a zap
vrail rail_src 0 pwl(0 0 1n 0 2n 4)
rrail rail_src vdd5 1

* detector and hold, with Mh's PNP between kick, well and vss; its collector runs through an ammeter
* The kit's PNP reads mult only to scale its mismatch (the is, bf and xti offsets, which are zero
* without mismatch), so mult=12 is one emitter of 11.56 um2. m sets the emitter count: five for
* the 58 um2 of Mh's drawn source, its four inner strips on kick.
xdet vdd5 rc kick step 0 detector
rstep step 0 10k
xhold vdd5 kick gate well keep_off 0 hold
xpnp collector well kick sky130_fd_pr__pnp_05v5_W3p40L3p40 m=5
vsubstrate collector 0 0
rkeep_off keep_off 0 10k

* clamp gate stand-in, 6 mm at the off-state 1.03 fF/um, through an ammeter
vgate gate gate_load 0
cgate gate_load 0 6.2p

.control
set num_threads=1
tran 0.02n 60n
meas tran q_gate integ i(vgate) from=0 to=60n
meas tran q_substrate integ i(vsubstrate) from=0 to=60n
meas tran gate_at_20ns find v(gate) at=20n
let well_lag = v(kick)-v(well)
meas tran well_lag_max max well_lag from=0 to=60n
let q_gate_pc = q_gate*1e12
let q_substrate_pc = q_substrate*1e12
let substrate_pct = 100*q_substrate/(q_gate+q_substrate)
print q_gate_pc q_substrate_pc substrate_pct gate_at_20ns well_lag_max
.endc
.end
