Tester logic co-simulation in ngspice

* Supply and stimulus
vvdd18 vdd18 0 {vdd18}
vclock clock_source 0 pulse(0 {vdd18} 0 1n 1n 24n 50n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 212n 0 213n {vdd18})
rreset reset_source rst_n 50
vstart start_source 0 pwl(0 0 512n 0 513n {vdd18} 612n {vdd18} 613n 0)
rstart start_source start 50

* Stand in for the comparator, high for 4 us from 320 ns after each stimulus and for the fire phase's tail
* The times follow the logic's sequence with these answers: the source check is seen 9 clocks into
* the check, the kick is the step's fall at 5.5 us, fire follows it by 6.4 us, the low reference
* comes 2.65 us after fire's hold and gets a 4 us tail, and the keeper phase fires at 23.8 us with
* the keeper on, so it gets no tail.
vsense sense_source 0 pwl(0 0 5820n 0 5822n {vdd18} 9820n {vdd18} 9822n 0
+ 12220n 0 12222n {vdd18} 16220n {vdd18} 16222n 0
+ 16650n 0 16652n {vdd18} 20650n {vdd18} 20652n 0
+ 24120n 0 24122n {vdd18} 28120n {vdd18} 28122n 0)
rsense sense_source sense_out 1k
csense sense_out 0 20f

* Stand in for the rail-sag flag, high from 200 ns after each stimulus for 3 us
vrail rail_source 0 pwl(0 0 5700n 0 5702n {vdd18} 8700n {vdd18} 8702n 0
+ 12100n 0 12102n {vdd18} 15100n {vdd18} 15102n 0
+ 24000n 0 24002n {vdd18} 27000n {vdd18} 27002n 0)
rrail rail_source rail_low 1k
crail rail_low 0 20f

* Stand in for a healthy source check, high from 300 ns after the check's reference to 300 ns after it ends
vsource source_source 0 pwl(0 0 2850n 0 2852n {vdd18} 3300n {vdd18} 3302n 0)
rsource source_source source_high 1k
csource source_high 0 20f

* Bridge inputs into the logic
* Both thresholds sit at mid-rail because a 0-x-1 clock edge would clock Verilog twice.
aclk   [clk]       [clk_d]       input_bridge
arst   [rst_n]     [rst_n_d]     input_bridge
astart [start]     [start_d]     input_bridge
asense [sense_out] [sense_out_d] input_bridge
arail  [rail_low]  [rail_low_d]  input_bridge
asrc   [source_high] [source_high_d] input_bridge
.model input_bridge adc_bridge in_low={vdd18/2} in_high={vdd18/2} rise_delay=10p fall_delay=10p

* Run the logic in Icarus
* Outputs follow d_cosim order, with count's most significant bit first.
alogic [clk_d rst_n_d start_d sense_out_d rail_low_d source_high_d]
+ [sense_en_d keep_off_d step_d fire_d vref_sel_1_d vref_sel_0_d done_d pass_d
+  failed_phase_2_d failed_phase_1_d failed_phase_0_d count_7_d count_6_d count_5_d count_4_d
+  count_3_d count_2_d count_1_d count_0_d] selftest_logic
.model selftest_logic d_cosim simulation="ivlng" delay=300p
+ sim_args=["$ROOT/build/logic/selftest_ctrl.vvp"]

* Bridge outputs to analog nodes
aout [sense_en_d keep_off_d step_d fire_d vref_sel_1_d vref_sel_0_d done_d pass_d
+     failed_phase_2_d failed_phase_1_d failed_phase_0_d count_7_d count_6_d count_5_d count_4_d
+     count_3_d count_2_d count_1_d count_0_d]
+    [sense_en_b keep_off_b step_b fire_b vref_sel_1_b vref_sel_0_b done_b pass_b
+     failed_phase_2_b failed_phase_1_b failed_phase_0_b count_7_b count_6_b count_5_b count_4_b
+     count_3_b count_2_b count_1_b count_0_b] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd18} out_undef={vdd18/2} t_rise=200p t_fall=200p

rsense_en sense_en_b sense_en 1k
rkeep_off keep_off_b keep_off 1k
rstep     step_b     step     1k
rfire     fire_b     fire     1k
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
csense_en sense_en 0 20f
ckeep_off keep_off 0 20f
cstep     step     0 20f
cfire     fire     0 20f
cvref_sel_1 vref_sel_1 0 20f
cvref_sel_0 vref_sel_0 0 20f
cdone     done     0 20f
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
save vdd18 clk sense_out sense_en keep_off step fire vref_sel_1 vref_sel_0 done pass
save failed_phase_2 failed_phase_1 failed_phase_0 count_7 count_6 count_5 count_4 count_3 count_2 count_1 count_0
tran 0.5n 32u

* Time the sequence on the analog nodes
let half = v(vdd18)[0] / 2
meas tran sense_en_rise when v(sense_en)=$&half rise=1
meas tran check_rise when v(vref_sel_1)=$&half rise=1
meas tran check_fall when v(vref_sel_1)=$&half fall=1
meas tran step_rise when v(step)=$&half rise=1
meas tran step_fall when v(step)=$&half fall=1
meas tran fire_rise when v(fire)=$&half rise=1
meas tran fire_fall when v(fire)=$&half fall=1
meas tran keeper_fire_rise when v(fire)=$&half rise=2
meas tran keep_off_rise when v(keep_off)=$&half rise=1
meas tran keep_off_fall when v(keep_off)=$&half fall=1
meas tran tail_rise when v(vref_sel_0)=$&half rise=1
meas tran tail_fall when v(vref_sel_0)=$&half fall=1
meas tran sense_rise when v(sense_out)=$&half rise=1
meas tran sense_fall when v(sense_out)=$&half fall=1
meas tran done_rise when v(done)=$&half rise=1
meas tran fire_reset_max_v max v(fire) from=0 to=200n
meas tran step_reset_max_v max v(step) from=0 to=200n
meas tran keep_off_reset_max_v max v(keep_off) from=0 to=200n
let settle_clk = (check_rise - sense_en_rise) / 50n
let recover_clk = (step_rise - check_fall) / 50n
let step_clk = (step_fall - step_rise) / 50n
let fire_after_kick_us = (fire_rise - step_fall) / 1u
let fire_clk = (fire_fall - fire_rise) / 50n
let keeper_arm_clk = (keeper_fire_rise - keep_off_fall) / 50n
let keep_off_at_start_clk = (keep_off_rise - sense_en_rise) / 50n
let tail_clk = (tail_fall - tail_rise) / 50n
let rise_after_kick_ns = (sense_rise - step_fall) / 1n
let high_clk = (sense_fall - sense_rise) / 50n
let done_us = done_rise / 1u

* Read the result at the end of the run
let last = length(time) - 1
let threshold = v(vdd18)[last] / 2
let done_bit = v(done)[last] gt threshold
let pass_bit = v(pass)[last] gt threshold
let sense_en_end = v(sense_en)[last] gt threshold
let keep_off_end = v(keep_off)[last] gt threshold
let failed_phase = 4 * (v(failed_phase_2)[last] gt threshold) + 2 * (v(failed_phase_1)[last] gt threshold) + (v(failed_phase_0)[last] gt threshold)
let count = 0
let weight = 1
foreach position 0 1 2 3 4 5 6 7
  let count = count + weight * (v(count_$position)[last] gt threshold)
  let weight = weight * 2
end
let count_error_clk = count - high_clk

echo "fire_reset_max_v = $&fire_reset_max_v"
echo "step_reset_max_v = $&step_reset_max_v"
echo "keep_off_reset_max_v = $&keep_off_reset_max_v"
echo "settle_clk = $&settle_clk"
echo "recover_clk = $&recover_clk"
echo "step_clk = $&step_clk"
echo "fire_after_kick_us = $&fire_after_kick_us"
echo "fire_clk = $&fire_clk"
echo "keep_off_at_start_clk = $&keep_off_at_start_clk"
echo "keeper_arm_clk = $&keeper_arm_clk"
echo "tail_clk = $&tail_clk"
echo "rise_after_kick_ns = $&rise_after_kick_ns"
echo "high_clk = $&high_clk"
echo "done_us = $&done_us"
echo "sense_en_end = $&sense_en_end"
echo "keep_off_end = $&keep_off_end"
echo "failed_phase = $&failed_phase"
echo "done = $&done_bit"
echo "pass = $&pass_bit"
echo "count = $&count"
echo "count_error_clk = $&count_error_clk"
.endc

.end
