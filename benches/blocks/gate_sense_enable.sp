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
rgate gate 0 520k

xsense gate vref sense_en sense_out rail_low vdd5 vdd18 0 gate_sense
cload sense_out 0 50f
crail_low rail_low 0 50f

.control
set num_threads=1
tran 1n 4u

* preset failing values
let half = v(vdd18)[0] / 2
let out_high = 9
let flag_high = 9
let out_end = 9
let last_fall = 9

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

echo "sense_out_settle_ns = $&settle_ns"
echo "sense_out_max_v = $&out_high"
echo "rail_low_settle_max_v = $&flag_high"
.endc
.end
