* source path sense comparator

.subckt source_sense vssc vss vref sense_en source_high vdd18

* Every device is thick oxide, because vssc carries the clamp's current in a zap and the
* block sits beside the clamp array. vref and sense_en are shared with the gate sense block.

* reference current
* 1.2 to 2.6 uA over the corners from (vdd18 - Vgs) over 400 kohm. Both switches cut the
* reference while sense_en is low, and xmpb then holds pbias at vdd18.
xrb vdd18 nbias vss sky130_fd_pr__res_high_po w=0.35 l=400
xmbn nbias nbias ref_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsb ref_low sense_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbm pbias nbias copy_low vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsm copy_low sense_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb pbias pbias vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=6.58 ps=6.58
xmpb pbias sense_en vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold the tail and both sides at vss while disabled
* A 1 ns step of vssc couples through the pair onto the tail, which then lifts side_b, and the
* fold passes that onto source_high. With both sides held the step does not reach the output.
xmen en_b sense_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmep en_b sense_en vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmht tail en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmha side_a en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhb side_b en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail at the reference
xmt tail pbias vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=6.58 ps=6.58

* filter vssc
* About 100 kohm and 0.2 pF, so that a zap's edge on vssc reaches the pair over tens of ns and the
* held tail stays within 0.1 V. It adds about 30 ns to the response.
xrin vssc vssc_filtered vss sky130_fd_pr__res_high_po w=0.35 l=100
xcin vssc_filtered vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input pair
* PMOS, because both inputs sit near vss. Their well is the common source, which removes the body
* effect and leaves the tail 0.35 V of headroom at ss_cold, where each device needs 1.12 V of Vsg.
* 40 um2 each gives 3.5 mV of offset at one sigma against the 150 mV trip.
xm1 side_a vssc_filtered tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
xm2 side_b vref tail tail sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16

* diode loads with weak cross coupling
* Long loads keep their transconductance under the pair's. The cross-coupled devices are 0.42 of
* the diodes, which raises the gain and leaves a few mV of hysteresis.
xmda side_a side_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdb side_b side_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmxa side_a side_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmxb side_b side_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=4 ad=0.24 as=0.24 pd=2.26 ps=2.26

* fold both sides onto one node
xm5 copy_a side_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 swing side_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 copy_a copy_a vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=6.58 ps=6.58
xm8 swing copy_a vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=6.58 ps=6.58

* delay the release
* About 500 kohm into 0.8 pF, so the output is let go 200 to 450 ns after sense_en rises, two to
* three times the comparator's own start, and long before the logic's 2 us settle ends.
xrd sense_en en_late vss sky130_fd_pr__res_high_po w=0.35 l=500
xcd en_late vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xmln en_late_b en_late vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlp en_late_b en_late vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrn release en_late_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmrp release en_late_b vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hold the output low until released
xmps swing release vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
xmon source_high swing vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop source_high swing vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends source_sense
