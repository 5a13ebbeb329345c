model: comparator threshold and delay, rail-sag threshold, divider load

.include header.spice
.include cells.spice

* comparator enabled at the tester's 3.3 V; gate steps up, then decays as a held gate does
xsense gate vref sense_en sense_out rail_low rail vdd18 0 gate_sense
vvdd18 vdd18 0 dc {vdd18}
vsense sense_en 0 dc {vdd18}
vref vref 0 dc 0.15
vgate gate 0 pwl(0 0 3u 0 3.001u 2.6 6u 2.6 15u 0)
vrail rail 0 pwl(0 3.3 16u 3.3 26u 0.5 36u 3.3)
csense_out sense_out 0 20f
crail_low rail_low 0 20f

.control
set num_threads=1
tran 2n 36u
let half = {vdd18}/2
meas tran up_at when v(sense_out)=half rise=1 from=2.5u
meas tran down_at when v(sense_out)=half fall=1 from=6u
meas tran trip_fall_v find v(gate) at=down_at
let delay_rise = up_at - 3.001u
meas tran sag_at when v(rail_low)=half rise=1 from=16u
meas tran sag_v find v(rail) at=sag_at
meas tran unsag_at when v(rail_low)=half fall=1 from=26u
meas tran unsag_v find v(rail) at=unsag_at
echo "comparator $&delay_rise $&trip_fall_v" > gate_sense.txt
echo "rail_sag $&sag_v $&unsag_v" >> gate_sense.txt
destroy all

* read the divider's load on the gate
alter @vgate[pwl] = [ 0 0 1u 0 ]
dc vgate 0 5 0.5
let ig = -i(vgate)
wrdata gate_sense_divider.txt ig
.endc
.end
