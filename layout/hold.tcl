# Peak hold, bleed and gate keeper

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 on a narrow metal1 column
# Both metals run on past the via's ends, because a strip as narrow as the via cannot
# enclose its end cuts.
proc column_via {x y1 y2} {
    rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
    rect m2 [expr {$x - 0.13}] [expr {$y1 - 0.1}] [expr {$x + 0.13}] [expr {$y2 + 0.1}]
    rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# metal1 and contacts on a serpentine's end, which the generator leaves on local interconnect
proc resistor_end {x y} {
    rect m1 [expr {$x - 0.125}] [expr {$y + 0.595}] [expr {$x + 0.125}] [expr {$y + 2.7}]
    rect mcon [expr {$x - 0.085}] [expr {$y + 0.68}] [expr {$x + 0.085}] [expr {$y + 2.615}]
}

proc resistor {name x length fingers} {
    set res [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set res l $length
    dict set res nx $fingers
    if {$fingers > 1} {
        dict set res snake 1
    }
    dict set res viagl 100
    dict set res viagr 100
    box ${x}um 0um ${x}um 0um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$res
}

proc resistor_at {name x y length fingers} {
    set res [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set res l $length
    dict set res nx $fingers
    dict set res snake 1
    dict set res viagl 100
    dict set res viagr 100
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name {*}$res
}

# a contact centred on x y, with its metals
proc contact {cut half lower upper x y} {
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set size [dict get {via1 0.13 via2 0.14 via3 0.16} $cut]
    rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}
proc via1_at {x y} { contact via1 0.16 m1 m2 $x $y }
proc via2_at {x y} { contact via2 0.2 m2 m3 $x $y }
proc via3_at {x y} { contact via3 0.2 m3 m4 $x $y }

proc nfet {name x y width} {
    set device [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
    dict set device w $width
    dict set device l 1
    dict set device viagl 100
    dict set device viagr 100
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name {*}$device
}

load hold

# ring origins in um, at each ring's lower-left corner
set diode_x 3.0
set diode_y 1.6
set well_res_x 13.96
set bleed_x 17.47
set keeper_x 28.42
set keep_res_x 33.25

# busses below the devices
set vss_bottom -1.6
set vss_top -0.9
set bus_bottom -3.5
set bus_top -2.6
set pin_bottom -4.5

# serpentine lengths per finger
# Magic extracts a serpentine slightly shorter than its fingers' sum, so each finger is set
# to give the schematic's length in extraction.
resistor hold_well_res $well_res_x 54.47 2
resistor hold_bleed_res $bleed_x 56.3 10
resistor hold_keep_res $keep_res_x 54.495 20

# place Mh inside its n+ ring, which is the well's own net
set diode [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set diode w 50
dict set diode l 0.5
dict set diode nf 8
dict set diode viagl 100
dict set diode viagr 100
box ${diode_x}um ${diode_y}um ${diode_x}um ${diode_y}um
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 hold_diode {*}$diode

# draw the p+ ring around Mh's well, with metal1 on its side bars
set left [expr {$diode_x - 1.6}]
set right [expr {$diode_x + 9.26}]
set bottom [expr {$diode_y - 1.6}]
set top [expr {$diode_y + 53.62}]
rect mvpsd [expr {$left - 0.145}] [expr {$bottom - 0.145}] [expr {$right + 0.145}] [expr {$bottom + 0.145}]
rect mvpsd [expr {$left - 0.145}] [expr {$top - 0.145}] [expr {$right + 0.145}] [expr {$top + 0.145}]
rect mvpsd [expr {$left - 0.145}] [expr {$bottom - 0.145}] [expr {$left + 0.145}] [expr {$top + 0.145}]
rect mvpsd [expr {$right - 0.145}] [expr {$bottom - 0.145}] [expr {$right + 0.145}] [expr {$top + 0.145}]
rect li [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$bottom + 0.085}]
rect li [expr {$left - 0.085}] [expr {$top - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
rect li [expr {$left - 0.085}] [expr {$bottom - 0.085}] [expr {$left + 0.085}] [expr {$top + 0.085}]
rect li [expr {$right - 0.085}] [expr {$bottom - 0.085}] [expr {$right + 0.085}] [expr {$top + 0.085}]
rect mvpsc [expr {$left + 0.5}] [expr {$bottom - 0.085}] [expr {$right - 0.5}] [expr {$bottom + 0.085}]
rect mvpsc [expr {$left + 0.5}] [expr {$top - 0.085}] [expr {$right - 0.5}] [expr {$top + 0.085}]
foreach x [list $left $right] {
    rect mvpsc [expr {$x - 0.085}] [expr {$bottom + 0.5}] [expr {$x + 0.085}] [expr {$top - 0.5}]
    rect m1 [expr {$x - 0.115}] $vss_bottom [expr {$x + 0.115}] [expr {$top - 0.3}]
    rect mcon [expr {$x - 0.085}] [expr {$bottom + 0.5}] [expr {$x + 0.085}] [expr {$top - 0.5}]
}

# Mh's source and drain columns, 0.79 um apart
proc column {k} {
    global diode_x
    return [expr {$diode_x + 0.67 + 0.79 * $k}]
}

# tie Mh's drains to its gate pads at both finger ends
set first [expr {[column 0] - 0.115}]
set last [expr {[column 8] + 0.115}]
rect m1 $first [expr {$diode_y + 0.49}] $last [expr {$diode_y + 0.805}]
rect m1 $first [expr {$diode_y + 51.215}] $last [expr {$diode_y + 51.53}]
foreach k {0 2 4 6 8} {
    set x [column $k]
    rect m1 [expr {$x - 0.115}] [expr {$diode_y + 0.7}] [expr {$x + 0.115}] [expr {$diode_y + 1.2}]
    rect m1 [expr {$x - 0.115}] [expr {$diode_y + 50.8}] [expr {$x + 0.115}] [expr {$diode_y + 51.3}]
}

# collect Mh's sources on the kick bar, which leaves on the left
set kick_bottom [expr {$diode_y + 24.0}]
set kick_top [expr {$diode_y + 26.0}]
rect m2 0.2 $kick_bottom [expr {[column 7] + 0.13}] $kick_top
foreach k {1 3 5 7} {
    column_via [column $k] [expr {$kick_bottom + 0.1}] [expr {$kick_top - 0.1}]
}

# take the gate from Mh's lower bar down to the gate bus
set gate_x [expr {$diode_x + 3.8}]
rect via1 [expr {$diode_x + 1.0}] [expr {$diode_y + 0.52}] [expr {$diode_x + 6.0}] [expr {$diode_y + 0.78}]
rect m2 [expr {$gate_x - 0.5}] $bus_bottom [expr {$gate_x + 0.5}] [expr {$diode_y + 0.81}]
rect via2 [expr {$gate_x - 0.5}] $bus_bottom [expr {$gate_x + 0.5}] $bus_top

# contact the serpentines' ends
set well_end [expr {$well_res_x + 0.74}]
set well_gate_end [expr {$well_res_x + 1.57}]
set bleed_gate_end [expr {$bleed_x + 0.74}]
set bleed_vss_end [expr {$bleed_x + 8.21}]
set keep_end [expr {$keep_res_x + 0.74}]
set vdd5_end [expr {$keep_res_x + 16.51}]
foreach x [list $well_end $well_gate_end $bleed_gate_end $bleed_vss_end $keep_end $vdd5_end] {
    resistor_end $x 0
}

# join the well's n+ ring to R_well over the p+ ring
column_via [expr {$diode_x + 7.66}] 2.0 2.6
column_via $well_end 2.0 2.6
rect m2 [expr {$diode_x + 7.53}] 1.9 [expr {$well_end + 0.13}] 2.7

# drop the resistor ends to their busses
proc drop {x y1 y2} {
    column_via $x 1.0 1.6
    rect m2 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}
foreach x [list $well_gate_end $bleed_gate_end $keep_end] {
    drop $x $bus_bottom 1.7
    rect via2 [expr {$x - 0.2}] $bus_bottom [expr {$x + 0.2}] $bus_top
}
drop $bleed_vss_end $vss_bottom 1.7
rect via1 [expr {$bleed_vss_end - 0.2}] $vss_bottom [expr {$bleed_vss_end + 0.2}] $vss_top
drop $vdd5_end $pin_bottom 1.7

# keeper column: Mk, Mr and Mpd stacked, with R_deg above
set mk_y 0.0
set mr_y 5.33
set mpd_y 18.66
set deg_y 31.99
nfet hold_mk $keeper_x $mk_y 2
nfet hold_mr $keeper_x $mr_y 10
nfet hold_mpd $keeper_x $mpd_y 10
set deg [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
dict set deg l 10
dict set deg viagl 100
dict set deg viagr 100
set deg_x [expr {$keeper_x + 1.15}]
box ${deg_x}um ${deg_y}um ${deg_x}um ${deg_y}um
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 hold_deg {*}$deg

set inner [expr {$keeper_x + 0.67}]
set outer [expr {$keeper_x + 1.96}]
set pad [expr {$keeper_x + 1.315}]
set gate_lane [expr {$keeper_x - 1.2}]
set keep_lane [expr {$keeper_x + 3.83}]

# run the gate and keep lanes on metal3 beside the keeper column
rect m3 [expr {$gate_lane - 0.3}] $bus_bottom [expr {$gate_lane + 0.3}] [expr {$mpd_y + 6.6}]
rect m3 [expr {$keep_lane - 0.3}] $bus_bottom [expr {$keep_lane + 0.3}] [expr {$mpd_y + 1.0}]
rect m3 [expr {$gate_x - 0.5}] $bus_bottom [expr {$gate_lane + 0.3}] $bus_top
rect m3 [expr {$keep_lane - 0.3}] $bus_bottom [expr {$keep_end + 0.2}] $bus_top

proc lane_stub {x1 y lane} {
    rect m2 $x1 [expr {$y - 0.3}] [expr {$lane + 0.3}] [expr {$y + 0.3}]
    rect via2 [expr {$lane - 0.3}] [expr {$y - 0.3}] [expr {$lane + 0.3}] [expr {$y + 0.3}]
}
proc lane_stub_left {x2 y lane} {
    rect m2 [expr {$lane - 0.3}] [expr {$y - 0.3}] $x2 [expr {$y + 0.3}]
    rect via2 [expr {$lane - 0.3}] [expr {$y - 0.3}] [expr {$lane + 0.3}] [expr {$y + 0.3}]
}

# contact a lower gate pad from metal2
proc gate_pad {y} {
    global keeper_x
    rect m1 [expr {$keeper_x + 0.835}] [expr {$y + 0.49}] [expr {$keeper_x + 1.795}] [expr {$y + 0.805}]
    rect via1 [expr {$keeper_x + 1.055}] [expr {$y + 0.52}] [expr {$keeper_x + 1.575}] [expr {$y + 0.78}]
}

# Mk: source to the ring, drain to keep, gate down to R_off
rect m1 [expr {$keeper_x - 0.115}] [expr {$mk_y + 1.5}] [expr {$inner + 0.115}] [expr {$mk_y + 2.0}]
column_via $outer [expr {$mk_y + 1.5}] [expr {$mk_y + 2.4}]
lane_stub [expr {$outer - 0.13}] [expr {$mk_y + 1.95}] $keep_lane
gate_pad $mk_y
rect m2 [expr {$pad - 0.215}] -6.3 [expr {$pad + 0.215}] [expr {$mk_y + 0.81}]

# Mr: source to the ring, drain to keep, gate to the gate lane
rect m1 [expr {$keeper_x - 0.115}] [expr {$mr_y + 5.0}] [expr {$inner + 0.115}] [expr {$mr_y + 6.0}]
column_via $outer [expr {$mr_y + 6.3}] [expr {$mr_y + 7.3}]
lane_stub [expr {$outer - 0.13}] [expr {$mr_y + 6.8}] $keep_lane
gate_pad $mr_y
lane_stub_left [expr {$pad + 0.26}] [expr {$mr_y + 0.65}] $gate_lane

# Mpd: drain to the gate lane, gate to keep, source up to R_deg
column_via $inner [expr {$mpd_y + 5.8}] [expr {$mpd_y + 6.8}]
lane_stub_left [expr {$inner + 0.13}] [expr {$mpd_y + 6.3}] $gate_lane
gate_pad $mpd_y
lane_stub [expr {$pad - 0.26}] [expr {$mpd_y + 0.65}] $keep_lane
column_via $outer [expr {$mpd_y + 9.0}] [expr {$mpd_y + 10.0}]
column_via [expr {$deg_x + 0.74}] [expr {$deg_y + 1.0}] [expr {$deg_y + 2.3}]
rect m2 [expr {$outer - 0.2}] [expr {$mpd_y + 8.9}] [expr {$outer + 0.13}] [expr {$deg_y + 2.4}]

# R_deg's upper end to its ring
rect m1 [expr {$deg_x + 0.615}] [expr {$deg_y + 13.0}] [expr {$deg_x + 1.595}] [expr {$deg_y + 14.0}]

# tie every ring to the vss strip
rect m1 0.2 $vss_bottom [expr {$keep_res_x + 17.55}] $vss_top
foreach x [list $well_res_x [expr {$well_res_x + 2.31}] $bleed_x [expr {$bleed_x + 8.95}] \
        $keep_res_x [expr {$keep_res_x + 17.25}] $keeper_x [expr {$keeper_x + 2.63}]] {
    rect m1 [expr {$x - 0.115}] $vss_bottom [expr {$x + 0.115}] 0.3
}
foreach x [list $keeper_x [expr {$keeper_x + 2.63}]] {
    rect m1 [expr {$x - 0.115}] [expr {$mk_y + 3.7}] [expr {$x + 0.115}] [expr {$mr_y + 0.3}]
    rect m1 [expr {$x - 0.115}] [expr {$mr_y + 11.7}] [expr {$x + 0.115}] [expr {$mpd_y + 0.3}]
}
set x [expr {$keeper_x + 2.63}]
rect m1 [expr {$x - 0.115}] [expr {$mpd_y + 11.7}] [expr {$x + 0.115}] [expr {$deg_y + 0.3}]

# feed Mk's gate from keep_off through R_off, with C_off at the gate, and R_pd beside them
set off_x 22.0
set off_y -23.0
set filter_x 33.0
set pull_x 11.5
resistor_at hold_off_res $off_x $off_y 14.16 8
resistor_at hold_pull_res $pull_x $off_y 14.16 8
set cap [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cap w 15
dict set cap l 15
box ${filter_x}um ${off_y}um ${filter_x}um ${off_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 hold_off_cap {*}$cap
set gate_end [expr {$off_x + 0.74}]
set pin_end [expr {$off_x + 6.55}]
resistor_end $gate_end $off_y
resistor_end $pin_end $off_y

# run off_gate on metal2 around R_off's left side
rect m2 21.0 -6.3 [expr {$pad + 0.215}] -5.9
rect m2 21.0 -22.1 21.4 -5.9
rect m2 21.0 -22.1 [expr {$gate_end + 0.16}] -21.7
via1_at $gate_end -21.9

# take off_gate onto C_off's top plate, clear of its capm
rect m2 [expr {$pad + 0.215}] -6.3 31.0 -5.9
via2_at 30.6 -6.1
rect m3 30.3 -6.4 30.9 -5.8
via3_at 30.6 -6.1
rect m4 30.4 -8.5 34.5 -5.9

# C_off's bottom plate and R_off's ring to the vss strip
rect m3 48.5 -7.7 49.5 -1.0
via2_at 49.0 -1.25
via1_at 49.0 -1.25
rect m1 [expr {$off_x + 7.175}] -7.8 [expr {$off_x + 7.405}] -0.9

# bring keep_off out at the bottom
set pin_low [expr {$off_y - 1.5}]
via1_at $pin_end -21.9
rect m2 [expr {$pin_end - 0.2}] [expr {$pin_low - 0.4}] [expr {$pin_end + 0.2}] -21.7

# tie R_pd's far end to its ring and the ring to the vss strip, and run its near end under R_off to the pin
set pull_vss_end [expr {$pull_x + 0.74}]
set pull_pin_end [expr {$pull_x + 6.55}]
resistor_end $pull_vss_end $off_y
resistor_end $pull_pin_end $off_y
rect m1 [expr {$pull_x - 0.115}] [expr {$off_y + 0.595}] [expr {$pull_vss_end + 0.125}] [expr {$off_y + 2.7}]
via1_at $pull_pin_end -21.9
rect m2 [expr {$pull_pin_end - 0.2}] [expr {$pin_low - 0.4}] [expr {$pull_pin_end + 0.2}] -21.7
rect m2 [expr {$pull_pin_end - 0.2}] [expr {$pin_low - 0.4}] [expr {$pin_end + 0.2}] $pin_low
rect m1 [expr {$pull_x - 0.115}] -7.8 [expr {$pull_x + 0.115}] -0.9

# label the ports on metal drawn in this cell
set labels [list \
    vdd5 $vdd5_end [expr {$pin_bottom + 0.3}] m2 \
    kick 0.6 [expr {$kick_bottom + 1.0}] m2 \
    gate [expr {$gate_x + 2.0}] [expr {$bus_bottom + 0.45}] m3 \
    well [expr {$diode_x + 8.6}] 2.3 m2 \
    keep_off $pin_end [expr {$pin_low + 0.3}] m2 \
    vss 0.6 [expr {$vss_bottom + 0.35}] m1]
set index 1
foreach {port x y layer} $labels {
    box ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
    port make $index
    incr index
}

# label keep for the benches' probes
box ${keep_lane}um ${mpd_y}um ${keep_lane}um ${mpd_y}um
label keep c m3

gds write hold
quit -noprompt
