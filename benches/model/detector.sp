model: trigger I-V and the RC discriminator

.include header.spice
.include cells.spice

* detector with its rail, RC node and drain forced, step held low
xdet rail rc kick step 0 detector
vrail rail 0 dc 7
vrc rc 0 dc 0
vkick kick 0 dc 0
rstep step 0 1k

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

.endc
.end
