leak: standby current from the 5.5 V rail

.include spice/petal_clamp.spice

* supplies up, inputs low; vdd18_on=0 leaves the 1.8 V domain off
.param vdd18_on=1
vsupply vdd5 0 pwl(0 0 1u {vdd})
vlow vdd18 0 pwl(0 0 1u {vdd18_on*vdd18})
xdut vdd5 0 vssc vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
csource_high source_high 0 50f
vclamp vssc 0 0
rfire fire 0 10k
rstep step 0 10k
rsense_en sense_en 0 10k
rkeep_off keep_off 0 10k
vref_src vref_in 0 0.15
rvref vref_in vref 1k
csense_out sense_out 0 50f
crail_low rail_low 0 50f

.control
set num_threads=1
save i(vsupply)
* read the current once the gate and keeper have settled, not from an operating point
tran 10n 25u
meas tran idd5 avg i(vsupply) from=20u to=25u
let idd5_ua = -idd5*1e6
echo "idd5_ua = $&idd5_ua"
.endc
.end
