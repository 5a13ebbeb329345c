source sense zap stress
.include spice/source_sense.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vssc in a zap: 5 V is the 2 kV peak of 1.33 A through a source path of 3.75 ohm
vfloat_source float_vssc 0 pwl(0 0 10n 0 11n 5 300n 5 3u 0)
vpowered_source powered_vssc 0 pwl(0 0 10n 0 11n 5 300n 5 3u 0)

* float: the 1.8 V domain unpowered on its decoupling, the tester away
cfloat_vdd18 float_vdd18 0 1n
rfloat_vdd18 float_vdd18 0 1g
rfloat_vref float_vref 0 10k
xfloat_enable 0 0 0 float_vdd18 float_vdd18 float_sense_en sky130_fd_sc_hd__clkdlybuf4s15_1
xfloat float_vssc 0 float_vref float_sense_en float_high float_vdd18 source_sense
xfloat_load float_high 0 0 float_vdd18 float_vdd18 float_out sky130_fd_sc_hd__clkdlybuf4s15_1

* powered: vdd18 up, sense_en held low by the logic's cell, vref from the tester
vpowered_vdd18 powered_vdd18 0 {vdd18}
vpowered_vref powered_vref_drive 0 0.15
rpowered_vref powered_vref_drive powered_vref 1k
xpowered_enable 0 0 0 powered_vdd18 powered_vdd18 powered_sense_en sky130_fd_sc_hd__clkdlybuf4s15_1
xpowered powered_vssc 0 powered_vref powered_sense_en powered_high powered_vdd18 source_sense
xpowered_load powered_high 0 0 powered_vdd18 powered_vdd18 powered_out sky130_fd_sc_hd__clkdlybuf4s15_1

.control
set num_threads=1
tran 0.05n 3u 0 0.5n

* bound every device of the block by the spread of all its nets
* Each device has its terminals among these nets and vss, so the spread from the highest to the
* lowest of them at each time step bounds the voltage across any two terminals.
let block_worst = 0
let cells_worst = 0

* the block with vdd18 floating
let high = v(float_vdd18)
let low = v(float_vdd18)
foreach net float_vssc float_vref float_sense_en float_high xfloat.nbias xfloat.ref_low xfloat.copy_low xfloat.pbias xfloat.tail xfloat.side_a xfloat.side_b xfloat.copy_a xfloat.swing xfloat.en_late xfloat.en_late_b xfloat.release xfloat.en_b xfloat.vssc_filtered
  let node = v($net)
  let high = (high + node + abs(high - node)) / 2
  let low = (low + node - abs(low - node)) / 2
end
let low = (low - abs(low)) / 2
let high = (high + abs(high)) / 2
let spread = vecmax(high - low)
if spread > block_worst
  let block_worst = spread
end

* the logic's cells with vdd18 floating, by their pins
let high = v(float_vdd18)
let low = v(float_vdd18)
foreach net float_sense_en float_high float_out
  let node = v($net)
  let high = (high + node + abs(high - node)) / 2
  let low = (low + node - abs(low - node)) / 2
end
let low = (low - abs(low)) / 2
let high = (high + abs(high)) / 2
let spread = vecmax(high - low)
if spread > cells_worst
  let cells_worst = spread
end

* the block with vdd18 on
let high = v(powered_vdd18)
let low = v(powered_vdd18)
foreach net powered_vssc powered_vref powered_sense_en powered_high xpowered.nbias xpowered.ref_low xpowered.copy_low xpowered.pbias xpowered.tail xpowered.side_a xpowered.side_b xpowered.copy_a xpowered.swing xpowered.en_late xpowered.en_late_b xpowered.release xpowered.en_b xpowered.vssc_filtered
  let node = v($net)
  let high = (high + node + abs(high - node)) / 2
  let low = (low + node - abs(low - node)) / 2
end
let low = (low - abs(low)) / 2
let high = (high + abs(high)) / 2
let spread = vecmax(high - low)
if spread > block_worst
  let block_worst = spread
end

* the logic's cells with vdd18 on
let high = v(powered_vdd18)
let low = v(powered_vdd18)
foreach net powered_sense_en powered_high powered_out
  let node = v($net)
  let high = (high + node + abs(high - node)) / 2
  let low = (low + node - abs(low - node)) / 2
end
let low = (low - abs(low)) / 2
let high = (high + abs(high)) / 2
let spread = vecmax(high - low)
if spread > cells_worst
  let cells_worst = spread
end

* how far the pins that meet the logic's cells leave the powered rails
let excursion = 0
foreach pin powered_sense_en powered_high
  let above = vecmax(v($pin) - v(powered_vdd18))
  let below = -vecmin(v($pin))
  if above > excursion
    let excursion = above
  end
  if below > excursion
    let excursion = below
  end
end
let excursion_mv = excursion * 1e3

let vdd18_peak = vecmax(v(float_vdd18))
echo "stress_5v_v = $&block_worst"
echo "stress_1v8_v = $&cells_worst"
echo "pin_excursion_mv = $&excursion_mv"
echo "vdd18_float_peak_v = $&vdd18_peak"
.endc
.end
