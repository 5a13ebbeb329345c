# rail_sag_stress_1v8, attempt 1

Pull-downs on both comparator tails and on the sag pair's drains: 2.0483 V at ff_hot (xmbn in gate_sense), met at the other three corners.

The row is the specification's 1.98 V across any two terminals of a 1.8 V device, held at every corner. Design failures, sections "1.8 V stress at ff_hot, where vdd18 is 1.98 V" and "1.8 V stress with the logic's port cells counted", give the circuit of this attempt and the runs that measured it.
