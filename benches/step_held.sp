step_held: step stuck high after the kick's up phase must let go of the plate by itself

.include spice/petal_clamp.spice
.param sense_en_on=1

* supplies: vdd5 at {vdd} through 1 ohm, vdd18 on
vsupply supply 0 {vdd}
rsupply supply vdd5 1
vlow vdd18 0 {vdd18}

* test mode on or off, keep_off with sense_en as the logic drives it, vref from the tester through 1 kohm, fire low
rsense_en_high vdd18 sense_en {sense_en_on ? 1k : 1T}
rsense_en_low sense_en 0 {sense_en_on ? 1T : 10k}
vref_src vref_in 0 0.15
rvref vref_in vref 1k
rfire fire 0 10k

* step from a 1.8 V source through 1 kohm: up at 1 us, never down
vstep step_src 0 pwl(0 0 1u 0 1.0005u {vdd18})
rstep step_src step 1k

* block; vssc reaches vss through an ammeter at the pad
xdut vdd5 0 vssc vdd18 fire step sense_en vref sense_out rail_low source_high sense_en petal_clamp
vclamp vssc 0 0
csense_out sense_out 0 50f
crail_low rail_low 0 50f
csource_high source_high 0 50f

.control
set num_threads=1
save v(vdd5) v(xdut.rc) v(xdut.gate) v(xdut.xdet.plate) i(vsupply) i(vclamp)
echo running step_held
tran 1n 51u 0 10n

* supply current before the step, and from 10 us after it to the end
let supply_ua = -1e6*i(vsupply)
meas tran idle_ua find supply_ua at=0.99u
meas tran up_peak_ua max supply_ua from=1u to=2u
let up_ma = up_peak_ua/1000
meas tran supply_10us_ua max supply_ua from=11u to=51u

* the clamp over the whole hold, and what the plate's fall does to rc
let clamp_ua = 1e6*i(vclamp)
meas tran clamp_peak_ua max clamp_ua from=0 to=51u
let below_rail = v(vdd5) - v(xdut.rc)
meas tran rc_drop_v max below_rail from=1u to=51u
meas tran plate_peak_v max v(xdut.xdet.plate) from=1u to=51u
meas tran plate_10us_v find v(xdut.xdet.plate) at=11u
meas tran gate_peak_v max v(xdut.gate) from=1u to=51u

print idle_ua up_ma supply_10us_ua clamp_peak_ua rc_drop_v plate_peak_v plate_10us_v gate_peak_v
.endc
.end
