gate sense threshold and delay
.include spice/gate_sense.spice

* supplies and inputs
vdd vdd18 0 {vdd18}
vtester tester 0 3.3
rtester tester vdd5 10
ven sense_en 0 {vdd18}
vref_source vref_drive 0 0.15
rref vref_drive vref 1k
vgate gate_drive 0 pwl(0 1.3 1u 1.3 6u 0.3 7u 0.3 12u 1.3 13u 1.3) ac 1
rgate gate_drive gate 1k

xsense gate vref sense_en sense_out rail_low vdd5 vdd18 0 gate_sense
cload sense_out 0 50f
crail_low rail_low 0 50f

.control
set num_threads=1
* measure the load on the gate
ac dec 1 1meg 100meg
let admittance = (v(gate_drive) - v(gate)) / 1k / v(gate)
let gate_cap = real(imag(admittance) / (2 * pi * frequency)) * 1e15
let cap_low = gate_cap[0]
let cap_high = gate_cap[2]
echo "gate_cap_1mhz_ff = $&cap_low"
echo "gate_cap_100mhz_ff = $&cap_high"

save v(gate) v(vref) v(sense_out) v(xsense.tap) v(vdd18) i(vdd) v(gate_drive)
tran 0.5n 13u 0 2n

* preset failing values
* A measure that finds no edge keeps the value below, which fails every row.
let half = v(vdd18)[0] / 2
let gate_fall = 99
let gate_rise = 99
let t_gate_fall = 0
let t_gate_rise = 0
let t_out_fall = 1
let t_out_rise = 1
let t_tap_fall = 1
let idd_high = 1
let idd_low = 1

* find the trip points
meas tran gate_fall find v(gate) when v(sense_out)=$&half fall=1
meas tran gate_rise find v(gate) when v(sense_out)=$&half rise=1
meas tran t_gate_fall when v(gate)=0.6 fall=1
meas tran t_gate_rise when v(gate)=0.6 rise=1
meas tran t_out_fall when v(sense_out)=$&half fall=1
meas tran t_out_rise when v(sense_out)=$&half rise=1
meas tran t_tap_fall when v(xsense.tap)=0.15 fall=1

* read the supply current at both ends of the ramp
let idd = -i(vdd)
meas tran idd_high avg idd from=0.8u to=1u
meas tran idd_low avg idd from=6.8u to=7u

* compute the figures
let delay_fall = (t_out_fall - t_gate_fall) * 1e9
let delay_rise = (t_out_rise - t_gate_rise) * 1e9
let tap_lag = (t_tap_fall - t_gate_fall) * 1e9
let gate_mean = (gate_fall + gate_rise) / 2
let offset_tap = (gate_mean / 4 - v(vref)[0]) * 1e3
let idd_max = idd_high
if idd_low > idd_high
  let idd_max = idd_low
end
let idd_max = idd_max * 1e6

echo "gate_trip_fall_v = $&gate_fall"
echo "gate_trip_rise_v = $&gate_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_rise_ns = $&delay_rise"
echo "offset_tap_mv = $&offset_tap"
echo "tap_lag_ns = $&tap_lag"
echo "idd_on_ua = $&idd_max"
.endc
.end
