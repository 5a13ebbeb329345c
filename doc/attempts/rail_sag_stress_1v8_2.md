# rail_sag_stress_1v8, attempt 2

A thick-oxide inverter on sense_en, a buffered enable for every 1.8 V switch and a pfet holding nbias at vdd18: 1.989 V at ff_hot (schematic trial with stand-in resistors on the pins).

The row is the specification's 1.98 V across any two terminals of a 1.8 V device, held at every corner. Design failures, sections "1.8 V stress at ff_hot, where vdd18 is 1.98 V" and "1.8 V stress with the logic's port cells counted", give the circuit of this attempt and the runs that measured it.
