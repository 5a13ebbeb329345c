model: the transistors' 2 kV zap, for the model to be held against

.include header.spice
.include cells.spice
.include petal_clamp.spice
.include hbm_network.spice

* HBM network and the 10 pF board at the pin
xzap zap_pin 0 hbm_network kv=2
vzap_in zap_pin vdd5 0
cboard vdd5 0 10p

* clamp unpowered, inputs held low through 10 kohm
xdut vdd5 0 0 vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
csource_high source_high 0 50f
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
save vdd5 xdut.gate
tran 0.05n 3u 0 0.5n
meas tran peak_rail_v max v(vdd5)
meas tran peak_gate_v max v(xdut.gate)
wrdata zap_transistors.txt v(vdd5) v(xdut.gate)
.endc
.end
