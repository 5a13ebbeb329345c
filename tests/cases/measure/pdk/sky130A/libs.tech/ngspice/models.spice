* a model file that the netlist reader must skip: reading it would fail
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends
.ends
