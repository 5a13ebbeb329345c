model: clamp slice I-V and capacitances

.include header.spice
.include cells.spice

* one slice; the gate and drain sources are the ammeters
xslice drain gate 0 0 clamp_slice
vdrain drain 0 dc 0 ac 0
vgate gate 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep the channel current over gate and drain
dc vgate 0 6 0.1 vdrain 0 7 0.25
let id = -i(vdrain)
wrdata slice_iv.txt v(drain) id
destroy all

* take capacitances from the imaginary part of the pin currents at 1 MHz
* The transcapacitances differ in inversion, so drive the gate and then the drain at each bias.
foreach bias 0 0.4 0.8 1.2 1.6 2.0 2.4 2.8 3.2 3.6 4.0 4.8
  alter vdrain dc = 3.3
  alter vgate dc = $bias
  alter vgate ac = 1
  alter vdrain ac = 0
  ac lin 1 1e6 1e6
  let cgg = imag(-i(vgate))/(2*pi*1e6)
  let cdg = imag(i(vdrain))/(2*pi*1e6)
  set gate_side = "$&cgg $&cdg"
  destroy all
  alter vgate ac = 0
  alter vdrain ac = 1
  ac lin 1 1e6 1e6
  let cgd = imag(i(vgate))/(2*pi*1e6)
  echo "gate_cap $bias $gate_side $&cgd" >> slice_cap.txt
  destroy all
end
foreach bias 0 0.5 1 1.5 2 2.5 3 3.5 4 4.5 5 5.5 6 7
  alter vgate dc = 0
  alter vdrain dc = $bias
  alter vgate ac = 0
  alter vdrain ac = 1
  ac lin 1 1e6 1e6
  let cdd = imag(-i(vdrain))/(2*pi*1e6)
  let cgd = imag(i(vgate))/(2*pi*1e6)
  echo "drain_cap $bias $&cdd $&cgd" >> slice_cap.txt
  destroy all
end
.endc
.end
