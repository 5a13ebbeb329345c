set pitch_um 9.5
set row_pitch_um 42
set vdd5_strap_um 20
set gate_strap_um 3
