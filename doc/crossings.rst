Corner crossings
================

The locked corners hold process, supply and temperature together. ``make crossings`` runs each block's short bench once, outside sign-off, at the crossings that the specification's ranges allow: fast and hot at the lowest supply (2.7 V, vdd18 at 1.62 V), slow transistors with fast passives at -40 C (vdd18 at 1.62 V), and fast transistors with slow passives at 125 C (vdd18 at 1.98 V). It writes build/crossings/crossings.toml from the cells and benches of the project's configuration, without its rows, which are set for the locked corners, and runs ``signoff sim`` on it. Every figure below is from that run on commit c608072, with all six blocks extracted from their layouts, the logic acting in the self-test and the logic's port cell on every 1.8 V pin of the selftest and hbm_powered benches. hbm_powered runs its default point, 2 kV on the rail powered at the crossing's supply.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff, 125 C, 2.7 V
     - ss, -40 C, fast passives
     - ff, 125 C, slow passives
     - Row it feeds
   * - hbm2kv peak_rail_v
     - 3.35 V
     - 3.40 V
     - 3.36 V
     - peak_rail_2kv, at most 6.0 V
   * - hbm2kv clamp_charge_pct
     - 99.993 %
     - 99.991 %
     - 99.994 %
     - clamp_fires, at least 95 %
   * - hbm2kv stress_1v8_v
     - 0.59 V
     - 0.45 V
     - 0.64 V
     - stress_1v8, at most 1.98 V
   * - hbm_powered peak_rail_v (2 kV)
     - 4.96 V
     - 7.70 V
     - 7.27 V
     - powered_peak_rail, at most 8.0 V
   * - hbm_powered clamp_charge_pct (2 kV)
     - 99.989 %
     - 99.999 %
     - 100.01 %
     - powered_clamp_fires, at least 95 %
   * - hbm_powered stress_1v8_v (2 kV)
     - 1.622 V
     - 1.620 V
     - 1.9802 V
     - powered_stress_1v8, at most 1.98 V
   * - ramp clamp_ua
     - 20.0 uA
     - 24.3 uA
     - 73.0 uA
     - false_trigger, at most 100 uA
   * - ramp gate_peak_v
     - 0.21 V
     - 0.30 V
     - 0.30 V
     - none
   * - leak idd5_ua
     - 1.27 uA
     - 0.0030 uA
     - 3.15 uA
     - leakage_fast_hot, at most 10 uA
   * - selftest pass, hold_us, count
     - 1, 5.19 us, 104
     - 0 (kick phase), no hold, 0
     - 0 (not finished in the 50 us run), 8.64 us, 172
     - test_pass, test_hold (1 to 10 us)
   * - selftest count_error_clk
     - 0.19
     - none
     - 0.80
     - test_count, at most 1 clock
   * - selftest rail_min_v, gate_peak_v after the kick
     - 1.67 V, 1.30 V
     - 3.09 V, 0.009 V
     - 1.01 V, 1.56 V
     - none, V_sag 1.8 to 2.6 V
   * - injector_fire fire_delay_ns
     - 10.1 ns
     - 10.8 ns
     - 11.3 ns
     - injector_fire_delay, at most 20 ns
   * - injector_fire stress_1v8_v
     - 1.620 V
     - 1.620 V
     - 1.980 V
     - injector_stress_1v8_test, at most 1.98 V
   * - gate_sense_threshold trip, falling and rising
     - 0.565, 0.639 V
     - 0.557, 0.633 V
     - 0.575, 0.644 V
     - none, 0.60 V ideal
   * - gate_sense_threshold delay, falling and rising
     - 173, 193 ns
     - 214, 167 ns
     - 125, 220 ns
     - none
   * - rail_sag v_sag_v, falling and rising
     - 2.08, 2.29 V
     - 2.09, 2.33 V
     - 2.11, 2.32 V
     - rail_sag_v_sag, 1.8 to 2.6 V
   * - rail_sag rail_low_delay_ns
     - 125 ns
     - 129 ns
     - 127 ns
     - rail_sag_delay, at most 200 ns
   * - rail_sag stress_1v8_v
     - 1.750 V
     - 1.750 V
     - 1.9802 V
     - rail_sag_stress_1v8, at most 1.98 V
   * - hold_pnp substrate_pct
     - 10.3 %
     - 11.2 %
     - 9.1 %
     - none

The self-test fails in its kick phase with slow transistors and fast passives. The kick does not charge the clamp gate there (the gate reaches 9 mV and the rail stays at 3.09 V), because the low-resistance R_off and return leave the far plate at about 1.2 V in place of 2.1 V, so the kick takes rc only about 1.0 V below the rail against the slow trigger's 0.9 V threshold (the kick bench's circuit at that crossing, a development configuration). The zap, ramp and leakage rows hold at that crossing. With fast transistors and slow passives the test passes each phase it reaches, but the bleed and the divider are at their highest resistance, so the holds are longest (8.64 us and 172 clocks after the kick) and the selftest bench's 50 us run ends before the logic raises done, which the bench reads as a fail. The locked corners bind the test, so both cases are listed here and not held by a row.

With vdd18 at 1.98 V, a 1.8 V device that spans vdd18 and vss sits at the specification's 1.98 V before any transient, and a fast vdd5 edge adds a fraction of a millivolt. At fast transistors with slow passives the powered zap and rail_sag both give 1.9802 V across one of the logic's port cells. The locked ff_hot corner also runs vdd18 at 1.98 V, and there the sign-off run misses powered_stress_1v8 and rail_sag_stress_1v8 for the same reason. Both rows stand in signoff/pending.

Slow passives lengthen keep's lag, so the ramp's worst clamp current is at that crossing (73.0 uA against 100 uA). About 24 uA of any 1 us ramp's figure is displacement current through the capacitance between the vdd5 and vssc straps: at tt the 1 us ramp gives 24.4 uA and the 10 us ramp exactly a tenth of it (ramp at tt, extracted).
