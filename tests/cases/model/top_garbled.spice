* a capacitor whose value cannot be read
Cvdd5_r0_0 vdd5_r0_1 vssc_r0_1 seven
