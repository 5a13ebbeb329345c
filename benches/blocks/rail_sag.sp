rail sag detector
.include spice/gate_sense.spice

* sweep: the tester's 3.3 V behind 10 ohm, swept down to 0.5 V and back, then stepped as a
* firing clamp would pull it
vsweep_tester sweep_drive 0 pwl(0 3.3 2u 3.3 12u 0.5 22u 3.3 24u 3.3 24.01u 0.8 27u 0.8 27.01u 3.3)
rsweep_tester sweep_drive sweep_vdd5 10
vsweep_vdd18 sweep_vdd18 0 {vdd18}
vsweep_enable sweep_enable_drive 0 pwl(0 0 0.2u 0 0.205u {vdd18})
rsweep_enable sweep_enable_drive sweep_sense_en 1k
vsweep_vref sweep_vref_drive 0 0.15
rsweep_vref sweep_vref_drive sweep_vref 1k
rsweep_gate sweep_gate 0 10k
xsweep sweep_gate sweep_vref sweep_sense_en sweep_sense_out sweep_rail_low sweep_vdd5
+ sweep_vdd18 0 gate_sense
csweep_sense_out sweep_sense_out 0 50f
csweep_rail_low sweep_rail_low 0 50f

* float: a 7 V zap on vdd5 and the gate with the 1.8 V domain unpowered on its decoupling
vfloat_vdd5 float_vdd5 0 pwl(0 0 1n 7)
vfloat_gate float_gate 0 pwl(0 0 1n 7)
cfloat_vdd18 float_vdd18 0 1n
rfloat_vdd18 float_vdd18 0 1g
rfloat_enable float_sense_en 0 10k
rfloat_vref float_vref 0 10k
xfloat float_gate float_vref float_sense_en float_sense_out float_rail_low float_vdd5
+ float_vdd18 0 gate_sense
cfloat_sense_out float_sense_out 0 50f
cfloat_rail_low float_rail_low 0 50f

* powered: the same zap with vdd18 up and sense_en low, for the divider's current
vpowered_vdd5 powered_vdd5 0 pwl(0 0 1n 7)
vpowered_gate powered_gate 0 pwl(0 0 1n 7)
vpowered_vdd18 powered_vdd18 0 {vdd18}
rpowered_enable powered_sense_en 0 10k
vpowered_vref powered_vref_drive 0 0.15
rpowered_vref powered_vref_drive powered_vref 1k
xpowered powered_gate powered_vref powered_sense_en powered_sense_out powered_rail_low
+ powered_vdd5 powered_vdd18 0 gate_sense
cpowered_sense_out powered_sense_out 0 50f
cpowered_rail_low powered_rail_low 0 50f

* off: vdd5 unpowered and vdd18 up, sense_en low and then high
voff_tester off_drive 0 0
roff_tester off_drive off_vdd5 10
voff_vdd18 off_vdd18 0 {vdd18}
voff_enable off_enable_drive 0 pwl(0 0 15u 0 15.005u {vdd18})
roff_enable off_enable_drive off_sense_en 1k
voff_vref off_vref_drive 0 0.15
roff_vref off_vref_drive off_vref 1k
roff_gate off_gate 0 10k
xoff off_gate off_vref off_sense_en off_sense_out off_rail_low off_vdd5 off_vdd18 0 gate_sense
coff_sense_out off_sense_out 0 50f
coff_rail_low off_rail_low 0 50f

.control
set num_threads=1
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

* Both trips are judged as V_sag, the falling one first.
echo "rail_low_settled_v = $&settled_high"
echo "v_sag_v = $&v_sag"
echo "v_sag_v = $&v_sag_up"
echo "rail_low_delay_ns = $&delay"
echo "divider_off_na = $&divider_na"
echo "rail_low_off_v = $&off_high"
echo "rail_low_off_enabled_v = $&off_enabled_low"

* every node, for the stress on the 1.8 V devices in both zaps (benches.measure.stress)
set filetype=binary
write rail_sag.raw
.endc
.end
