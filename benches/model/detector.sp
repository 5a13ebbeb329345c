model: trigger I-V and the RC discriminator

.include header.spice
.include cells.spice

* detector with its rail, RC node and drain forced; step rises only in the transient
xdet rail rc kick step 0 detector
vrail rail 0 dc 7
vrc rc 0 dc 0
vkick kick 0 dc 0
vstep step_source 0 pulse(0 {vdd18} 100n 0.2n 0.2n 500n 10u)
rstep step_source step 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the trigger's drain current over its gate and drain, with the source at 7 V
dc vrc 0 7 0.1 vkick 0 7 0.25
let ik = i(vkick)
wrdata detector_iv.txt v(kick) ik
destroy all

* read the RC resistor with rc held at 0 and the trigger off at its source
alter vrail dc = 1
alter vkick dc = 1
op
let rdet = 1/i(vrc)
echo "rdet $&rdet" > detector_rc.txt
destroy all

* lift the far plate for the logic's 10 clocks and drop it, with the rail at the tester's 3.3 V and rc on the rail
alter vrail dc = 3.3
alter vrc dc = 3.3
alter vkick dc = 3.3
tran 0.05n 1.6u
let irc = i(vrc)
let irail = i(vrail)
wrdata detector_plate.txt xdet.plate irc irail
destroy all
.endc
.end
