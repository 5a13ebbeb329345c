rail sag detector
.include spice/gate_sense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* sweep: the tester's 3.3 V behind 10 ohm, swept down to 0.5 V and back, then stepped as a
* firing clamp would pull it
vsweep_tester sweep_drive 0 pwl(0 3.3 2u 3.3 12u 0.5 22u 3.3 24u 3.3 24.01u 0.8 27u 0.8 27.01u 3.3)
rsweep_tester sweep_drive sweep_vdd5 10
vsweep_vdd18 sweep_vdd18 0 {vdd18}
vsweep_enable sweep_enable_drive 0 pwl(0 0 0.2u 0 0.205u {vdd18})
rsweep_enable sweep_enable_drive sweep_enable_in 1k
vsweep_vref sweep_vref_drive 0 0.15
rsweep_vref sweep_vref_drive sweep_vref 1k
rsweep_gate sweep_gate 0 10k
xsweep sweep_gate sweep_vref sweep_sense_en sweep_sense_out sweep_rail_low sweep_vdd5
+ sweep_vdd18 0 gate_sense
csweep_sense_out sweep_sense_out 0 50f
csweep_rail_low sweep_rail_low 0 50f

* the logic's cells on the sweep's 1.8 V pins
xsweep_enable_cell sweep_enable_in 0 0 sweep_vdd18 sweep_vdd18 sweep_sense_en
+ sky130_fd_sc_hd__clkdlybuf4s15_1
xsweep_out_cell sweep_sense_out 0 0 sweep_vdd18 sweep_vdd18 sweep_out_next
+ sky130_fd_sc_hd__clkdlybuf4s15_1
xsweep_flag_cell sweep_rail_low 0 0 sweep_vdd18 sweep_vdd18 sweep_flag_next
+ sky130_fd_sc_hd__clkdlybuf4s15_1

* float: a 7 V zap on vdd5 and the gate with the 1.8 V domain unpowered on its decoupling
vfloat_vdd5 float_vdd5 0 pwl(0 0 1n 7)
vfloat_gate float_gate 0 pwl(0 0 1n 7)
cfloat_vdd18 float_vdd18 0 1n
rfloat_vdd18 float_vdd18 0 1g
vfloat_enable float_enable_drive 0 0
rfloat_enable float_enable_drive float_enable_in 1k
rfloat_vref float_vref 0 10k
xfloat float_gate float_vref float_sense_en float_sense_out float_rail_low float_vdd5
+ float_vdd18 0 gate_sense
cfloat_sense_out float_sense_out 0 50f
cfloat_rail_low float_rail_low 0 50f
xfloat_enable_cell float_enable_in 0 0 float_vdd18 float_vdd18 float_sense_en
+ sky130_fd_sc_hd__clkdlybuf4s15_1
xfloat_out_cell float_sense_out 0 0 float_vdd18 float_vdd18 float_out_next
+ sky130_fd_sc_hd__clkdlybuf4s15_1
xfloat_flag_cell float_rail_low 0 0 float_vdd18 float_vdd18 float_flag_next
+ sky130_fd_sc_hd__clkdlybuf4s15_1

* powered: the same zap with vdd18 up and sense_en low, for the divider's current
vpowered_vdd5 powered_vdd5 0 pwl(0 0 1n 7)
vpowered_gate powered_gate 0 pwl(0 0 1n 7)
vpowered_vdd18 powered_vdd18 0 {vdd18}
vpowered_enable powered_enable_drive 0 0
rpowered_enable powered_enable_drive powered_enable_in 1k
vpowered_vref powered_vref_drive 0 0.15
rpowered_vref powered_vref_drive powered_vref 1k
xpowered powered_gate powered_vref powered_sense_en powered_sense_out powered_rail_low
+ powered_vdd5 powered_vdd18 0 gate_sense
cpowered_sense_out powered_sense_out 0 50f
cpowered_rail_low powered_rail_low 0 50f
xpowered_enable_cell powered_enable_in 0 0 powered_vdd18 powered_vdd18 powered_sense_en
+ sky130_fd_sc_hd__clkdlybuf4s15_1
xpowered_out_cell powered_sense_out 0 0 powered_vdd18 powered_vdd18 powered_out_next
+ sky130_fd_sc_hd__clkdlybuf4s15_1
xpowered_flag_cell powered_rail_low 0 0 powered_vdd18 powered_vdd18 powered_flag_next
+ sky130_fd_sc_hd__clkdlybuf4s15_1

* off: vdd5 unpowered and vdd18 up, sense_en low and then high
voff_tester off_drive 0 0
roff_tester off_drive off_vdd5 10
voff_vdd18 off_vdd18 0 {vdd18}
voff_enable off_enable_drive 0 pwl(0 0 15u 0 15.005u {vdd18})
roff_enable off_enable_drive off_enable_in 1k
voff_vref off_vref_drive 0 0.15
roff_vref off_vref_drive off_vref 1k
roff_gate off_gate 0 10k
xoff off_gate off_vref off_sense_en off_sense_out off_rail_low off_vdd5 off_vdd18 0 gate_sense
coff_sense_out off_sense_out 0 50f
coff_rail_low off_rail_low 0 50f
xoff_enable_cell off_enable_in 0 0 off_vdd18 off_vdd18 off_sense_en
+ sky130_fd_sc_hd__clkdlybuf4s15_1
xoff_out_cell off_sense_out 0 0 off_vdd18 off_vdd18 off_out_next
+ sky130_fd_sc_hd__clkdlybuf4s15_1
xoff_flag_cell off_rail_low 0 0 off_vdd18 off_vdd18 off_flag_next
+ sky130_fd_sc_hd__clkdlybuf4s15_1

.control
set num_threads=1

* save what the figures read: the sweep's and the off case's outputs, the zap currents, and
* the nets of every 1.8 V device that the stress figures judge
* ngspice 45 takes no wildcard here (save xfloat.* keeps nothing), so the nets are listed.
save v(sweep_vdd18) v(sweep_vdd5) v(sweep_rail_low) v(off_rail_low) i(vfloat_vdd5) i(vpowered_vdd5)
save v(xfloat.tap) v(xfloat.tail) v(xfloat.side_a) v(xfloat.side_b) v(xfloat.fold_a)
+ v(xfloat.fold_b) v(xfloat.sag_side_a) v(xfloat.sag_side_b) v(xfloat.sag_fold_a)
+ v(xfloat.sag_fold_b) v(float_vref) v(float_vdd18) v(float_enable_in) v(float_sense_en)
+ v(float_sense_out) v(float_out_next) v(float_rail_low) v(float_flag_next)
+ v(xfloat_enable_cell.a_27_47) v(xfloat_enable_cell.a_282_47) v(xfloat_enable_cell.a_394_47)
+ v(xfloat_out_cell.a_27_47) v(xfloat_out_cell.a_282_47) v(xfloat_out_cell.a_394_47)
+ v(xfloat_flag_cell.a_27_47) v(xfloat_flag_cell.a_282_47) v(xfloat_flag_cell.a_394_47)
save v(xpowered.tap) v(xpowered.tail) v(xpowered.side_a) v(xpowered.side_b) v(xpowered.fold_a)
+ v(xpowered.fold_b) v(xpowered.sag_side_a) v(xpowered.sag_side_b) v(xpowered.sag_fold_a)
+ v(xpowered.sag_fold_b) v(powered_vref) v(powered_vdd18) v(powered_enable_in) v(powered_sense_en)
+ v(powered_sense_out) v(powered_out_next) v(powered_rail_low) v(powered_flag_next)
+ v(xpowered_enable_cell.a_27_47) v(xpowered_enable_cell.a_282_47)
+ v(xpowered_enable_cell.a_394_47) v(xpowered_out_cell.a_27_47) v(xpowered_out_cell.a_282_47)
+ v(xpowered_out_cell.a_394_47) v(xpowered_flag_cell.a_27_47) v(xpowered_flag_cell.a_282_47)
+ v(xpowered_flag_cell.a_394_47)
tran 1n 30u 0 5n

* preset failing values
* A measure that finds no edge keeps the value below, which fails its row.
let half = v(sweep_vdd18)[0] / 2
let settled_high = 9
let v_sag = 0
let v_sag_up = 0
let t_drop = 0
let t_flag = 1
let t_back = 0
let t_clear = 1
let off_high = 9
let off_enabled_low = 0
let float_current = 1
let powered_current = 1
let pin_max = 1

* check the flag before the sweep
meas tran settled_high max v(sweep_rail_low) from=1u to=2u

* find both trips of the sweep
meas tran v_sag find v(sweep_vdd5) when v(sweep_rail_low)=$&half rise=1 from=2u to=12u
meas tran v_sag_up find v(sweep_vdd5) when v(sweep_rail_low)=$&half fall=1 from=12u to=22u

* time the flag on the steps
meas tran t_drop when v(sweep_vdd5)=$&v_sag fall=1 from=23u
meas tran t_flag when v(sweep_rail_low)=$&half rise=1 from=23u
meas tran t_back when v(sweep_vdd5)=$&v_sag_up rise=1 from=26u
meas tran t_clear when v(sweep_rail_low)=$&half fall=1 from=26u
let delay_rise = (t_flag - t_drop) * 1e9
let delay_fall = (t_clear - t_back) * 1e9
let delay = delay_rise
if delay_fall > delay_rise
  let delay = delay_fall
end

* read the flag with vdd5 off
meas tran off_high max v(off_rail_low) from=1u to=15u
meas tran off_enabled_low min v(off_rail_low) from=16u to=30u

* read the divider's current with the foot open
let float_supply = -i(vfloat_vdd5)
let powered_supply = -i(vpowered_vdd5)
meas tran float_current avg float_supply from=25u to=30u
meas tran powered_current avg powered_supply from=25u to=30u
let divider_current = float_current
if powered_current > float_current
  let divider_current = powered_current
end
let divider_na = divider_current * 1e9

* read how far the zap moves the sense_en pin under its powered cell
let pin = abs(v(powered_sense_en))
meas tran pin_max max pin from=0 to=30u
let pin_mv = pin_max * 1e3

* Both trips are judged as V_sag, the falling one first.
echo "rail_low_settled_v = $&settled_high"
echo "v_sag_v = $&v_sag"
echo "v_sag_v = $&v_sag_up"
echo "rail_low_delay_ns = $&delay"
echo "divider_off_na = $&divider_na"
echo "rail_low_off_v = $&off_high"
echo "rail_low_off_enabled_v = $&off_enabled_low"
echo "sense_en_pin_mv = $&pin_mv"

* the saved nets, for the stress on the 1.8 V devices in both zaps (benches.measure.stress)
set filetype=binary
write rail_sag.raw
.endc
.end
