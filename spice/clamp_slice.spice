* petal-clamp clamp slice

.subckt clamp_slice vdd5 gate vssc vss

* one finger pair, source-drain-source; L = 0.5 um for drive
* 30 um fingers, because a hundred slices must carry 1.33 A at ss_hot with 2.9 V on the gate and
* 25 um fingers carried 11.5 mA a slice against 13.3. Contacted at both ends, a finger's gate
* poly is about 1 kohm.
* junctions as drawn: three 0.29 um strips, the drain one shared by both fingers
XMc vdd5 gate vssc vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16

.ends clamp_slice
