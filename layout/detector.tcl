# RC detector and trigger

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

load detector

# device origins in um, at the cap's lower-left corner and at each ring's lower-left corner
set cap_y 5.0
set res_x 33.5
set trig_x 41.0
set trig_y 1.5

# place C_det with its top plate on metal4
set cap [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set cap w 30
dict set cap l 30
box 0um ${cap_y}um 0um ${cap_y}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 detector_cap {*}$cap

# place R_det inside its p+ ring, contacted on the left bar
set res [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set res l 50
dict set res viagl 100
box ${res_x}um 0um ${res_x}um 0um
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 detector_res {*}$res

# place Mt inside its n+ ring, contacted on the side bars
set trig [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set trig w 50
dict set trig l 0.5
dict set trig nf 8
dict set trig viagl 100
dict set trig viagr 100
box ${trig_x}um ${trig_y}um ${trig_x}um ${trig_y}um
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 detector_trigger {*}$trig

# Mt's source and drain columns, 0.79 um apart
proc column {k} {
    global trig_x
    return [expr {$trig_x + 0.67 + 0.79 * $k}]
}

# join Mt's gate pads at both finger ends
rect m1 [expr {$trig_x + 0.835}] [expr {$trig_y + 0.49}] [expr {$trig_x + 6.825}] [expr {$trig_y + 0.805}]
rect m1 [expr {$trig_x + 0.835}] [expr {$trig_y + 51.215}] [expr {$trig_x + 6.825}] [expr {$trig_y + 51.53}]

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

# collect Mt's drains on the kick bar
set kick_bottom [expr {$trig_y + 1.6}]
set kick_top [expr {$trig_y + 3.6}]
rect m2 [expr {$trig_x + 0.5}] $kick_bottom [expr {$trig_x + 9.5}] $kick_top
foreach k {1 3 5 7} {
    set x [column $k]
    column_via $x [expr {$kick_bottom + 0.1}] [expr {$kick_top - 0.1}]
}

# collect Mt's sources and ring bars on the vdd5 bar, and take it on to R_det's upper end
set vdd5_bottom [expr {$trig_y + 48.5}]
set vdd5_top [expr {$trig_y + 50.5}]
rect m2 [expr {$trig_x - 0.3}] $vdd5_bottom [expr {$trig_x + 7.96}] $vdd5_top
foreach k {0 2 4 6 8} {
    set x [column $k]
    column_via $x [expr {$vdd5_bottom + 0.1}] [expr {$vdd5_top - 0.1}]
}
foreach x [list $trig_x [expr {$trig_x + 7.66}]] {
    column_via $x [expr {$vdd5_bottom + 0.1}] [expr {$vdd5_top - 0.1}]
}
rect m2 [expr {$res_x + 0.615}] $vdd5_bottom $trig_x $vdd5_top
rect m2 [expr {$res_x + 0.615}] $vdd5_bottom [expr {$res_x + 1.925}] 54.695
rect via1 [expr {$res_x + 0.7}] 52.7 [expr {$res_x + 1.84}] 54.6

# tie the bottom plate to R_det's ring through a metal3 tab
set tab_bottom [expr {$cap_y + 10.0}]
set tab_top [expr {$cap_y + 12.0}]
rect m3 31.0 $tab_bottom [expr {$res_x + 0.2}] $tab_top
rect via2 [expr {$res_x - 0.2}] [expr {$tab_bottom + 0.1}] [expr {$res_x + 0.2}] [expr {$tab_top - 0.1}]
column_via $res_x [expr {$tab_bottom + 0.1}] [expr {$tab_top - 0.1}]

# label the ports on metal drawn in this cell
rect m1 [expr {$res_x - 0.115}] 30.0 [expr {$res_x + 0.115}] 31.0
set labels [list \
    vdd5 [expr {$res_x + 4.0}] [expr {$vdd5_bottom + 1.0}] m2 \
    rc 20.0 [expr {$trig_y + 0.15}] m2 \
    kick [expr {$trig_x + 9.0}] [expr {$kick_bottom + 1.0}] m2 \
    vss $res_x 30.5 m1]
set index 1
foreach {port x y layer} $labels {
    box ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
    port make $index
    incr index
}

gds write detector
quit -noprompt
