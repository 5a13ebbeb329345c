source sense disabled
.include spice/source_sense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* 1.8 V domain: the block and the logic's cells on one supply, measured apart
vblock vdd18 0 {vdd18}
vlogic logic18 0 {vdd18}

* sense_en held low by the logic's cell
xenable 0 0 0 logic18 logic18 sense_en sky130_fd_sc_hd__clkdlybuf4s15_1

* vref from the tester, and vssc past the trip, so that only the hold keeps source_high low
vref_source vref_drive 0 0.15
rref vref_drive vref 1k
vsource source_drive 0 0.4
rsource source_drive vssc 1

xsense vssc 0 vref sense_en source_high vdd18 source_sense

* the logic's input buffer
xload source_high 0 0 logic18 logic18 load_out sky130_fd_sc_hd__clkdlybuf4s15_1

.control
set num_threads=1
save v(source_high) i(vblock)
tran 10n 20u

* preset failing values
let out_high = 9
let idd_avg = 1

* read the output and the supply after settling
meas tran out_high max v(source_high) from=1u to=20u
let idd = -i(vblock)
meas tran idd_avg avg idd from=18u to=20u
let idd_na = idd_avg * 1e9

echo "source_high_off_v = $&out_high"
echo "idd_off_na = $&idd_na"
.endc
.end
