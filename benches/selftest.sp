selftest: tester sequence on the whole clamp with the logic in Icarus

.include spice/petal_clamp.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param rsource=0

* tester supply, 3.3 V through 10 ohm onto the domain's 1 nF
vtester tester 0 pwl(0 0 2u 3.3)
rtester tester vdd5 10
cdomain vdd5 0 1n
vlow low_src 0 pwl(0 0 1u {vdd18})
rlow low_src vdd18 1
cvdd18 vdd18 0 1n

* reference from the tester, set by vref_sel through 1 kohm onto 50 pF
* 0.15 V in normal use, 0.05 V for the tail below the keeper's release, -0.1 V for the source check
bvref_src vref_in 0 v = 0.15 - 0.1*v(vref_sel_0)/{vdd18} - 0.25*v(vref_sel_1)/{vdd18}
rvref vref_in vref 1k
cvref vref 0 50p

* clock, reset and start from the bench; reset and start change between clock edges
vclock clock_src 0 pulse(0 {vdd18} 0 1n 1n 24n 50n)
rclock clock_src clk 50
vreset reset_src 0 pwl(0 0 3.012u 0 3.013u {vdd18})
rreset reset_src rst_n 50
vstart start_src 0 pwl(0 0 4.012u 0 4.013u {vdd18} 4.112u {vdd18} 4.113u 0)
rstart start_src start 50

* block; vssc reaches vss through the source path's resistance and an ammeter at the pad
xdut vdd5 0 vssc vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
rsource vssc vssc_pad {max(rsource, 1e-6)}
vclamp vssc_pad 0 0

* the logic's port cells on vdd18 drive the block's 1.8 V inputs and take its outputs
.include benches/include/port_cells.spice
xports sense_en_in keep_off_in step_in fire_in sense_en keep_off step fire sense_out rail_low source_high
+ vdd18 port_cells

* logic inputs through bridges at mid-rail, so a slow edge clocks the logic once
aclk   [clk]       [clk_d]       input_bridge
arst   [rst_n]     [rst_n_d]     input_bridge
astart [start]     [start_d]     input_bridge
asense [sense_out] [sense_out_d] input_bridge
arail  [rail_low]  [rail_low_d]  input_bridge
asrc   [source_high] [source_high_d] input_bridge
.model input_bridge adc_bridge in_low={vdd18/2} in_high={vdd18/2} rise_delay=10p fall_delay=10p

* logic in Icarus; outputs in d_cosim order, count's most significant bit first
alogic [clk_d rst_n_d start_d sense_out_d rail_low_d source_high_d]
+ [sense_en_d keep_off_d step_d fire_d vref_sel_1_d vref_sel_0_d done_d pass_d
+  failed_phase_2_d failed_phase_1_d failed_phase_0_d count_7_d count_6_d count_5_d count_4_d
+  count_3_d count_2_d count_1_d count_0_d] selftest_logic
.model selftest_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/logic/selftest_ctrl.vvp"]

* logic outputs through 1 kohm, the block's four inputs on into the port cells
aout [sense_en_d keep_off_d step_d fire_d vref_sel_1_d vref_sel_0_d done_d pass_d
+     failed_phase_2_d failed_phase_1_d failed_phase_0_d count_7_d count_6_d count_5_d count_4_d
+     count_3_d count_2_d count_1_d count_0_d]
+    [sense_en_b keep_off_b step_b fire_b vref_sel_1_b vref_sel_0_b done_b pass_b
+     failed_phase_2_b failed_phase_1_b failed_phase_0_b count_7_b count_6_b count_5_b count_4_b
+     count_3_b count_2_b count_1_b count_0_b] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd18} out_undef={vdd18/2} t_rise=200p t_fall=200p
rsense_en sense_en_b sense_en_in 1k
rkeep_off keep_off_b keep_off_in 1k
rstep     step_b     step_in     1k
rfire     fire_b     fire_in     1k
rvref_sel_1 vref_sel_1_b vref_sel_1 1k
rvref_sel_0 vref_sel_0_b vref_sel_0 1k
rdone     done_b     done     1k
rpass     pass_b     pass     1k
rfailed_phase_2 failed_phase_2_b failed_phase_2 1k
rfailed_phase_1 failed_phase_1_b failed_phase_1 1k
rfailed_phase_0 failed_phase_0_b failed_phase_0 1k
rcount_7  count_7_b  count_7  1k
rcount_6  count_6_b  count_6  1k
rcount_5  count_5_b  count_5  1k
rcount_4  count_4_b  count_4  1k
rcount_3  count_3_b  count_3  1k
rcount_2  count_2_b  count_2  1k
rcount_1  count_1_b  count_1  1k
rcount_0  count_0_b  count_0  1k
cvref_sel_1 vref_sel_1 0 20f
cvref_sel_0 vref_sel_0 0 20f
cdone     done     0 20f
bdone_seen done_seen 0 v = v(done)/{vdd18}
cpass     pass     0 20f
cfailed_phase_2 failed_phase_2 0 20f
cfailed_phase_1 failed_phase_1 0 20f
cfailed_phase_0 failed_phase_0 0 20f
ccount_7  count_7  0 20f
ccount_6  count_6  0 20f
ccount_5  count_5  0 20f
ccount_4  count_4  0 20f
ccount_3  count_3  0 20f
ccount_2  count_2  0 20f
ccount_1  count_1  0 20f
ccount_0  count_0  0 20f

.control
set num_threads=1
save vdd5 vdd18 vssc vref xdut.gate xdut.rc sense_out rail_low source_high sense_en keep_off step fire
save vref_sel_1 vref_sel_0 done done_seen pass failed_phase_2 failed_phase_1 failed_phase_0
save count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0 i(vclamp)
* end the run once done is high, so a part that fails early costs little
stop when v(done_seen) > 0.95
tran 2n 50u
set filetype=binary
write selftest.raw

* time the comparator's high time after the kick, the step's fall, on the transistors
let half = v(vdd18)[length(time)-1]/2
* a part that stops before the kick is timed from 1 us before the end, so its hold is 0.1 us
let end_at = time[length(time)-1]
let kick_at = end_at - 1u
meas tran kick_at when v(step)=$&half fall=1

* preset the edges that a failing part never makes, so that its hold is 0.1 us and fails its row
let sense_rise = kick_at
let sense_fall = kick_at + 100n
meas tran sense_rise when v(sense_out)=$&half rise=1 from=$&kick_at
meas tran sense_fall when v(sense_out)=$&half fall=1 from=$&sense_rise
let hold_us = (sense_fall - sense_rise)*1e6
let rise_after_kick_ns = (sense_rise - kick_at)*1e9

* time the rail-sag flag after the kick; a part that never sags prints a negative time
let sag_rise = kick_at - 1
meas tran sag_rise when v(rail_low)=$&half rise=1 from=$&kick_at
let sag_after_kick_ns = (sag_rise - kick_at)*1e9

* show the rail sag, the gate peak, the clamp current and vssc at the pin while held
meas tran rail_min_v min v(vdd5) from=$&kick_at to=$&sense_fall
meas tran gate_peak_v max v(xdut.gate) from=$&kick_at to=$&sense_fall
meas tran clamp_peak_a max i(vclamp) from=$&kick_at to=$&sense_fall
meas tran vssc_peak_v max v(vssc) from=$&kick_at to=$&sense_fall
meas tran source_high_max_v max v(source_high) from=$&kick_at to=$&sense_fall

* the fire phase, after the kick's guard
let fire_rise = sense_fall + 200n
meas tran fire_rise when v(fire)=$&half rise=1 from=$&sense_fall
let fire_sense_rise = fire_rise
meas tran fire_sense_rise when v(sense_out)=$&half rise=1 from=$&fire_rise
let fire_sense_fall = fire_sense_rise + 100n
meas tran fire_sense_fall when v(sense_out)=$&half fall=1 from=$&fire_sense_rise
let fire_hold_us = (fire_sense_fall - fire_sense_rise)*1e6

* no second rise in the kick's guard, from 100 ns past the falling edge to fire
let after_fall = sense_fall + 100n
meas tran sense_after_v max v(sense_out) from=$&after_fall to=$&fire_rise
meas tran rail_after_fall_min min v(vdd5) from=$&sense_fall to=$&fire_rise

* source check's answer to the check reference, with the clamp off
let check_at = kick_at
let source_check_rise = kick_at
meas tran check_at when v(vref_sel_1)=$&half rise=1
meas tran source_check_rise when v(source_high)=$&half rise=1 from=$&check_at
let source_check_ns = (source_check_rise - check_at)*1e9

* the comparator's high time under the low reference, after the fire phase and after the keeper phase
* A phase that never reaches its tail leaves its window at zero length.
let keeper_at = end_at - 100n
let done_at = end_at
meas tran keeper_at when v(keep_off)=$&half fall=1
meas tran done_at when v(done)=$&half rise=1
let tail_off_from = fire_sense_fall
let tail_on_from = keeper_at
meas tran tail_on_from when v(sense_out)=$&half fall=1 from=$&keeper_at
let tail_off_to = min(max(keeper_at, tail_off_from + 10n), end_at)
let tail_on_to = min(max(done_at, tail_on_from + 10n), end_at)
let tail_off_vs = 0
let tail_on_vs = 0
meas tran tail_off_vs integ v(sense_out) from=$&tail_off_from to=$&tail_off_to
meas tran tail_on_vs integ v(sense_out) from=$&tail_on_from to=$&tail_on_to
let tail_off_us = tail_off_vs/$&half/2*1e6
let tail_on_us = tail_on_vs/$&half/2*1e6

* read the logic's result at the end of the run
let last = length(time) - 1
let done = v(done)[last] gt half
let pass = v(pass)[last] gt half
let count = 0
let weight = 1
foreach position 0 1 2 3 4 5 6 7
  let count = count + weight * (v(count_$position)[last] gt half)
  let weight = weight * 2
end
let count_error_clk = abs(count - hold_us/0.05)
let failed_phase = 4*(v(failed_phase_2)[last] gt half) + 2*(v(failed_phase_1)[last] gt half) + (v(failed_phase_0)[last] gt half)

echo "hold_us = $&hold_us"
echo "rise_after_kick_ns = $&rise_after_kick_ns"
echo "sag_after_kick_ns = $&sag_after_kick_ns"
echo "fire_hold_us = $&fire_hold_us"
echo "source_check_ns = $&source_check_ns"
echo "tail_off_us = $&tail_off_us"
echo "tail_on_us = $&tail_on_us"
echo "done = $&done"
echo "pass = $&pass"
echo "count = $&count"
echo "count_error_clk = $&count_error_clk"
echo "failed_phase = $&failed_phase"
.endc
.end
