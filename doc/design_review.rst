Design review
=============

The plan was read by reviewers who had no part in it, each working concrete cases through it by hand: ordinary operation, limits and mode changes, and budgets. A second reading of the plan and the specification added cases R1 to R3, the first review of the built clamp added R4, and the architecture change A1 that answers R1 was reviewed in the same way. Building and drawing the circuit found D10 to D16. A review of the drawn clamp planted manufacturing defects in copies and found R5 to R9, and the architecture changes that answer them were reviewed in the same way (A2-F1 to A2-F5); A review of the built clamp then found R10 to R14, and R7, R10, R11, R13, R14 and A2-F3 are built as below; R9 and R12 are not yet. Each finding below has the case that fails, its severity, the fix or the reason for none, and the test or run that covers it with its figure. Figures come from ``signoff sim signoff/petal_clamp.toml BENCH --corner CORNER`` or from the sign-off run of ``make test``, with every block extracted from its layout, unless a row names a development run, the schematic or an estimate.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - D1
     - On a 1 us ramp to 5.5 V the clamp's gate-drain capacitance pushes about 8 uA onto the gate, which the bleed alone lets reach 1.0 to 1.3 V, so the clamp draws tens of mA.
     - serious
     - A keeper (Mpd) on the gate, driven from vdd5 through R_keep, and switched off by sense_en in test mode. The first cut with a 100 ns lag and a weak keeper still let the gate reach 0.48 V (723 uA, ramp at ff_hot in a development run with the injector and comparator as stand-ins); see D10 for the final form.
     - ramp, 1 us and 10 us, vdd18 off, on, rising after and falling while vdd5 is up: false_trigger 24.4 uA at tt and 48.6 uA at ff_hot, the worst, against 100 uA. The gate peaks at 0.27 V at ff_hot but at 0.33 V at ss_cold, above the plan's 0.25 V, where the clamp's threshold is near 0.95 V. Most of that current is displacement current through the extracted capacitance between the vdd5 and vssc straps, since the 10 us ramp gives a tenth of it.
   * - D2
     - With vdd18 off the level shifter powers up in a state set by mismatch, and fire_hv high would hold rc low and short the supply.
     - serious
     - Mf, gated by fire itself, in series with Mi; a res_high_po pull-down on fire; a weak pull-down and skew MIM capacitors on fire_hv; fire gated with rst_n in the logic.
     - injector_ramp over 10 seeds at tt (own row injector_powerup): 0.048 uA worst against 1 uA. The whole-clamp ramp bench covers vdd18 off, rising after and falling while vdd5 is up. The logic's reset test and the planted fault fire_not_reset_gated cover the rst_n gate.
   * - D3
     - Mh's source junction is the emitter of a vertical PNP that BSIM4 and Magic cannot see, so the gate would charge faster in simulation than in silicon.
     - serious
     - Mh's n-well reaches the gate through R_well (about 100 kohm). The kit's pnp_05v5 sits in the top netlist beside the drawn hold, with the well as a port of hold, as five emitters of 11.56 um2 for Mh's 58 um2 of drawn source. The kit's mult only scales mismatch, so the count is the instance's m.
     - hold_pnp at tt with the drawn hold and a 6.2 pF gate: 2.64 pC of 21.0 pC goes to the substrate (11.2 %), 9.1 to 11.2 % at the three crossings of ``make crossings``; the well lags kick by at most 0.82 V. A count by emitter perimeter, the bound, gave 37 % with the 5 mm clamp (Design failures).
   * - D4
     - The clamp array's vdd5 and vssc straps were in no netlist, though each 0.1 ohm adds 0.13 V at 1.3 A.
     - serious
     - scripts/gen_top.py types out four rows of 25 slices, each row fed at its centre from a trunk that runs from the pins, joined by ladders of the kit's metal resistors with each segment's capacitance. The slice pitch (2.94 um), row pitch and strap widths (metal5 vdd5 35.78 um, metal4 vssc 30.14 um, metal3 gate 2 um) are read from the drawn slice's script.
     - hbm2kv peak_rail_2kv on the top with the ladders and every block extracted: 3.33 V at tt and 3.64 V at ss_hot, the worst.
   * - D5
     - The locked configuration is kind models, so extracted rows, DRC and LVS had no configuration.
     - serious
     - Every drawn block has its layout key in signoff/petal_clamp.toml and a configuration of kind analog of its own with one row on that block.
     - detector, hold, clamp_slice, injector and gate_sense each end SIGNOFF PASS with DRC (both decks) and LVS clean in ``make test``; every row of signoff/petal_clamp.toml runs on the five extracted blocks.
   * - D6
     - Test-mode levels were mis-budgeted: the rail sags further and the gate peaks lower than planned.
     - minor
     - vref of 0.15 V (0.6 V on the gate), hold budgeted as charge over bleed current. With the bench's 10 ohm and 1 nF the rail sags to 0.92 V and the gate peaks at 1.84 V at tt. The bleed was cut to 520 kohm so that the hold sits mid-window.
     - selftest: hold_us 6.74 us at tt, 6.69 us at ss_cold, 7.76 us at ss_hot, 6.84 us at ff_hot, and 6.72 to 6.78 us over 10 seeds at tt. The hold grew from 4.55 us at tt on the first schematic when the clamp went to 6 mm (D11).
   * - D7
     - The logic had no end for a comparator that never falls, missed a start while the gate was still held, and could not see a re-trigger.
     - minor
     - done with pass low on saturation, sense_out required low at the end of the settle, a second rise within 40 clocks fails, fire gated with rst_n.
     - tests/logic/tb_selftest_ctrl.sv (52 cases in make test); selftest at tt passes with count 135.
   * - D8
     - hold_us could print the stop time when no edge is found, and gate_crossings alone passes a dead clamp.
     - minor
     - Every measure that finds no edge voids the run. clamp_fires catches a dead clamp.
     - Planted fault dead_trigger (the top wires the detector's kick pin to rc), caught by the faults check of ``make test``: hbm2kv at tt on a patched copy gives clamp_charge_pct 57.5 % against 95 % and a 10.3 V peak rail. The fault was first a slip in the detector's schematic, which stopped reaching the zap once the detector ran as extracted from its layout. tests/test_measure.py covers the crossing count and the stress figures.
   * - D9
     - The gate capacitance was rounded up to 2 fF/um.
     - minor
     - Budgets use the card's 1.74 fF/um on and 1.03 fF/um off.
     - hold_pnp uses 5.2 pF for 5 mm off.
   * - D10
     - In a zap the rail stays clamped at 2 to 4 V for about 100 ns, so a keeper gate that follows vdd5 turns Mpd on and drains the held gate while the zap still needs the clamp. A keeper weak enough to spare the held gate is too weak to hold the gate under 0.25 V on a 1 us ramp, because its current rises with the square of its overdrive.
     - serious
     - Mr, a small nfet_g5v0d10v5 from keep to vss gated by the clamp gate, pulls keep low whenever the gate is held above about 0.7 V. The keeper could then be made strong (W/L = 10) and keep's lag cut to about 20 ns. The loop has no pull-up on the gate, so it is no latch: the held gate still decays through the bleed.
     - hbm2kv: one rising gate crossing at every corner (gate_crossings). ramp: false_trigger as in D1.
   * - R1
     - A part whose clamp drain or vssc strap is open still passes the self-test, because pass looks only at the gate's hold, which an unloaded rail lengthens into the same window.
     - serious
     - Architecture change A1: a rail-sag detector in gate_sense, the port rail_low, and a pass rule that needs the rail to sag after fire.
     - Planted fault open_source_trunk (the generator leaves out the vssc trunk) fails test_pass at every corner in ``make test``. The self-test of a healthy part passes at every corner and over 10 seeds at tt.
   * - R2
     - C-only extraction drops the gate poly and finger metal, which with 50 um fingers would cost more than the overshoot budget.
     - serious
     - The clamp slice is drawn with 30 um fingers contacted at both ends. A finger's gate poly is 60 squares (about 2.9 kohm, about 1 kohm seen from its ends) on about 50 fF, some 50 ps. The gate strap is in the ladder.
     - Estimate only. The extraction stays C-only, so no run measures the poly's delay.
   * - R3
     - The zap rows omitted the parasitic PNP that takes part of the trigger's charge just when the peak rail is set.
     - serious
     - The kit's pnp_05v5 sits in the top netlist with m=5 (D3), so every whole-clamp bench carries it.
     - hbm2kv and hbm4kv carry it at every corner: 3.33 V at tt and 3.64 V at ss_hot, the worst at 2 kV, 4.73 V at tt and 5.29 V at ss_hot at 4 kV.
   * - R4
     - A 2 kV zap on vdd5 held at 5.5 V through 10 ohm and 100 nH with the domain's 1 nF lifted the rail to 13.3 V at tt, because the keeper, fully on when the zap arrives, drained the held gate, and the trigger's own gate dragged rc up with the rail.
     - serious
     - A 10 kohm res_high_po in the keeper's source caps it near 0.4 mA, Mr at W/L = 10 holds keep low against R_keep, and C_det is 1.8 pF with R_det cut to keep tau near 30 ns.
     - hbm_powered at 2 kV and 4 kV powered and at 2 kV unpowered with 1 nF, at every corner: the rail peaks at 7.59 V (2 kV) and 7.75 V (4 kV) at tt and at 7.82 V at worst (ss_cold, 4 kV) against 8.0 V, the clamp carries at least 99.97 % of the charge with one rising gate crossing in every case, and the unpowered rail with 1 nF peaks at 3.47 to 3.79 V against 6.0 V.
   * - A1
     - The self-test could not see whether the clamp carries current (R1).
     - serious
     - A vdd5 divider whose foot is a g5v0d10v5 switch on sense_en, compared with vref by a thick-oxide pair, drives rail_low. The logic takes rail_low through a two-flip-flop synchroniser and passes only if it is low at the end of the settle and high on at least one clock in the 16 after fire.
     - selftest passes at every corner with the rail at between 0.81 V (ff_hot) and 1.27 V (ss_cold), below the least V_sag of 2.03 V; the logic's testbench cases rail_never_sags, sags_without_rise, late_sag, sag_at_window_end and short_sag in ``make test``.
   * - A1-F1
     - rail_low as first sketched was high while the rail was above V_sag and while disabled, and its sense node floated with vdd5 off.
     - serious
     - rail_low is high only while vdd5 is below V_sag and low whenever sense_en is low. Every inner node is driven in every mode: an inverter of sense_en pulls both tails and the sag pair's drains to vss, and sag_swing is pulled to vdd18.
     - rail_sag at every corner: rail_low stays under 10 nV with vdd5 off and vdd18 on (rail_sag_vdd5_off), under 0.1 mV at 3.3 V after sense_en rises (rail_sag_enable), and the vdd5 divider draws at most 0.78 nA with sense_en low (rail_sag_divider_off).
   * - A1-F2
     - A trip referred to a g5v0d10v5 threshold spreads by 1.56 over the corners, more than the 1.8 to 2.6 V window allows.
     - serious
     - The tap of a one-in-fifteen divider is compared with vref (0.15 V), so V_sag is 2.25 V less the foot switch's drop and follows no threshold.
     - rail_sag_v_sag over the four corners and 10 seeds each: 2.03 to 2.34 V over 80 values against 1.8 to 2.6 V.
   * - D11
     - The plan's clamp drive (5 mm carrying 1.33 A at ss_hot with 2.9 V on the gate) was optimistic. The drawn 25 um slice carried 11.5 mA at ss_hot against 13.3 mA, 1.15 A for the array.
     - minor
     - The fingers are 30 um, 6 mm of clamp. The gate's capacitance grows by a fifth, which lengthens the test-mode hold.
     - slice_drive, extracted, at every corner: 13.83 mA at ss_hot, the worst, to 18.18 mA, against 13.3 mA.
   * - D12
     - In test mode the injector's 1.8 V inverter left its rails by 11 to 15 mV on fire's edge, 1.993 V across it at the crossing of fast transistors, 125 C and slow passives.
     - minor
     - The inverter is built of g5v0d10v5 devices on vdd18, and Mf's gate is fed from fire through 50 kohm so that Mf lets go after Mi.
     - injector_stress_1v8_test at every corner (1.98 V at ff_hot, the supply itself); 1.98 V, the supply itself, at that crossing in ``make crossings``.
   * - D13
     - At ff_hot vdd18 is 1.98 V, the limit across a 1.8 V device, so a device that spans nodes held at vdd18 and vss is at the limit before any transient, and a 7 V edge on vdd5 or the gate adds millivolts through every overlap. The powered zap at 4 kV gives 2.0096 V across xmpb (keep's fall couples through Mk onto sense_en, held low through 10 kohm) and rail_sag gives 2.0483 V across xmbn (nbias held at vdd18 only through 577 kohm).
     - minor
     - Still open after three recorded attempts (a thick-oxide enable input, a buffered enable, holds on nbias, en_b and pbias), whose best figures were 1.986 V and 1.989 V. Both rows are met at the other three corners.
     - The sign-off run of ``make test`` at ff_hot; ``make crossings`` gives 2.007 V and 2.047 V at fast transistors, 125 C and slow passives. Both rows are listed in signoff/pending.
   * - D14
     - The wider comparator (for the 5 mV offset) pulses sense_out high when sense_en rises, because the tail's rise kicks the tap through the input pair's gate-to-well capacitance and the divider lets it decay in about 0.35 us. At ss_cold the pulse ended 0.98 us after sense_en, after the logic's 20-clock settle had read it, and the self-test failed with no fire.
     - serious
     - The logic's settle is 40 clocks. A matched vref network that cancels the kick was tried and left out, because its kickback lowered the falling trip to 0.554 V at ss_cold.
     - comparator_enable_settle at every corner (580 to 942 ns, the worst at ss_cold, against 1850 ns); selftest at ss_cold passes (count 134); the logic's case startup_pulse in ``make test``.
   * - R5
     - C_det open. The injector pulls rc low itself, so the test passed (count 107 against 104 healthy, schematic), while a 2 kV zap reached 10.05 V with 68 % of the charge through the clamp.
     - serious
     - The test's first stimulus is a kick through C_det: step lifts C_det's far plate (plate) through a pull-up Mu, and its fall returns the plate to vss through a passive return, so C_det kicks rc below the rail. C_det is two 30 by 30 um MIMs (3.6 pF) with R_det halved, so tau stays near 26 ns. The injector stays as the second phase's stimulus, because the specification names it and the fire phase proves the injector and its level shifter.
     - The planted fault c_det_open (C_det's top plate left unconnected in the detector's layout) must fail test_pass at every corner; at tt the gate then peaks at 7.5 mV and pass is 0 (selftest on a patched copy, ``signoff sim`` while building). kick at every corner (extracted, ``signoff sim`` while building): the kick takes rc 1.20 to 1.66 V below the rail, 0.75 to 0.90 V over Mt's threshold for 1 uA (0.75 V at ss_cold), and the gate peaks at 1.29 to 1.52 V against the own row's 1.2 V.
   * - R6
     - A few ohms in the source path (3 ohm between vssc and the VSS pad) passed the test, because the test rail still fell under V_sag, while a 2 kV zap reached 7.55 V.
     - serious
     - A Kelvin check, the thick-oxide comparator source_sense, compares vssc at the block's pin with vss while the clamp carries the test current and raises source_high above vref (0.15 V). The logic fails a phase if source_high is high on any clock on which rail_low is high.
     - hbm2kv at ss_hot with a source resistance in series with the pin (``signoff sim`` while building): 5.81 V at 1.5 ohm and 6.23 V at 1.8 ohm, so 6.0 V at about 1.64 ohm. The planted fault source_path_resistive (1.65 ohm in the selftest bench) must fail test_pass at every corner. source_sense_trip at every corner: 156.8 to 158.4 mV rising (extracted), 139.2 to 163.5 mV over 10 seeds at tt.
   * - R8
     - At ff_hot vdd18 is 1.98 V, and every 1.8 V switch already sat at the limit: 2.0096 V at xmpb (powered zap, 4 kV) and 2.0483 V at xmbn (rail_sag).
     - serious
     - Every gate_sense device that can hold the whole of vdd18 is a g5v0d10v5 device or sits under a thick cascode. The fourteen 1.8 V devices left (the input pair, the diode and cross-coupled loads, the fold copies under their cascodes) stay at least a diode drop from the rails. source_sense is thick throughout.
     - rail_sag at ff_hot: the block's own 1.8 V devices reach 1.750 V, 230 mV under the limit (stress_1v8_block_v, extracted, ``signoff sim`` while building). Counted with the logic's port cells, which carry vdd18 itself, the rows read 1.9802 V (rail_sag) and 1.9803 V (hbm_powered at 4 kV), and stay in signoff/pending (see A2-F5).
   * - A2-F1
     - A pull-up on C_det's far plate driven from the level shifter would keep its state with vdd18 lost, hold the plate at vdd5 and draw tens of mA, and the next zap would behave as with C_det open.
     - serious
     - Mu is held off from vdd5 by 11 kohm with a MIM from its gate to vdd5, and turned on only through the thick NMOS Ms, whose gate is reached from step through a high-pass and 8 kohm with a MIM to vss. step has 100 kohm to vss inside the block, and the logic gates step with rst_n.
     - ramp at every corner with step high from vdd18 while vdd18 falls, and with step open and vdd18 off (ramp_step_false_trigger): 24.3 to 48.6 uA against 100 uA, and the plate at most 0.45 uV once vdd18 is off (ramp_plate_off). leak with vdd18 off: 0.0116 uA at tt and 3.146 uA at ff_hot. The logic's testbench cases step_gated_by_reset and reset_drops_step.
   * - A2-F2
     - A return sized against R_det (1 kohm) lifts rc by about 0.3 V in the powered zap and 2.7 V in the unpowered first nanosecond.
     - serious
     - The return is 12 strips of res_high_po in parallel, 71 ohm at tt (85 ohm at ss_hot), with a 3.6 pF MIM beside it. With the return alone the first peak rose by 32 mV, so C_det was doubled.
     - plate lift in the first 5 ns, at the four corners of the sign-off run of ``make test`` on commit 0eafab3 (extracted): hbm_powered at 2 kV 33 to 46 mV, under 50 mV; unpowered with the 1 nF 41 to 51 mV, 51 mV at ss_hot just over the target; at 4 kV 54 to 71 mV, over 50 mV on an edge of about 1 V/ns, faster than the 0.65 V/ns that the target assumed; hbm2kv 0.17 to 0.22 V. hbm2kv's first peak in the first 3 ns is 3.16 V at tt against 3.23 V before (development run). The powered peak is 7.32 to 7.76 V against 7.82 V before and 8.0 V, and peak_rail_2kv 3.33 to 3.64 V, as before.
   * - A2-F4
     - No threshold on the test rail fails the source resistance that breaks the 6.0 V row, because the healthy test rail spreads over about 1.6 ohm's worth.
     - serious
     - The Kelvin check of R6, which trips near 0.157 V, about 0.4 to 0.6 ohm at the kick phase's peak current of 0.28 to 0.39 A (an estimate from the trip and the current; no sweep of the resistance was run).
     - source_path_resistive and the logic bench's case source_path_resistive (model, 1.65 ohm: vssc reaches 0.246 V and the part fails); the healthy part passes selftest at tt and over the 10 seeds (count 119 to 121, ``signoff sim`` while building).
   * - A2-F5
     - With gate_sense thick, the overstress moves onto the logic's output cells, because keep's fall couples through Mk's overlap onto sense_en, held low behind 10 kohm, which dipped by about 30 mV.
     - serious
     - Every 1.8 V pin that gates a device on a 5 V node reaches it through a res_high_po with a MIM to vss at the gate: Mk (50 kohm, 15 by 15 um), Ms (8 kohm, 12 by 12 um, behind the high-pass), the injector's shifter and inverter (20 kohm, 6 by 6 um) and gate_sense's sense_en gates (100 kohm, 8 by 8 um). hbm_powered and rail_sag drive and load the 1.8 V pins with sky130_fd_sc_hd__clkdlybuf4s15_1, the logic's port cell, from the kit's layout.
     - hbm_powered at 2 and 4 kV in the same sign-off run: sense_en moves at most 0.32 mV and step 0.90 mV behind the port cells (3.65 mV and 2.8 mV behind the 10 kohm stand-ins of a development run). With vdd18 unpowered the cells do not drive, and the pins move by up to 5.6 mV and 23 mV with no supply across any device. The port cells carry vdd18 itself, 1.98 V at ff_hot, so any movement of a pin at all takes them past the limit: powered_stress_1v8 1.9803 V at ff_hot (xsense_en_cell, sense_en 0.28 mV below vss) and rail_sag_stress_1v8 1.9802 V (the cell that takes sense_out). Both rows stay in signoff/pending, and the block's own devices keep 230 mV.
   * - R7
     - Keeper open. sense_en switched the keeper off for the whole test, so the test passed, and a 1 us ramp to 5.5 V then drew 150 mA (tt, schematic).
     - serious
     - The keeper has its own 1.8 V input, keep_off, behind a res_high_po and a MIM with a 100 kohm pull-down, so an undriven pin leaves it on. The test gains a keeper phase: keep_off low, fire, the hold timed at vref 0.15 V, then the tail timed at vref 0.05 V, which must be at most 16 clocks. The fire phase's tail, with the keeper off, must be at least 40 clocks, so a keeper stuck on fails too.
     - keeper_open (the hold's layout without the stub from Mpd's drain to the gate) fails test_pass at all four corners in the faults check of the clean-clone sign-off run of commit 3d72d44 (extracted). Its keeper-phase tail was 5.13 us at ss_cold and 5.18 us at ff_hot against the 0.8 us limit (``signoff sim`` while building, with the 10 um Ms); the healthy part's is at most 0.0011 us at every corner (test_tail_keeper_on), and its keeper-off tail 5.04 to 6.08 us (test_tail_keeper_off). The logic bench fails an open and a stuck-on keeper on the model.
   * - A2-F3
     - Mr releases the keeper only below an NMOS threshold (0.61 V at ff_hot to 0.95 V at ss_cold), so at vref 0.15 V (a 0.6 V trip) an open keeper moves the count by about a clock at ff_hot.
     - serious
     - The tail is timed under vref 0.05 V (0.2 V on the gate), which the logic asks the tester for through vref_sel after each hold of the fire and keeper phases.
     - reference_levels at every corner: the gate's trip at vref 0.05 V is 0.192 to 0.209 V (comparator_low_ref_trip); keeper bench: the gate's fall from 0.6 to 0.2 V takes 5.17 to 6.16 us with the keeper off and 0.129 to 0.162 us with it on (the clean-clone sign-off run of commit 3d72d44, extracted).
   * - R10
     - A held step kept the plate lifted: at 5.5 V behind 1 ohm the supply drew 56.7 to 63 mA for as long as step stayed high.
     - serious
     - A high-pass ahead of Rs and Cs, four 30 by 30 um MIMs (about 7.2 pF) into 900 um of res_high_po (about 820 kohm), a time constant of 5 to 8 us. Ms's gate still holds about 90 % of the step through the 500 ns up phase.
     - step_held at every corner, step high for 50 us, sense_en high and low: the supply current from 10 us is 1.1 to 16.0 uA (step_held_current, 100 uA) and the clamp's peak 9.7 to 29.7 uA (step_held_clamp, 100 uA), with rc moving by under 40 mV (the clean-clone sign-off run of commit 3d72d44, extracted). kick_opens_trigger stays met, 1.40 V at ff_hot against 1.2 V.
   * - R11
     - The 50 mV stress margin at ff_hot cannot exist for a logic port cell that spans vdd18 and vss at 1.98 V, so powered_stress_1v8 and rail_sag_stress_1v8 miss by a fraction of a millivolt.
     - serious, in the plan
     - None for the port cells. Both rows are recorded as out of reach with the records of four attempts (doc/attempts/), and the block's own 1.8 V devices get rows of the project's own at 1.93 V.
     - powered_stress_1v8 1.9803 V (the cells of keep_off and step, their pins a fraction of a millivolt below vss) and 2.0182 V (step's cell switching in the up-phase zap), rail_sag_stress_1v8 1.9802 V, both at ff_hot only and in signoff/pending. powered_stress_1v8_block 0.37 to 1.914 V and rail_sag_stress_1v8_block 1.75 V against 1.93 V at every corner (the clean-clone sign-off run of commit 3d72d44, extracted).
   * - R13
     - The source check was never shown to trip: a part whose source_high is stuck low passed, also with 1.65 ohm in the source path, and the healthy kick phase passed at 1.0 ohm.
     - serious
     - A source check phase after the settle: the logic asks for vref at -0.1 V through vref_sel, so vssc, at vss with the clamp off, is above the reference, and source_high must rise within 32 clocks; all flags must be low again 40 clocks after vref returns.
     - source_check_stuck_low (the output pull-up's source drawn on vss) fails test_pass at all four corners in the faults check of the clean-clone sign-off run of commit 3d72d44 (extracted); source_high answers in 177 to 277 ns (test_source_check_rise, 1400 ns). ``make rsource-sweep`` (doc/rsource_sweep.md, commit 0f03124, with the 10 um Ms): 0.8 ohm passes and 0.9 ohm fails at tt and at ss_hot.
   * - R14
     - A 2 kV zap 200 ns into the kick's up phase reached 8.13 V at tt, because Ms held Mu's gate at vss, so the plate and rc followed the zap's edge; Mu's gate oxide saw 7.73 V.
     - serious
     - A diode-connected pfet from vdd5 to Mu's gate (w = 5 in two fingers, l = 0.5), through which Ms's bounded current sets Mu's gate a fixed voltage below vdd5, so Mu's current does not grow with the rail.
     - hbm_powered with up_phase = 1 at every corner, tester at 3.3 V through 10 ohm onto 1 nF: peak rail 6.94 to 7.76 V (up_phase_peak_rail, 8.0 V), up_phase_stress_5v 1.00, Mu's gate-source voltage 3.19 to 4.59 V; the 1.8 V rows as under R11 (the clean-clone sign-off run of commit 3d72d44, extracted).
   * - D15
     - The logic's port cell holds step at 1.53 V at ss_cold, so the kick left the rail at 2.75 V (kick, ss_cold).
     - serious
     - Ms 17 um, Mref 5 um, R_s 8 kohm.
     - kick and selftest with port cells.
   * - D16
     - The crossings page said the self-test passes everywhere, but slow transistors with fast passives fail the kick.
     - minor
     - The page and datasheet say so.
     - ``make crossings`` on commit c608072.
