# rail_sag_stress_1v8, attempt 3

Attempt 2 with pfets four times wider on en_b and pbias: 2.037 V at ff_hot, limited by the sag tail device xmrt (schematic trial).

The row is the specification's 1.98 V across any two terminals of a 1.8 V device, held at every corner. Design failures, sections "1.8 V stress at ff_hot, where vdd18 is 1.98 V" and "1.8 V stress with the logic's port cells counted", give the circuit of this attempt and the runs that measured it.
