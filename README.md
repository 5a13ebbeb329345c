# petal-clamp

petal-clamp is the supply ESD power clamp of the 5 V stimulator and charger domain (vdd5, 2.7 to 5.5 V) of a wearable medical chip on SKY130. It holds vdd5 under 6.0 V during a 2 kV human-body-model zap, stays off on any supply ramp of 1 us or slower, and has a test mode that the production tester fires to prove that the clamp works. It is placed beside the pads as a hard block.

The user guide for the chip integrator and the production test engineer, with the electrical characteristics, curves and self-test procedure, is doc/datasheet.md.

The clamp is a two-stage RC-triggered circuit with a peak-hold gate, so it needs no inverter chain and no latch. A zap lifts vdd5 faster than the RC node can follow, so the PMOS trigger opens and charges the gate of a 6 mm nfet_g5v0d10v5 array through a diode-connected PMOS. The diode holds that charge when the rail collapses, and a res_high_po bleed lets the gate decay over microseconds, which keeps the clamp on for the whole pulse. On a slow ramp a keeper holds the clamp gate low against the clamp's own gate-drain coupling. The held gate switches the keeper off, so a zap's hold is never drained by it.

```
 vdd5 ──┬────────────┬──────────────┬──────────────────────┬──────────────────────────────┐
      R_det      Mt trigger      R_keep                 clamp array       │               │
        │ rc ───── gate           │ keep ── Mk ◄ keep_off (4 x 25 slices) │            divider 1:15
        │          drain kick     │   ▲                  gate ◄───┐       │               ├─ tap ─► rail-sag ─► rail_low
      C_det          │           Mpd  Mr ◄ gate                   │  source ── vssc       │         detector ◄ vref
        │          Mh diode ──────┴──── gate ─────────────────────┤                    foot ◄ sense_en
        │  ◄── Mi ◄ fire_hv    well via R_well, PNP       R_bleed, divider 1:4            │
        │      Mf ◄ fire                                          │      │               vss
 vss ───┴─────────────────────────────────────────────────────────┘      └─► comparator ─► sense_out
```

In test mode the tester logic, rtl/selftest_ctrl.sv, first shows that the source check can trip, then kicks the trigger open through C_det, fires the injector with the keeper off and fires it again with the keeper on. Each time a comparator on the 1.8 V supply times the held gate, a rail-sag detector shows that the clamp carries current and the source check shows that the clamp's source path to the VSS pad is sound. The datasheet's Self-test procedure gives the sequence, the pass rule and how to read a failed test.

## Results

Every figure below comes from `signoff run signoff/petal_clamp.toml`, run by `make test` under `.ci/run` in a clean clone of commit 3d72d44 with an empty HOME. The whole of `.ci/run` took 43 minutes (2608 s) on 8 cores, with nothing else running. All six blocks are drawn, and every row simulates their C-extracted netlists, joined by the top's schematic netlist with its strap ladders and the hold's PNP, with the logic's port cell (sky130_fd_sc_hd__clkdlybuf4s15_1) extracted from the kit's layout on the 1.8 V pins of hbm_powered, rail_sag, kick and selftest. The range runs over the four corners (tt, ss_cold, ss_hot, ff_hot), and the mismatch rows over 10 fixed seeds at tt, and the self-test's own slow-corner rows over 5 seeds each at ss_cold and ss_hot. The run leaves the same table in build/signoff/petal_clamp/spec/table.md.

| Row | Limit | Bench | Netlists | tt | Range over the corners | Worst at |
|---|---|---|---|---|---|---|
| clamp_fires_tt, clamp_fires | at least 95 % | hbm2kv | extracted | 99.993 % | 99.992 to 99.993 % | ss_cold |
| peak_rail_2kv | at most 6.0 V | hbm2kv | extracted | 3.33 V | 3.33 to 3.64 V | ss_hot |
| stress_5v | at most 1.0 | hbm2kv | extracted | 1.00 | 1.00 | every corner (the clamp sees the rail) |
| stress_1v8 | at most 1.98 V | hbm2kv | extracted | 0.52 V | 0.50 to 0.67 V | ss_hot |
| gate_crossings | exactly 1 | hbm2kv | extracted | 1 | 1 | |
| rail_settle | at most 1.0 V | hbm2kv | extracted | 0.0014 V | 0.0013 to 0.0015 V | ss_hot |
| false_trigger | at most 100 uA | ramp | extracted | 24.4 uA | 24.3 to 48.5 uA | ff_hot |
| leakage_tt | at most 1 uA | leak | extracted | 0.0116 uA | | tt only |
| leakage_fast_hot | at most 10 uA | leak | extracted | | 3.15 uA | ff_hot only |
| test_pass | 1 | selftest | extracted | 1 | 1 | |
| test_hold | 1 to 10 us | selftest | extracted | 6.16 us | 5.70 to 7.27 us | ss_hot (high end) |
| test_count | at most 1 clock | selftest | extracted | 0.21 | 0.04 to 0.53 | ss_hot |
| test_hold_mismatch | 1 to 10 us | selftest | extracted | 6.09 to 6.27 us | | tt seeds |
| test_count_mismatch | at most 1 clock | selftest | extracted | 0.00 to 0.59 | | tt seeds |
| peak_rail_4kv (stretch) | at most 7.0 V | hbm4kv | extracted | 4.73 V | 4.68 to 5.29 V | ss_hot |
| model_agreement | at most 0.3 V | model | model against extracted | 0.069 V | 0.019 to 0.069 V | tt |
| model_no_retrigger_4kv (stretch) | exactly 1 | model | model | 1 | 1 | |
| logic_bench, logic_reset | 0 | logic | Icarus, around the model | 0, 0 | | no corner |
| flow_setup, flow_hold | at least 0 ns | flow | routed | 4.38 ns, 0.135 ns | | slow, fast |
| flow_violations | 0 | flow | routed | 0 | | |

The hold rows are the kick phase's, timed from step's fall. The same run meets the project's own rows on the extracted blocks, among them (the self-test's own rows are the figures of the selftest bench at the four corners):

| Own row | Limit | Range over the corners (seeds at tt) |
|---|---|---|
| test_pass_mismatch | 1 | 1 on every seed |
| kick_opens_trigger, the clamp gate's peak after the kick, port cells on the pins | at least 1.2 V | 1.40 (ff_hot) to 1.52 V |
| kick_empties_rail, the lowest rail after the kick | at most 1.8 V | 1.36 to 1.66 V (ss_cold) |
| kick_opens_trigger_vdd18_low, kick_empties_rail_vdd18_low, vdd18 at 1.62 V at tt and ff_hot | 1.2 V, 1.8 V | 1.30 to 1.39 V, 1.64 to 1.66 V |
| kick_opens_trigger_fast_cold, kick_empties_rail_fast_cold, ff_hot's process at -40 C, vdd18 at 1.62 V | 1.2 V, 1.8 V | 1.22 V, 2.01 V (unmet) |
| test_pass, test_hold, test_count with vdd18 at 1.62 V at tt and ff_hot | 1, 1 to 10 us, 1 clock | 1, 5.19 to 5.69 us, 0.19 to 0.22 |
| test_pass, test_hold, test_count at ff_hot's process at -40 C, vdd18 at 1.62 V | 1, 1 to 10 us, 1 clock | 1, 4.26 us, 0.28 |
| test_pass, test_hold, test_count over 5 seeds each at ss_cold and ss_hot | 1, 1 to 10 us, 1 clock | 1 on every seed, 6.01 to 7.32 us, 0.27 to 0.93 (ss_cold) |
| test_source_check_rise, source_high after the check reference | at most 1400 ns | 177 to 277 ns (ff_hot) |
| test_tail_keeper_off, the fire phase's tail under the low reference | at least 2.0 us | 5.04 (tt) to 6.08 us |
| test_tail_keeper_on, the keeper phase's tail under the low reference | at most 0.8 us | at most 0.001 us |
| keeper_off_tail, keeper_on_tail (keeper bench) | at least 2.5 us, at most 0.5 us | 5.17 to 6.16 us, 0.129 to 0.162 us |
| comparator_low_ref_trip, the gate's trip at vref 0.05 V | 0.19 to 0.21 V | 0.192 to 0.209 V |
| source_check_negative_ref_rise, source_high with vref at -0.1 V | at most 1000 ns | 119 to 219 ns |
| step_held_current, supply current from 10 us with step held high | at most 100 uA | 1.1 to 16.0 uA (ff_hot, sense_en high) |
| step_held_clamp, clamp current over the 50 us | at most 100 uA | 9.7 to 29.7 uA (tt) |
| up_phase_peak_rail, a 2 kV zap 200 ns into the up phase | at most 8.0 V | 6.94 to 7.76 V (tt) |
| up_phase_stress_5v | at most 1.0 | 1.00 |
| powered_stress_1v8_block, the block's own 1.8 V devices in the powered zaps | at most 1.93 V | 0.37 to 1.914 V (tt, 4 kV in the up phase) |
| rail_sag_stress_1v8_block | at most 1.93 V | 1.75 V |
| powered_peak_rail, 2 and 4 kV on the powered rail | at most 8.0 V | 7.32 to 7.76 V (ss_cold, 4 kV) |
| domain_peak_rail, 2 kV unpowered with the 1 nF | at most 6.0 V | 3.45 to 3.78 V |
| ramp_step_false_trigger, step high from vdd18 or open | at most 100 uA | 24.3 to 48.5 uA |
| ramp_plate_off, the plate with vdd18 ending off | at most 0.05 V | at most 0.45 uV |
| leakage_vdd18_off_tt, leakage_vdd18_off_fast_hot | 1 uA, 10 uA | 0.0118 uA, 3.15 uA |
| comparator_offset | 5 mV at 3 sigma | 4.09 mV |
| gate_sense enable_valid, sense_en rising to a valid sense_out | at most 1850 ns | 773 to 1517 ns (ss_cold) |
| source_sense_trip, vssc at source_high's edges with vref at 0.15 V | 100 to 200 mV | 140.4 to 158.4 mV (139.2 to 163.5 mV over the seeds) |
| source_sense response to a 0.1 to 0.2 V step | at most 250 ns | 109 to 172 ns |
| source_sense off current and output | 10 nA, 0.1 V | 0.87 nA, under 0.1 uV |
| injector_fire_delay | at most 20 ns | 8.84 to 15.69 ns (ss_hot) |
| rail_sag_v_sag | 1.8 to 2.6 V | 2.02 to 2.47 V |

It misses two of the specification's rows, both at ff_hot only, where vdd18 is at its 1.98 V maximum, and both are recorded as out of reach: powered_stress_1v8 (1.9803 V on the port cells that drive keep_off and step in the powered zap, and 2.0182 V on the port cell that drives step when it switches in the up-phase zap) and rail_sag_stress_1v8 (1.9802 V) against 1.98 V. Every worst device is one of the logic's port cells, which carry vdd18 itself, while the block's own 1.8 V devices stay at or under 1.914 V in every powered case and 1.75 V in rail_sag, under the project's own 1.93 V rows. The attempts are recorded in Design failures and in doc/attempts/, and both rows stand in signoff/pending. It also misses the project's own kick_empties_rail_fast_cold: on ff transistors with low passives at -40 C and vdd18 at 1.62 V, a case that no locked corner reaches, the kick leaves the rail at 2.01 V against 1.8 V. rail_low still rises there and the test passes at nominal, but one of ten mismatch seeds failed it (selftest, `signoff sim` while building). That row stands in signoff/pending too. The faults check catches every planted fault (see Planted faults), keeper_open and source_check_stuck_low included, each failing test_pass at all four corners. What has not been run: the extraction is C-only, so the gate poly's and finger metal's resistance is an estimate (Design review, R2). The corner crossings of the specification's ranges (`make crossings`, doc/crossings.rst) were run on commit c608072, whose circuits are those of this run. There the self-test fails in its kick phase with slow transistors and fast passives, and with fast transistors and slow passives the selftest bench's 50 us run ends before the test does, while the zap, ramp and leakage rows hold at every crossing, apart from the logic's port cells at 1.9802 V where vdd18 is 1.98 V, as at ff_hot. The benches hold_pnp, injector_sag and the record-only figures of the block benches are printed by `signoff sim` but have no row, so `signoff run` does not run them.

Each bench's time in the clean-clone run of commit 3d72d44, read from the time stamps of each run folder's command and log files (ngspice's or the command's own time, one core a run), summed over its corners, cases and samples:

| Bench | Runs | Time, all runs | Longest run |
|---|---|---|---|
| selftest | 27 | 4246 s | 229 s |
| ramp | 16 | 3572 s | 263 s |
| rail_sag | 44 | 1663 s | 51 s |
| hbm_powered | 20 | 1440 s | 100 s |
| logic | 1 | 1144 s | 1144 s |
| model | 4 | 617 s | 158 s |
| kick | 7 | 461 s | 98 s |
| keeper | 4 | 324 s | 86 s |
| flow | 1 | 173 s | 173 s |
| step_held | 8 | 171 s | 25 s |
| reference_levels | 4 | 127 s | 33 s |
| hbm2kv | 4 | 120 s | 35 s |
| every other bench | 83 | 465 s | 36 s |

The spec check of petal_clamp.toml took 1850 s and the faults check 686 s, and the six cells' own configurations take a few seconds each after their extraction. Eight runs share the 8 cores throughout, so a run's time depends on what runs beside it: on commit c0c0858, before the port cells of kick and selftest moved into a shared include, .ci/run took 2554 s and the ramp's runs 2839 s in all.

The kick bench at each corner of the same run gives the kick, rc's largest drop below the rail after step falls, against the trigger's threshold (Mt's |Vgs| for 1 uA):

| Corner | Plate up | Kick | Threshold | Margin | Gate peak | Hold | Rail minimum |
|---|---|---|---|---|---|---|---|
| tt | 2.11 V | 1.54 V | 0.67 V | 0.86 V | 1.48 V | 6.09 us | 1.36 V |
| ss_cold | 2.07 V | 1.64 V | 0.90 V | 0.74 V | 1.46 V | 5.97 us | 1.66 V |
| ss_hot | 2.00 V | 1.44 V | 0.48 V | 0.97 V | 1.52 V | 7.19 us | 1.40 V |
| ff_hot | 1.94 V | 1.31 V | 0.36 V | 0.95 V | 1.40 V | 5.63 us | 1.39 V |

The logic's port cell holds step at 1.53 V at ss_cold, 1.54 V at ss_hot, 1.72 V at tt and 1.91 V at ff_hot against the pin's pull-down and the high-pass. The 17 um Ms still lifts the plate to 1.94 to 2.11 V, and the faster fall of the plate through the 8 kohm filter keeps the kick well over the trigger's threshold, so at ff_hot the gate peaks 0.20 V above kick_opens_trigger's 1.2 V.

The self-test at each corner of the same run (selftest bench, transistors with the logic acting):

| Corner | Kick's hold | Count | Fire's hold | Tail, keeper off | Tail, keeper on | Source check | Test time |
|---|---|---|---|---|---|---|---|
| tt | 6.16 us | 123 | 6.87 us | 5.04 us | 0.0005 us | 177 ns | 36.6 us |
| ss_cold | 6.10 us | 122 | 6.88 us | 5.12 us | 0.0004 us | 210 ns | 36.0 us |
| ss_hot | 7.27 us | 146 | 7.98 us | 6.08 us | 0.0009 us | 251 ns | 41.7 us |
| ff_hot | 5.70 us | 114 | 6.92 us | 5.19 us | 0.0010 us | 277 ns | 37.6 us |

The keeper phase fails a part whose keeper is open by a wide margin. With the planted keeper_open the keeper phase's tail was 5.13 us at ss_cold and 5.18 us at ff_hot (selftest with the patch applied, ``signoff sim`` while building, on the blocks before Ms was widened), and it equals the keeper-off tail, at least 5.04 us at every corner above, against the 0.8 us (16 clocks) that the logic passes, so the open keeper lies about 4.2 us (84 clocks) or more beyond the limit and the healthy part 0.8 us inside it. In this run keeper_open fails test_pass at all four corners.

In the same run the plate's lift through its return in the first 5 ns is 33 to 46 mV in the powered zap at 2 kV, 41 to 51 mV unpowered with the 1 nF, 54 to 71 mV at 4 kV on the powered rail (an edge faster than the 0.65 V/ns that the 50 mV target assumed) and 0.17 to 0.22 V in hbm2kv. A 2 kV zap 200 ns into the kick's up phase, on the tester's 3.3 V, peaks at 7.76 V at tt, 7.19 V at ss_cold, 6.94 V at ss_hot and 7.65 V at ff_hot, with Mu's gate-source voltage at 3.19 to 4.59 V (8.13 V and 7.73 V before the pull-up's gate was referred to vdd5). At 4 kV in the up phase, which has no row, the rail peaks at 8.04 V at tt and 8.07 V at ff_hot. In the powered zap the logic's port cells hold sense_en within 0.20 mV of vss, and step within 0.30 mV below and 5.1 mV above it (ss_hot, 4 kV). With vdd18 unpowered the cells do not drive, and the pins move by up to 11.7 mV (sense_en) and 39.8 mV (step), with no 1.8 V supply across any device. The source check trips at 0.140 to 0.158 V. `make rsource-sweep` runs the whole test at tt and ss_hot with 0 to 2.0 ohm between the vssc pin and the VSS pad (doc/rsource_sweep.md, runs of commit 0f03124, on the blocks before Ms was widened, not run again since): 0.8 ohm passes at both corners, and 0.9 ohm and more fails, 0.9 and 1.0 ohm in the fire phase and 1.5 ohm and more in the kick phase. hbm2kv at ss_hot with 1.65 ohm there reaches 6.02 V, and with 1.5 and 1.8 ohm 5.81 and 6.23 V (``signoff sim`` while building, the last two on the blocks before the detector's final form).

The bench's HBM network (the fourth-order model of Verhaege et al., 100 pF, 1.5 kohm, 7.5 uH, 1 pF stray, with 10 pF of board at the pin) gives 1.27 A peak, 7.4 ns rise and 147 ns decay into a short at 2 kV (hbm_short in the same run), inside the limits of ANSI/ESDA/JEDEC JS-001 (1.20 to 1.48 A, 2 to 10 ns, 130 to 170 ns).

## Ports

| Port | Direction | Domain | Use |
|---|---|---|---|
| vdd5 | supply | 2.7 to 5.5 V | protected rail and clamp drain |
| vss | ground | | substrate, every body, the small blocks |
| vssc | ground | | clamp sources only, joined to vss at the VSS pad outside the block |
| vdd18 | supply | 1.8 V | level-shifter input stage and comparator |
| fire | input | 1.8 V | fire request from the tester logic, pulled low inside the block |
| step | input | 1.8 V | test kick: high lifts C_det's far plate, the fall kicks rc; pulled low inside the block |
| sense_en | input | 1.8 V | test mode: enables the comparators |
| vref | input | analog | comparator reference from the tester, 0.15 V nominal, set to 0.05 V and -0.1 V in two steps of the self-test as the logic's vref_sel asks |
| sense_out | output | 1.8 V | comparator output to the tester logic |
| rail_low | output | 1.8 V | rail-sag flag to the tester logic: high while sense_en is high and vdd5 is below V_sag, low whenever sense_en is low |
| source_high | output | 1.8 V | source check to the tester logic: high while sense_en is high and vssc is more than vref above vss, low whenever sense_en is low |
| keep_off | input | 1.8 V | high switches the gate keeper off for the self-test's holds; pulled low inside the block, so the keeper is on whenever the pin is low or undriven |

The tester logic adds clk, rst_n and start as inputs, and vref_sel[1:0] (the reference that the tester must apply), done, pass, failed_phase[2:0] and count[7:0] as outputs. The datasheet lists them.

## Set-up and use

You need the tools of this machine: ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout and OpenROAD, the OpenROAD flow scripts (ORFS) under $FLOW_HOME, and the installed sign-off command `signoff`, with the SKY130 kit under $PDK_ROOT. `signoff` is the project's sign-off, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list, signoff/pending, which `make test` prints.

From a clean clone, first install the system packages (make, patch, git, python3) and the Python packages of requirements.txt, which the scripts, benches and tests import. The step needs root or sudo, and .ci/run runs the same step.

```
bash scripts/setup.sh   # or make setup, once make is installed
make sim                # the whole clamp at typical with a 2 kV zap
make test               # build, the measurement scripts' tests, the logic's tests, signoff run on every configuration
```

`make test` takes about 43 minutes on 8 cores (the clean-clone run of commit 3d72d44, named under Results). The table under Results gives each bench's time.

| Target | Runs |
|---|---|
| make sim | hbm2kv at tt |
| make hbm KV=3 CORNER=ss TEMP=27 | hbm2kv at that kV, at the corner of that process nearest TEMP, run at TEMP |
| make ramp VDD=2.7 TRISE=500ns | the ramp bench at tt and that supply, with a ramp of TRISE and one ten times longer |
| make selftest CORNER=ff TEMP=27 | the tester sequence on transistors at the corner of that process nearest TEMP, run at TEMP |
| make rsource-sweep | the tester sequence at tt and ss_hot with 0 to 2.0 ohm between the vssc pin and the VSS pad, written to doc/rsource_sweep.md |
| make crossings | each block's short bench at the crossings of the ranges, outside sign-off |
| make layout | each cell's Magic script, which writes build/layout/CELL.gds |
| make extract | the scripts, then `signoff extract` on each drawn cell's own configuration |
| make flow | the tester logic through the kit's OpenROAD flow, routed and timed at the slow and fast corners |
| make model-check | the model bench at every corner: block simulations, the model's parameters, its 2 kV and 4 kV zaps and the transistors' 2 kV zap |
| make setup | scripts/setup.sh |
| make test | what .ci/run runs after the set-up |

Every target runs the same decks and netlists as sign-off, through `signoff sim` on signoff/petal_clamp.toml. Runs land in build/signoff/.

The values of make hbm, ramp and selftest are checked by scripts/pick_corner.py before any simulation starts. A value outside the table below stops the target with a one-line message and a non-zero exit.

| Variable | Default | Takes |
|---|---|---|
| KV | 2 | above 0 and up to 8 kV |
| CORNER | tt | a process (tt, ss, ff) or a corner name (ss_hot) |
| TEMP | the corner's own | -40 to 125 C |
| VDD | 5.5 | 2.7 to 5.5 V |
| TRISE | 1us | 10 ns to 1 ms, written as 500ns, 1us, 0.5u or 10us |
| SIGNOFF_SIM_ARGS | none | more options for `signoff sim` (-j 2, --out DIR) |

Without TEMP, a process with one corner runs at that corner, and ss, which has two, needs TEMP. With TEMP, the corner of that process nearest in temperature is taken, the hotter one on a tie, and run at TEMP. So ss at 27 C runs ss_cold's models and supplies at 27 C. make hbm sets the kv parameter of hbm2kv, and hbm4kv is left to its own row. The ramp bench scales its vdd18 edge, its 2 us of settling and its 2 ns time step with TRISE, so a run takes about as long at any TRISE. At the default 1 us the run is the one that false_trigger judges. make selftest also runs the 10 mismatch samples of the test rows at the chosen corner, which `SIGNOFF_SIM_ARGS="--samples 0"` leaves out.

## Model

model/petal_clamp.sv is a real-number SystemVerilog model of the clamp, simulated in Icarus with a fixed time step. It holds the fourth-order HBM network with the 10 pF board (or, in test mode, the tester's 3.3 V behind 10 ohm onto the domain's 1 nF), and four nodes: the rail, the clamp gate, kick and rc. The clamp, the trigger and the hold diode are EKV channels (subthreshold to saturation, with mobility and length modulation). The capacitance between the four nodes is a Maxwell matrix, whose gate terms follow the gate voltage from off to inverted, so the gate-drain coupling is in it, and whose rc terms follow the trigger's gate-source voltage, because the trigger's channel adds about 0.3 pF to rc once it inverts and a kick from the rail starts without it. The bleed, the sense divider, the keeper with its release, its lag and its own control keep_off, the injector, C_det's far plate with its driver and return, the comparator's trip and delay, the rail-sag detector's two thresholds and the source check's trip and delay complete it. The trips scale with the tester's vref, which settles toward the level that vref_sel asks for with a 50 ns time constant. A source resistance given as +r_source lifts the clamp's source and is what the source check sees. Each step solves the four nodes by linearised backward Euler, because the clamp's conductance makes the rail stiff.

The model has no parameter of its own. The model bench (benches/model/bench.py, a command bench of signoff/petal_clamp.toml) simulates the blocks at the corner through the netlists that signoff gives it (the slice's I-V over gate and drain and its capacitance, the trigger's I-V and RC, the far plate's step, the hold diode with its PNP, the bleed, the keeper's sweep and step, the small blocks' capacitance, the comparator, the rail-sag detector, the injector and the source check), fits the parameters for that run only (benches/measure/model_params.py), runs the model at 2 kV and 4 kV for 3 us, and runs the transistors' 2 kV zap itself.

| Figure | Row | Limit | tt (model bench, the sign-off run named under Results; `signoff sim signoff/petal_clamp.toml model --corner tt` gives the same) |
|---|---|---|---|
| peak_rail_error_v | model_agreement | at most 0.3 V | 0.069 V (model 3.258 V, extracted transistors 3.327 V) |
| peak_rail_model_v | model_peak_rail_2kv (own) | at most 6.0 V | 3.258 V |
| rail_after_1us_model_v | model_rail_settle (own) | at most 1.0 V | 0.0006 V |
| gate_rise_crossings_4kv | model_no_retrigger_4kv (stretch) | exactly 1 | 1 (peak rail 4.45 V on the model, 4.73 V on the transistors) |

The model bench takes 130 to 160 s a corner in that run. The model follows the peak and the held gate, and its rail falls more slowly than the transistors' between 50 and 150 ns, where the clamp is in triode and its channel fit is loosest (doc/model_2kv_tt.png). At 100 ns the model's rail is 1.35 V against the transistors' 0.96 V (model bench at tt, same run). The slice's drain-gate and gate-drain capacitances are taken apart, because in inversion the channel shares its charge with the drain (40 fF against 22 fF a slice at tt). With the two taken as one, the model's test-mode hold was 8.0 us.

The logic bench (benches/logic/bench.py, no corners) fits the model at tt the same way and runs rtl/selftest_ctrl.sv around it in test mode, one Icarus run for each part: a healthy clamp, an open clamp (no channel current), a slow hold (bleed and divider doubled), a fast hold (a tenth), a comparator that never falls, a kick that never reaches rc (C_det open), a source path of 1.65 ohm, a source check stuck high, a source check that cannot rise, an open keeper and a keeper stuck on. It checks the verdict, the phase that failed where the part has one to blame (settle for the stuck source check, the source check phase for the dead one, the keeper phase for the open keeper, none for the healthy part), the count against the model's own high time after the kick within one clock, and that no output is unknown once reset is applied. A keeper stuck on fails on the model already in the kick phase, because it holds the gate down while the trigger charges it, so only its failing is checked. The bench then runs the logic's own testbench with its stand-in comparator, tails and source check (77 cases). The bench takes about 13 minutes, mostly Icarus. In the logic bench of the sign-off run named under Results, the healthy part held for 6.81 us on the model (136 clocks) with the rail at 1.20 V and passed, and every other part failed the test, with failures = 0 and reset_unknowns = 0. The transistors hold for 6.16 us at tt (123 clocks), and their rail falls to 1.39 V.

## Planted faults

Each [[fault]] of signoff/petal_clamp.toml is a patch in tests/faults/ that `signoff run` applies to a copy of the project, and the named row must fail on that copy.

| Patch | Slip | Must fail |
|---|---|---|
| dead_trigger | the top wires the detector's kick pin to rc | clamp_fires |
| open_source_trunk | the clamp array's source trunk is left open in the top | test_pass |
| short_bleed | the bleed is drawn and entered at a tenth of its length (5.63 um fingers, l = 56) | model_rail_settle, on the model through its fitted bleed |
| fire_not_reset_gated | fire leaves the logic without the reset gate | the logic's testbench |
| c_det_open | the via that takes C_det's top plate to the rc bar is left out of the detector's layout (the schematic follows, so the open cell passes LVS) | test_pass |
| source_path_resistive | 1.65 ohm between the vssc pin and the VSS pad in the selftest bench, a poor bond | test_pass |
| keeper_open | the metal2 stub that joins Mpd's drain to the gate lane is left out of the hold's layout (the schematic follows, so the open cell passes LVS) | test_pass |
| source_check_stuck_low | the source of the source check's output pull-up is drawn on vss instead of vdd18, so source_high cannot rise (the schematic follows) | test_pass |
| slice_source_via | the slice's source columns lose their via3 (signoff/clamp_slice.toml) | LVS |

Under short_bleed the held gate lets go while the zap still has charge, and the model's rail rises again after the first microsecond.

## Logic flow

`make flow` runs scripts/flow.sh through `signoff sim`. The script takes rtl/selftest_ctrl.sv through the kit's stock OpenROAD flow on sky130hd, from synthesis (Yosys with its built-in slang front end) to the routed 6_final stage, on two cores. The flow's work folders are placed in the bench's run folder under orfs/, and nothing is written under $FLOW_HOME. flow/config.mk sets the design, and flow/constraint.sdc sets the 50 ns clock on clk and the 5 % derate, early and late, on every cell and net.

The flow repairs and times two corners in one run, slow (ss_100C_1v60) and fast (ff_n40C_1v95), with a hold margin of 0.1 ns. Port budgets count from the mean clock arrival at the registers, so the flow's own repair after the clock tree is skipped, and flow/post_cts.tcl reads the constraints again against the built tree before it repairs timing and legalises. start, rst_n and every output have an external delay of 10 ns (max) and 0 ns (min). sense_out and rail_low are asynchronous, and each enters a two-flip-flop synchroniser. In place of a clocked budget, each is held to 5 ns from its pin to its first stage, and its hold check is dropped.

| Figure | Limit | Value | Worst at |
|---|---|---|---|
| setup_slack_ns | at least 0 | 4.3745 ns | slow |
| hold_slack_ns | at least 0 | 0.1376 ns | fast |
| violations | at most 0 | 0 | |

The slacks come from an OpenROAD session of their own (flow/timing.tcl) on 6_final.odb with both corners loaded, the flow's extracted 6_final.spef and the constraints read again as after the tree. The session's check_setup must be clean. The worst setup slack is the 5 ns bound on the synchronisers' inputs, and every clocked path has more than 27 ns. violations adds up the detailed router's DRC report, the nets that break the antenna rule after the router's last repair, and the final report's max slew, max capacitance and max fanout violators. The figures come from `signoff sim signoff/petal_clamp.toml flow --corner tt -j 2`, which takes about a minute. The flow's own `make lvs` is not run, because it fails as installed on sky130hd, and neither is its KLayout DRC.

## Layout

Each block is drawn by one Magic script in layout/ from the kit's device generators, and has a configuration of its own in signoff/ that runs DRC (the KLayout deck and Magic's full rules), LVS and extraction, and one row on that block alone. `make layout` draws them into build/layout, and `make extract` extracts each through its configuration. The same `make test` run ends SIGNOFF PASS on all six.

| Block | Size, um | Area, um2 | Own row in signoff/BLOCK.toml, worst over the four corners (extracted, same `make test` run) |
|---|---|---|---|
| clamp_slice | 3.70 x 35.78 | 132.4 | slice_drive: 13.83 mA at ss_hot, at least 13.3 |
| detector | 211.86 x 94.81 | 20086 | detector_drive: 17.04 mA at ss_cold, at least 10 |
| hold | 50.60 x 82.54 | 4177 | hold_bleed: 7.01 us at ss_hot, 1 to 10 |
| injector | 31.57 x 42.90 | 1354 | injector_fire_delay: 15.52 ns at ss_hot, at most 20 |
| gate_sense | 173.30 x 152.57 | 26440 | gate_sense_trip: 0.556 V at ss_cold, 0.55 to 0.65 |
| source_sense | 95.08 x 86.73 | 8246 | source_sense_trip: 158.4 mV at ss_hot, 100 to 200 |

The detector grew from 2813 um2 with C_det doubled, the far plate's return, pull-up and filters, and then from 13226 um2 with the high-pass that lets a held step go (four 30 by 30 um MIMs and a 900 um res_high_po) and the diode that refers the pull-up's gate to vdd5. The hold grew from 3144 um2 with Mk's filter and then from 4156 um2 with keep_off's pull-down, the injector from 1131 um2 with its filters and the wider Mi and Mf, and gate_sense from 18693 um2 with its thick devices, cascodes and delays.

The clamp array is 100 slices in four rows of 25 at a 2.94 um pitch, 73.5 by 143.1 um, which scripts/gen_top.py types out from the slice's drawn pitch and strap widths. The images below are drawn by `$PYTHON_EXE scripts/plot_layout.py CELL` from the built GDS (the slice at 120 pixels wide, the others at 400).

| clamp_slice | detector | hold | injector | gate_sense | source_sense |
|---|---|---|---|---|---|
| ![clamp_slice](doc/layout_clamp_slice.png) | ![detector](doc/layout_detector.png) | ![hold](doc/layout_hold.png) | ![injector](doc/layout_injector.png) | ![gate_sense](doc/layout_gate_sense.png) | ![source_sense](doc/layout_source_sense.png) |

## Curves

![2 kV zap at tt](doc/zap_2kv_tt.png)

The 2 kV zap at tt (hbm2kv): the trigger lifts kick and the clamp gate within the first nanosecond, the clamp carries the whole pulse, and the held gate is still near 1 V 3 us later while the rail has settled.

![self-test at tt](doc/selftest_tt.png)

The tester sequence at tt (selftest): step lifts C_det's far plate, which draws the tester's rail down by about 0.3 V, and its fall kicks the trigger open, so the clamp collapses the rail behind the tester's 10 ohm, rail_low rises while the rail is below V_sag, the gate decays through the bleed, and sense_out is high for 5.97 us (120 clocks). After the guard fire repeats the hold through the injector (6.88 us). sense_out and rail_low stay low through the settle, because the comparators hold them until they have settled. Both plots are drawn by `python3 scripts/plot_curves.py` (which needs matplotlib) from the raw files of the tt runs of hbm2kv and selftest in the same sign-off run (build/signoff/petal_clamp/spec/hbm2kv/tt/zap.raw and .../selftest/tt/selftest.raw). The datasheet adds the 4 kV zap, the model against the transistors, the 1 us ramp and the hold time at each corner, drawn from the same run.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block; spice/petal_clamp.spice is typed out by scripts/gen_top.py |
| rtl/ | the tester logic |
| model/ | the real-number model |
| flow/ | the OpenROAD flow's configuration, constraints and routed timing script for the tester logic |
| benches/ | ngspice decks; benches/blocks/ holds the blocks' own benches, benches/measure/ the figures' scripts, benches/include/ the HBM network and the logic's port cells that decks share |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | the measurement scripts' tests, the logic's testbench, cases and planted faults |
| layout/ | one Magic script a drawn block |
| doc/ | the datasheet, the design review, the design failures, the corner crossings, the source path sweep and the plots; doc/attempts/ holds the records of the attempts on the rows judged out of reach |
| scripts/setup.sh, requirements.txt | the set-up that installs the system and Python packages |
