Design failures
===============

Each failure met while building the clamp, with its cause and fix. Figures of designs that were later changed come from development runs: the same benches under a private configuration of ``signoff sim``, named in each section.

Keeper too slow and too weak on a 1 us ramp
-------------------------------------------

The first hold block gave the keeper a 100 ns lag (1 Mohm into a 0.1 pF MIM) and a long-channel Mpd (W = 2, L = 4 um). On a 1 us ramp at ff_hot the gate followed the rail's coupling to 0.48 V before keep passed the keeper's threshold, and the clamp drew 723 uA against 100 uA (ramp bench at ff_hot, in a development configuration where the injector was only its fire pull-down and the comparator only its divider). The keeper could not simply be made stronger, because the same keeper drains the held gate during a zap. Mr now releases the keeper whenever the gate is held, so Mpd is W = 10, L = 1 with keep's lag cut to about 20 ns. The ramp bench then gave 17.8 uA at ff_hot in the project's configuration.

Hold too long for the tester's window
-------------------------------------

With a 1.6 Mohm bleed in parallel with the 2.4 Mohm divider the test-mode hold was 10.1 us and the count 202 (selftest bench at tt, development configuration with every block as now except the bleed), just over the 200-clock limit and the 10 us row. The gate peaks at 1.84 V rather than the planned 1.2 to 1.35 V because the 1 nF domain capacitor holds the rail up while the gate charges. The bleed was cut to 520 kohm, which gives 4.55 us at tt (selftest, project's configuration).

Start missed by the logic in co-simulation
------------------------------------------

The selftest bench first raised start and released reset exactly on rising clock edges. The logic's edge detector sampled start high on the same edge that it detected it, so no test began and every measure failed. The bench now changes reset and start 12 ns after a clock edge, as a synchronous tester would.

Level-shifter pull-down coupling a zap onto fire_hv
---------------------------------------------------

The first weak pull-down on fire_hv was L = 20 um with its gate on vdd5. Its 8 um2 gate coupled a 1 ns rail edge onto fire_hv, which reached 1.47 V at ff_hot (injector_zap bench at ff_hot, development configuration of the injector alone). Mf still blocked any current, but the shifter's power-up bias was lost. L = 5 um with 6 um skew capacitors brought the peak to 0.31 V.

Comparator offset and delay above target
----------------------------------------

The first comparator's preamplifier gain was only 2 to 3, so the mismatch of its small load and fold devices was barely divided down. Its offset was 11.9 mV at 3 sigma at the tap against the project's 5 mV (comparator_offset row, gate_sense_threshold over 10 seeds at tt), and its delay 28 to 73 ns (gate_sense_threshold at the four corners, development configuration of the comparator alone). Three attempts with a mirror-loaded two-stage, stronger cross-coupling and a third stage were all slower. The fix attacks the mismatch itself. The input pair went to 128 um2 of gate each (W = 64, L = 2 um), the loads and the fold to L = 8 um so that their transconductance stays well under the pair's, and the tail to six times the reference current to keep the nodes slewing. The offset is then 2.64 mV at 3 sigma (gate_sense_threshold over 10 seeds at tt, ``signoff sim signoff/petal_clamp.toml gate_sense_threshold --corner tt``, schematic). The delay rose to 58 to 114 ns over the same seeds, because the bench's gate falls at only 50 mV/us at the tap, so each 0.84 mV of offset moves the trip by 17 ns. The count still agrees with the comparator's own high time within a clock.

Comparator output pulse at enable
---------------------------------

With the first comparator, sense_out went high for about 170 ns (4.18 to 4.36 us, selftest at tt) when sense_en rose, before the comparator settled low, because the folded output node starts from its disabled state. The logic reads sense_out only at the end of the settle, so the pulse did not reach the result. The wider comparator's pulse is longer, which the section on the settle at ss_cold below describes.

Keeper draining the held gate on a powered rail
-----------------------------------------------

A 2 kV zap on vdd5 held at 5.5 V through 10 ohm and 100 nH, with the domain's 1 nF, lifted the rail to 13.3 V at tt and 8.3 V at 4 kV (hbm_powered at tt on the hold and detector of the first landing). The keeper's gate sat at 5.5 V when the zap arrived, so Mpd at W/L = 10 sank several mA from the gate, and Mr could not hold keep low against R_keep once the gate sagged toward 1 V. The trigger was also starved, because its own gate capacitance dragged rc up with the rail: rc followed about half of the first step.

The keeper now has a 10 kohm res_high_po in its source, which drops under 0.1 V at the ramp's 8 uA but caps the keeper near 0.4 mA with the gate at 4 V, and Mr is W/L = 10 so that it holds keep low against R_keep from a 13 V rail. That alone gave 7.95 V with the gate held at 1.5 V (development run at tt). C_det then went from 0.5 pF to the 1.8 pF of a 30 um MIM, with R_det cut to keep tau near 30 ns, and the rail peaked at 7.4 V with the gate at 1.9 V (hbm_powered at tt, schematic). A 32 um MIM was tried first, but the kit's generator draws MIMs of at most 30 um a side.

Zap charge through the clamp's body on a powered rail
------------------------------------------------------

On a powered rail the trigger holds the rail near rc plus the PMOS threshold, about 6.5 V, so the clamp carries the zap with about 2 V on its gate and 6.5 V on its drain. The kit's model then sends 17 to 27 % of the clamp's drain current to its body by impact ionisation, and that current leaves through vss, not vssc. The powered rows first counted vssc alone and gave 73 to 84 % against 95 % (hbm_powered at the four corners, schematic). A bench with the slices' bodies on their own ammeter showed that the missing charge is the clamp's body current (45 nC of 200 nC at tt). The figure now counts the charge that the clamp carries to its source and body, and the bench still prints the source's share as clamp_source_pct. Note that a substrate current of this size in silicon also raises the local p-well, and the parasitic NPN of the clamp can take part, which the kit's model does not show.

Parasitic PNP share read through the hold's ground
--------------------------------------------------

hold_pnp read the PNP's collector through the hold cell's vss pin, which also carried the bleed and the keeper. It gave 4.4 % of the trigger's charge to the substrate. With the PNP moved to the top netlist the bench places its own and reads its collector alone, which gives 0.42 % at tt.

Clamp slice below the planned drive
-----------------------------------

The plan budgeted 5 mm of clamp to carry 1.33 A at ss_hot with about 2.9 V on the gate and at most 4.8 V on the drain. The first drawn slice, a finger pair of 25 um, carried 11.5 mA at that point at ss_hot and 12.8 mA at ff_hot, against 13.3 mA (slice_drive, extracted), so 100 slices carried 1.15 A. The fingers are now 30 um, 6 mm of clamp in all, which scales the drive by 1.2. slice_drive then gives 17.3 mA at tt (``signoff sim signoff/clamp_slice.toml slice_drive --corner tt``, extracted). The wider array adds a fifth to the gate's capacitance, so the test-mode hold at tt went from 5.80 to 6.66 us and the count from 116 to 133 (selftest at tt, schematic gate_sense).

Clamp slice drawing
-------------------

Four rules failed only when slices abut. At the generator's own ring pitch of 2.92 um the high-voltage n-tip implants of two slices were 0.68 um apart against 0.7 um (hvntm.2), so the ring is widened to a 2.94 um pitch. The metal4 strap becomes wide metal in a row, so it keeps 0.4 um from the drain islands (met4.5b). Via2 on both shared edge bars came 0.05 um from the neighbour's vias (via2.2), so only the left bar has vias. A solid metal2 block under the gate strap became wide metal (met2.3a/b), so that metal2 is drawn in fingers under 3 um. The generator's ring vias on all four sides gave mcon.2 and met1.1 errors at the corners, so only the side bars have them. Labels that sat on metal that existed only in the generated subcell were moved by Magic, so metal1 is painted in the top cell under each label.

Injector inverter outside its rails in test mode
------------------------------------------------

Fire's edge coupled through the inverter's own gate onto its output, which left its rails by 11 to 15 mV whatever the widths. With vdd18 at 1.98 V that put 1.991 V across a 1.8 V device at the crossing of fast transistors, 125 C and slow passives (injector_fire, development configuration with that corner). The inverter is now built of g5v0d10v5 devices on vdd18, so no thin-oxide device sits on a node that fire's edge kicks. Mf, gated straight from fire, also turned off before Mi, and fire_hv's fall then pulled mid to -0.18 V and fire 2.25 mV below vss through Mf's gate-drain capacitance. Mf's gate now comes from fire through a 50 kohm res_high_po, so Mf lets go after Mi.

Injector drawing
----------------

A MIM needs 1.34 um to unrelated metal3 (capm.11). High-voltage n-wells need 2.0 um even on the same net (nwell.8). Magic extracts a serpentine res_high_po 3.3 um (eight segments) or 3.8 um (four) shorter than the sum of its segments, so the segments are drawn longer. A via3 drawn under 0.32 um square gets no cut in the GDS.

Parasitic PNP counted as one emitter
------------------------------------

The top and hold_pnp placed Mh's PNP as sky130_fd_pr__pnp_05v5_W3p40L3p40 with mult=12, meant as twelve emitters of 11.56 um2 for the 140 um2 source of the first schematic. The kit's subcircuit reads mult only to divide its mismatch offsets by sqrt(mult), and its one Q has no area, so mult=12 gave one emitter: m=1 gives the same figures to the last digit. hold_pnp at tt (``signoff sim signoff/petal_clamp.toml hold_pnp --corner tt``, hold as schematic) gave 0.42 % of the charge to the substrate with the first junctions and one emitter, 0.75 % with the drawn junctions (kick on Mh's four inner strips, 58 um2) and one emitter, and 4.14 % (0.76 pC beside 17.56 pC on the gate) with m=5, five emitters for 58 um2. The gate's charge hardly moves (17.40 to 17.56 pC): the trigger supplies the substrate's share. The kit's two PNP sizes scale with emitter perimeter, not area (5.1 times between W0p68 and W3p40 at tt, against perimeters 5 and areas 25 times), so a count by perimeter, 30 for the 402 um of Mh's source, is the bound: it gives 37 % to the substrate with the gate at 17.49 pC. The bench and the top now place m=5.

Rail-sag detector's tails left floating while disabled
------------------------------------------------------

With sense_en low the tail devices are off, and nothing held the two tails, which are also the pairs' wells. In a zap on the powered rail the open foot leaves the rail tap at vdd5, and the tap coupled into the sag tail through the thick-oxide pair's gate, which put 2.24 V (2 kV) and 2.97 V (4 kV) across the sag tail's 1.8 V device (hbm_powered at tt, gate_sense as the first rail-sag detector). An inverter of sense_en now drives a pull-down on each tail. The fold devices' source switches went at the same time, because with the tail cut the diode loads hold the fold gates at vss, and a switch would only leave its node floating between two devices that are off.

Sag pair's drains dragged below vss in a powered zap
----------------------------------------------------

With the tails held, the held clamp pulls the powered rail down by volts after the zap, and the rail tap followed it and pulled the drain of its pair to -0.21 V through the overlap capacitance. That left 1.90 V (2 kV) and 2.01 V (4 kV) between sag_swing, held at vdd18, and the drain (hbm_powered at tt). The diode loads cannot hold a node below their source. Both drains of the sag pair now have a pull-down on the same enable, so the worst 1.8 V device in the powered zap is at 1.85 V (hbm_powered at tt, 4 kV, schematic gate_sense), and rail_sag gives 1.87 V with vdd5 stepped to 7 V.

Comparator drawing
------------------

The first drawing joined each net's channels by metal2 trunks at the cell's left edge, which put 90 to 140 fF on side_a, side_b, copy_a, swing and the sag nodes. The extracted delay rose to 183 to 361 ns against 70 to 204 ns on the schematic, and the falling trip dropped to 0.549 V at ss_cold (gate_sense_threshold under the block's own configuration at the four corners). The trunks now run in the gaps beside their devices and the gate divider sits under the input pair, which cuts the wiring to 16 to 52 fF and the extracted delay to 111 to 248 ns. The tap still lags the gate by 13.6 ns at tt against 4.2 ns on the schematic, because of about 78 fF of wiring on the tap, and xct was sized on the schematic.

The thick-oxide devices were first recognised by a name prefix that never matched, so the sag pair got the 1.8 V ring width and its shared bar broke diff/tap.3, licon.2, li.3 and met2.2. They now get the 2.96 um ring half-width. The via pads of the L = 0.15 um inverters came 0.12 um apart (met1.2), and the generator's upper gate pad was under metal1's minimum area, so every other via sits 0.5 um lower and the pad is longer. Metal3 tracks with a single via and the capacitors' top-plate landings were under the 0.24 um2 minimum area (met3.6), so tracks are at least 0.6 um long and landings 0.7 um tall.

A missing bracket in the script once left the previous GDS in build/layout, and ``make layout`` passed, because Magic exits 0 on a script error. The layout rule now removes a cell's old GDS before it draws the cell.

The first drawing was 317 by 169 um, most of it empty beside 100 um resistor strips. The redrawing in two device rows around a band of 50 um strips and the capacitors, 136 by 137 um, met three failures. The kit's capacitor generator joins each bottom plate to metal4 along its right edge, 1.3 um outside the cell's fixed box, and a gate trunk 1 um from that box touched xcb3's bottom plate, so LVS found the gate shorted to vss. Trunks now keep 2 um from every capacitor's box, and the script refuses one that comes closer. Folding each 300 kohm unit into six strips doubled the divider's junctions, and the first cut also lost about 9 fF of gate-to-tap coupling that the old wiring gave, so the tap's lag rose from 13.6 to 29.7 ns and the comparator's delay from 127 to 143 ns at tt (gate_sense_threshold, extracted). A second gate trunk over the divider runs the gate's tracks beside the tap's, which brings the lag to 18.3 ns and the delay to 132 and 131 ns. That trunk at first ran 1.4 um from nbias's trunk, and a gate step coupled nbias, which floats while disabled, so xmbn saw 2.365 V and rail_sag_stress_1v8 failed at tt. The trunk now runs about 18 um away, and the figure is 1.867 V.

Comparator high at the end of the settle at ss_cold
---------------------------------------------------

With the wider comparator the self-test failed at ss_cold with pass = 0 and no fire (selftest in the sign-off run of ``make test``). When sense_en rises the tail climbs from vss to about 1.35 V, and through the gate-to-well capacitance of the 128 um2 input pair it kicks the tap up to 0.42 V, above vref. The tap then decays through the divider with a time constant of about 0.35 us, so sense_out went high 0.44 us after sense_en and fell only 0.98 us after it, too late for the logic's 20-clock settle. A matched network on the vref side (450 kohm and a MIM like the tap's) cut the pulse to 15 ns, but it made vref's input high-impedance, which added kickback hysteresis and lowered the falling trip to 0.554 V at ss_cold against the 0.55 V limit (gate_sense_threshold, schematic trial), so it was not kept. The logic's settle is now 40 clocks, and the project row comparator_enable_settle holds the pulse's end under the settle less the synchroniser (gate_sense_enable gives 942 ns at ss_cold, extracted, ``signoff sim signoff/petal_clamp.toml gate_sense_enable --corner ss_cold``). The self-test at ss_cold then passes with a count of 134.

1.8 V stress at ff_hot, where vdd18 is 1.98 V
---------------------------------------------

The ff_hot corner runs vdd18 at 1.98 V, the specification's limit across a 1.8 V device. Every device with one terminal on a node held at vdd18 and another on a node held at vss is then at the limit before any transient, and a 7 V step on vdd5 or the gate couples millivolts through every overlap onto nodes that switches hold at a rail. The sign-off run of ``make test`` gives 2.0096 V in the powered zap at 4 kV (xmpb in gate_sense, because keep's fall couples through Mk's overlap onto sense_en, which the bench holds low through 10 kohm) and 2.0483 V in rail_sag (xmbn, because nbias is held at vdd18 only through 577 kohm while disabled). The other three corners meet both rows. Three attempts are recorded:

1. Pull-downs on both tails and on the sag pair's drains (the two sections above). They hold the figures at tt to 1.85 V and 1.87 V, and leave ff_hot as above.
2. A g5v0d10v5 inverter on sense_en, so that the pin drives only thick-oxide gates, a buffered enable for every 1.8 V switch, and a pfet that holds nbias at vdd18 while disabled. rail_sag at ff_hot gave 1.989 V (schematic trial), now limited by en_b, which the step lifts 9 mV above vdd18.
3. Attempt 2 with en_b driven by a pfet four times wider and pbias held by a pfet four times wider. rail_sag at ff_hot gave 2.037 V, now limited by the sag tail device xmrt, whose tail node the step kicks below vss, and the powered zap at 4 kV gave 1.986 V against 2.015 V for the present schematic (hbm_powered at ff_hot, all blocks schematic, trial).

Any switch that holds a node at a rail has some resistance, so a coupled edge moves the node by a few millivolts, and at 1.98 V there is no margin left for that. The two rows therefore stay unmet at ff_hot and listed, and the circuit was left as it is.

Model gate pulled down by the slice's drain-gate capacitance
------------------------------------------------------------

The first model used one gate-drain capacitance for the slice, read with the gate driven (the drain's charge against the gate, 40 fF a slice in inversion). In test mode the collapsing rail then coupled the held gate down by about 0.2 V, so the model's gate held 1.2 V, its rail fell only to 1.57 V and its hold was 8.0 us against the transistors' 6.74 us (logic bench at tt against selftest at tt). On the zap its rail was 1.9 V at 100 ns against 1.0 V. In inversion the channel shares its charge with the drain, so a MOS transistor's transcapacitances are not reciprocal, and the gate's charge against the drain is only 22 fF a slice. The slice bench now drives the gate and the drain in turn at each gate bias, and the model's rail row takes the drain-gate term and its gate row the gate-drain term. The hold is then 7.03 us with the rail at 1.24 V, and the 2 kV peak agrees within 0.013 V (model and logic benches at tt, ``signoff sim``).

Model in Icarus
---------------

Icarus Verilog 13 refused a ``case`` on a string, an associative array and a task named ``solve`` (a SystemVerilog keyword), so the model takes its parameters as plusargs, one ``$value$plusargs`` each, and a missing one stops the run. At a 2 ps step a microsecond of zap took about 130 s, so the zap runs use 20 ps, which moved the 2 kV peak by 0.5 mV against 5 ps (model at tt, parameters of the tt model bench run).

Comparator output pulsing after sense_en rises
----------------------------------------------

Starting the comparator's tail kicks the divider tap up through the input pair's gate capacitance, and the tap decays over several of the divider's time constants, so sense_out pulsed high for up to about 0.9 us after sense_en rose and the logic's settle had to cover it. Both outputs are now held low by a delayed copy of sense_en (850 um of res_high_po into a 28 by 28 um MIM, reset at once when sense_en falls), which releases them 0.77 to 1.52 us after sense_en rises, once the comparator has settled (gate_sense_enable at the four corners, extracted, ``signoff sim`` while building). sense_out and rail_low no longer rise after sense_en at any corner.

Fold copies in triode under their cascodes
------------------------------------------

With gate_sense moved to thick-oxide switches, the fold copies (xm5, xm6, xmr7, xmr8) got thick cascodes so that no 1.8 V device can hold the whole of vdd18. Biased from nbias, the cascodes left the copies' drains at 0.10 V at ss_cold, in triode. The cascodes are now biased from a tap in the middle of the reference resistor, about 0.2 V higher.

Thick mirror slowing the comparator's fall
------------------------------------------

A thick PMOS mirror of 48 to 256 um2 lowered the offset but slowed sense_out's fall, and the falling trip at ss_cold went to 0.5435 V and then 0.5484 V against the 0.55 V floor of gate_sense_trip (development runs of the gate_sense benches). The mirror went back to W/L = 24/2 with the cascode bias above, which gives 0.556 V at ss_cold and 4.09 mV of offset at 3 sigma.

Thick devices sharing guard rings
---------------------------------

Thick NMOS whose rings shared a bar, or stood 0.5 um apart, failed hvntm.2 (0.66 against 0.7 um) and diff/tap.3 (0.21 against 0.27 um), and thick PMOS wells of unequal width failed nwell.2a and nwell.8. Thick NMOS now stand 1 um apart (0.6 um in source_sense, with only the input pair sharing bars), and thick PMOS share a bar only when they are equally wide, otherwise 4 um apart.

Via stacks to small MIMs
------------------------

The via stacks down to the new filter MIMs failed the metal3 minimum area. The metal3 pads are larger.

Source check glitching on a vssc step
-------------------------------------

A 1 ns, 5 V step on vssc coupled through the input pair's gate-to-well capacitance onto the floating tail and lifted side_b, so source_high glitched to 1.75 V with sense_en low, and at ff_hot dipped 12 mV below vss, 1.992 V across the logic's input cell (source_sense_stress, development run). While disabled the tail and both sides are now held at vss, and vssc reaches the pair through 100 kohm into 0.2 pF. The stress bench had also started from 0 V (uic) and showed false start-up glitches, so it starts from the operating point.

Injector filter too slow
------------------------

The first filter on the injector's fire input (50 kohm into an 80 fF MIM) moved the pin by 1.5 mV, but the fire delay reached 20.8 ns at ss_hot against 20 ns (injector_fire, schematic). 20 kohm with the same MIM gives 18.0 ns at ss_hot and moves the pin by at most 3.24 mV.

Far plate's return lifting the zap's first peak
-----------------------------------------------

With C_det's far plate on its return alone (one 1.8 pF MIM over 85 ohm), a zap's current through C_det and the pull-up's drain junction lifted the plate by 0.30 V, which raised hbm2kv's first peak by 32 mV at tt and took the powered 4 kV peak at ss_cold to 7.863 V, above the 7.82 V it had before (development runs of hbm2kv and hbm_powered). C_det is now two MIMs (3.6 pF) with R_det halved, so that tau stays near 26 ns, the return is 71 ohm, and a 3.6 pF MIM sits beside it from plate to vss. The first peak is then 3.16 V at tt against 3.23 V before, and the powered peak 7.76 V at ss_cold.

Kick weak at ff_hot
-------------------

The first filter on the pull-up switch's gate (50 kohm into 0.47 pF) slowed the plate's fall, and the kick's gate peak at ff_hot was 1.22 V on the extracted detector, against the kick row's 1.2 V. A 12 by 12 um MIM speeds the fall, and step still moves by under 4 mV in the powered zap. The gate now peaks at 1.29 V at ff_hot.

Kick bench measures
-------------------

The kick bench's first cut took Mt's threshold from a DC run whose vector was lost once the transient made its own plot, and the ramp bench read the plate at the stop time, which ngspice put out of the interval. The threshold is now carried in a variable, and the plate is read at 99 % of the stop time.

1.8 V stress with the logic's port cells counted
------------------------------------------------

With gate_sense's switches thick, the block's own 1.8 V devices stay at or under 1.75 V at every corner, but the benches now drive and load the 1.8 V pins with the logic's port cell (sky130_fd_sc_hd__clkdlybuf4s15_1), which carries vdd18 itself, 1.98 V at ff_hot. With sense_en's gates driven straight from the pin, the zap moved sense_en by 0.31 mV and the cell-counted figure read 1.9802 V (rail_sag, schematic). Behind the RC filters the pin moved by 0.1 mV on the schematic, but the extracted coupling onto sense_out still gives 1.98016 V in rail_sag, and in the powered 4 kV zap sense_en dips 0.28 mV below vss and the driving cell reads 1.9803 V. A cell that spans vdd18 and vss at the limit has no margin for any coupling at all, so these two rows stay unmet at ff_hot, listed with the three attempts of "1.8 V stress at ff_hot, where vdd18 is 1.98 V" and this fourth.

Low reference trip read on a fast sweep
---------------------------------------

The first cut of the reference_levels bench swept the gate from 0.7 to 0 V in 3.5 us (0.2 V/us) with vref at 0.05 V and read the gate at sense_out's fall. It gave 0.165 V at tt against the row's 0.19 to 0.21 V, 35 mV low (``signoff sim signoff/petal_clamp.toml reference_levels --corner tt``, extracted). The comparator's 173 ns delay accounts for all of it, so the threshold itself was not at fault. The bench now sweeps the gate between 0.3 and 0.1 V at 10 mV/us, a quarter of the held gate's slope at 0.2 V, in both directions, and both trips are judged. They lie between 0.192 and 0.209 V over the four corners, and the step delay is printed on its own.

Held step drawing 63 mA
-----------------------

With Ms's gate on step through R_s alone, a step left high by a stopped clock kept Mu on, and the plate's return drew 63.3 mA from 5.5 V behind 1 ohm for as long as the state lasted, with sense_en high or low (step_held at tt, the old detector extracted). Ms's gate now takes step through a high-pass of four 1.8 pF MIMs into about 820 kohm, ahead of R_s and C_s. Ms keeps 1.45 V of a 1.62 V step after 500 ns at ss_cold, and a held step falls under its threshold within microseconds. The supply then drew 0.9 to 14 uA from 10 us after step rose, the clamp at most 11.5 uA, and rc moved by at most 38 mV (step_held at the four corners, extracted, with the 10 um Ms).

Pull-up diode too wide for the kick
-----------------------------------

The first diode that refers the plate pull-up's gate to vdd5 was one 10 um finger beside Mu's 400 um. Ms's 0.4 to 1 mA through it leaves Mu only about 2.2 V of gate-source voltage on the tester's 3.3 V, so the plate rose to 1.08 V at ss_cold and 1.48 V at ff_hot instead of 2.0 to 2.35 V. The kick's gate peak fell to 3 mV at ss_cold and 0.83 V at ff_hot, against the kick row's 1.2 V (kick bench, development configuration with the detector as schematic). A 5 um diode still gave 0.69 V at ss_cold with that Ms. The diode became one 3 um finger, which let Mu's gate reach about 3 V on the tester's rail, until the logic's port cell on step called for a wider Ms and a 5 um diode (Kick too weak when the logic's own cell drives step).

Up-phase zap with the pull-up's gate referred to vdd5
------------------------------------------------------

Bounding Mu's gate-source voltage alone did not keep rc from following a zap. With a 5 um diode and Mu widened to 800 um to keep the kick, a 2 kV zap 200 ns into the up phase still reached 8.14 V at tt, against 8.18 V with the pull-up's gate on vss (hbm_powered's up-phase case, development configuration with the detector as schematic). The wide Mu sat deep in triode with 0.5 V across it, and its saturated current at the diode's voltage was about 96 mA against the 35 mA that it carried before the zap, so the plate still rose from 2.45 to 6.7 V with the rail. With Mu back at 400 um and a 2 um diode the peak was 8.03 V, because the narrow diode let Mu's gate-source voltage reach 4.2 V. The 3 um diode held it to 2.8 to 4.1 V over the corners, the plate then rose to 3.6 to 5.0 V, and the zap peaked at 6.46 to 7.35 V against 8.14 V (tt) and 7.96 V (ff_hot) with the old detector (hbm_powered's up-phase case at the four corners, extracted, with the 10 um Ms).

1.8 V stress of the logic's port cells in the up-phase zap
-----------------------------------------------------------

In the up-phase case sense_en is high, so sense_out and source_high switch when the zap and the kick fire the clamp, and step switches as the stimulus. A port cell that switches into the bench's 5 fF load undershoots below vss at its output while its input stage holds the supply. Its output transistors then see 2.0012 V between gate and drain at tt, 114 ns after step rises and before the zap, and 2.1604 V at ff_hot, against the 1.98 V row (xsense_out_cell and xstep_cell, hbm_powered's up-phase case, extracted). The old detector gives 2.0034 and 2.1582 V in the same case. The figure is set by the cell's own switching, not by the zap or the block, whose own 1.8 V devices stay at 1.02 to 1.48 V over the corners. The row that counts the cells is met at ss_cold and ss_hot (1.66 and 1.82 V) and stays unmet at tt and ff_hot, and the block's own devices have a row of their own.

keep_off pin dipping in the powered zap
---------------------------------------

The keeper's own control first reached Mk through the filter that sense_en had used, 50 kohm into 0.47 pF. In the powered zap keep falls by several volts as Mr pulls it down, its fall couples through Mk's overlap onto the filter, and the keep_off pin dipped 0.42 mV below vss. The port cell that drives keep_off then read 1.98042 V at 2 and 4 kV, where the sense_en cell had read 1.98032 V while it drove both controls (hbm_powered at ff_hot, extracted, ``signoff sim signoff/petal_clamp.toml hbm_powered --corner ff_hot``, before and after the split). R_off is now about 100 kohm (eight fingers), which halves the current into the pin. The dip is 0.21 mV and the keep_off cell reads 1.98022 V, with the sense_en cell at 1.98006 V (same bench and corner).

Up-phase zap with vref at vss
-----------------------------

The first up-phase case of hbm_powered left vref at vss through 10 kohm, as the bench's other cases do. With sense_en high both comparators then sat at their decision point, and sense_out and source_high switched on the coupling of step's rise, well before the zap. The port cell that takes sense_out read 1.99 V at tt (hbm_powered, up_phase 1, at tt, ``signoff sim`` while building). The case now drives vref at the tester's 0.15 V through 1 kohm, as in the self-test, so the outputs switch only when the zap fires the clamp.

Trapezoidal ringing on the port cells' nodes
--------------------------------------------

With vref corrected, the up-phase case still read 1.993 V at tt, on xrail_low_cell. Its internal nodes alternated by up to 0.2 V from one time step to the next after rail_low switched, which is the trapezoidal rule ringing on the extracted cell's small nodes, not a circuit response. The up-phase case now integrates by Gear, which gives 1.8997 V at tt on the block's own fold node, with every port cell lower (``signoff sim`` while building). The powered and unpowered cases, in which no port cell switches, keep the trapezoidal rule, so their figures are unchanged.

Self-test bench that cannot time a part stopped before the kick
---------------------------------------------------------------

With the source check phase in place, a part whose source_high cannot rise ends the test before step ever rises. The selftest bench then found no edge of step, and every figure timed from the kick went unmeasured, so the rows could not be judged on that part (selftest at tt with the planted source_check_stuck_low, ``signoff sim`` while building). The bench now presets the kick 1 us before the end of the run and lists the measures that such a part cannot make in the bench's may_fail, so the part's hold reads 0.1 us and its pass bit 0.

Router stuck on four metal3 spacing errors
------------------------------------------

With keep_off, vref_sel and failed_phase added, the logic has 28 ports. At 30 % core utilisation the detailed router of the OpenROAD flow was still left with four metal3 spacing violations after its eighteenth iteration, and did not converge (flow at tt, ``signoff sim`` while building, a run ended after ten minutes). At 25 % the die's edge has room for the ports, the router ends with no violation after three iterations, and the slacks are 4.38 ns for setup and 0.135 ns for hold (flow at tt, ``signoff sim`` while building).

Kick too weak when the logic's own cell drives step
---------------------------------------------------

The selftest and kick benches drove step from an ideal 1.8 V source through 1 kohm, so step sat at 1.605 V at ss_cold. The logic's output cell, sky130_fd_sc_hd__clkdlybuf4s15_1, holds it at 1.53 V against the pin's 100 kohm pull-down and the high-pass. Ms (then 10 um) was sized to sink R_off's current with 1.62 V on step, so with 1.38 V on its gate it left Mu 2.27 V of gate-source voltage, the plate rose to 1.81 V in place of 2.05 V, and the kick left the gate at 1.12 V and the rail at 2.75 V, above V_sag. The self-test failed in its kick phase at ss_cold (pass 0, hold 4.13 us, selftest at ss_cold with the cell on every 1.8 V pin, ``signoff sim`` while building). With vdd18 at 1.62 V, tt and ff at 125 C and at -40 C failed the same way (gate 1.13, 1.06 and 0.85 V, rail 2.41, 2.30 and 3.01 V, kick bench with the cells, a development configuration).

Widening Ms alone does not work, because in a zap 200 ns into the up phase Ms saturates and its whole current flows through Mref, which sets Mu's gate-source voltage. At 20 um with the 3 um diode Mu's gate-source voltage reached 5.6 V at tt and the rail peaked at 8.14 V, against up_phase_peak_rail's 8.0 V (hbm_powered's up-phase case, a development configuration with the detector's extracted netlist edited). A 30 um Ms with a 6 um diode and an NMOS that pulls Ms's gate low once the trigger's drain rises gave a strong kick at every case, including ff at -40 C (rail 1.69 V), and a 6.4 to 7.0 V up-phase peak. But the clamp then fired so hard in the up-phase zap that the comparator's fold node reached 2.07 V at ss_hot and 4 kV, and the injector's fire_hv dipped a few millivolts below vss at the rail's peak, so up_phase_stress_5v read 1.0004 to 1.001. A smaller top capacitor on the comparator's divider cured the fold node but moved the comparator's trip to 0.53 V at ss_cold, against gate_sense_trip's 0.55 V (``signoff run signoff/gate_sense.toml``).

Ms is now 17 um and Mref 5 um, and R_s is about 8 kohm, so that Ms turns off within a few ns of step's fall and the plate falls faster. The faster fall raises the kick more than the wider Ms raises the up-phase zap: the kick takes the rail to 1.36 to 1.66 V at the four corners and with vdd18 at 1.62 V, and the up-phase zap peaks at 6.94 to 7.76 V (kick and hbm_powered, ``signoff sim`` while building, extracted). On ff transistors with low passives at -40 C and vdd18 at 1.62 V the kick still leaves the rail at 2.01 V, against the kick row's 1.8 V, because the strong clamp pulls the rail down as it turns on and so cuts off the trigger before the gate passes 1.22 V. A smaller R_s or C_off moved that figure by under 15 mV (a development configuration). The case stands in signoff/pending.
