model: source check trip and delay

.include header.spice
.include cells.spice

* source check enabled, vssc ramped slowly through the trip and then stepped across it
xsource vssc 0 vref sense_en source_high vdd18 source_sense
vvdd18 vdd18 0 dc {vdd18}
vsense sense_en 0 dc {vdd18}
vref vref 0 dc 0.15
vvssc vssc_source 0 pwl(0 0 3u 0 13u 0.3 14u 0 20u 0 20.001u 0.2 25u 0.2)
rvssc vssc_source vssc 10
csource_high source_high 0 20f

.control
set num_threads=1
tran 2n 25u
let half = {vdd18}/2
meas tran trip_at when v(source_high)=half rise=1 from=3u to=13u
meas tran trip_v find v(vssc) at=trip_at
meas tran step_at when v(source_high)=half rise=1 from=20u
let delay = step_at - 20u
echo "source $&trip_v $&delay" > source_sense.txt
.endc
.end
