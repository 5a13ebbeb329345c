keeper: the held gate's tail below Mr's release, keeper off and on

.include spice/petal_clamp.spice
.param keep_off_level=1

* tester supply, 3.3 V through 10 ohm onto the domain's 1 nF
vtester tester 0 3.3
rtester tester vdd5 10
cdomain vdd5 0 1n
vlow vdd18 0 {vdd18}

* test mode on, vref from the tester through 1 kohm, step low
rsense_en vdd18 sense_en 1k
vref_src vref_in 0 0.15
rvref vref_in vref 1k
rstep step 0 10k

* keeper switched off (1) or left on (0) from a 1.8 V source through 1 kohm
vkeep_off keep_off_src 0 {keep_off_level*vdd18}
rkeep_off keep_off_src keep_off 1k

* fire for two 50 ns clocks at 3 us, after the comparator's settle
vfire fire_src 0 pwl(0 0 3u 0 3.0002u {vdd18} 3.1u {vdd18} 3.1002u 0)
rfire fire_src fire 1k

* block; vssc reaches vss through an ammeter at the pad
xdut vdd5 0 vssc vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
vclamp vssc 0 0
csense_out sense_out 0 50f
crail_low rail_low 0 50f
csource_high source_high 0 50f

.control
set num_threads=1
save v(vdd5) v(xdut.gate) v(xdut.xhold.keep) v(keep_off) v(fire)

* run with the keeper off, then on
foreach level 1 0
  alterparam keep_off_level=$level
  reset
  echo running keeper with keep_off at $level
  tran 0.5n 22u 0 2n

  * time the tail from the comparator's trip to 0.2 V
  meas tran gate_peak max v(xdut.gate) from=3u to=22u
  meas tran gate_high when v(xdut.gate)=0.6 fall=1 from=3.1u
  meas tran gate_low when v(xdut.gate)=0.2 fall=1 from=$&gate_high
  let tail = 1e6*(gate_low - gate_high)
  meas tran keep_max max v(xdut.xhold.keep) from=3.1u to=22u

  if $level = 1
    set tail_off = "$&tail"
    set peak_off = "$&gate_peak"
    set keep_max_off = "$&keep_max"
    set filetype=binary
    write keeper_off.raw
  else
    * keep's rise past 1 V once the gate has let Mr go, from fire's edge
    meas tran keep_rise when v(xdut.xhold.keep)=1.0 rise=1 from=3.1u
    let keep_rise_us = 1e6*(keep_rise - 3u)
    meas tran gate_at_keep find v(xdut.gate) at=$&keep_rise
    set tail_on = "$&tail"
    set peak_on = "$&gate_peak"
    set keep_rise_on = "$&keep_rise_us"
    set gate_at_keep_on = "$&gate_at_keep"
    set filetype=binary
    write keeper_on.raw
  end
  destroy all
end

echo "tail_keeper_off_us = $tail_off"
echo "gate_peak_keeper_off_v = $peak_off"
echo "keep_max_keeper_off_v = $keep_max_off"
echo "tail_keeper_on_us = $tail_on"
echo "gate_peak_keeper_on_v = $peak_on"
echo "keep_rise_keeper_on_us = $keep_rise_on"
echo "gate_at_keep_rise_v = $gate_at_keep_on"
.endc
.end
