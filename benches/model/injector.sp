model: injector current into the RC node while fire is high

.include header.spice
.include cells.spice

* injector at the tester's 3.3 V, fire held high
xinj fire rc rail vdd18 0 injector
vrail rail 0 dc 3.3
vvdd18 vdd18 0 dc {vdd18}
vfire fire 0 dc {vdd18}
vrc rc 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vrc 0 3.3 0.05
let irc = -i(vrc)
wrdata injector_iv.txt irc
.endc
.end
