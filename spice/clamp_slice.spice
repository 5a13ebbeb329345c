* petal-clamp clamp slice

.subckt clamp_slice vdd5 gate vssc vss

* one finger pair, source-drain-source; 25 um fingers keep the gate poly under 1 kohm
* L = 0.5 um for drive; a longer L is the first step if leakage misses
* junctions as drawn: three 0.29 um strips, the drain one shared by both fingers
XMc vdd5 gate vssc vss sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=50.58 ps=101.16

.ends clamp_slice
