* petal-clamp peak hold, bleed and gate keeper

.subckt hold vdd5 kick gate well keep_off vss

* peak-hold diode, channel sized to carry the charge so the source junction stays shallow
* The well is a port because its parasitic PNP to the substrate sits in the level above.
* Junctions as drawn. kick takes the four inner strips, the smaller side, to keep that PNP's emitter small.
XMh gate gate kick well sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=8 ad=72.5 as=58 pd=502.9 ps=402.32
* well follows kick through microamps of base current, not the gate charge
XRwell well gate vss sky130_fd_pr__res_high_po w=0.35 l=105

* bleed, about 520 kohm; with the 2.4 Mohm sense divider in parallel it sets tau_hold near 4 us
XRbleed gate vss vss sky130_fd_pr__res_high_po w=0.35 l=560

* keeper gate follows vdd5 about 20 ns late, through 1 Mohm into Mpd's gate
XRkeep vdd5 keep vss sky130_fd_pr__res_high_po w=0.35 l=1090

* keeper, W/L = 10 so that it sinks the 8 to 10 uA that a 1 us ramp couples onto 6 mm of gate at 0.1 V
XMpd gate keep keep_low vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Source resistor, about 10 kohm. It drops under 0.1 V at the ramp's 8 uA but caps the keeper
* near 0.4 mA with the gate at 4 V, so on a powered rail the trigger always outpulls it.
XRdeg keep_low vss vss sky130_fd_pr__res_high_po w=0.35 l=10

* A held gate pulls keep low itself, so the keeper cannot drain the gate while a zap holds
* the rail up. W/L = 10 sinks the 13 uA that R_keep carries from a 13 V rail with the gate
* at 1.2 V at ss and -40 C. The gate is never above 0.25 V on a ramp, so Mr stays off there.
XMr keep gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* keep_off pulls keep low so the bleed alone sets the hold
XMk keep off_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feed Mk's gate through a resistor
* About 100 kohm into 0.47 pF. keep's fall in a zap couples through Mk's overlap onto its gate, and the
* MIM takes that charge instead of the logic's output cell on the keep_off pin. The pin has no other
* load to share the kick with, so the resistor is twice the 50 kohm that sense_en's filters use.
XRoff keep_off off_gate vss sky130_fd_pr__res_high_po w=0.35 l=110
XCoff off_gate vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* hold keep_off low
* About 100 kohm, so the logic's 1.8 V cell overrides it easily and an undriven pin leaves the keeper on.
XRpd keep_off vss vss sky130_fd_pr__res_high_po w=0.35 l=110

.ends hold
