Corner crossings
================

The locked corners hold process, supply and temperature together. ``make crossings`` runs each block's short bench once, outside sign-off, at the crossings that the specification's ranges allow: fast and hot at the lowest supply (2.7 V, vdd18 at 1.62 V), slow transistors with fast passives at -40 C (vdd18 at 1.62 V), and fast transistors with slow passives at 125 C (vdd18 at 1.98 V). It writes build/crossings/crossings.toml from the cells and benches of the project's configuration, without its rows, which are set for the locked corners, and runs ``signoff sim`` on it. Every figure below is from that run, with all five blocks extracted from their layouts and the logic's 40-clock settle. hbm_powered runs its default point, 2 kV on the rail powered at the crossing's supply.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ff, 125 C, 2.7 V
     - ss, -40 C, fast passives
     - ff, 125 C, slow passives
     - Row it feeds
   * - hbm2kv peak_rail_v
     - 3.35 V
     - 3.42 V
     - 3.36 V
     - peak_rail_2kv, at most 6.0 V
   * - hbm2kv clamp_charge_pct
     - 99.993 %
     - 99.991 %
     - 99.994 %
     - clamp_fires, at least 95 %
   * - hbm2kv stress_1v8_v
     - 0.59 V
     - 0.64 V
     - 0.65 V
     - stress_1v8, at most 1.98 V
   * - hbm_powered peak_rail_v (2 kV)
     - 5.10 V
     - 7.79 V
     - 7.34 V
     - powered_peak_rail, at most 8.0 V
   * - hbm_powered clamp_charge_pct (2 kV)
     - 99.996 %
     - 99.985 %
     - 100.000 %
     - powered_clamp_fires, at least 95 %
   * - hbm_powered stress_1v8_v (2 kV)
     - 1.645 V
     - 1.649 V
     - 2.007 V
     - powered_stress_1v8, at most 1.98 V
   * - ramp clamp_ua
     - 20.1 uA
     - 24.3 uA
     - 73.2 uA
     - false_trigger, at most 100 uA
   * - ramp gate_peak_v
     - 0.21 V
     - 0.30 V
     - 0.30 V
     - none
   * - leak idd5_ua
     - 1.26 uA
     - 0.00204 uA
     - 3.13 uA
     - leakage_fast_hot, at most 10 uA
   * - selftest pass, hold_us, count
     - 1, 6.73 us, 134
     - 1, 5.05 us, 101
     - 1, 9.05 us, 181
     - test_pass, test_hold (1 to 10 us)
   * - selftest count_error_clk
     - 0.56
     - 0.10
     - 0.07
     - test_count, at most 1 clock
   * - selftest rail_min_v
     - 0.87 V
     - 1.26 V
     - 0.83 V
     - none, V_sag 1.8 to 2.6 V above it
   * - injector_fire fire_delay_ns
     - 8.5 ns
     - 9.0 ns
     - 8.6 ns
     - injector_fire_delay, at most 20 ns
   * - injector_fire stress_1v8_v
     - 1.620 V
     - 1.620 V
     - 1.980 V
     - injector_stress_1v8_test, at most 1.98 V
   * - gate_sense_threshold trip, falling and rising
     - 0.573, 0.639 V
     - 0.568, 0.628 V
     - 0.581, 0.641 V
     - none, 0.60 V ideal
   * - gate_sense_threshold delay, falling and rising
     - 136, 194 ns
     - 159, 140 ns
     - 94, 204 ns
     - none
   * - rail_sag v_sag_v, falling and rising
     - 2.11, 2.23 V
     - 2.13, 2.26 V
     - 2.12, 2.26 V
     - rail_sag_v_sag, 1.8 to 2.6 V
   * - rail_sag rail_low_delay_ns
     - 83 ns
     - 75 ns
     - 94 ns
     - rail_sag_delay, at most 200 ns
   * - rail_sag stress_1v8_v
     - 1.750 V
     - 1.750 V
     - 2.047 V
     - rail_sag_stress_1v8, at most 1.98 V
   * - hold_pnp substrate_pct
     - 10.3 %
     - 11.2 %
     - 9.1 %
     - none

No block stops working and the self-test passes at every crossing. Three figures are worth noting.

With vdd18 at 1.98 V, a 1.8 V device that spans vdd18 and vss sits at the specification's 1.98 V before any transient, and a fast vdd5 edge adds tens of millivolts. The powered zap gives 2.007 V across xmpb in gate_sense, because keep's fall couples through Mk's overlap onto sense_en, which the bench holds low through 10 kohm. rail_sag gives 2.047 V across xmbn, because nbias is held at vdd18 only through 577 kohm while the comparator is disabled, and the 7 V step kicks it. The locked ff_hot corner also runs vdd18 at 1.98 V, and there the sign-off run misses powered_stress_1v8 and rail_sag_stress_1v8 for the same reason. Both rows stand in signoff/pending.

The hold is longest with fast transistors and slow passives (9.05 us, 181 clocks), because the bleed and the divider are at their highest resistance. That is inside the 10 us and 200-clock limits, with less margin than at the locked corners.

Slow passives lengthen keep's lag, so the ramp's worst clamp current is at that crossing (73.2 uA against 100 uA). About 24 uA of any 1 us ramp's figure is displacement current through the capacitance between the vdd5 and vssc straps: at tt the 1 us ramp gives 24.4 uA and the 10 us ramp exactly a tenth of it (ramp at tt, extracted).
