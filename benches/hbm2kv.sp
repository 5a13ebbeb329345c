hbm2kv: 2 kV human-body-model zap on vdd5, chip unpowered

.include spice/petal_clamp.spice
.param kv=2 rsource=0

* HBM network and the 10 pF board at the pin
.include benches/include/hbm_network.spice
xzap zap_pin 0 hbm_network kv={kv}
vzap_in zap_pin vdd5 0
cboard vdd5 0 10p

* block; vssc reaches vss through an ammeter at the pad
xdut vdd5 0 vssc vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
csource_high source_high 0 50f
* rsource stands for the path from the vssc pin to the VSS pad, 0 unless a run sets it
rsource vssc vssc_pad {max(rsource, 1e-6)}
vclamp vssc_pad 0 0

* unpowered 1.8 V domain floats on its 1 nF, inputs held low through 10 kohm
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
tran 0.05n 3u 0 0.5n
meas tran peak_rail_v max v(vdd5)
meas tran q_zap integ i(vzap_in) from=0 to=3u
meas tran q_clamp integ i(vclamp) from=0 to=3u
let clamp_charge_pct = 100*q_clamp/q_zap
meas tran rail_after_1us_v max v(vdd5) from=1.001u to=3u

* first 5 ns of the zap, which starts at 1 ns: the rail's first peak and the plate's lift through its return
meas tran early_rail_v max v(vdd5) from=0 to=4n
meas tran plate_lift_v max v(xdut.xdet.plate) from=0 to=6n
print clamp_charge_pct
* every node, for the stress and crossing figures
set filetype=binary
write zap.raw
.endc
.end
