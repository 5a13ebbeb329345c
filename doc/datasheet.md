# petal-clamp datasheet

petal-clamp is the supply ESD power clamp of the 5 V stimulator and charger domain (vdd5) of a wearable medical chip on SKY130. It holds vdd5 under 6.0 V during a 2 kV human-body-model (HBM) zap, stays off on any supply ramp of 1 us or slower, and has a test mode that the production tester fires to show that the clamp conducts. You place it beside the pads as a hard block, with its tester logic (selftest_ctrl) in the 1.8 V domain.

## How it works

The clamp is a two-stage RC-triggered circuit with a peak-hold gate, so it needs no inverter chain and no latch.

A zap lifts vdd5 faster than the RC discriminator can follow. R_det (res_high_po, about 12 kohm) and C_det (a 30 by 30 um cap_mim_m3_1 of about 1.8 pF) set a time constant near 30 ns, so the rc node lags the rail and the PMOS trigger Mt (pfet_g5v0d10v5, 400 um at L = 0.5 um) opens. Mt drives the kick node, and the diode-connected PMOS Mh (pfet_g5v0d10v5, 400 um) passes that charge onto the clamp gate. When the rail collapses, Mh turns off and holds the charge on the gate. A res_high_po bleed of about 520 kohm, in parallel with the comparator's 2.4 Mohm divider, lets the gate decay over microseconds, which keeps the clamp on for the whole HBM pulse. Mh's n-well reaches the gate through R_well (about 100 kohm), so the well follows kick and the channel, not the source junction, carries the charge.

The clamp itself is 6 mm of nfet_g5v0d10v5 at L = 0.5 um, built as 100 slices of one finger pair each (two 30 um fingers) in four rows of 25. Each slice has its own p+ guard ring. The drains are on vdd5, the sources on vssc and the bodies on vss. The slices are joined by metal straps (vdd5 on metal5, vssc on metal4, the gate on metal3), and each row is fed at its centre from a trunk that runs from the pins midway up the array.

On a slow supply ramp rc follows the rail, so the trigger stays off. The clamp's own gate-drain capacitance still couples about 8 uA onto its gate on a 1 us ramp (an estimate of the Design review, D1), and the bleed alone would let the gate rise past the clamp's threshold. The gate keeper Mpd (nfet_g5v0d10v5, W/L = 10) holds the gate near vss. Its gate, keep, follows vdd5 through R_keep (about 1 Mohm) about 20 ns late, and a 10 kohm res_high_po in its source caps its current near 0.4 mA, so the trigger always outpulls it. In a zap the held gate turns on Mr, which pulls keep low whenever the gate is above about 0.7 V, so the keeper releases and does not drain a held gate. Mr has no pull-up on the gate, so the held gate still decays through the bleed.

In test mode the tester logic raises sense_en and keep_off first. sense_en enables the comparator, the rail-sag detector and the source check, and keep_off turns on Mk, which pulls keep low so that the bleed alone sets the hold. The logic then raises step for ten clocks. step reaches the thick NMOS Ms through a high-pass of about 7.2 pF and 820 kohm (a time constant of 5 to 8 us) and the 8 kohm filter. Ms sinks a bounded current through a small diode-connected PMOS from vdd5, which sets the gate of the pull-up Mu a fixed voltage below vdd5, and Mu lifts C_det's far plate (plate) to about three quarters of the rail against its return of about 71 ohm. Because Mu's gate follows vdd5, a zap during the up phase does not drive Mu harder, and the plate and rc do not follow the zap's edge. Ms is 17 um wide, so that it still pulls Mu's gate well below vdd5 when the logic's port cell holds step at its lowest level. When step falls, Mu lets go and the plate returns to vss within a few nanoseconds, so C_det kicks rc below the rail and the trigger charges the clamp gate as in a zap. A step left high by a stopped clock decays through the high-pass, so Mu lets go by itself within 10 us and the plate sinks back too slowly to move rc. After that hold and a guard, the logic raises fire for two clocks. The fire injector pulls rc low through Mi and Mf (nfet_g5v0d10v5, 20 um and 40 um). Mi is driven from fire through a 1.8 V to 5 V cross-coupled level shifter (fire_hv), and Mf is gated by fire itself through 50 kohm, so the injector conducts only while the 1.8 V domain drives fire high, whatever state the shifter powered up in. Res_high_po pull-downs of about 100 kohm hold an undriven fire, step or keep_off low. Each time the clamp fires against the tester's 3.3 V supply behind 10 ohm, and the held gate decays through the bleed. The last phase lowers keep_off and fires again, so that the keeper drains the gate once Mr has released it.

The gate-sense comparator runs from vdd18. A res_high_po divider of eight 300 kohm units puts a quarter of the gate on one input of a pfet_01v8 pair, and vref (0.15 V) is on the other, so sense_out is high while the gate is above about 0.6 V. Beside it, the rail-sag detector divides vdd5 by fifteen and compares the tap with the same vref on a thick-oxide pair, so rail_low is high while vdd5 is below V_sag. V_sag is 2.25 V less the drop of the divider's foot switch and follows no device threshold. A clamp that conducts pulls the tester's supply well below V_sag, so rail_low shows that the clamp carries current and not only that its gate holds charge. With sense_en low the divider's foot is open and draws no current from vdd5, and sense_out and rail_low are held low.

The tester logic, selftest_ctrl, is synthesised on sky130_fd_sc_hd and clocked at 20 MHz. It takes sense_out, rail_low and source_high through two-flip-flop synchronisers, asks the tester for each vref level through vref_sel, counts the comparator's high time in 50 ns clocks and returns done, pass, failed_phase and an 8-bit count. Its sequence and pass rule are given under Self-test procedure.

## Block diagram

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

The block and the tester logic are connected as below in test mode.

```
 tester 3.3 V ── 10 ohm ──┬── vdd5          petal_clamp          selftest_ctrl
                    1 nF ─┘                                      (vdd18 domain)
 tester vref ──── 1 kohm ──── vref          sense_en  ◄───────── sense_en
      ▲                                     keep_off  ◄───────── keep_off
      └───────────────────────────────────────────────────────── vref_sel[1:0]
                                            step      ◄───────── step
                                            fire      ◄───────── fire             ◄── clk (20 MHz)
 1.8 V supply ─────────────── vdd18         sense_out ─────────► sense_out        ◄── rst_n, start
 VSS pad ──┬───────────────── vss           rail_low  ─────────► rail_low         ──► done, pass
           └── strap ──────── vssc          source_high ───────► source_high      ──► failed_phase[2:0], count[7:0]
```

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd5 | supply | 2.7 to 5.5 V | protected rail and clamp drain |
| vss | ground | | substrate, every body, the small blocks |
| vssc | ground | | clamp sources only, joined to vss at the VSS pad outside the block |
| vdd18 | supply | 1.8 V | level shifter's input stage, comparator and rail-sag detector |
| fire | input | 1.8 V | fire request from the tester logic, pulled low inside the block |
| step | input | 1.8 V | test kick from the tester logic: high lifts C_det's far plate, the fall kicks rc below the rail; pulled low inside the block |
| sense_en | input | 1.8 V | selects test mode, which enables the comparator, the rail-sag detector and the source check |
| vref | input | analog | reference from the tester, 0.15 V nominal, 0.05 V and -0.1 V in two steps of the self-test |
| sense_out | output | 1.8 V | high while sense_en is high and the clamp gate is above four times vref, low whenever sense_en is low |
| rail_low | output | 1.8 V | high while sense_en is high and vdd5 is below V_sag, low whenever sense_en is low |
| source_high | output | 1.8 V | high while sense_en is high and vssc at the pin is more than vref above vss, low whenever sense_en is low |
| keep_off | input | 1.8 V | high switches the gate keeper off, for the self-test's holds; pulled low inside the block, so the keeper is on whenever the pin is low or undriven |

The tester logic has these ports.

| Port | Direction | Function |
|---|---|---|
| clk | input | 20 MHz clock from the tester |
| rst_n | input | asynchronous reset, active low, which also gates step and fire, so both are low in reset and at power-up |
| start | input | a rising edge, sampled on clk, begins one test |
| sense_out | input | from the comparator, through a two-flip-flop synchroniser |
| rail_low | input | from the rail-sag detector, through a two-flip-flop synchroniser |
| source_high | input | from the source check, through a two-flip-flop synchroniser |
| sense_en | output | to the block, high from the start of a test until done |
| keep_off | output | to the block, high from the start of a test until the keeper phase |
| step | output | to the block, high for ten clocks in the kick phase |
| fire | output | to the block, high for two clocks in the fire phase and two in the keeper phase |
| vref_sel[1:0] | output | to the tester, the vref level that the next clocks need (0 for 0.15 V, 1 for 0.05 V, 2 for -0.1 V) |
| done | output | the result is valid |
| pass | output | 1 if the test passed, valid while done is high |
| failed_phase[2:0] | output | the phase in which the test failed, 0 if it passed, valid while done is high (see On a fail) |
| count[7:0] | output | the kick phase's comparator high time in clocks, saturating at 255 |

### Pins and supplies

No top cell of the whole clamp is drawn. You receive six drawn cells and the top netlist, spice/petal_clamp.spice, which scripts/gen_top.py types out from the drawn slice's pitch and strap widths. The ports of each cell are labelled on these layers.

| Cell | Ports and layers |
|---|---|
| clamp_slice | vdd5 on metal5, vssc on metal4, gate on metal3, vss on metal1 of the ring |
| detector | vdd5, rc, kick and step on metal2, vss on metal1 (plate, C_det's far plate, is labelled on metal3 for probing) |
| hold | vdd5, kick, well and keep_off on metal2, gate on metal3, vss on metal1 |
| injector | fire, rc, vdd5, vdd18 and vss on metal1 |
| gate_sense | every port on metal3 |
| source_sense | every port on metal3 |

The array is assembled from slices at a 2.94 um pitch, four rows of 25, with the vdd5 strap 35.78 um wide on metal5, the vssc strap 30.14 um wide on metal4 and the gate strap 2 um wide on metal3. The vdd5, vssc and gate trunks enter midway up the array and feed each row at its centre, which is what the top netlist's strap ladders assume. Bring vdd5 and vssc to that point from the pads by the shortest path you can, because every resistance in the zap's path adds directly to the peak rail.

vdd18 may be off, on, rising after vdd5 or falling while vdd5 is up, also while step is high. The ramp bench covers each of these orders. Mf keeps the injector off in all of them, because it conducts only while fire is driven high, and the far plate's pull-up is on only while step is driven high, so losing vdd18 leaves the plate at vss.

Every 1.8 V input that gates a device on a 5 V node (fire, step, sense_en and keep_off) reaches that gate through a res_high_po with a MIM to vss, so that a zap moves the pin by no more than a few millivolts behind the logic's port cell. At ff_hot vdd18 is 1.98 V, the 1.8 V devices' limit, and the logic's port cells carry vdd18 itself, so any coupling onto a pin takes them a fraction of a millivolt past it (see Open items).

## Operating conditions

| Condition | Value | Notes |
|---|---|---|
| vdd5 | 2.7 to 5.5 V | the locked corners run 5.5 V, and the corner crossings add 2.7 V |
| vdd5 power-up ramp | 1 us or slower | faster ramps are not covered |
| Temperature | -40 to 125 C | |
| vdd18 | 1.8 V | the corners run 1.62 V (ss) and 1.98 V (ff) |
| Domain decoupling on vdd5 | 1 nF | as in the powered zap and self-test benches |
| Tester supply in test mode | 3.3 V through 10 ohm onto vdd5 | the rail-sag check depends on the 10 ohm |
| vref in test mode | 0.15 V through 1 kohm, and 0.05 V and -0.1 V as vref_sel asks | as the test-mode benches drive it |
| clk | 20 MHz (50 ns) | |
| fire, step, sense_en, keep_off | 1.8 V logic from selftest_ctrl | hold all four low outside test mode |
| Drive of the 1.8 V pins | sky130_fd_sc_hd__clkdlybuf4s15_1 on vdd18 | the cell that the flow places on each of selftest_ctrl's output ports; the benches drive fire, step, sense_en and keep_off through it and load sense_out, rail_low and source_high with it. with vdd18 at 1.62 V it holds step at about 1.53 V against the pin's 100 kohm pull-down and the high-pass, the lowest level in the benches (kick at ss_cold, clean-clone sign-off run of commit 3d72d44) |
| Zap | positive HBM on vdd5 to vss, 2 kV (4 kV stretch) | the benches use the fourth-order network of Verhaege et al. (100 pF, 1.5 kohm, 7.5 uH, 1 pF stray) with 10 pF of board at the pin |

## Electrical characteristics

Each figure in the table below is marked model, schematic or extracted, after the netlist that gave it. The sign-off run that gave the values is named under the table.

<!-- characteristics: begin -->
| Characteristic | Limit | tt | ss_cold | ss_hot | ff_hot | Unit | From |
|---|---|---|---|---|---|---|---|
| Share of the 2 kV zap's charge that leaves through the clamp, whole circuit on transistors at typical | at least 95 | 99.99 |  |  |  | % | extracted |
| Share of the 2 kV zap's charge that leaves through the clamp, transistors | at least 95 | 99.99 | 99.99 | 99.99 | 99.99 | % | extracted |
| Peak rail during a 2 kV HBM zap, extracted | at most 6 | 3.327 | 3.402 | 3.638 | 3.349 | V | extracted |
| Highest voltage across any two terminals of any 5 V device, over the peak rail, extracted | at most 1 | 1 | 1 | 1 | 1 |  | extracted |
| Highest voltage across any two terminals of any 1.8 V device during the zap, extracted | at most 1.98 | 0.5231 | 0.5 | 0.6668 | 0.5881 | V | extracted |
| Rising crossings of half the peak clamp-gate voltage during the zap, transistors | exactly 1 | 1 | 1 | 1 | 1 |  | extracted |
| Highest rail voltage from 1 us after the zap to the end of the run, transistors | at most 1 | 0.001367 | 0.001285 | 0.00149 | 0.001466 | V | extracted |
| Peak clamp current for a 1 us supply ramp to 5.5 V, transistors | at most 100 | 24.43 | 24.3 | 32.03 | 48.46 | uA | extracted |
| Standby current from the 5.5 V rail, all blocks, schematic | at most 1 | 0.01164 |  |  |  | uA | extracted |
| Standby current from the 5.5 V rail, all blocks, schematic | at most 10 |  |  |  | 3.153 | uA | extracted |
| Pass bit of the tester sequence at 3.3 V through 10 ohms, transistors with the logic acting | at least 1 | 1 | 1 | 1 | 1 |  | extracted |
| Comparator high time after the test stimulus (the kick), transistors | 1 to 10 | 6.161 | 6.095 | 7.274 | 5.698 | us | extracted |
| Difference between the logic's count and the transistors' hold time, in 50 ns clocks | at most 1 | 0.2114 | 0.09374 | 0.5252 | 0.04014 | clocks | extracted |
| Comparator high time after the test stimulus (the kick), fixed-seed mismatch at typical | 1 to 10 | 6.09 to 6.271 |  |  |  | us | extracted |
| Count against transistors, fixed-seed mismatch at typical | at most 1 | 0.5875 |  |  |  | clocks | extracted |
| real-number model against the extracted transistors, peak rail at 2 kV | at most 0.3 | 0.069 | 0.0187 | 0.068 | 0.0281 | V | model against extracted |
| Failed checks of the self-checking bench around the model | at most 0 | 0 |  |  |  |  | logic in Icarus, around the model |
| Unknown outputs after reset in Icarus | at most 0 | 0 |  |  |  |  | logic in Icarus, around the model |
| Worst setup slack at the slow and fast corners with a 5% derate, routed | at least 0 | 4.381 |  |  |  | ns | routed logic |
| Worst hold slack at the slow and fast corners with a 5% derate, routed | at least 0 | 0.1346 |  |  |  | ns | routed logic |
| Routing and DRC violations of the routed logic | at most 0 | 0 |  |  |  |  | routed logic |
| Peak rail during a 4 kV HBM zap, extracted (stretch) | at most 7 | 4.729 | 4.683 | 5.294 | 4.972 | V | extracted |
| Rising crossings of half the peak clamp gate on the model at 4 kV (stretch) | exactly 1 | 1 | 1 | 1 | 1 |  | model |
| source_high's rise after the logic asks for the check reference (-0.1 V), clamp off | at most 1400 | 176.6 | 210.3 | 251.4 | 276.9 | ns | extracted |
| Comparator high time under the low reference (0.05 V) after the fire phase's hold, keeper off | at least 2 | 5.044 | 5.116 | 6.081 | 5.191 | us | extracted |
| Comparator high time under the low reference (0.05 V) after the keeper phase's hold, keeper on | at most 0.8 | 0.0004791 | 0.0004102 | 0.0008633 | 0.001005 | us | extracted |
| Pass bit of the tester sequence, fixed-seed mismatch at typical | at least 1 | 1 |  |  |  |  | extracted |
| Pass bit of the tester sequence with vdd18 at 1.62 V, typical transistors at 27 C and fast at 125 C | at least 1 | 1 |  |  | 1 |  | extracted |
| Comparator high time after the kick with vdd18 at 1.62 V, typical transistors at 27 C and fast at 125 C | 1 to 10 | 5.689 |  |  | 5.191 | us | extracted |
| The logic's count against the transistors with vdd18 at 1.62 V, typical transistors at 27 C and fast at 125 C | at most 1 | 0.2247 |  |  | 0.1881 | clocks | extracted |
| Pass bit of the tester sequence on fast transistors with low passives at -40 C, vdd18 at 1.62 V | at least 1 |  |  |  | 1 |  | extracted |
| Comparator high time after the kick on fast transistors with low passives at -40 C, vdd18 at 1.62 V | 1 to 10 |  |  |  | 4.264 | us | extracted |
| The logic's count against the transistors on fast transistors with low passives at -40 C, vdd18 at 1.62 V | at most 1 |  |  |  | 0.2752 | clocks | extracted |
| Pass bit of the tester sequence, fixed-seed mismatch at ss_cold and ss_hot | at least 1 |  | 1 | 1 |  |  | extracted |
| Comparator high time after the kick, fixed-seed mismatch at ss_cold and ss_hot | 1 to 10 |  | 6.01 to 6.132 | 7.221 to 7.323 |  | us | extracted |
| The logic's count against the transistors, fixed-seed mismatch at ss_cold and ss_hot | at most 1 |  | 0.9274 | 0.5793 |  | clocks | extracted |
| Clamp gate's peak after step falls, the logic's port cells on the pins, tester at 3.3 V through 10 ohm onto 1 nF, sense_en high, fire low | at least 1.2 | 1.48 | 1.457 | 1.518 | 1.398 | V | extracted |
| Lowest rail after step falls, in the same case | at most 1.8 | 1.36 | 1.663 | 1.399 | 1.394 | V | extracted |
| Clamp gate's peak after step falls with vdd18 at 1.62 V, typical transistors at 27 C and fast at 125 C | at least 1.2 | 1.39 |  |  | 1.298 | V | extracted |
| Lowest rail after step falls with vdd18 at 1.62 V, typical transistors at 27 C and fast at 125 C | at most 1.8 | 1.637 |  |  | 1.662 | V | extracted |
| Clamp gate's peak after step falls on fast transistors with low passives at -40 C, vdd18 at 1.62 V | at least 1.2 |  |  |  | 1.221 | V | extracted |
| Lowest rail after step falls on fast transistors with low passives at -40 C, vdd18 at 1.62 V (unmet, see open items) | at most 1.8 |  |  |  | 2.014 | V | extracted |
| Clamp gate falling from 0.6 to 0.2 V after fire, keep_off high, tester at 3.3 V through 10 ohm onto 1 nF, sense_en high | at least 2.5 | 5.167 | 5.216 | 6.156 | 5.318 | us | extracted |
| Clamp gate falling from 0.6 to 0.2 V after fire, keep_off low, tester at 3.3 V through 10 ohm onto 1 nF, sense_en high | at most 0.5 | 0.1303 | 0.1289 | 0.1623 | 0.1468 | us | extracted |
| Peak clamp current on the ramp bench's cases with step high from the logic on vdd18 (1) or left open (2) | at most 100 | 24.43 | 24.3 | 32.03 | 48.46 | uA | extracted |
| C_det's far plate at the end of every ramp case in which vdd18 ends off, step held low, high from vdd18 or open | at most 0.05 | 7.149e-08 | 7.179e-08 | 1.457e-07 | 4.483e-07 | V | extracted |
| Highest vdd5 current from 10 us after step rises to 50 us, step held high, vdd5 at 5.5 V through 1 ohm, sense_en high (1) or low (0) | at most 100 | 11.27 | 9.192 | 12.18 | 15.96 | uA | extracted |
| Peak clamp current over the 50 us with step held high, sense_en high (1) or low (0) | at most 100 | 29.66 | 9.814 | 24.25 | 22.91 | uA | extracted |
| Standby current from the 5.5 V rail with the 1.8 V domain off | at most 1 | 0.01185 |  |  |  | uA | extracted |
| Standby current from the 5.5 V rail with the 1.8 V domain off | at most 10 |  |  |  | 3.153 | uA | extracted |
| Peak current of the bench's HBM network into a short at 2 kV | 1.2 to 1.48 | 1.273 |  |  |  | A | tester network |
| 10 to 90 % rise of the network's current into a short | 2 to 10 | 7.414 |  |  |  | ns | tester network |
| Decay of the network's current into a short, from its peak to 36.8 % | 130 to 170 | 147 |  |  |  | ns | tester network |
| Current through the injector on a vdd5 ramp with vdd18 off, fixed-seed mismatch at typical | at most 1 | 0.06741 |  |  |  | uA | extracted |
| Comparator offset referred to the divider tap, fixed-seed mismatch at typical | -5 to 5 | -4.086 to 2.496 |  |  |  | mV | extracted |
| Peak rail for a 2 kV and a 4 kV zap on vdd5 held at 5.5 V through 10 ohm and 100 nH, with the domain's 1 nF | at most 8 | 7.642 | 7.757 | 7.75 | 7.555 | V | extracted |
| Share of the zap's charge that the clamp carries on the powered rail, to its source and body, less what the supply delivers | at least 95 | 100 | 99.96 | 100 | 100 | % | extracted |
| Rising crossings of half the peak clamp gate in the 10 us after a zap on the powered rail | exactly 1 | 1 | 1 | 1 | 1 |  | extracted |
| Worst voltage across two terminals of a 1.8 V device, the logic's port cells included, in a 2 kV and a 4 kV zap on the powered rail with vdd18 up and sense_en and keep_off low (up_phase 0), and 200 ns into the kick's up phase on the tester's 3.3 V (up_phase 1) (unmet, see open items) | at most 1.98 | 1.914 | 1.761 | 1.803 | 2.018 | V | extracted |
| Peak rail for a 2 kV zap 200 ns after step rises, tester at 3.3 V through 10 ohm onto 1 nF, sense_en high | at most 8 | 7.76 | 7.189 | 6.936 | 7.652 | V | extracted |
| Highest voltage across any two terminals of any 5 V device over the peak rail, in the same zap | at most 1 | 1 | 1 | 1 | 1 |  | extracted |
| Worst voltage across two terminals of the block's own 1.8 V devices in the zaps of powered_stress_1v8, 50 mV under the specification's 1.98 V | at most 1.93 | 1.914 | 1.462 | 1.803 | 1.486 | V | extracted |
| Worst voltage across two terminals of the block's own 1.8 V devices with vdd5 and the gate at 7 V and sense_en low, 50 mV under the specification's 1.98 V | at most 1.93 | 1.75 | 1.75 | 1.75 | 1.75 | V | extracted |
| Peak rail for a 2 kV zap on the unpowered rail with the domain's 1 nF | at most 6 | 3.451 | 3.501 | 3.779 | 3.46 | V | extracted |
| Share of the 2 kV zap's charge that the clamp carries on the unpowered rail with the domain's 1 nF | at least 95 | 100 | 100 | 100 | 100 | % | extracted |
| Rising crossings of half the peak clamp gate after a 2 kV zap on the unpowered rail with the domain's 1 nF | exactly 1 | 1 | 1 | 1 | 1 |  | extracted |
| The logic passes a healthy stand-in comparator inside ngspice | at least 1 | 1 | 1 | 1 | 1 |  | logic in ngspice |
| Fire rising to rc below vdd5 - 1.5 V, with the 3.3 V tester supply and the detector as load | at most 20 | 10.75 | 14.08 | 15.69 | 8.842 | ns | extracted |
| Worst voltage between fire, vdd18 and vss while the injector fires in test mode, the stress on the 1.8 V cell that drives fire | at most 1.98 | 1.8 | 1.62 | 1.62 | 1.98 | V | extracted |
| The injector's share of the standby current from vdd5 at 5.5 V | at most 0.3 | 4.294e-05 | 2.518e-05 | 0.001585 | 0.006493 | uA | extracted |
| Current into the injector's rc pin on a 1 ns edge to 6 V with vdd18 floating | at most 100 | 14.3 | 13.81 | 13.43 | 16.65 | uA | extracted |
| vdd18 current of the comparator with sense_en low | at most 10 | 0.04312 | 0.03237 | 0.5223 | 1.881 | nA | extracted |
| sense_out with sense_en low and the gate at 1.3 V | at most 0.1 | 2.356e-09 | 2.181e-09 | 9.378e-09 | 3.047e-08 | V | extracted |
| Worst voltage across two terminals of a 1.8 V device with the gate at 7 V and vdd18 floating | at most 1.98 | 1.725 | 1.751 | 1.822 | 1.709 | V | extracted |
| sense_en rising to sense_out's last fall, with the gate held low by the bleed and vdd5 at the tester's 3.3 V | at most 1850 | 0 | 0 | 0 | 0 | ns | extracted |
| sense_out after sense_en rises, with the gate held low by the bleed and vdd5 at the tester's 3.3 V | at most 0.1 | 5.61e-05 | 0.0001483 | 1.986e-05 | 8.736e-05 | V | extracted |
| sense_en rising to the first moment sense_out follows the gate: the outputs' release, the comparator's last wrong decision with the gate low, and sense_out's rise with the gate at 1.3 V, whichever is last | at most 1850 | 993.8 | 1517 | 1340 | 772.8 | ns | extracted |
| rail_low after sense_en rises with vdd5 at the tester's 3.3 V | at most 0.1 | 0.0004771 | 0.0003295 | 0.0004904 | 0.0006385 | V | extracted |
| Clamp gate at which sense_out falls and rises, vref at 0.05 V, the gate swept between 0.3 and 0.1 V at 10 mV/us | 0.19 to 0.21 | 0.1957 to 0.2025 | 0.1921 to 0.2021 | 0.1948 to 0.2036 | 0.1994 to 0.2089 | V | extracted |
| Vref stepping from 0.15 to -0.1 V through 1 kohm to sense_out rising, the gate held at vss through 1 kohm | at most 1000 | 104.1 | 99.97 | 220.8 | 266.5 | ns | extracted |
| Vref stepping from 0.15 to -0.1 V through 1 kohm to source_high rising, vssc at vss | at most 1000 | 118.7 | 153.8 | 199.1 | 219.2 | ns | extracted |
| Vref returning from -0.1 to 0.15 V to source_high falling, vssc at vss | at most 1000 | 55.18 | 152.7 | 74.44 | 48.56 | ns | extracted |
| Highest rail_low while vref steps to -0.1 V and back, vdd5 at the tester's 3.3 V | at most 0.1 | 9.164e-05 | 0.0001053 | 0.0001699 | 0.0001162 | V | extracted |
| vdd5 at which rail_low rises on the falling sweep and falls on the rising one, fixed-seed mismatch at every corner | 1.8 to 2.6 | 2.067 to 2.422 | 2.042 to 2.465 | 2.022 to 2.427 | 2.064 to 2.393 | V | extracted |
| vdd5 stepping across V_sag, either way, to rail_low crossing half of vdd18 | at most 200 | 118.6 | 159.3 | 165 | 99.46 | ns | extracted |
| vdd5 current of the block with sense_en low and vdd5 at 7 V, vdd18 floating or on | at most 10 | 0.2134 | 0.1499 | 0.8911 | 1.439 | nA | extracted |
| Worst voltage across two terminals of a 1.8 V device with vdd5 and the gate at 7 V and sense_en low, vdd18 floating or on (unmet, see open items) | at most 1.98 | 1.8 | 1.75 | 1.75 | 1.9802 | V | extracted |
| Largest excursion of the sense_en pin, driven low by a sky130_fd_sc_hd__clkdlybuf4s15_1 on vdd18, with vdd5 and the gate stepping to 7 V | at most 5 | 0.5087 | 0.4809 | 0.6974 | 0.6061 | mV | extracted |
| rail_low with vdd5 off, vdd18 on and sense_en low | at most 0.1 | 7.322e-09 | 7.118e-09 | 2.983e-08 | 9.045e-08 | V | extracted |
| Vssc at which source_high rises on the rising sweep and falls on the falling one, vref at 0.15 V | 100 to 200 | 143 to 156.8 | 140.4 to 158.1 | 141.3 to 158.4 | 143.8 to 157.3 | mV | extracted |
| The same trips, fixed-seed mismatch at typical | 100 to 200 | 139.2 to 163.5 |  |  |  | mV | extracted |
| Middle of the two trips less vref, fixed-seed mismatch at typical | -25 to 25 | -9.592 to 11.32 |  |  |  | mV | extracted |
| Edges of source_high over the slow sweep up and back, one each way | exactly 2 | 2 | 2 | 2 | 2 |  | extracted |
| Vssc stepping from 0.1 to 0.2 V or back to source_high crossing half of vdd18, the worse edge | at most 250 | 114.3 | 172.2 | 158.7 | 109.3 | ns | extracted |
| vdd18 current of the block with sense_en low | at most 10 | 0.0232 | 0.01726 | 0.2295 | 0.8695 | nA | extracted |
| source_high with sense_en low and vssc at 0.4 V | at most 0.1 | 7.322e-09 | 7.118e-09 | 2.983e-08 | 9.045e-08 | V | extracted |
| Highest source_high after sense_en rises, vssc at vss | at most 0.1 | 0.0002623 | 0.000141 | 0.0001729 | 0.0003253 | V | extracted |
| sense_en rising to source_high rising, vssc held at 0.3 V | at most 1000 | 346.2 | 563.8 | 463.4 | 261.8 | ns | extracted |
| Worst voltage across two terminals of the block's devices with vssc stepping to 5 V in 1 ns, vdd18 floating or on with sense_en low | at most 5.5 | 5 | 5 | 5.002 | 5.004 | V | extracted |
| sense_en and source_high beyond the 1.8 V rails in the same step with vdd18 on, the stress that the logic's cells see | at most 5 | 0.005547 | 0.006173 | 0.00953 | 0.003317 | mV | extracted |
| Fire held low by the logic's cell while the powered rail steps from 5.5 to 8 V in 1 ns | at most 5 | 2.612 | 2.412 | 3.323 | 3.081 | mV | extracted |
| Peak rail during a 2 kV zap on the real-number model | at most 6 | 3.258 | 3.421 | 3.57 | 3.321 | V | model |
| Highest rail from 1 us to 3 us after a 2 kV zap on the real-number model | at most 1 | 0.0006 | 0.0005 | 0.0012 | 0.0012 | V | model |

*Generated by scripts/datasheet_table.py from the clean-clone sign-off run of commit 3d72d44 (make test under .ci/run, empty HOME). Each figure is the worst at that corner over its cases and samples, or their span for a row with two limits.*
<!-- characteristics: end -->

## Curves

Every curve is drawn by `python3 scripts/plot_curves.py` (which needs matplotlib) from the run folders of the same sign-off run as the table (`signoff run signoff/petal_clamp.toml` in the .ci/run of commit 3d72d44), with every block extracted from its layout. `signoff sim signoff/petal_clamp.toml BENCH --corner tt` leaves the same files for one bench.

![2 kV zap at tt](zap_2kv_tt.png)

The 2 kV zap (hbm2kv at tt, extracted). The trigger lifts kick and the clamp gate within the first nanosecond, the clamp carries the whole pulse, and the held gate is still near 1 V 3 us later while the rail has settled.

![4 kV zap at tt](zap_4kv_tt.png)

The 4 kV zap (hbm4kv at tt, extracted). The circuit is the same, and the rail peaks higher against the 7.0 V stretch row.

![model against transistors at 2 kV](model_2kv_tt.png)

The real-number model against the extracted transistors during the 2 kV zap (the model bench at tt). The model's parameters come from the block simulations of the same run.

![1 us ramp at tt](ramp_1us_tt.png)

A 1 us ramp of vdd5 to 5.5 V with vdd18 on (ramp at tt, extracted). rc follows the rail, so the trigger stays off, and the keeper holds the clamp gate near vss. Most of the small clamp current on a 1 us ramp is displacement current through the capacitance between the vdd5 and vssc straps, since the 10 us ramp gives a tenth of it.

![self-test at tt](selftest_tt.png)

The self-test sequence on transistors with the logic acting (selftest at tt, extracted). sense_out, rail_low and source_high stay low through the settle. vref then dips to -0.1 V, and source_high and sense_out answer it with the clamp off. While step is high the plate's current pulls the tester's rail down by about 0.3 V through its 10 ohm, and step's fall kicks the trigger open, so the clamp collapses the rail, rail_low rises while the rail is below V_sag, the gate decays through the bleed, and sense_out stays high for the hold time given under Reading count. After the guard, fire repeats the hold through the injector, and when sense_out falls vref drops to 0.05 V, so sense_out rises again until the gate has bled to 0.2 V. In the keeper phase keep_off is low, the keeper drains the gate as soon as Mr releases it near 0.8 V, and sense_out does not rise again under the low reference.

![hold time at each corner](hold_corners.png)

The comparator's high time after the kick (hold_us of the selftest bench) at each corner of the sign-off run, against the 1 to 10 us window.

### Layout

Each cell is drawn by one Magic script in layout/ from the kit's device generators, and the images are drawn by `scripts/plot_layout.py` from the built GDS. The sizes are those of the drawn cells. The array of 100 slices, as the top netlist assumes it, spans 73.5 by 143.1 um.

| Cell | Size, um | Area, um2 |
|---|---|---|
| clamp_slice | 3.70 x 35.78 | 132.4 |
| detector | 211.86 x 94.81 | 20086 |
| hold | 50.60 x 82.54 | 4177 |
| injector | 31.57 x 42.90 | 1354 |
| gate_sense | 173.30 x 152.57 | 26440 |
| source_sense | 95.08 x 86.73 | 8246 |

| clamp_slice | detector | hold | injector | gate_sense | source_sense |
|---|---|---|---|---|---|
| ![clamp_slice](layout_clamp_slice.png) | ![detector](layout_detector.png) | ![hold](layout_hold.png) | ![injector](layout_injector.png) | ![gate_sense](layout_gate_sense.png) | ![source_sense](layout_source_sense.png) |

## Self-test procedure

The self-test first shows that the source check can trip, then fires the clamp from the tester three times. It checks, on silicon, that the trigger opens through C_det, that the gate charges and holds for a time inside the window, that the comparator falls again, that the rail sags, which only a clamp that carries current can cause, that the clamp's source path to the VSS pad carries that current without lifting vssc, and that the keeper drains the gate once the gate has fallen below Mr's release. The first stimulus, the kick, passes through C_det exactly as a zap does, so a part whose C_det is open fails. The second fires the injector with the keeper off, so a dead injector or level shifter fails too. The third fires it again with the keeper on, so a part whose keeper is open fails.

### Set-up

Apply the supplies and inputs in this order, as the selftest bench does:

1. Connect the tester's 3.3 V supply to vdd5 through 10 ohm. The domain's 1 nF is the only other load that the bench places on vdd5, so keep the domain's own circuits idle.
2. Power vdd18 at 1.8 V.
3. Drive vref through 1 kohm at the level that vref_sel asks for (table below), starting at 0.15 V. vref must settle within 100 ns of a change of vref_sel. The bench settles it through 1 kohm onto 50 pF, a time constant of 50 ns.
4. Start the 20 MHz clock on clk.
5. Release rst_n.
6. Raise start. Change start and rst_n from the clk domain, away from the rising edge. The logic is timed for both arriving at most 10 ns after a rising edge of clk.

| vref_sel | vref | Used for |
|---|---|---|
| 0 | 0.15 V | the settle, the holds and the guards (the gate's trip at 0.6 V) |
| 1 | 0.05 V | the tail after the fire and keeper phases' holds (the gate's trip at 0.2 V, below Mr's release) |
| 2 | -0.1 V | the source check's own trip, with the clamp off |

vref sets every threshold: the gate's trip at four times vref, V_sag at about fifteen times vref and the source check's trip at vref.

### Sequence

The first rising edge of clk that sees start high after it was low, while the logic is idle or finished, begins the test. On that edge the logic clears count, done, pass and failed_phase and raises sense_en and keep_off. sense_en enables the comparator, the rail-sag detector and the source check, and keep_off switches the keeper off.

The logic then waits 40 clocks (2 us) for the comparators to settle. The comparators hold sense_out, rail_low and source_high low until they have settled, 0.77 to 1.52 us (comparator_enable_valid, extracted, at the four corners of the clean-clone sign-off run of commit 3d72d44) after sense_en rises, so the logic's 2 us covers it.

The source check phase follows. The logic sets vref_sel to 2, so vref goes below vss. The clamp is off and vssc sits at vss, so vssc is now more than vref above vss and source_high rises (sense_out rises too, because the gate is above four times vref). The logic waits up to 32 clocks for the synchronised source_high, then returns vref_sel to 0 and waits 40 clocks for all three flags to fall. source_high rises 177 to 277 ns after vref_sel changes (selftest in the clean-clone sign-off run of commit 3d72d44).

The kick phase follows. The logic raises step for 10 clocks (500 ns), which lifts C_det's far plate to about three quarters of the rail, and drops it. The plate falls back to vss through its return within a few nanoseconds, C_det kicks rc below the rail, and the trigger charges the clamp gate. The logic counts every clock on which the synchronised sense_out is high and waits for it to fall. After the fall it waits 40 more clocks (the guard).

The fire phase follows at once. The logic raises fire for two clocks, the injector pulls rc low, and the logic times the hold. When sense_out falls it sets vref_sel to 1, so the comparator trips at 0.2 V on the gate and sense_out rises again while the gate bleeds from 0.6 V down to 0.2 V. The logic counts that tail until sense_out falls, or for 16 clocks if it never rises, then returns vref_sel to 0 and waits out the guard. With the keeper off the tail is the bleed's time constant times ln 3, 5.04 to 6.08 us over the four corners (selftest in the clean-clone sign-off run of commit 3d72d44).

The keeper phase follows. The logic lowers keep_off, waits 20 clocks, checks that all three flags are low, and fires the injector again. The hold, the tail and the guard are timed as in the fire phase. With the keeper on, Mr lets keep rise as soon as the gate has fallen below an NMOS threshold (0.61 V at ff_hot to 0.95 V at ss_cold), and the keeper then drains the gate within tens of nanoseconds, so under the low reference the comparator does not rise again. The keeper phase's tail is under 1.1 ns of high time at every corner (selftest in the clean-clone sign-off run of commit 3d72d44).

Then the logic raises done, lowers sense_en and keep_off, and sets pass and failed_phase. The whole test takes about 37 us from start to done at tt and 42 us at ss_hot (selftest in the clean-clone sign-off run of commit 3d72d44).

### Pass rule

pass is 1 only if every condition below holds. The windows are timed on the synchronised signals, which trail the pins by two clocks. Each of the three firing phases is judged on its own, from the fall of step or the rise of fire.

| Check | Condition |
|---|---|
| settle | sense_out, rail_low and source_high are all low on the 40th clock after sense_en rises |
| source check | source_high is high on one of the 32 clocks with vref_sel at 2, and all three flags are low 40 clocks after vref_sel returns to 0 |
| rise | sense_out is high on one of the 18 clock edges after the stimulus (16 clocks at the pin) |
| sag | rail_low is high on one of the same 18 clock edges |
| source | source_high is never high on a clock on which rail_low is high |
| fall | sense_out falls before the phase's count reaches 255 |
| hold | the phase's count is 20 to 200 clocks (1 to 10 us) |
| tail, keeper off | the fire phase's tail is at least 40 clocks (2 us) |
| arm | all three flags are low at the end of the keeper phase's 20 clocks |
| tail, keeper on | the keeper phase's tail is at most 16 clocks (0.8 us) and ends before the count reaches 255 |
| guard | sense_out does not rise again within 40 clocks of its fall, or of the tail's end |

Any failed check ends the test at once with pass low, and failed_phase names the phase in which it failed.

The source check compares vssc at the block's pin with vss while the clamp carries the tester's current and trips when vssc is more than vref above vss (0.140 to 0.158 V over the four corners, source_sense_trip, extracted, in the sign-off run of commit 3d72d44). The resistance between the vssc pin and the VSS pad that the test fails was swept with `make rsource-sweep`, which runs the whole test on the transistors at tt and ss_hot (doc/rsource_sweep.md). The smallest resistance that fails is 0.9 ohm at both corners, and 0.8 ohm still passes (runs of commit 0f03124, on the blocks before Ms was widened, not run again since). The test fails 0.9 and 1.0 ohm in the fire phase and 1.5 ohm and more already in the kick phase. 0.9 ohm lies well under the 1.65 ohm that takes a 2 kV zap to 6.0 V at ss_hot (hbm2kv at ss_hot with that resistance in series with the pin gives 6.02 V, ``signoff sim`` while building). The check sees only the path from the vssc pin to the VSS pad. A bond or a trace shared by vss and vssc moves both, so it is seen only through the sag.

### Reading count

count is the kick phase's comparator high time in 50 ns clocks, so the hold time is about count x 50 ns. On transistors at tt the hold is 6.16 us, a count of 123, and the fire phase's is 6.87 us (selftest in the clean-clone sign-off run of commit 3d72d44). Over the four corners the kick's hold is 5.70 to 7.27 us. count agrees with the transistors' hold time within one clock. count, pass and failed_phase stay valid until the next start.

### On a fail

| failed_phase | Phase | What it means |
|---|---|---|
| 0 | none | the test passed, or pass is low because done has not risen yet |
| 1 | settle | sense_out, rail_low or source_high was high at the end of the settle, because the gate is still held from an earlier test or zap, a comparator is stuck high, or vdd5 is below V_sag |
| 2 | source check | source_high did not rise under the check reference, so the source check or its output is dead or vref is wrong, or a flag stayed high after vref returned |
| 3 | kick | after the kick sense_out did not rise (C_det, its far plate's driver, the trigger, the hold diode or the comparator does not work), the rail did not sag, source_high rose while the rail was down (a resistive source path), the hold was outside 20 to 200 clocks, or sense_out rose again in the guard |
| 4 | fire | the same checks failed after fire (a dead injector or level shifter), or the tail under the low reference was shorter than 40 clocks, because the keeper does not switch off or the bleed is too fast |
| 5 | keeper | a flag was high at the end of the arm, the same checks failed after the second fire, or the tail was longer than 16 clocks, because the keeper does not drain the gate (an open keeper) |

Before you reject a part, check the set-up: the 3.3 V supply and its 10 ohm, vdd18, vref at each of its three levels and the clock. A stiffer supply or a missing resistor keeps the rail above V_sag, and every part then fails the sag check. An error in vref moves the count, the sag check and the source check together. Then wait at least 10 us, so that the gate has bled off, and raise start again. A new test can begin as soon as done is high. A part that fails again with a correct set-up has failed the self-test.

## Integration notes

Place the block beside the vdd5 and VSS pads, so that the trunks from the pads to the array are short and wide. The zap's full current flows in them (1.27 A peak at 2 kV into a short, hbm_short in the sign-off run), and the simulations place the pads at the block's pins.

Join vssc to vss at the VSS pad by a strap of its own to the pad, not through the core's ground grid. The benches take vssc straight to ground at the pad, so any resistance that you add between vssc and the pad adds to the peak rail, and zap current in the core grid would lift the core's ground. Note that vss also carries part of the zap current. On a powered rail the kit's model sends 17 to 27 % of the clamp's drain current to its body by impact ionisation, and that current leaves through vss (hbm_powered at the four corners, schematic).

Every 5 V PMOS well in the blocks sits inside an n+ ring and every NMOS group inside a p+ ring. When you place the detector, the hold and the injector beside the array, keep their 5 V PMOS wells at the kit's latch-up spacing from the clamp slices. Mh's source junction is the emitter of a vertical PNP that sends part of the trigger's charge into the substrate during a zap, and the clamp slices inject substrate current of their own.

Add no capacitance to the clamp gate. The gate is an internal node, but its trunk and straps run across the array, so keep other wiring off them. The gate's rise in the first nanosecond of a zap sets the peak rail, and the gate's capacitance sets the test-mode hold. Going from 5 to 6 mm of clamp moved the hold at tt from 5.80 to 6.66 us (selftest at tt, schematic gate_sense).

The benches give the domain 1 nF of decoupling. Unpowered, a 2 kV zap with that capacitor peaks at 3.47 to 3.79 V (hbm_powered, sign-off run). In test mode the gate's peak is set by a race between the trigger charging the gate and the clamp emptying that capacitor, so a domain with more decoupling changes the gate's peak, the sag and the hold from what was simulated.

On a powered rail the clamp cannot hold vdd5 to 6.0 V, because the trigger opens only after the rail has stepped by more than its threshold. A 2 or 4 kV zap on vdd5 held at 5.5 V through 10 ohm and 100 nH with the 1 nF peaks at 7.41 to 7.82 V against the project's own limit of 8.0 V (hbm_powered, sign-off run), and the clamp carries at least 99.97 % of the charge. After such a zap the held clamp goes on drawing current from the powered domain until the gate has bled off, which pulls the domain down by volts for several microseconds. No row judges the depth or length of that sag, so the circuits on the domain must tolerate it.

The self-test shows that the trigger opens, that the hold diode and bleed hold the gate for a time inside the window, and that the clamp conducts at least (3.3 V - V_sag)/10 ohm, which is 70 to 150 mA over the 1.8 to 2.6 V window that V_sag is held to. It does not show the rest:

- A clamp with one of its four rows open still sags the rail and passes.
- The 2 kV peak rail itself is not measured on silicon by the test.
- The injector pulls rc low directly, so the test does not show that the RC discriminator responds to a fast edge.
- The keeper phase shows that the keeper drains the gate once Mr has released it, so an open keeper fails, but it does not measure how low the keeper holds the gate on a fast supply ramp.
- The source check sees only the path from the vssc pin to the VSS pad. A bond or a trace shared by vss and vssc is seen only through the sag.

## Model

model/petal_clamp.sv is a real-number SystemVerilog model of the rail, the clamp gate, kick and rc. It contains:

- the fourth-order HBM network and the 10 pF board, or in test mode the tester's 3.3 V behind 10 ohm with the domain's 1 nF
- EKV channel currents for the clamp (100 slices), the trigger and the hold diode, which conducts one way only, with the share of the diode's current that reaches the gate
- R_det, the bleed and the divider as resistances
- the clamp slice's gate capacitance and its drain-gate capacitance as smooth off-to-on steps in the gate voltage, with the gate-drain capacitance apart (the two are not reciprocal in inversion), and the small blocks' capacitance matrix with the straps' capacitance from the top netlist
- the keeper as a first-order relaxation that releases above a gate voltage and is switched off by keep_off, and the injector's current
- the comparator as a trip voltage with a delay, and the rail-sag detector as a falling and a rising threshold, each scaled with the tester's vref, which follows vref_sel with a 50 ns time constant
- rc's capacitance and its coupling to kick as smooth off-to-on steps in the trigger's gate-source voltage, because the trigger's channel adds about 0.3 pF to rc once it inverts
- C_det's far plate in test mode, which follows step after a delay with one time constant, to a fitted share of the rail read at the end of the logic's 500 ns up phase, and kicks rc through C_det, while the rail carries the plate's current through the return
- the source check as a trip voltage with a delay on vssc, which is the clamp current times a source resistance given as +r_source (0 unless set), the clamp's source lifted by the same resistance

Its parameters come from block simulations that the model bench runs at each corner on the same netlists as the transistors: the slice's I-V and capacitance, the trigger's and hold diode's I-V, R_det, the far plate's level, delay, time constant, current and C_det from a step of the detector alone with the logic's port cell on step, the bleed, divider and keeper, the injector, the comparator's trip and delay, the rail-sag thresholds and the source check's trip and delay. At tt the clamp, trigger and hold channel fits give rms weighted errors of 0.119, 0.086 and 0.018 (model bench at tt in the sign-off run of commit 3d72d44). The nodes are advanced by linearised backward Euler at a fixed step, 20 ps in the model bench's zaps and 100 ps in test mode in the logic bench.

`make model-check` runs the model bench through `signoff sim` at every corner. The bench simulates the blocks, fits the parameters, zaps the model at 2 and 4 kV and zaps the extracted transistors at 2 kV. At tt the model's peak rail at 2 kV is 3.258 V against 3.327 V on the transistors, an error of 0.069 V against the specification's 0.3 V, and over the four corners the error is 0.019 to 0.069 V. The model's rail after 1 us stays at 0.0006 V, and at 4 kV the model peaks at 4.454 V against the transistors' 4.729 V in hbm4kv, with its gate crossing half its peak once (model bench in the sign-off run of commit 3d72d44, extracted). The logic bench runs the tester logic around the model in test mode, for a healthy part and for an open clamp, a slow hold, a fast hold, a comparator that never falls, a kick that never reaches rc (C_det open), a 1.65 ohm source path and a source check stuck high.

The model has known limits:

- It has no snapback and no junction breakdown, only channel currents.
- Its clamp fit is loosest in triode and subthreshold, because the fit weights currents under 0.1 mA by their absolute error. Between 50 and 150 ns of a 2 kV zap its rail falls more slowly than the transistors' (1.35 V against 0.96 V at 100 ns, model bench at tt, sign-off run), and a clamp whose gate has let go while the zap still has charge leaves the model's rail well above the transistors'.
- In test mode it holds the gate longer and sags the rail more than the transistors. The logic bench's healthy part gives a count of 136 (6.81 us) with the rail at 1.20 V (logic bench, sign-off run), where the transistors give 123 clocks (6.16 us) with the rail at 1.39 V (selftest at tt, sign-off run). The kick is a race between the trigger and the clamp emptying the rail, and the model's outcome moves by much more than the transistors' when the kick changes: before the trigger's channel capacitance on rc was modelled, the model's rail stayed at 2.12 V, above V_sag, for a plate lift 3 % above the transistors' (logic bench at tt, ``signoff sim`` while building). No row compares the model's test-mode figures with the transistors, so use the model for the logic's checks and the zap's peak, not for the hold time.

## Open items

These rows stand in signoff/pending:

| Row | Reason |
|---|---|
| powered_stress_1v8 | At ff_hot vdd18 is 1.98 V, the specification's limit across a 1.8 V device, and the logic's port cells, which the benches place on every 1.8 V pin, carry vdd18 itself. A zap on the powered rail pulls keep_off and step a fraction of a millivolt below vss behind their filters, which puts 1.9802 V across the cell that drives keep_off at 2 kV and 1.9803 V across the cell that drives step at 4 kV, and in the zap 200 ns into the kick's up phase the cell that drives step reads 2.0182 V, because its own internal nodes pass the rails by tens of mV when it switches (hbm_powered at ff_hot in the sign-off run of commit 3d72d44, extracted). The block's own 1.8 V devices stay at or under 1.914 V in every case, under the project's own 1.93 V row. A cell that spans vdd18 and vss at the limit has no margin for any coupling at all, so the row is recorded as out of reach after four attempts (Design failures, doc/attempts/). It is met at tt, ss_cold and ss_hot. |
| kick_empties_rail_fast_cold | On ff transistors with low passives at -40 C and vdd18 at 1.62 V, a case that no locked corner reaches, the kick leaves the rail at 2.01 V against the project's own 1.8 V, because the strong clamp pulls the tester's rail down as it turns on and so cuts off the trigger before the gate passes 1.22 V (kick, `signoff sim` while building, extracted). rail_low still rises and the test passes at nominal, but one of ten mismatch seeds there fails it (selftest, `signoff sim` while building). A wider Ms takes the up-phase zap at tt past 8.0 V (Design failures). |
| rail_sag_stress_1v8 | At ff_hot rail_sag puts 1.9802 V across the port cell that takes sense_out (rail_sag at ff_hot in the same run, extracted), for the same reason, while the block's own devices reach 1.750 V. It is recorded as out of reach after the same four attempts and is met at the other three corners. |

Not run, or out of scope for now:

- The extraction is capacitance-only. The resistance of the slice's gate poly and finger metal is an estimate (a finger's gate is about 1 kohm seen from its ends, some 50 ps), and no run measures it.
- The whole clamp is not drawn as one cell. The array, trunks and straps are simulated from the typed-out top netlist with estimated loads, and no DRC or LVS runs on an assembled clamp.
- Negative zaps and pin-to-pin protection are out of scope for now and come next, as the specification states.
- The kit's model does not show the clamp's parasitic NPN or the local p-well rise that a large substrate current causes in silicon.
- The sag of a powered domain after a zap has no row.
- Each block's short bench has been run once at the crossings of the specification's ranges, outside sign-off, on the current blocks (doc/crossings.rst). There the self-test fails in its kick phase with slow transistors and fast passives, because the kick does not charge the clamp gate, and with fast transistors and slow passives the selftest bench's 50 us run ends before the test does. The zap, ramp and leakage rows hold at every crossing, apart from the logic's port cells at 1.9802 V where vdd18 is 1.98 V, as at ff_hot.
- hold_pnp, injector_sag and the record-only figures of the block benches are printed by `signoff sim` but have no row.
- The flow's own LVS and KLayout DRC of the tester logic are not run.
