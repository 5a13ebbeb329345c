ramp: power-up of vdd5 must not fire the clamp

.include spice/petal_clamp.spice
.param trise=1u
.param tramp=1u v18_from=0 v18_to=0 v18_at=1.2 v18_edge=1u
.param step_case=0

* fast ramp's rise, read by the control section
.csparam trise={trise}

* supplies; vdd18 from its own source through 1 kohm, either order
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd5 1
vlow low_src 0 pwl(0 {v18_from*vdd18} {v18_at*tramp} {v18_from*vdd18} {v18_at*tramp+v18_edge} {v18_to*vdd18})
rlow low_src vdd18 1k
cvdd18 vdd18 0 1n

* block; the logic holds its outputs low
xdut vdd5 0 vssc vdd18 fire step sense_en vref sense_out rail_low source_high keep_off petal_clamp
csource_high source_high 0 50f
vclamp vssc 0 0
rfire fire 0 10k
rsense_en sense_en 0 10k
rkeep_off keep_off 0 10k

* step held low by the logic (case 0), high from the logic on vdd18 as in the test's up phase (1),
* or left open by an unpowered logic (2)
rstep_low step 0 {step_case == 0 ? 10k : 1T}
rstep_high low_src step {step_case == 1 ? 1k : 1T}
rvref vref 0 10k
csense_out sense_out 0 50f
crail_low rail_low 0 50f

.control
set num_threads=1
save v(vdd5) v(vdd18) v(xdut.gate) v(xdut.rc) v(xdut.xdet.plate) i(vclamp)
let worst_ua = 0
let worst_plate = 0
let worst_gate = 0
let worst_case = 0
let case = 0
* Scale the vdd18 edge, the 2 us tail and the 2 ns step with trise, so that a run
* takes about as long at any trise. The default 1 us is the run that false_trigger judges.
let scale = trise/1u
let edge = 1u*scale
let step = 2n*scale
alterparam v18_edge=$&edge

* cases: trise and ten times trise; vdd18 mode 0 off, 1 on, 2 rising after vdd5, 3 falling while vdd5 is up
foreach slow 1 10
  foreach mode 0 1 2 3
    let case = case + 1
    let rise = trise*$slow
    let rise_us = rise*1e6
    alterparam tramp=$&rise
    let from = $mode eq 1 | $mode eq 3
    let to = $mode eq 1 | $mode eq 2
    alterparam v18_from=$&from
    alterparam v18_to=$&to
    reset
    let stop = 2.5*rise + 2u*scale
    tran $&step $&stop
    meas tran clamp_peak max i(vclamp)
    meas tran gate_peak max v(xdut.gate)
    let late = 0.99*stop
    meas tran plate_end find v(xdut.xdet.plate) at=$&late
    if case = 2
      set filetype=binary
      write ramp_fast_on.raw v(vdd5) v(vdd18) v(xdut.gate) v(xdut.rc) i(vclamp)
    end
    let clamp_now = clamp_peak*1e6
    echo "ramp case $&case: rise $&rise_us us vdd18 mode $mode clamp $&clamp_now uA gate $&gate_peak V plate $&plate_end V"
    if clamp_now > worst_ua
      let worst_ua = clamp_now
      let worst_case = case
    end
    if gate_peak > worst_gate
      let worst_gate = gate_peak
    end
    * the plate must end at vss whenever vdd18 ends off
    if to = 0
      if plate_end > worst_plate
        let worst_plate = plate_end
      end
    end
    destroy all
  end
end
echo "clamp_ua = $&worst_ua"
echo "gate_peak_v = $&worst_gate"
echo "plate_off_v = $&worst_plate"
echo "ramp: worst clamp current in case $&worst_case"
.endc
.end
