model: capacitances of the detector, hold, injector and comparator at the zap's bias

.include header.spice
.include cells.spice

* the small blocks wired as in the top, with rail, gate, kick and rc forced
xdet rail rc kick 0 0 detector
xhold rail kick gate well 0 0 hold
xinj 0 rc rail 0 0 injector
xsense gate 0 0 sense_out rail_low rail 0 0 gate_sense
xpnp 0 well kick sky130_fd_pr__pnp_05v5_W3p40L3p40 m=5
csense_out sense_out 0 50f
crail_low rail_low 0 50f
vrail rail 0 dc 3.3 ac 0
vgate gate 0 dc 2.4 ac 0
vkick kick 0 dc 3.25 ac 0
vrc rc 0 dc 1.2 ac 0

.control
set num_threads=1

* drive one node at a time and read every node's charging current at 1 MHz
foreach node rail gate kick rc
  alter vrail ac = 0
  alter vgate ac = 0
  alter vkick ac = 0
  alter vrc ac = 0
  alter v$node ac = 1
  ac lin 1 1e6 1e6
  let c_rail = imag(-i(vrail))/(2*pi*1e6)
  let c_gate = imag(-i(vgate))/(2*pi*1e6)
  let c_kick = imag(-i(vkick))/(2*pi*1e6)
  let c_rc = imag(-i(vrc))/(2*pi*1e6)
  echo "$node $&c_rail $&c_gate $&c_kick $&c_rc" >> blocks_cap.txt
  destroy all
end

* sweep the trigger's gate-source voltage with rc alone driven, from off to the zap's bias
* Its channel adds about half a picofarad to rc once it inverts, which a kick from the rail starts without.
alter vrail ac = 0
alter vgate ac = 0
alter vkick ac = 0
alter vrc ac = 1
foreach vsg 0 0.25 0.5 0.75 1 1.25 1.5 1.75 2.1
  let rc_dc = 3.3 - $vsg
  alter vrc dc = $&rc_dc
  ac lin 1 1e6 1e6
  let c_rail = imag(-i(vrail))/(2*pi*1e6)
  let c_kick = imag(-i(vkick))/(2*pi*1e6)
  let c_rc = imag(-i(vrc))/(2*pi*1e6)
  echo "trigger_cap $vsg $&c_rail $&c_kick $&c_rc" >> blocks_cap.txt
  destroy all
end
.endc
.end
