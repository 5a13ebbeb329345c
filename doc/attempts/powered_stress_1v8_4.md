# powered_stress_1v8, attempt 4

Every 1.8 V switch thick oxide behind RC filters, so the block's own 1.8 V devices stay at or under 1.75 V: 1.9803 V at ff_hot, all on the logic's port cell xsense_en_cell, which spans vdd18 and vss at the 1.98 V limit and sees the pin dip 0.28 mV below vss.

The design as it stands keeps this attempt's circuit. With keep_off added behind a 100 kohm filter the row reads 1.9802 V at ff_hot on xkeep_off_cell, whose pin dips 0.21 mV below vss, and the zap 200 ns into the kick's up phase reads 2.0198 V at ff_hot on xstep_cell, whose own internal nodes pass the rails when it switches step (hbm_powered at ff_hot, extracted, ``signoff sim`` while building). The block's own 1.8 V devices stay under 1.93 V in every case, in the row powered_stress_1v8_block.

The row is the specification's 1.98 V across any two terminals of a 1.8 V device, held at every corner. Design failures, sections "1.8 V stress at ff_hot, where vdd18 is 1.98 V" and "1.8 V stress with the logic's port cells counted", give the circuit of this attempt and the runs that measured it.
