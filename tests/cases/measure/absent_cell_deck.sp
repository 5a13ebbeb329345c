absent standard cell test deck
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
xdrive in 0 0 vdd vdd out sky130_fd_sc_hd__buf_16
.end
