hbm_powered: 2 kV or 4 kV zap on vdd5 with the domain's 1 nF, powered at 5.5 V or unpowered, or in the kick's up phase

.include spice/petal_clamp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param kv=2 powered=1 up_phase=0

* up phase: the tester's 3.3 V, sense_en up at 0.1 us, step 2 us later for 500 ns, the zap 200 ns into it
.param step_at=2.1u
.csparam up_phase={up_phase}

* HBM network and the 10 pF board at the pin
.include benches/include/hbm_network.spice
xzap zap_pin 0 hbm_network kv={kv} delay={up_phase ? step_at+200n : 1n}
vzap_in zap_pin vdd5 0
cboard vdd5 0 10p

* domain supply through 10 ohm and 100 nH onto its 1 nF; unpowered, the supply is cut off
* The tester's supply has no wire inductance.
vsupply supply 0 {up_phase ? 3.3 : powered*vdd}
rsupply supply supply_r {10/(powered+1e-9)}
lsupply supply_r vdd5 {up_phase ? 1p : 100n}
cdomain vdd5 0 1n

* block; vssc and vss reach ground through their own ammeters at the pad
xdut vdd5 vss vssc vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
vclamp vssc 0 0
vsubstrate vss 0 0

* 1.8 V domain up with the 5 V one
vlow low_src 0 {powered*vdd18}
rlow low_src vdd18 {10/(powered+1e-9)}
cvdd18 vdd18 0 1n

* vref held at vss outside test mode, and at the tester's 0.15 V through 1 kohm in the up phase
vvref vref_src 0 {up_phase*0.15}
rvref vref_src vref {up_phase ? 1k : 10k}

* the logic's port cells drive the inputs low and take the outputs
vlogic_low logic_low 0 0
vlogic_step logic_step 0 pwl(0 0 {step_at} 0 {step_at+1n} {up_phase*vdd18} {step_at+500n} {up_phase*vdd18} {step_at+501n} 0)
vlogic_enable logic_enable 0 pwl(0 0 0.1u 0 0.101u {up_phase*vdd18})
rfire_in logic_low fire_in 1k
rstep_in logic_step step_in 1k
rsense_en_in logic_enable sense_en_in 1k
rkeep_off_in logic_enable keep_off_in 1k
xfire_cell fire_in 0 0 vdd18 vdd18 fire sky130_fd_sc_hd__clkdlybuf4s15_1
xstep_cell step_in 0 0 vdd18 vdd18 step sky130_fd_sc_hd__clkdlybuf4s15_1
xsense_en_cell sense_en_in 0 0 vdd18 vdd18 sense_en sky130_fd_sc_hd__clkdlybuf4s15_1
xkeep_off_cell keep_off_in 0 0 vdd18 vdd18 keep_off sky130_fd_sc_hd__clkdlybuf4s15_1
xsense_out_cell sense_out 0 0 vdd18 vdd18 sense_out_next sky130_fd_sc_hd__clkdlybuf4s15_1
xrail_low_cell rail_low 0 0 vdd18 vdd18 rail_low_next sky130_fd_sc_hd__clkdlybuf4s15_1
xsource_high_cell source_high 0 0 vdd18 vdd18 source_high_next sky130_fd_sc_hd__clkdlybuf4s15_1
csense_out_next sense_out_next 0 5f
crail_low_next rail_low_next 0 5f
csource_high_next source_high_next 0 5f

.control
set num_threads=1
if up_phase > 0

  * every node from 2 us, for the 5 V and 1.8 V stress figures
  * The comparators' start after sense_en rises is left out, as the logic's settle leaves it out of the test.
  * Gear integration, because here the logic's port cells switch, and the trapezoidal rule rings
  * on their small internal nodes by a tenth of a volt from one time step to the next.
  option method=gear
  tran 0.05n 5u 2u 0.5n
  meas tran peak_rail_v max v(vdd5)
  meas tran gate_peak_v max v(xdut.gate) from=2u to=2.6u
  meas tran plate_peak_v max v(xdut.xdet.plate) from=2u to=2.6u
  meas tran plate_before_v find v(xdut.xdet.plate) at=2.299u
  let pull_up_vgs = v(vdd5) - v(xdut.xdet.lift)
  meas tran pull_up_vgs_v max pull_up_vgs
  print gate_peak_v plate_peak_v plate_before_v pull_up_vgs_v
  set filetype=binary
  write zap.raw
else

  * the figures' nodes and currents, then every terminal of a 1.8 V device for the stress figure
  save v(vdd5) v(xdut.gate) v(xdut.xdet.plate) v(step) v(fire) i(vzap_in) i(vclamp) i(vsupply) i(vsubstrate)
  save v(rail_low) v(sense_en) v(sense_out) v(vdd18) v(vref) v(vss)
  save v(xdut.xsense.fold_a) v(xdut.xsense.fold_b) v(xdut.xsense.sag_fold_a) v(xdut.xsense.sag_fold_b)
  save v(xdut.xsense.sag_side_a) v(xdut.xsense.sag_side_b) v(xdut.xsense.side_a) v(xdut.xsense.side_b)
  save v(xdut.xsense.tail) v(xdut.xsense.tap) v(source_high) v(fire_in) v(step_in) v(sense_en_in)
  save v(sense_out_next) v(rail_low_next) v(source_high_next)
  save v(xfire_cell.a_27_47) v(xfire_cell.a_282_47) v(xfire_cell.a_394_47)
  save v(xstep_cell.a_27_47) v(xstep_cell.a_282_47) v(xstep_cell.a_394_47)
  save v(xsense_en_cell.a_27_47) v(xsense_en_cell.a_282_47) v(xsense_en_cell.a_394_47)
  save v(keep_off) v(keep_off_in) v(xkeep_off_cell.a_27_47) v(xkeep_off_cell.a_282_47) v(xkeep_off_cell.a_394_47)
  save v(xsense_out_cell.a_27_47) v(xsense_out_cell.a_282_47) v(xsense_out_cell.a_394_47)
  save v(xrail_low_cell.a_27_47) v(xrail_low_cell.a_282_47) v(xrail_low_cell.a_394_47)
  save v(xsource_high_cell.a_27_47) v(xsource_high_cell.a_282_47) v(xsource_high_cell.a_394_47)
  tran 0.05n 10u 0 0.5n
  meas tran peak_rail_v max v(vdd5)
  meas tran q_zap integ i(vzap_in) from=0 to=10u
  meas tran q_clamp integ i(vclamp) from=0 to=10u
  meas tran q_supply integ i(vsupply) from=0 to=10u
  meas tran q_substrate integ i(vsubstrate) from=0 to=10u
  meas tran rail_end_v find v(vdd5) at=10u
  meas tran gate_peak_v max v(xdut.gate)

  * take out what the supply delivered through the clamp; charge that it absorbed counts against
  let delivered = -q_supply
  let delivered_net = (delivered+abs(delivered))/2
  let clamp_charge_pct = 100*(q_clamp+q_substrate-delivered_net)/q_zap
  let clamp_source_pct = 100*(q_clamp-delivered_net)/q_zap
  print clamp_charge_pct clamp_source_pct gate_peak_v

  * plate's lift through its return in the first 5 ns, and how far the 1.8 V pins move
  meas tran plate_lift_v max v(xdut.xdet.plate) from=0 to=6n
  meas tran step_high max v(step)
  meas tran step_low min v(step)
  meas tran sense_en_high max v(sense_en)
  meas tran sense_en_low min v(sense_en)
  * the larger excursion either way
  let step_pin_mv = 500*(abs(step_high)+abs(step_low)+abs(abs(step_high)-abs(step_low)))
  let sense_en_pin_mv = 500*(abs(sense_en_high)+abs(sense_en_low)+abs(abs(sense_en_high)-abs(sense_en_low)))
  print step_pin_mv sense_en_pin_mv
  set filetype=binary
  write zap.raw
end
.endc
.end
