standard cell test deck
.include $PDK_ROOT/sky130A/libs.tech/ngspice/models.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include stress_cells.spice
xdut rail mid 0 lowv pair
xdrive in 0 0 vdd vdd lowv sky130_fd_sc_hd__buf_1
.end
