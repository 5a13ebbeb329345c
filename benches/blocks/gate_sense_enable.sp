gate sense enable
.include spice/gate_sense.spice

* supplies and inputs as the tester sets them before fire
vdd vdd18 0 {vdd18}
vtester tester 0 3.3
rtester tester vdd5 10
ven_source enable_drive 0 pwl(0 0 1u 0 1.005u {vdd18})
ren enable_drive sense_en 1k
cen sense_en 0 20f
vref_source vref_drive 0 0.15
rref vref_drive vref 1k

* gate held low by the bleed
rgate gate 0 520k
xsense gate vref sense_en sense_out rail_low vdd5 vdd18 0 gate_sense
cload sense_out 0 50f
crail_low rail_low 0 50f

* gate held high, as a part enabled over a charged gate
vhigh_gate high_gate_drive 0 1.3
rhigh_gate high_gate_drive high_gate 1k
xhigh high_gate vref sense_en high_out high_rail_low vdd5 vdd18 0 gate_sense
chigh_out high_out 0 50f
chigh_rail_low high_rail_low 0 50f

.control
set num_threads=1
save v(vdd18) v(sense_en) v(sense_out) v(rail_low) v(high_out) v(xsense.side_a) v(xsense.side_b)
+ v(xsense.late)
tran 1n 4u

* preset failing values
let half = v(vdd18)[0] / 2
let out_high = 9
let flag_high = 9
let out_end = 9
let last_fall = 9
let t_core = 9
let t_release = 9
let t_high = 9

* read both outputs from sense_en to the end
meas tran out_high max v(sense_out) from=1u to=4u
meas tran flag_high max v(rail_low) from=1u to=4u
meas tran out_end find v(sense_out) at=4u

* time the output's last fall after sense_en, none if it never rose
let settle_ns = 0
if out_high > half
  meas tran last_fall when v(sense_out)=$&half fall=last from=1u
  let settle_ns = (last_fall - 1.005u) * 1e9
end
if out_end > half
  let settle_ns = 9999
end

* time the comparator's last wrong decision, the outputs' release and the high case's rise
let decision = v(xsense.side_a) - v(xsense.side_b)
meas tran t_core when decision=0 cross=last from=1u
meas tran t_release when v(xsense.late)=$&half rise=1 from=1u
meas tran t_high when v(high_out)=$&half rise=1 from=1u
let core_ns = (t_core - 1.005u) * 1e9
let release_ns = (t_release - 1.005u) * 1e9
let high_ns = (t_high - 1.005u) * 1e9

* the output is valid once released, once the low case has settled and once the high case has risen
let valid_ns = release_ns
if core_ns > valid_ns
  let valid_ns = core_ns
end
if high_ns > valid_ns
  let valid_ns = high_ns
end

echo "sense_out_settle_ns = $&settle_ns"
echo "sense_out_max_v = $&out_high"
echo "rail_low_settle_max_v = $&flag_high"
echo "comparator_settle_ns = $&core_ns"
echo "release_ns = $&release_ns"
echo "sense_out_high_ns = $&high_ns"
echo "sense_out_valid_ns = $&valid_ns"
.endc
.end
