* petal-clamp RC detector, trigger and test kick

.subckt detector vdd5 rc kick step vss

* RC discriminator, tau about 26 ns with the trigger gate
* 18 squares at w = 1.41, about 6.2 kohm, so rc lags a 1 us ramp by under 0.2 V
XRdet vdd5 rc vss sky130_fd_pr__res_high_po w=1.41 l=25
* Two MIMs of about 1.8 pF, six times the trigger's gate. On a powered rail rc must stay put while
* the rail steps, or the trigger's own gate drags rc up. The far plate is the kick node, so that the
* self-test reaches the trigger through C_det itself.
XCdet rc plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* trigger, tens of mA into the clamp gate within the first nanosecond
* 8 fingers of 50 um at minimum length for drive; n-well on the rail
* junctions as drawn: nine 0.29 um strips, four of them drains
XMt kick rc vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9

* passive return of the far plate
* Twelve strips in parallel, about 71 ohm (85 ohm at ss and 125 C), with 3.6 pF of MIM beside them.
* A zap's edge pushes C_det in series with the trigger's gate, and Mu's drain junction, into the
* plate; the return holds its lift to 40 mV at the powered zap's 0.65 V/ns, and the MIM keeps the
* first nanosecond of an unpowered zap as it was with C_det on vss. The strips' area spreads the
* 60 mW of the test's up phase.
XRret plate vss vss sky130_fd_pr__res_high_po w=5.73 l=14 m=12
XCret vss plate sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2

* plate pull-up, 30 mA into the return from a 3 V rail
* Same fingers and junctions as Mt. The plate takes the four inner strips, to keep its junction small.
XMu plate lift vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=8 ad=58 as=72.5 pd=402.32 ps=502.9

* refer the pull-up's gate to vdd5
* Ms's current through this diode sets Mu's gate-source voltage, so Mu's current cannot follow a
* zap's rise. Two 2.5 um fingers hold Mu at 3.2 to 4.6 V through a zap 200 ns into the test's up
* phase, while Ms still pulls Mu's gate to 2.4 to 2.7 V below the tester's rail.
XMref lift lift vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16

* hold the pull-up off from vdd5
* About 11 kohm with Mu's 0.6 pF of gate, so the pull-up lets go within a few ns of step falling.
* The MIM, three times Mu's gate-drain overlap, keeps lift on the rail through a zap's edge.
XRoff vdd5 lift vss sky130_fd_pr__res_high_po w=0.35 l=10
XCoff lift vdd5 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* turn the pull-up on from the step pin
* W = 17 sinks R_off's 0.3 mA with margin when the logic's port cell holds step at 1.53 V, 1.38 V
* on Ms's gate, at ss and -40 C. A wider Ms lets the plate follow a zap in the up phase.
XMs lift step_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=17 l=0.5 nf=2 ad=2.465 as=4.93 pd=17.58 ps=35.16

* let go of a held step
* Four MIMs of 1.8 pF and about 820 kohm, a time constant of 5 to 8 us. Ms's gate keeps 90 % of
* the step through the 500 ns up phase, and a step left high falls under Ms's threshold within
* 10 us, so the plate sinks back over microseconds and rc hardly moves. The bottom plates take
* the driven pin.
XChp high_pass step sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XRhp high_pass vss vss sky130_fd_pr__res_high_po w=0.35 l=900

* filter Ms's gate
* About 8 kohm into 0.3 pF. lift follows a zap on vdd5, and what Ms's overlap couples onto its
* gate lands on the MIM rather than on the high-pass. The 2.5 ns time constant keeps the plate's
* fall, and with it the kick, fast.
XRs high_pass step_gate vss sky130_fd_pr__res_high_po w=0.35 l=9
XCs step_gate vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* hold step low
* About 100 kohm, so the logic's 1.8 V cell overrides it easily and an undriven pin leaves the plate at vss.
XRpd step vss vss sky130_fd_pr__res_high_po w=0.35 l=110

.ends detector
