gate sense disabled
.include spice/gate_sense.spice

* supplies and inputs
vdd vdd18 0 {vdd18}
vrail vdd5 0 {vdd}
ven sense_en 0 0
vref_source vref_drive 0 0.15
rref vref_drive vref 1k
vgate gate_drive 0 1.3
rgate gate_drive gate 1k

xsense gate vref sense_en sense_out rail_low vdd5 vdd18 0 gate_sense
cload sense_out 0 50f
crail_low rail_low 0 50f

.control
set num_threads=1
save v(sense_out) v(rail_low) i(vdd)
tran 10n 20u

* preset failing values
let out_high = 9
let rail_low_high = 9
let idd_avg = 1

* read the output and the supply after settling
meas tran out_high max v(sense_out) from=1u to=20u
meas tran rail_low_high max v(rail_low) from=1u to=20u
let idd = -i(vdd)
meas tran idd_avg avg idd from=18u to=20u
let idd_na = idd_avg * 1e9

echo "sense_out_max_v = $&out_high"
echo "rail_low_max_v = $&rail_low_high"
echo "idd_off_na = $&idd_na"
.endc
.end
