kick: the self-test's step through C_det fires the clamp from the tester's supply

.include spice/petal_clamp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tester supply, 3.3 V through 10 ohm onto the domain's 1 nF
vtester tester 0 3.3
rtester tester vdd5 10
cdomain vdd5 0 1n
vlow vdd18 0 {vdd18}

* test mode on and the keeper off, fire low, vref from the tester through 1 kohm
vlogic_high logic_high 0 {vdd18}
vlogic_low logic_low 0 0
rsense_en_in logic_high sense_en_in 1k
rkeep_off_in logic_high keep_off_in 1k
rfire_in logic_low fire_in 1k
vref_src vref_in 0 0.15
rvref vref_in vref 1k

* step up at 1 us, down 500 ns later
vlogic_step logic_step 0 pwl(0 0 1u 0 1.0005u {vdd18} 1.5u {vdd18} 1.5005u 0)
rstep_in logic_step step_in 1k

* block; vssc reaches vss through an ammeter at the pad
xdut vdd5 0 vssc vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
vclamp vssc 0 0

* the logic's port cells on vdd18 drive the 1.8 V inputs and take the outputs
.include benches/include/port_cells.spice
xports sense_en_in keep_off_in step_in fire_in sense_en keep_off step fire sense_out rail_low source_high
+ vdd18 port_cells

* a second detector for the trigger's threshold, at the tester's 3.3 V with its drain on vss
vthreshold_rail threshold_rail 0 3.3
vthreshold_rc threshold_rc 0 3.3
vthreshold_kick threshold_kick 0 0
rthreshold_step threshold_step 0 10k
xthreshold threshold_rail threshold_rc threshold_kick threshold_step 0 detector

.control
set num_threads=1
save v(vdd5) v(xdut.rc) v(xdut.gate) v(xdut.xdet.plate) v(step) v(sense_out) v(rail_low) i(vtester) v(threshold_rc) i(vthreshold_kick)
echo running kick

* threshold: Mt's |Vgs| at 1 uA, under 1.2 V at every corner
* Each point of the sweep needs gmin stepping once the port cells are in, so the sweep is coarse and short.
dc vthreshold_rc 3.3 2.1 -10m
let trigger_ua = 1e6*i(vthreshold_kick)
meas dc rc_at_1ua find v(threshold_rc) when trigger_ua=1
let threshold_dc = 3.3 - rc_at_1ua
* carry it past the transient, which starts a plot of its own
set threshold = "$&threshold_dc"

* the test's step
tran 0.1n 12u 0 1n

* up phase: the plate's level and the tester's extra current, read late in the phase
meas tran plate_up_v find v(xdut.xdet.plate) at=1.49u
meas tran step_up_v find v(step) at=1.49u
meas tran tester_idle find i(vtester) at=0.99u
meas tran tester_up avg i(vtester) from=1.1u to=1.49u
let up_ma = 1000*(tester_idle - tester_up)

* fall: the kick below the rail, the gate it charges, and the rail while held
let below_rail = v(vdd5) - v(xdut.rc)
meas tran kick_v max below_rail from=1.5u to=1.7u
let threshold_v = $threshold
let kick_margin_v = kick_v - threshold_v
meas tran gate_peak_v max v(xdut.gate) from=1.5u to=12u
meas tran hold_start when v(xdut.gate)=0.6 rise=1
meas tran hold_end when v(xdut.gate)=0.6 fall=1
let hold_us = 1e6*(hold_end - hold_start)
meas tran rail_min_v min v(vdd5) from=1.5u to=12u
meas tran rail_low_peak_v max v(rail_low) from=1.5u to=12u

* no trigger on the way up
meas tran gate_up_v max v(xdut.gate) from=1u to=1.5u

print threshold_v step_up_v plate_up_v up_ma kick_v kick_margin_v gate_peak_v hold_us rail_min_v rail_low_peak_v gate_up_v
set filetype=binary
write kick.raw v(vdd5) v(xdut.rc) v(xdut.gate) v(xdut.xdet.plate) v(step) v(sense_out)
.endc
.end
