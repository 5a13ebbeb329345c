comparators at the keeper phase's reference levels
.include spice/gate_sense.spice
.include spice/source_sense.spice

* supplies and enable, the tester's 3.3 V behind 10 ohm on vdd5
vdd vdd18 0 {vdd18}
vtester tester 0 3.3
rtester tester vdd5 10
ven sense_en 0 {vdd18}

* low: vref at 0.05 V, the gate swept from 0.3 to 0.1 V and back over 20 us each way, then stepped
* The sweep's 10 mV/us is a quarter of the held gate's slope at 0.2 V, so that the two trips show
* the threshold itself. Both are judged.
vlow_ref low_ref_drive 0 0.05
rlow_ref low_ref_drive low_vref 1k
vlow_gate low_gate_drive 0 pwl(0 0.3 2u 0.3 22u 0.1 23u 0.1 43u 0.3 44u 0.3 44.001u 0.1)
rlow_gate low_gate_drive low_gate 1k
xlow low_gate low_vref sense_en low_out low_rail_low vdd5 vdd18 0 gate_sense
clow_out low_out 0 50f
clow_rail_low low_rail_low 0 50f

* negative: the gate and vssc at 0, vref stepped from 0.15 to -0.1 V at 2 us and back at 6 us
vneg_ref neg_ref_drive 0 pwl(0 0.15 2u 0.15 2.001u -0.1 6u -0.1 6.001u 0.15)
rneg_ref neg_ref_drive neg_vref 1k
rneg_gate neg_gate 0 1k
vneg_vssc neg_vssc 0 0
xneg neg_gate neg_vref sense_en neg_out neg_rail_low vdd5 vdd18 0 gate_sense
xneg_source neg_vssc 0 neg_vref sense_en neg_source_high vdd18 source_sense
cneg_out neg_out 0 50f
cneg_rail_low neg_rail_low 0 50f
cneg_source_high neg_source_high 0 50f

.control
set num_threads=1
save v(vdd18) v(low_gate) v(low_out) v(neg_vref) v(neg_out) v(neg_rail_low) v(neg_source_high)
tran 0.5n 46u 0 2n

* preset failing values
* A measure that finds no edge keeps the value below, which fails its row.
let half = v(vdd18)[0] / 2
let low_trip = 9
let low_trip_rise = 9
let t_low_gate = 0
let t_low_out = 1
let t_neg_step = 0
let t_neg_back = 0
let t_out_rise = 1
let t_source_rise = 1
let t_source_fall = 1
let rail_low_max = 9

* trips on the sweep at vref = 0.05 V, and the delay from the stepped gate passing 0.2 V
meas tran low_trip find v(low_gate) when v(low_out)=$&half fall=1 from=2u to=23u
meas tran low_trip_rise find v(low_gate) when v(low_out)=$&half rise=1 from=23u to=44u
meas tran t_low_gate when v(low_gate)=0.2 fall=1 from=44u
meas tran t_low_out when v(low_out)=$&half fall=1 from=44u
let low_delay = (t_low_out - t_low_gate) * 1e9

* outputs after vref steps below vss and back
meas tran t_neg_step when v(neg_vref)=0.025 fall=1
meas tran t_neg_back when v(neg_vref)=0.025 rise=1
meas tran t_out_rise when v(neg_out)=$&half rise=1 from=2u
meas tran t_source_rise when v(neg_source_high)=$&half rise=1 from=2u
meas tran t_source_fall when v(neg_source_high)=$&half fall=1 from=6u
let out_rise = (t_out_rise - t_neg_step) * 1e9
let source_rise = (t_source_rise - t_neg_step) * 1e9
let source_fall = (t_source_fall - t_neg_back) * 1e9
meas tran rail_low_max max v(neg_rail_low) from=1u to=10u

echo "low_ref_trip_v = $&low_trip"
echo "low_ref_trip_v = $&low_trip_rise"
echo "low_ref_delay_ns = $&low_delay"
echo "negative_ref_sense_out_ns = $&out_rise"
echo "negative_ref_source_rise_ns = $&source_rise"
echo "negative_ref_source_fall_ns = $&source_fall"
echo "negative_ref_rail_low_v = $&rail_low_max"
.endc
.end
