gate sense zap stress
.include spice/gate_sense.spice

* unpowered domain
* vdd18 starts at 0 V on the domain's decoupling and is left to float.
cdomain vdd18 0 1n
rdomain vdd18 0 1g
ren sense_en 0 10k
rref vref 0 10k

* clamp gate and rail in a zap
vgate gate 0 pwl(0 0 1n 7 300n 7 3u 0)
vrail vdd5 0 pwl(0 0 1n 7 300n 7 3u 0)

xsense gate vref sense_en sense_out rail_low vdd5 vdd18 0 gate_sense
cload sense_out 0 50f
crail_low rail_low 0 50f

.control
set num_threads=1
save v(gate) v(vdd18) v(vref) v(sense_en) v(sense_out) v(rail_low) v(xsense.tap) v(xsense.tail)
+ v(xsense.side_a) v(xsense.side_b) v(xsense.fold_a) v(xsense.fold_b) v(xsense.sag_side_a)
+ v(xsense.sag_side_b) v(xsense.sag_fold_a) v(xsense.sag_fold_b)
tran 0.05n 3u uic

* bound every 1.8 V device by the spread of its nets and vss
* The 1.8 V devices have all their terminals among these nets, so the spread from the highest
* to the lowest of them, taken at each time step, bounds the voltage across any two terminals.
let high = v(vref)
let low = v(vref)
foreach net xsense.tap xsense.tail xsense.side_a xsense.side_b xsense.fold_a xsense.fold_b xsense.sag_side_a xsense.sag_side_b xsense.sag_fold_a xsense.sag_fold_b
  let node = v($net)
  let high = (high + node + abs(high - node)) / 2
  let low = (low + node - abs(low - node)) / 2
end
let high = (high + abs(high)) / 2
let low = (low - abs(low)) / 2
let spread = high - low
let worst = vecmax(spread)
let tap_peak = vecmax(v(xsense.tap))
let vdd18_peak = vecmax(v(vdd18))

echo "stress_1v8_v = $&worst"
echo "tap_peak_v = $&tap_peak"
echo "vdd18_peak_v = $&vdd18_peak"
.endc
.end
