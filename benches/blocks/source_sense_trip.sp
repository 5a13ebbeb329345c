source sense trip and response
.include spice/source_sense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 1.8 V domain: the block and the logic's cells on one supply, measured apart
vblock vdd18 0 {vdd18}
vlogic logic18 0 {vdd18}

* sense_en from the logic's cell, raised at 100 ns
venable enable_in 0 pwl(0 0 100n 0 101n {vdd18})
xenable enable_in 0 0 logic18 logic18 sense_en sky130_fd_sc_hd__clkdlybuf4s15_1

* vref from the tester through 1 kohm
vref_source vref_drive 0 0.15
rref vref_drive vref 1k

* vssc through the source path: a slow sweep up to 0.4 V and back, then steps of 50 mV about vref
vsource source_drive 0 pwl(0 0 3u 0 23u 0.4 43u 0 45u 0.1 48u 0.1 48.001u 0.2 50u 0.2 50.001u 0.1 52u 0.1)
rsource source_drive vssc 1

xsense vssc 0 vref sense_en source_high vdd18 source_sense

* the logic's input buffer
xload source_high 0 0 logic18 logic18 load_out sky130_fd_sc_hd__clkdlybuf4s15_1

.control
set num_threads=1
save v(vssc) v(source_high) v(vdd18) v(sense_en) v(vref)
tran 1n 52u 0 5n

* preset failing values
* A measure that finds no edge keeps the value below, which fails every row.
let half = v(vdd18)[0] / 2
let trip_rise = 9
let trip_fall = 9
let t_step_rise = 0
let t_step_fall = 0
let t_out_rise = 1
let t_out_fall = 1

* find both trips of the sweep
meas tran trip_rise find v(vssc) when v(source_high)=$&half rise=1 from=3u to=23u
meas tran trip_fall find v(vssc) when v(source_high)=$&half fall=1 from=23u to=43u

* count the output's edges over the sweep, which must be exactly the two above
let high = (v(source_high) gt half) * (time ge 3u) * (time le 43u)
let last = length(high) - 1
let change = high[1,last] - high[0,last - 1]
let edges = mean(abs(change)) * length(change)

* time the steps
meas tran t_step_rise when v(vssc)=0.15 rise=1 from=47u
meas tran t_out_rise when v(source_high)=$&half rise=1 from=47u
meas tran t_step_fall when v(vssc)=0.15 fall=1 from=49u
meas tran t_out_fall when v(source_high)=$&half fall=1 from=49u
let delay_rise = (t_out_rise - t_step_rise) * 1e9
let delay_fall = (t_out_fall - t_step_fall) * 1e9
let response = delay_rise
if delay_fall > delay_rise
  let response = delay_fall
end
if delay_rise < 0 or delay_fall < 0
  let response = 9999
end

* offset from the middle of both trips to vref at the pin
let trip_rise_mv = trip_rise * 1e3
let trip_fall_mv = trip_fall * 1e3
let offset_mv = (trip_rise_mv + trip_fall_mv) / 2 - v(vref)[0] * 1e3

* Both trips are judged as trip_mv, the rising one first.
echo "trip_rise_mv = $&trip_rise_mv"
echo "trip_fall_mv = $&trip_fall_mv"
echo "trip_mv = $&trip_rise_mv"
echo "trip_mv = $&trip_fall_mv"
echo "offset_mv = $&offset_mv"
echo "sweep_edges = $&edges"
echo "response_rise_ns = $&delay_rise"
echo "response_fall_ns = $&delay_fall"
echo "response_ns = $&response"
.endc
.end
