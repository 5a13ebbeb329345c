* petal-clamp RC detector and trigger

.subckt detector vdd5 rc kick vss

* RC discriminator, tau about 30 ns with the trigger gate
* 35 squares at w = 1.41, about 12 kohm, so rc lags a 1 us ramp by under 0.2 V
XRdet vdd5 rc vss sky130_fd_pr__res_high_po w=1.41 l=50
* About 1.8 pF, the largest MIM that the kit draws in one piece and three times the trigger's gate.
* On a powered rail rc must stay put while the rail steps, or the trigger's own gate drags rc up.
XCdet rc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* trigger, tens of mA into the clamp gate within the first nanosecond
* 8 fingers of 50 um at minimum length for drive; n-well on the rail
* junctions as drawn: nine 0.29 um strips, four of them drains
XMt kick rc vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9

.ends detector
