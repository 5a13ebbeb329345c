* gate sense comparator and rail-sag detector

.subckt gate_sense gate vref sense_en sense_out rail_low vdd5 vdd18 vss

* divide the gate by four
* Eight equal 300 kohm units (2.4 Mohm in all), six above the tap and two below, so that the
* ratio tracks over process and temperature. A 7 V gate puts 1.75 V on the tap.
xrd1 gate d1 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd4 d3 d4 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd5 d4 d5 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd6 d5 tap vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd7 tap d7 vss sky130_fd_pr__res_high_po w=0.35 l=300
xrd8 d7 vss vss sky130_fd_pr__res_high_po w=0.35 l=300

* compensate the divider
* The top capacitor is well over a third of the bottom ones because it also carries the input
* pair's gate (about 0.4 pF seen from the tap). It is sized for no lag at typical. A larger one
* makes the tap lead, and lifts it past 1.75 V when the gate steps to 7 V.
xct gate tap sky130_fd_pr__cap_mim_m3_1 w=9.4 l=9.4
xcb1 tap vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb2 tap vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb3 tap vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* filter the enable
* The foot's drain steps with vdd5 in a zap, and the tails and pbias move with it, so every gate on
* sense_en sits behind 100 kohm with a capacitor to vss. The capacitor takes what the overlaps
* couple, and the sense_en pin and the cell that drives it move by microvolts.
xrfe sense_en en_filtered vss sky130_fd_pr__res_high_po w=0.35 l=100
xcfe en_filtered vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* buffer the enable
* Every device from here on that meets vdd18 and vss on two of its terminals is thick oxide,
* because at 1.98 V a 1.8 V device would already sit at its limit.
xmen en_b en_filtered vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmep en_b en_filtered vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmfn en en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfp en en_b vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference current
* About 1.6 uA at typical from (vdd18 - Vgs) over 330 kohm. The switch sits above the resistor,
* so that nbias falls to vss while disabled and takes the cascodes off with it. The cascodes'
* gate is the resistor's middle, about 0.2 V above nbias, which keeps the folds out of triode at
* ss_cold and under 1.4 V at ff_hot.
xmsb ref_top en_b vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrb1 ref_top ncasc vss sky130_fd_pr__res_high_po w=0.35 l=165
xrb2 ncasc nbias vss sky130_fd_pr__res_high_po w=0.35 l=165
xmbn nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbm pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb pbias pbias vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb pbias en_filtered vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold both tails and the sag pair's drains at vss while disabled
* In a powered zap the held clamp pulls vdd5 down by volts, and the rail tap, left at vdd5 by the
* open foot, drags the drain of its pair below vss through the overlap. The loads are diodes and
* cannot hold a node below their source, so both sides get a switch.
xmtd tail en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrtd sag_tail en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsa sag_side_a en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrsb sag_side_b en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail at six times the reference
xmt tail pbias vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=6 ad=3.48 as=4.06 pd=27.48 ps=32.06

* hold the tail in a zap
* With vdd18 unpowered the tail floats, and the pair's gate then loads the tap through it far
* less than in operation, so the compensated tap would overshoot. The capacitor keeps the two
* cases alike and does nothing to a differential input.
xctail tail vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* input pair
* 128 um2 of gate each, because the pair alone gives 0.73 mV of offset at one sigma. The wells
* are tied to the common source. The pair stays 1.8 V: the tail sits one Vsg above vref and the
* drains one diode above vss, so it never sees more than about 1.4 V.
xm1 side_a tap tail tail sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=9.28 as=13.92 pd=33.16 ps=49.74
xm2 side_b vref tail tail sky130_fd_pr__pfet_01v8 w=64 l=2 nf=4 ad=9.28 as=13.92 pd=33.16 ps=49.74

* diode loads with weak cross coupling
* Long loads keep their transconductance well under the pair's, so their mismatch is divided.
* The cross-coupled devices are 0.43 of the diodes, which raises the gain without hysteresis.
* 1.8 V devices, because no node here rises above one diode drop.
xmda side_a side_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=3.58 ps=3.58
xmdb side_b side_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=3.58 ps=3.58
xmxa side_a side_b vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.38 as=0.38 pd=1.88 ps=1.88
xmxb side_b side_a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.38 as=0.38 pd=1.88 ps=1.88

* fold both sides onto one node
* The copies match the diodes, so they stay 1.8 V, and each sits under a thick cascode whose gate
* is ncasc. Their drains then stay one Vgs below ncasc, under 1.4 V, and fall to vss while disabled.
xm5 fold_a side_a vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=3.58 ps=3.58
xm6 fold_b side_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=3.58 ps=3.58
xmc5 copy_a ncasc fold_a vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmc6 swing ncasc fold_b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 copy_a copy_a vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
xm8 swing copy_a vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=24 l=2 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16

* hold the output low until the comparator has settled
xmps swing late vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
xmon sense_out swing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmop sense_out swing vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* delay the release of the outputs
* Starting the tail kicks the tap up through the pair's gate, and sense_out would follow it for
* several of the divider's time constants. The delay is a res_high_po and a MIM as the divider
* is, so the two track over the corners. The reset empties the capacitor as soon as sense_en falls.
xrdl en dly vss sky130_fd_pr__res_high_po w=0.35 l=850
xcdl dly vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xmdr dly en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmln late_b dly vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp late_b dly vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn late late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp late late_b vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divide vdd5 by fifteen
* Equal 100 kohm units, fourteen above the tap and one below. The trip is vref times the ratio,
* 2.25 V, so it follows no device threshold. With sense_en low the foot is open, the divider
* carries no current and the tap rises to vdd5, so only thick-oxide gates sit on it.
xrs1 vdd5 s1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs2 s1 s2 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs3 s2 s3 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs4 s3 s4 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs5 s4 s5 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs6 s5 s6 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs7 s6 s7 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs8 s7 s8 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs9 s8 s9 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs10 s9 s10 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs11 s10 s11 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs12 s11 s12 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs13 s12 s13 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs14 s13 rail_tap vss sky130_fd_pr__res_high_po w=0.35 l=100
xrs15 rail_tap rail_foot vss sky130_fd_pr__res_high_po w=0.35 l=100

* switch the foot
* Its 3 kohm at 1.62 V lowers the trip by 3 %, and the long channel keeps it to a few nA at
* 7 V and 125 C.
xmfoot rail_foot en_filtered vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sag tail at twice the reference
xmrt sag_tail pbias vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* sag input pair
* Thick oxide, because the rail tap reaches vdd5 while the foot is open. Their well is the
* common source. vref sits on the side whose current feeds the mirror, so rail_low is high
* while the tap is below vref. 40 um2 each is enough here, because the divider multiplies the
* offset by fifteen into a window 0.8 V wide, not into millivolts.
xmra sag_side_a vref sag_tail sag_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
xmrb sag_side_b rail_tap sag_tail sag_tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16

* sag loads
* Half the comparator's length for the same reason, cross-coupled at 0.42 of the diodes.
xmrda sag_side_a sag_side_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmrdb sag_side_b sag_side_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmrxa sag_side_a sag_side_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=1.42 ps=1.42
xmrxb sag_side_b sag_side_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=4 ad=0.24 as=0.24 pd=1.42 ps=1.42

* sag fold
* One-to-one copies of the loads under thick cascodes, as in the comparator.
xmr7 sag_fold_a sag_side_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmr8 sag_fold_b sag_side_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=2.58 ps=2.58
xmrc7 sag_copy ncasc sag_fold_a vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrc8 sag_swing ncasc sag_fold_b vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr9 sag_copy sag_copy vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr10 sag_swing sag_copy vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold rail_low low until the comparator has settled
xmrps sag_swing late vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail_low inverter
xmrn rail_low sag_swing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp rail_low sag_swing vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends gate_sense
