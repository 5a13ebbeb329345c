model: C_det's far plate through the test's step

.include header.spice
.include cells.spice
.include sky130_fd_sc_hd.spice

* detector on the tester's 3.3 V with rc on the rail and the trigger's drain on vss
xdet rail rc kick step 0 detector
vrail rail 0 dc 3.3
vrc rc 0 dc 3.3
vkick kick 0 dc 0

* step from the logic's port cell on vdd18, up for the logic's 10 clocks
vlow vdd18 0 {vdd18}
vstep step_source 0 pulse(0 {vdd18} 100n 0.2n 0.2n 500n 10u)
rstep step_source step_in 1k
xstep_cell step_in 0 0 vdd18 vdd18 step sky130_fd_sc_hd__clkdlybuf4s15_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* lift the far plate and drop it
tran 0.05n 1.6u
let irc = i(vrc)
let irail = i(vrail)
wrdata detector_plate.txt xdet.plate irc irail
.endc
.end
