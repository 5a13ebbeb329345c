* fire injector

.subckt injector fire rc vdd5 vdd18 vss

* hold fire low
* About 100 kohm, so the logic's 1.8 V cell overrides it easily and an undriven input stays off.
xrf fire vss vss sky130_fd_pr__res_high_po w=0.35 l=110

* feed the shifter's input gates through a filter
* About 20 kohm into 80 fF. xn1's drain and the inverter's load both jump with vdd5, and behind the
* filter a 2.5 V/ns step on the powered rail moves the logic's held fire pin by 3 mV instead of 10 mV.
* A larger product costs the fire delay at ss_hot.
xrfg fire fire_gate vss sky130_fd_pr__res_high_po w=0.35 l=20
xcfg fire_gate vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* invert fire
* The inverter runs from vdd18 but is built of g5v0d10v5 devices. Fire's edge couples through the gate onto
* the output, which leaves its rails by 10 to 15 mV whatever the widths, and a 01v8 device there would see
* more than 1.98 V with vdd18 at 1.98 V. The PMOS is twice as wide, and the load is only the gate of xn2.
xpi fire_b fire_gate vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xni fire_b fire_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* shift to vdd5
* Inputs ten times the loads' width, so that 1.62 V on a gate at ss and -40 C overpowers a load that sees the whole rail.
xn1 fire_hv_b fire_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xn2 fire_hv fire_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2 as=2 pd=9 ps=9
xp1 fire_hv_b fire_hv vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xp2 fire_hv fire_hv_b vdd5 vdd5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.21 as=0.21 pd=1.84 ps=1.84

* bias power-up toward fire_hv low
* The pull-down is gated by vdd5, so it works from the first volt of any ramp. Its length of 5 um keeps it
* weaker than xp2 with the rail sagged to 1.4 V, and keeps its gate small, because a longer gate couples a
* fast rail edge onto fire_hv. The 6 um capacitors (about 75 fF) hold fire_hv down and fire_hv_b up during
* a ramp and outweigh the loads' own coupling.
xnpd fire_hv vdd5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5 ad=0.21 as=0.21 pd=1.84 ps=1.84
xcl fire_hv vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xch fire_hv_b vdd5 sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* pull rc low
* Mf is gated by fire itself, so the pair conducts only while the 1.8 V domain drives fire, whatever state
* the shifter holds. Against the detector's 3.6 pF and 6.2 kohm, Mi at 20 um and Mf at 40 um (its gate sees
* only 1.62 V at ss) pull rc past vdd5 - 1.5 V within 16 ns at ss and 125 C and hold it near 0.15 V.
* Mf gains more than Mi, because a wider Mi loads fire_hv and slows the shifter.
xmi rc fire_hv mid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmf mid fire_mf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* feed Mf's gate through a filter
* About 50 kohm and a small MIM against Mf's gate. Driven straight from fire, Mf let go of mid before
* Mi did, fire_hv's fall then pulled mid to -0.18 V, and Mf's gate-drain capacitance pushed fire 2 mV
* below vss. Behind the filter Mf turns off after Mi, and mid's swings land on Mf's gate rather than on
* fire.
xrmf fire fire_mf vss sky130_fd_pr__res_high_po w=0.35 l=55
xcmf fire_mf vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
.ends injector
