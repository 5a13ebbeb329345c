* petal-clamp RC detector, trigger and test kick

.subckt detector vdd5 rc kick step vss

* RC discriminator, tau about 30 ns with the trigger gate
* 35 squares at w = 1.41, about 12 kohm, so rc lags a 1 us ramp by under 0.2 V
XRdet vdd5 rc vss sky130_fd_pr__res_high_po w=1.41 l=50
* About 1.8 pF, the largest MIM that the kit draws in one piece and three times the trigger's gate.
* On a powered rail rc must stay put while the rail steps, or the trigger's own gate drags rc up.
* The far plate is the kick node, so that the self-test reaches the trigger through C_det itself.
XCdet rc plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* trigger, tens of mA into the clamp gate within the first nanosecond
* 8 fingers of 50 um at minimum length for drive; n-well on the rail
* junctions as drawn: nine 0.29 um strips, four of them drains
XMt kick rc vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9

* passive return of the far plate
* Ten strips in parallel, about 85 ohm (100 ohm at ss and 125 C). A zap's edge pushes C_det in series
* with the trigger's gate, and Mu's drain junction, through it, so it sets rc's lift; below 150 ohm
* that stays under 50 mV at 0.65 V/ns. The area spreads the 70 mW of the test's up phase.
XRret plate vss vss sky130_fd_pr__res_high_po w=5.73 l=14 m=10

* plate pull-up, 25 mA into the return from a 3.1 V rail
* Same fingers and junctions as Mt. The plate takes the four inner strips, to keep its junction small.
XMu plate lift vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9

* hold the pull-up off from vdd5
* About 11 kohm with Mu's 0.6 pF of gate, so the pull-up lets go within a few ns of step falling.
* The MIM, three times Mu's gate-drain overlap, keeps lift on the rail through a zap's edge.
XRoff vdd5 lift vss sky130_fd_pr__res_high_po w=0.35 l=10
XCoff lift vdd5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* turn the pull-up on from the step pin
* W = 10 sinks R_off's 0.3 mA with only 1.62 V on its gate at ss and -40 C.
XMs lift step_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* filter Ms's gate
* About 50 kohm into 0.47 pF. lift follows a zap on vdd5, and what Ms's overlap couples onto its
* gate lands on the MIM rather than on the pin; the 24 ns delay only slows the kick's edge slightly.
XRs step step_gate vss sky130_fd_pr__res_high_po w=0.35 l=55
XCs step_gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* hold step low
* About 100 kohm, so the logic's 1.8 V cell overrides it easily and an undriven pin leaves the plate at vss.
XRpd step vss vss sky130_fd_pr__res_high_po w=0.35 l=110

.ends detector
