source sense enable
.include spice/source_sense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 1.8 V domain: the block and the logic's cells on one supply
vdd vdd18 0 {vdd18}

* sense_en from the logic's cell, raised at 1 us for both blocks
venable enable_in 0 pwl(0 0 1u 0 1.001u {vdd18})
xenable enable_in 0 0 vdd18 vdd18 sense_en sky130_fd_sc_hd__clkdlybuf4s15_1

* vref from the tester through 1 kohm
vref_source vref_drive 0 0.15
rref vref_drive vref 1k

* healthy: vssc at vss
rhealthy healthy_vssc 0 1
xhealthy healthy_vssc 0 vref sense_en healthy_high vdd18 source_sense
xhealthy_load healthy_high 0 0 vdd18 vdd18 healthy_out sky130_fd_sc_hd__clkdlybuf4s15_1

* resistive: vssc at 0.3 V, for the time at which the hold lets go
vresistive resistive_drive 0 0.3
rresistive resistive_drive resistive_vssc 1
xresistive resistive_vssc 0 vref sense_en resistive_high vdd18 source_sense
xresistive_load resistive_high 0 0 vdd18 vdd18 resistive_out sky130_fd_sc_hd__clkdlybuf4s15_1

.control
set num_threads=1
save v(sense_en) v(healthy_high) v(resistive_high) v(vdd18)
tran 1n 4u 0 2n

* preset failing values
let half = v(vdd18)[0] / 2
let healthy_max = 9
let resistive_before = 9
let t_enable = 0
let t_ready = 1

* read the healthy output from sense_en rising to the end
meas tran t_enable when v(sense_en)=$&half rise=1
meas tran healthy_max max v(healthy_high) from=1u to=4u

* time the resistive output's rise
meas tran resistive_before max v(resistive_high) from=0 to=1u
meas tran t_ready when v(resistive_high)=$&half rise=1 from=1u
let ready_ns = (t_ready - t_enable) * 1e9

echo "source_high_settle_max_v = $&healthy_max"
echo "source_high_before_v = $&resistive_before"
echo "source_high_ready_ns = $&ready_ns"
.endc
.end
