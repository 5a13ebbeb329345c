* strap capacitors and three slices of a small top
.subckt top vdd5 vss vssc gate
xc_r0_0 vdd5_r0_0 gate_r0_0 vssc_r0_0 vss clamp_slice
xc_r0_1 vdd5_r0_1 gate_r0_1 vssc_r0_1 vss clamp_slice
xc_r0_2 vdd5_r0_2 gate_r0_2 vssc_r0_2 vss clamp_slice
Cvdd5_r0_0 vdd5_r0_1 vssc_r0_1 7.5f
Cvdd5_r0_1 vdd5_r0_2 vssc_r0_2 2.5f
Cgate_r0_0 gate_r0_1 vss 0.25f
Cvssc_r0_0 vssc_r0_1 vss 1p
Rvdd5_r0_0 vdd5_r0_0 vdd5_r0_1 sky130_fd_pr__res_generic_m5 w=35.78 l=2.94
.ends top
