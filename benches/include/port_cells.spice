* the logic's port cells around the block

* sky130_fd_sc_hd__clkdlybuf4s15_1 on vdd18, as the flow places it on each of selftest_ctrl's
* ports; the bench includes the kit's cells, so that signoff can swap in the extracted one
.subckt port_cells sense_en_in keep_off_in step_in fire_in sense_en keep_off step fire
+ sense_out rail_low source_high vdd18

* drive the block's 1.8 V inputs
xsense_en_cell sense_en_in 0 0 vdd18 vdd18 sense_en sky130_fd_sc_hd__clkdlybuf4s15_1
xkeep_off_cell keep_off_in 0 0 vdd18 vdd18 keep_off sky130_fd_sc_hd__clkdlybuf4s15_1
xstep_cell     step_in     0 0 vdd18 vdd18 step     sky130_fd_sc_hd__clkdlybuf4s15_1
xfire_cell     fire_in     0 0 vdd18 vdd18 fire     sky130_fd_sc_hd__clkdlybuf4s15_1

* take its outputs, each into the next gate's few fF
xsense_out_cell   sense_out   0 0 vdd18 vdd18 sense_out_next   sky130_fd_sc_hd__clkdlybuf4s15_1
xrail_low_cell    rail_low    0 0 vdd18 vdd18 rail_low_next    sky130_fd_sc_hd__clkdlybuf4s15_1
xsource_high_cell source_high 0 0 vdd18 vdd18 source_high_next sky130_fd_sc_hd__clkdlybuf4s15_1
csense_out_next   sense_out_next   0 5f
crail_low_next    rail_low_next    0 5f
csource_high_next source_high_next 0 5f
.ends port_cells
