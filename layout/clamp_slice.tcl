# Clamp slice

# array figures, um
# At the 4 kV peak a strap carries half a row, 12.5 slices of 27 mA, so 0.34 A. That is
# 9.5 mA/um on metal5 and 11 mA/um on metal4, inside the kit's rms ratings of 22 and 15 mA/um.
set pitch_um 2.94
# rows of slices stack one slice height apart
set row_pitch_um 35.78
set vdd5_strap_um 35.78
set vssc_strap_um 30.14
set gate_strap_um 2.0

# strap edges, um above the ring's lower bar
set vdd5_bottom -1.0
set vssc_bottom 0.76
set gate_bottom 32.78

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

load clamp_slice
box 0um 0um 0um 0um

# draw one finger pair inside its p+ ring
# The ring's side bars lie on the cell's left and right edges, so neighbouring slices share
# them. The ring is set 0.01 um wider than the generator's own, because the two slices'
# high-voltage n-tip implants must be 0.7 um apart across the shared bar.
set device [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set device w 30
dict set device l 0.5
dict set device nf 2
dict set device viagl 100
dict set device viagr 100
dict set device set_x_to_guard 0.535
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 slice_device {*}$device

set centre [expr {$pitch_um / 2}]
set sources [list [expr {$centre - 0.79}] [expr {$centre + 0.79}]]
set top [expr {$gate_bottom + $gate_strap_um}]

proc across {offset1 y1 offset2 y2 layer} {
    global centre
    rect $layer [expr {$centre + $offset1}] $y1 [expr {$centre + $offset2}] $y2
}

# stack the drain column up to metal3
across -0.14 1.0 0.14 30.93 m2
across -0.3 -0.82 0.3 32.48 m3
across -0.13 1.03 0.13 30.9 via1
across -0.14 1.05 0.14 30.88 via2

# take the drain up to metal5 at both finger ends
foreach {y1 y2} {-0.82 0.36 31.3 32.48} {
    across -1.0 $y1 1.0 $y2 m3
    across -1.0 $y1 1.0 $y2 m4
    across -0.94 [expr {$y1 + 0.06}] 0.94 [expr {$y2 - 0.06}] via3
    across -1.0 $y1 1.0 $y2 via4
}

# join both gate contacts of each end on metal1
across -0.625 0.49 0.625 0.805 m1
across -0.625 31.125 0.625 31.44 m1
foreach offset {-0.395 0.395} {
    across [expr {$offset - 0.13}] 0.52 [expr {$offset + 0.13}] 0.78 via1
    across [expr {$offset - 0.13}] 31.155 [expr {$offset + 0.13}] 31.415 via1
}

# ring the slice with gate metal2: both ends and the two edge bars
# The edge bars sit on the shared ring bars and merge with the neighbours' bars.
rect m2 -0.38 0.49 [expr {$pitch_um + 0.38}] 0.81
rect m2 -0.38 31.1 [expr {$pitch_um + 0.38}] 31.6
rect m2 -0.38 0.49 0.38 $top
rect m2 [expr {$pitch_um - 0.38}] 0.49 [expr {$pitch_um + 0.38}] $top
across -0.51 31.1 0.51 $top m2

# gate strap on metal3, fed from the metal2 ring
# The metal2 under it stays in fingers under 3 um wide, clear of the wide-metal spacing.
# Only the left edge bar gets vias, so that no via lands beside the neighbour's.
rect m3 0 $gate_bottom $pitch_um $top
rect via2 0.025 [expr {$gate_bottom + 0.05}] 0.33 [expr {$top - 0.05}]
across -0.51 [expr {$gate_bottom + 0.05}] 0.51 [expr {$top - 0.05}] via2

# vssc strap on metal4 over the sources
# It keeps 0.4 um from the drain islands, because abutted slices make it wide metal.
rect m4 0 $vssc_bottom $pitch_um [expr {$vssc_bottom + $vssc_strap_um}]

# stack each source column up to the vssc strap
foreach x $sources {
    rect m2 [expr {$x - 0.14}] 1.0 [expr {$x + 0.14}] 30.93
    rect m3 [expr {$x - 0.165}] 1.0 [expr {$x + 0.165}] 30.93
    rect via1 [expr {$x - 0.13}] 1.03 [expr {$x + 0.13}] 30.9
    rect via2 [expr {$x - 0.14}] 1.05 [expr {$x + 0.14}] 30.88
    rect via3 [expr {$x - 0.16}] 1.1 [expr {$x + 0.16}] 30.8
}

# vdd5 strap on metal5 over the whole slice
rect m5 0 $vdd5_bottom $pitch_um [expr {$vdd5_bottom + $vdd5_strap_um}]

# label the ports on their straps and on the ring
rect m1 -0.115 1.0 0.115 30.93
set labels [list \
    vdd5 $centre 14 m5 \
    gate 0.65 [expr {$gate_bottom + 1.0}] m3 \
    vssc $centre 13 m4 \
    vss 0 13 m1]
set index 1
foreach {port x y layer} $labels {
    box ${x}um ${y}um ${x}um ${y}um
    label $port c $layer
    port make $index
    incr index
}

gds write clamp_slice
quit -noprompt
