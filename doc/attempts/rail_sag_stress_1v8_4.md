# rail_sag_stress_1v8, attempt 4

Every 1.8 V switch thick oxide behind RC filters, so the block's own 1.8 V devices reach 1.750 V: 1.9802 V at ff_hot, on the logic's port cell that takes sense_out, which spans vdd18 and vss at the 1.98 V limit.

The row is the specification's 1.98 V across any two terminals of a 1.8 V device, held at every corner. Design failures, sections "1.8 V stress at ff_hot, where vdd18 is 1.98 V" and "1.8 V stress with the logic's port cells counted", give the circuit of this attempt and the runs that measured it.
