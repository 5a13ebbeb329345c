# RC detector, trigger and test kick

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 on a narrow metal1 column
# The metal1 runs on past both ends of the via, because the column alone is too narrow to
# enclose the end cuts.
proc column_via {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# a contact centred on x y, with its metals
proc contact {cut half lower upper x y} {
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set size [dict get {via1 0.13 via2 0.14 via3 0.16} $cut]
    rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}
proc via1 {x y} { contact via1 0.16 m1 m2 $x $y }
proc via2 {x y} { contact via2 0.2 m2 m3 $x $y }
proc via3 {x y} { contact via3 0.2 m3 m4 $x $y }

# generate a kit device with its lower-left corner at x y
proc place {kind name x y args} {
    set device [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $args { dict set device $key $value }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$device
}

# metal1 and contacts on a resistor's end, which a snake leaves on local interconnect
proc resistor_end {x y} {
    rect m1 [expr {$x - 0.125}] [expr {$y + 0.595}] [expr {$x + 0.125}] [expr {$y + 2.7}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.68}] [expr {$x + 0.085}] [expr {$y + 2.615}]
}

load detector

# device origins in um, at the cap's lower-left corner and at each ring's lower-left corner
set cap_y 5.0
set res_x 33.5
set trig_x 41.0
set trig_y 1.5
set lift_x 53.0
set return_y -28.0
set small_x 66.0
set diode_x 63.8
set diode_y 54.5
set pass_x 110.0
set pass_y -8.0
set bleed_x 80.0
set bleed_y -22.0

# place C_det's two MIMs with their top plates on metal4, and the return's two on the left
set upper_y [expr {$cap_y + 31.2}]
set return_cap_x -33.0
place cap_mim_m3_1 detector_cap 0 $cap_y w 30 l 30
place cap_mim_m3_1 detector_cap_upper 0 $upper_y w 30 l 30
place cap_mim_m3_1 detector_return_cap $return_cap_x $cap_y w 30 l 30
place cap_mim_m3_1 detector_return_cap_upper $return_cap_x $upper_y w 30 l 30

# place R_det inside its p+ ring, contacted on the left bar
place res_high_po_1p41 detector_res $res_x 0 l 25 viagl 100

# place Mt and Mu inside their n+ rings, contacted on the side bars
place pfet_g5v0d10v5 detector_trigger $trig_x $trig_y w 50 l 0.5 nf 8 viagl 100 viagr 100
place pfet_g5v0d10v5 detector_lift $lift_x $trig_y w 50 l 0.5 nf 8 viagl 100 viagr 100

# place the return's twelve strips below, inside one p+ ring
set strips 12
set return_right [expr {0.115 + 6.21 * $strips}]
place res_high_po_5p73 detector_return 0 $return_y l 14 nx $strips viagl 100 viagr 100

# place the pull-up's gate network and the step pin's devices on the right
place res_high_po_0p35 detector_off [expr {$small_x + 0.0}] 37.0 l 10 viagl 100 viagr 100
place cap_mim_m3_1 detector_hold_off [expr {$small_x + 3.0}] 40.0 w 10 l 10
place nfet_g5v0d10v5 detector_step [expr {$small_x + 17.0}] 38.0 w 8.5 l 0.5 nf 2 viagl 100 viagr 100
place cap_mim_m3_1 detector_filter [expr {$small_x + 3.0}] 18.0 w 12 l 12
place res_high_po_0p35 detector_feed [expr {$small_x + 23.0}] 18.0 l 3.2 nx 4 snake 1 viagl 100 viagr 100
place res_high_po_0p35 detector_pull [expr {$small_x + 29.0}] 18.0 l 14.16 nx 8 snake 1 viagl 100 viagr 100

# place the diode that refers lift to vdd5 above the lift bus, clear of Mu's well
place pfet_g5v0d10v5 detector_diode $diode_x $diode_y w 2.5 l 0.5 nf 2 viagl 100 viagr 100

# place the step's high-pass on the right: four MIMs and the bleed's thirty strips below them
set pass_upper [expr {$pass_y + 31.2}]
set pass_right [expr {$pass_x + 33.0}]
foreach {name x y} [list detector_pass $pass_x $pass_y detector_pass_upper $pass_x $pass_upper \
        detector_pass_right $pass_right $pass_y detector_pass_right_upper $pass_right $pass_upper] {
    place cap_mim_m3_1 $name $x $y w 30 l 30
}
place res_high_po_0p35 detector_bleed $bleed_x $bleed_y l 30 nx 30 snake 1 viagl 100 viagr 100

# source and drain columns, 0.79 um apart
proc column {origin k} {
    return [expr {$origin + 0.67 + 0.79 * $k}]
}

# join each PMOS's gate pads at both finger ends
foreach x [list $trig_x $lift_x] {
    rect m1 [expr {$x + 0.835}] [expr {$trig_y + 0.49}] [expr {$x + 6.825}] [expr {$trig_y + 0.805}]
    rect m1 [expr {$x + 0.835}] [expr {$trig_y + 51.215}] [expr {$x + 6.825}] [expr {$trig_y + 51.53}]
}

# run the rc bar on metal2 from the cap to R_det's lower end and Mt's lower gate bar
set rc_bottom [expr {$trig_y - 0.5}]
set rc_top [expr {$trig_y + 0.81}]
rect m2 10.0 $rc_bottom [expr {$trig_x + 5.0}] $rc_top
rect via1 [expr {$res_x + 0.7}] [expr {$rc_bottom + 0.1}] [expr {$res_x + 1.84}] [expr {$rc_top - 0.1}]
rect via1 [expr {$trig_x + 1.4}] [expr {$trig_y + 0.515}] [expr {$trig_x + 4.6}] [expr {$trig_y + 0.775}]

# take the cap's top plate down to the rc bar
rect m4 10.0 0.6 13.0 [expr {$cap_y + 1.0}]
rect m3 10.0 0.6 13.0 [expr {$cap_y - 1.5}]
rect via3 10.1 0.7 12.9 [expr {$cap_y - 1.6}]
rect via2 10.1 [expr {$rc_bottom + 0.1}] 12.9 [expr {$rc_top - 0.1}]

# tie Mt's upper gate bar to the rc bar on metal3 over the device
set link_x [expr {$trig_x + 3.55}]
rect via1 [expr {$link_x - 0.3}] [expr {$trig_y + 51.24}] [expr {$link_x + 0.3}] [expr {$trig_y + 51.5}]
rect m2 [expr {$link_x - 0.3}] [expr {$trig_y + 51.2}] [expr {$link_x + 0.3}] [expr {$trig_y + 52.0}]
rect via2 [expr {$link_x - 0.3}] [expr {$trig_y + 51.4}] [expr {$link_x + 0.3}] [expr {$trig_y + 52.0}]
rect m3 [expr {$link_x - 0.3}] $rc_bottom [expr {$link_x + 0.3}] [expr {$trig_y + 52.0}]
rect via2 [expr {$link_x - 0.3}] [expr {$rc_bottom + 0.1}] [expr {$link_x + 0.3}] [expr {$rc_top - 0.1}]

# collect Mt's drains on the kick bar and Mu's on the plate bar
set drain_bottom [expr {$trig_y + 1.6}]
set drain_top [expr {$trig_y + 3.6}]
rect m2 [expr {$trig_x + 0.5}] $drain_bottom [expr {$trig_x + 9.5}] $drain_top
rect m2 [expr {$lift_x + 0.5}] $drain_bottom [expr {$lift_x + 7.5}] $drain_top
foreach origin [list $trig_x $lift_x] {
    foreach k {1 3 5 7} {
        column_via [column $origin $k] [expr {$drain_bottom + 0.1}] [expr {$drain_top - 0.1}]
    }
}

# collect both PMOS's sources and ring bars on the vdd5 bar, and take it on to R_det's upper end
set vdd5_bottom [expr {$trig_y + 48.5}]
set vdd5_top [expr {$trig_y + 50.5}]
rect m2 [expr {$trig_x - 0.3}] $vdd5_bottom [expr {$small_x + 14.86}] $vdd5_top
foreach origin [list $trig_x $lift_x] {
    foreach k {0 2 4 6 8} {
        column_via [column $origin $k] [expr {$vdd5_bottom + 0.1}] [expr {$vdd5_top - 0.1}]
    }
    foreach x [list $origin [expr {$origin + 7.66}]] {
        column_via $x [expr {$vdd5_bottom + 0.1}] [expr {$vdd5_top - 0.1}]
    }
}
rect m2 [expr {$res_x + 0.615}] $vdd5_bottom $trig_x $vdd5_top
rect m2 [expr {$res_x + 0.615}] 27.605 [expr {$res_x + 1.925}] $vdd5_top
rect via1 [expr {$res_x + 0.7}] 27.7 [expr {$res_x + 1.84}] 29.6

# join C_det's two MIMs, and the return's two to the plate
rect m3 0.0 35.3 31.86 [expr {$upper_y + 0.1}]
rect m4 10.0 34.9 20.0 [expr {$upper_y + 0.5}]
rect m3 $return_cap_x 35.3 [expr {$return_cap_x + 31.86}] [expr {$upper_y + 0.1}]
rect m3 -1.3 $cap_y 0.1 [expr {$upper_y + 30.4}]

# take the return MIMs' top plates to vss on the left
set return_tie [expr {$return_cap_x - 3.5}]
rect m4 [expr {$return_tie - 0.5}] 10.0 [expr {$return_cap_x + 1.0}] [expr {$upper_y + 25.0}]
via3 $return_tie 11.0
rect m3 [expr {$return_tie - 0.4}] 10.6 [expr {$return_tie + 0.4}] 11.4
via2 $return_tie 11.0
rect m2 [expr {$return_tie - 0.2}] [expr {$return_y + 0.625}] [expr {$return_tie + 0.2}] 11.2

# run lift on metal3 above the devices, from Mu's upper gate bar to the right
set lift_bottom 52.9
set lift_top 53.5
set lift_gate [expr {$lift_x + 3.55}]
via1 $lift_gate [expr {$trig_y + 51.37}]
rect m2 [expr {$lift_gate - 0.2}] [expr {$trig_y + 51.21}] [expr {$lift_gate + 0.2}] $lift_top
via2 $lift_gate 53.2
rect m3 [expr {$lift_gate - 0.2}] $lift_bottom [expr {$small_x + 18.66}] $lift_top

# plate bus on metal2 over the return's upper ends
set plate_bottom [expr {$return_y + 16.62}]
set plate_top [expr {$return_y + 18.665}]
set vss_bottom [expr {$return_y + 0.625}]
set vss_top [expr {$return_y + 2.67}]
rect m2 0.585 $plate_bottom [expr {$return_right - 0.585}] $plate_top
rect m2 [expr {$return_tie - 0.2}] $vss_bottom [expr {$return_right + 0.13}] $vss_top
for {set k 0} {$k < $strips} {incr k} {
    set left [expr {0.7 + 6.21 * $k}]
    set right [expr {6.16 + 6.21 * $k}]
    rect via1 $left [expr {$plate_bottom + 0.1}] $right [expr {$plate_top - 0.1}]
    rect via1 $left [expr {$vss_bottom + 0.1}] $right [expr {$vss_top - 0.1}]
}
foreach x [list 0 $return_right] {
    column_via $x [expr {$vss_bottom + 0.1}] [expr {$vss_top - 0.1}]
}

# drop C_det's bottom plate and Mu's drains to the plate bus
rect m3 20.0 $plate_bottom 26.0 [expr {$cap_y + 1.0}]
rect via2 20.1 [expr {$plate_bottom + 0.1}] 25.9 [expr {$plate_top - 0.1}]
rect m2 [expr {$lift_x + 0.5}] $plate_bottom [expr {$lift_x + 2.0}] $drain_top

# join the rings to vss below the devices
set tie_bottom -1.0
set tie_top -0.5
rect m1 [expr {$res_x - 0.115}] $tie_bottom [expr {$return_right + 0.115}] $tie_top
rect m1 [expr {$res_x - 0.115}] $tie_bottom [expr {$res_x + 0.115}] 0.3
rect m1 [expr {$return_right - 0.115}] [expr {$return_y + 19.0}] [expr {$return_right + 0.115}] $tie_top
rect m1 [expr {$small_x - 0.115}] $tie_bottom [expr {$small_x + 0.115}] 37.3

# R_off: upper end on the vdd5 bar, lower end to lift on metal3
set off_end [expr {$small_x + 0.74}]
via1 $off_end 50.8
via1 $off_end 38.65
via2 $off_end 38.65
rect m3 [expr {$off_end - 0.3}] 38.45 [expr {$off_end + 0.3}] $lift_top

# C_off: top plate up to lift, bottom plate onto the vdd5 bar
set hold_x [expr {$small_x + 3.0}]
rect m4 [expr {$hold_x + 2.5}] 49.9 [expr {$hold_x + 4.0}] $lift_top
via3 [expr {$hold_x + 3.25}] 53.2
rect m3 [expr {$hold_x + 8.5}] 50.0 [expr {$hold_x + 11.86}] $vdd5_top
via2 [expr {$hold_x + 10.0}] 51.4

# Ms: drain up to lift, sources to its ring, gates down to the filter
set step_x [expr {$small_x + 17.0}]
set drain_x [expr {$step_x + 1.46}]
set gate_x [expr {$step_x + 1.065}]
via1 $drain_x 45.5
rect m2 [expr {$drain_x - 0.16}] 45.34 [expr {$drain_x + 0.16}] $lift_top
via2 $drain_x 53.2
rect m1 [expr {$step_x - 0.115}] 44.0 [expr {$step_x + 0.785}] 44.5
rect m1 [expr {$step_x + 2.135}] 44.0 [expr {$step_x + 3.035}] 44.5
rect m1 [expr {$step_x + 0.835}] 38.575 [expr {$step_x + 2.085}] 38.805
rect m1 [expr {$step_x + 0.835}] 35.3 [expr {$step_x + 1.295}] 38.805
via1 $gate_x 35.6
via2 $gate_x 35.6
via3 $gate_x 35.6
rect m3 [expr {$gate_x - 0.3}] 35.3 [expr {$gate_x + 0.3}] 35.9
rect m4 [expr {$hold_x + 10.5}] 29.5 [expr {$hold_x + 12.0}] 35.8
rect m4 [expr {$hold_x + 10.5}] 35.4 [expr {$gate_x + 0.2}] 35.8

# R_s: one end to the gate, the other to step with R_pd
set feed_x [expr {$small_x + 23.0}]
set pull_x [expr {$small_x + 29.0}]
foreach x [list [expr {$feed_x + 0.74}] [expr {$feed_x + 3.23}] [expr {$pull_x + 0.74}] [expr {$pull_x + 6.55}]] {
    resistor_end $x 18.0
}
via1 [expr {$feed_x + 0.74}] 20.3
rect m2 [expr {$gate_x + 2.0}] 20.14 [expr {$feed_x + 0.9}] 20.46
rect m2 [expr {$gate_x + 2.0}] 20.14 [expr {$gate_x + 2.32}] 35.76
rect m2 [expr {$gate_x - 0.2}] 35.44 [expr {$gate_x + 2.32}] 35.76
via1 [expr {$feed_x + 3.23}] 20.3
via1 [expr {$pull_x + 0.74}] 20.3

# vss rail under the small devices: rings, the filter's bottom plate and R_pd's far end
set rail_bottom 16.3
set rail_top 16.8
rect m1 [expr {$small_x - 0.115}] $rail_bottom [expr {$pull_x + 7.405}] $rail_top
foreach x [list $feed_x [expr {$feed_x + 3.97}] $pull_x [expr {$pull_x + 7.29}]] {
    rect m1 [expr {$x - 0.115}] $rail_bottom [expr {$x + 0.115}] 18.3
}
foreach x [list $step_x [expr {$step_x + 2.92}]] {
    rect m1 [expr {$x - 0.115}] $rail_bottom [expr {$x + 0.115}] 38.3
}
rect m1 [expr {$pull_x + 6.425}] $rail_bottom [expr {$pull_x + 6.675}] 18.7
rect m3 [expr {$hold_x + 1.6}] 16.15 [expr {$hold_x + 2.4}] 18.2
via2 [expr {$hold_x + 2.0}] 16.55
via1 [expr {$hold_x + 2.0}] 16.55

# the diode: gates to drain over the fingers, both down to lift, sources and ring up from vdd5
set diode_gate [expr {$diode_x + 1.065}]
rect m1 [expr {$diode_x + 0.835}] [expr {$diode_y + 3.715}] [expr {$diode_x + 2.085}] [expr {$diode_y + 3.945}]
rect m1 [expr {$diode_x + 1.345}] [expr {$diode_y + 3.45}] [expr {$diode_x + 1.575}] [expr {$diode_y + 3.945}]
rect m1 [expr {$diode_gate - 0.23}] [expr {$lift_bottom + 0.14}] [expr {$diode_gate + 0.23}] [expr {$diode_y + 0.805}]
via1 $diode_gate 53.2
via2 $diode_gate 53.2
rect m1 [expr {$diode_x - 0.115}] 56.5 [expr {$diode_x + 0.785}] 57.5
rect m1 [expr {$diode_x - 0.115}] 50.8 [expr {$diode_x + 0.115}] [expr {$diode_y + 0.5}]
via1 $diode_x 51.0
set diode_source [expr {$diode_x + 2.25}]
column_via $diode_source 56.5 57.5
rect m2 [expr {$diode_source - 0.13}] $vdd5_bottom [expr {$diode_source + 0.13}] 57.6

# join the high-pass MIMs' bottom plates on metal3 and their top plates on metal4, above the caps
foreach x [list $pass_x $pass_right] {
    rect m3 $x [expr {$pass_y + 30.3}] [expr {$x + 31.86}] [expr {$pass_upper + 0.1}]
    rect m4 [expr {$x + 10.0}] [expr {$pass_y + 29.9}] [expr {$x + 20.0}] [expr {$pass_upper + 0.5}]
    rect m4 [expr {$x + 10.0}] [expr {$pass_upper + 29.9}] [expr {$x + 20.0}] [expr {$pass_upper + 32.0}]
}
rect m3 [expr {$pass_x + 31.76}] $pass_y [expr {$pass_right + 0.1}] [expr {$pass_upper + 30.4}]
rect m4 [expr {$pass_x + 10.0}] [expr {$pass_upper + 31.4}] [expr {$pass_right + 20.0}] [expr {$pass_upper + 32.0}]

# step: R_pd's upper end down and across to the bottom plates on metal3
set step_end [expr {$pull_x + 0.74}]
via2 $step_end 20.3
rect m3 [expr {$step_end - 0.2}] 14.0 [expr {$step_end + 0.2}] 20.5
rect m3 [expr {$step_end - 0.2}] 14.0 [expr {$pass_x + 0.5}] 14.6

# high_pass: R_s's far end and the bleed's upper end to the top plates on metal4
set pass_end [expr {$feed_x + 3.23}]
via2 $pass_end 20.3
via3 $pass_end 20.3
rect m3 [expr {$pass_end - 0.3}] 20.0 [expr {$pass_end + 0.3}] 20.6
rect m4 [expr {$pass_end - 0.2}] 20.1 [expr {$pass_x + 5.0}] 20.5
set bleed_top [expr {$bleed_x + 0.74 + 0.83 * 29}]
set bleed_bottom [expr {$bleed_x + 0.74}]
foreach x [list $bleed_top $bleed_bottom] {
    resistor_end $x $bleed_y
}
via1 $bleed_top [expr {$bleed_y + 2.3}]
via2 $bleed_top [expr {$bleed_y + 2.3}]
via3 $bleed_top [expr {$bleed_y + 2.3}]
rect m3 [expr {$bleed_top - 0.3}] [expr {$bleed_y + 2.0}] [expr {$bleed_top + 0.3}] [expr {$bleed_y + 2.6}]
rect m4 [expr {$bleed_top - 0.2}] [expr {$bleed_y + 2.1}] [expr {$bleed_top + 0.2}] 20.5

# the bleed's far end and its ring to vss, on the tie line below the devices
rect m1 [expr {$bleed_x - 0.115}] [expr {$bleed_y - 0.9}] [expr {$bleed_bottom + 0.125}] [expr {$bleed_y - 0.5}]
rect m1 [expr {$bleed_bottom - 0.125}] [expr {$bleed_y - 0.9}] [expr {$bleed_bottom + 0.125}] [expr {$bleed_y + 0.7}]
rect m1 [expr {$bleed_x - 0.115}] [expr {$bleed_y - 0.9}] [expr {$bleed_x + 0.115}] $tie_top
rect m1 [expr {$return_right - 0.115}] $tie_bottom [expr {$bleed_x + 0.115}] $tie_top

# label the ports on metal drawn in this cell, and the plate for the benches' probes
rect m1 [expr {$res_x - 0.115}] 15.0 [expr {$res_x + 0.115}] 16.0
set labels [list \
    vdd5 [expr {$res_x + 4.0}] [expr {$vdd5_bottom + 1.0}] m2 \
    rc 20.0 [expr {$trig_y + 0.15}] m2 \
    kick [expr {$trig_x + 9.0}] [expr {$drain_bottom + 1.0}] m2 \
    step [expr {$pass_x - 3.0}] 14.3 m3 \
    vss $res_x 15.5 m1]
set index 1
foreach {port x y layer} $labels {
    box ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
    port make $index
    incr index
}
box 23.0um -4.0um 23.0um -4.0um
label plate c m3
box 70.0um 53.2um 70.0um 53.2um
label lift c m3

gds write detector
quit -noprompt
