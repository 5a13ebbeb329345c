hbm4kv: 4 kV human-body-model zap on vdd5, chip unpowered

.include spice/petal_clamp.spice

* HBM network and the 10 pF board at the pin
.include benches/include/hbm_network.spice
xzap zap_pin 0 hbm_network kv=4
vzap_in zap_pin vdd5 0
cboard vdd5 0 10p

* block as in the 2 kV bench
xdut vdd5 0 vssc vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
csource_high source_high 0 50f
vclamp vssc 0 0
cvdd18 vdd18 0 1n
rfire fire 0 10k
rstep step 0 10k
rsense_en sense_en 0 10k
rkeep_off keep_off 0 10k
rvref vref 0 10k
csense_out sense_out 0 50f
crail_low rail_low 0 50f

.control
set num_threads=1
save v(vdd5) v(xdut.gate) v(xdut.rc) v(xdut.kick) v(xdut.xdet.plate) i(vzap_in) i(vclamp)
tran 0.05n 3u 0 0.5n
meas tran peak_rail_v max v(vdd5)
meas tran q_zap integ i(vzap_in) from=0 to=3u
meas tran q_clamp integ i(vclamp) from=0 to=3u
let clamp_charge_pct = 100*q_clamp/q_zap
meas tran plate_lift_v max v(xdut.xdet.plate) from=0 to=6n
print clamp_charge_pct
set filetype=binary
write zap.raw v(vdd5) v(xdut.gate) v(xdut.rc) v(xdut.kick) v(xdut.xdet.plate) i(vzap_in) i(vclamp)
.endc
.end
