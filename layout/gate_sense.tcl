# gate sense comparator and rail-sag detector

# Every device is the kit's generator cell inside its own ring, in one row. Sources, drains and
# rings leave upward and gates downward on metal2, each to its net's metal3 track in the channel
# above or below the row. The dividers, the reference resistor and the capacitors sit under the
# row, with a channel above and below them. Nets in more than one channel meet on metal2 trunks.
# The input pair is two two-finger halves of each device, in the order A B B A between two
# dummies, all sharing their ring bars and one n-well on tail.

drc off
load gate_sense
units microns
snap internal

# paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
    paint $layer
}

# paint a contact centred on x y, with its metals
proc contact {cut half lower upper x y} {
    rect $lower [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect $upper [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set size [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $cut]
    rect $cut [expr {$x - $size}] [expr {$y - $size}] [expr {$x + $size}] [expr {$y + $size}]
}
proc mcon {x y} { contact mcon 0.145 locali metal1 $x $y }
proc via1 {x y} { contact via1 0.16 metal1 metal2 $x $y }
proc via2 {x y} { contact via2 0.2 metal2 metal3 $x $y }
proc via3 {x y} { contact via3 0.2 metal3 metal4 $x $y }

# generate a kit device with its origin at x y, and return its ring's corners about that origin
proc place {kind name x y args} {
    box 0um 0um 0um 0um
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $args { dict set p $key $value }
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx fy gx gy
    select cell $name
    lassign [box values] bx by
    move to [expr {$bx + $x + $fx}]um [expr {$by + $y + $fy}]um
    select clear
    return [list $fx $fy $gx $gy]
}

# channels: each net's metal3 track, 0.8 um apart, listed from the row outward
# A stub is a metal2 column from a pin to its net's track. Tracks grow as stubs land on them.
set pitch 0.8
set channel_nets {
    top {vss vdd18 tail sag_tail nbias ref_low pbias copy_low en_b side_a side_b copy_a swing
        sense_out sag_side_a sag_side_b sag_copy sag_swing rail_low rail_foot}
    gates {nbias sense_en pbias en_b tail tap vref side_a side_b copy_a swing rail_tap
        sag_side_a sag_side_b sag_copy sag_swing}
    upper {vss vdd18 nbias d7 tail tap gate vdd5 rail_tap}
    lower {vss gate d2 d4 tap rail_foot}
}
# trunks: metal2 columns that join a net's tracks in several channels
# The supplies and nbias run at the left edge, the rail divider's nets at the right edge, and
# the comparator's nodes in the gap after the named device, 0.4 um either side of its middle,
# so that their tracks stay short.
set left_trunks {vss vdd18 nbias}
set right_trunks {rail_tap rail_foot}
set gap_trunks {
    pbias xmb -0.4  en_b xmen -0.4  tail xmt -0.4  tap xmt 0.4  side_a xm_dummy_right -0.4
    side_b xm_dummy_right 0.4  copy_a xm6 -0.4  swing xm8 -0.4  sag_side_a xmrsb -0.4
    sag_side_b xmrsb 0.4  sag_copy xmr8 -0.4  sag_swing xmrps -0.4
}

# rows, um: the device row is centred on y = 0
set row_half 8.83
set top_first [expr {$row_half + 1.4}]
set gates_first [expr {-$row_half - 1.6}]
set upper_first [expr {$gates_first - $pitch * [llength [dict get $channel_nets gates]] - 0.4}]
set res_top [expr {$upper_first - $pitch * [llength [dict get $channel_nets upper]] - 1.2}]
set lower_first [expr {$res_top - 100 - 2 * 2.645 - 1.6}]

proc track_y {channel net} {
    global channel_nets pitch top_first gates_first upper_first lower_first
    set k [lsearch -exact [dict get $channel_nets $channel] $net]
    if {$k < 0} { error "net $net has no track in channel $channel" }
    switch $channel {
        top { return [expr {$top_first + $pitch * $k}] }
        gates { return [expr {$gates_first - $pitch * $k}] }
        upper { return [expr {$upper_first - $pitch * $k}] }
        lower { return [expr {$lower_first - $pitch * $k}] }
    }
}

# run a metal2 stub from a via at x y (from metal1, or from metal3) to the net's track,
# and record its reach
set reach [dict create]
proc stub {channel net x y {from via1}} {
    global reach
    set ty [track_y $channel $net]
    $from $x $y
    rect metal2 [expr {$x - 0.14}] [expr {min($y, $ty)}] [expr {$x + 0.14}] [expr {max($y, $ty)}]
    via2 $x $ty
    dict lappend reach $channel/$net $x
}

# contact a ring's upper left corner and take it to the body's track
proc ring_tap {x y body} {
    mcon $x $y
    stub top $body $x $y
}

# MOS in one ring: strips are the nets of the source and drain stripes from left to right
# The strips leave upward, the gate from the joined lower gate pads downward. A left strip on
# the body's net joins the ring's stub on metal2, clear of the next strip's via.
proc mos {kind name x w l nf strips gate body} {
    lassign [place $kind $name $x 0 w $w l $l nf $nf] fx fy
    set hx [expr {-$fx}]
    set hy [expr {-$fy}]
    set p [expr {$l + 0.29}]
    set g [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set ring_x [expr {$x - $hx}]
    ring_tap $ring_x $hy $body
    set via_y [expr {$w / 2.0 - 0.16}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $p}]
        set net [lindex $strips $k]
        # at L = 0.15 the stripes are too close for level vias, so every other one sits lower
        set y [expr {$p < 0.6 && $k % 2 ? $via_y - 0.5 : $via_y}]
        if {$k == 0 && $net eq $body} {
            via1 $sx $via_y
            rect metal2 $ring_x [expr {$via_y - 0.16}] $sx [expr {$via_y + 0.16}]
            rect metal2 [expr {$ring_x - 0.14}] [expr {$via_y - 0.16}] [expr {$ring_x + 0.14}] $hy
        } else {
            stub top $net $sx $y
        }
    }
    set pad_y [expr {-$w / 2.0 - $g}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    # the upper pad of a short gate is under metal1's least area, so it is lengthened
    if {$l < 0.3} {
        rect metal1 [expr {$x - $pad_half}] [expr {-$pad_y - 0.115}] [expr {$x + $pad_half}] [expr {-$pad_y + 0.2}]
    }
    set first [expr {$x - ($nf - 1) / 2.0 * $p - $pad_half}]
    set last [expr {$x + ($nf - 1) / 2.0 * $p + $pad_half}]
    rect metal1 $first [expr {$pad_y - 0.115}] $last [expr {$pad_y + 0.115}]
    set gate_y [expr {-$hy - 0.6}]
    rect metal1 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] $pad_y
    stub gates $gate $x $gate_y
    return $hx
}

# place a row of devices left to right: each entry is the gap to the previous ring, then mos's arguments
# A gap of zero shares the ring bar with the previous device, whose well is the same net.
proc row {x entries} {
    set hx_prev 0
    foreach entry $entries {
        set gap [lindex $entry 0]
        set args [lrange $entry 1 end]
        lassign $args kind name w l nf
        set p [expr {$l + 0.29}]
        set edge [expr {[string match *g5v0* $kind] ? 0.67 : 0.57}]
        set hx [expr {$nf * $p / 2.0 + $edge}]
        set x [expr {$x + $hx_prev + $gap + $hx}]
        mos $kind $name $x {*}[lrange $args 2 end]
        set ::ring_right($name) [expr {$x + $hx}]
        set hx_prev $hx
    }
    return [expr {$x + $hx_prev}]
}

# the devices, left to right
set trunk_end [expr {$pitch * [llength $left_trunks]}]
set row_start [expr {$trunk_end + 2.0}]
set lv 2.2
set hv 4.0
set tail_pair {tail tail tail}
set row_end [row $row_start [list \
    [list 0 nfet_01v8 xmbn 2 2 1 {ref_low nbias} nbias vss] \
    [list $lv nfet_01v8 xmsb 1 2 1 {vss ref_low} sense_en vss] \
    [list $lv nfet_01v8 xmbm 2 2 1 {copy_low pbias} nbias vss] \
    [list $lv nfet_01v8 xmsm 1 2 1 {vss copy_low} sense_en vss] \
    [list $lv pfet_01v8 xmb 4 2 1 {vdd18 pbias} pbias vdd18] \
    [list $lv pfet_01v8 xmpb 1 0.5 1 {vdd18 pbias} sense_en vdd18] \
    [list $lv pfet_01v8 xmep 2 0.5 1 {vdd18 en_b} sense_en vdd18] \
    [list $lv nfet_01v8 xmen 1 0.5 1 {vss en_b} sense_en vss] \
    [list $lv nfet_01v8 xmtd 1 0.5 1 {vss tail} en_b vss] \
    [list $lv pfet_01v8 xmt 4 2 6 {vdd18 tail vdd18 tail vdd18 tail vdd18} pbias vdd18] \
    [list $lv pfet_01v8 xm_dummy_left 16 2 2 $tail_pair tail tail] \
    [list 0 pfet_01v8 xm1_left 16 2 2 {tail side_a tail} tap tail] \
    [list 0 pfet_01v8 xm2_left 16 2 2 {tail side_b tail} vref tail] \
    [list 0 pfet_01v8 xm2_right 16 2 2 {tail side_b tail} vref tail] \
    [list 0 pfet_01v8 xm1_right 16 2 2 {tail side_a tail} tap tail] \
    [list 0 pfet_01v8 xm_dummy_right 16 2 2 $tail_pair tail tail] \
    [list $lv nfet_01v8 xmda 3 8 1 {vss side_a} side_a vss] \
    [list $lv nfet_01v8 xmxa 1.3 8 1 {vss side_a} side_b vss] \
    [list $lv nfet_01v8 xmxb 1.3 8 1 {vss side_b} side_a vss] \
    [list $lv nfet_01v8 xmdb 3 8 1 {vss side_b} side_b vss] \
    [list $lv nfet_01v8 xm5 3 8 1 {vss copy_a} side_a vss] \
    [list $lv nfet_01v8 xm6 3 8 1 {vss swing} side_b vss] \
    [list $lv pfet_01v8 xm7 12 6 1 {vdd18 copy_a} copy_a vdd18] \
    [list $lv pfet_01v8 xm8 12 6 1 {vdd18 swing} copy_a vdd18] \
    [list $lv pfet_01v8 xmps 1 0.5 1 {vdd18 swing} sense_en vdd18] \
    [list $lv pfet_01v8 xmop 0.42 0.5 1 {vdd18 sense_out} swing vdd18] \
    [list $lv nfet_01v8 xmon 2 0.15 1 {vss sense_out} swing vss] \
    [list $lv pfet_01v8 xmrt 4 2 2 {vdd18 sag_tail vdd18} pbias vdd18] \
    [list $hv pfet_g5v0d10v5 xmra 10 2 2 {sag_tail sag_side_a sag_tail} vref sag_tail] \
    [list 0 pfet_g5v0d10v5 xmrb 10 2 2 {sag_tail sag_side_b sag_tail} rail_tap sag_tail] \
    [list $hv nfet_g5v0d10v5 xmfoot 4 1 1 {vss rail_foot} sense_en vss] \
    [list $hv nfet_01v8 xmrtd 1 0.5 1 {vss sag_tail} en_b vss] \
    [list $lv nfet_01v8 xmrsa 1 0.5 1 {vss sag_side_a} en_b vss] \
    [list $lv nfet_01v8 xmrsb 1 0.5 1 {vss sag_side_b} en_b vss] \
    [list $lv nfet_01v8 xmrda 2 4 1 {vss sag_side_a} sag_side_a vss] \
    [list $lv nfet_01v8 xmrxa 0.84 4 1 {vss sag_side_a} sag_side_b vss] \
    [list $lv nfet_01v8 xmrxb 0.84 4 1 {vss sag_side_b} sag_side_a vss] \
    [list $lv nfet_01v8 xmrdb 2 4 1 {vss sag_side_b} sag_side_b vss] \
    [list $lv nfet_01v8 xmr7 2 4 1 {vss sag_copy} sag_side_a vss] \
    [list $lv nfet_01v8 xmr8 2 4 1 {vss sag_swing} sag_side_b vss] \
    [list $lv pfet_01v8 xmr9 4 2 1 {vdd18 sag_copy} sag_copy vdd18] \
    [list $lv pfet_01v8 xmr10 4 2 1 {vdd18 sag_swing} sag_copy vdd18] \
    [list $lv pfet_01v8 xmrps 1 0.5 1 {vdd18 sag_swing} sense_en vdd18] \
    [list $lv pfet_01v8 xmrp 0.42 0.5 1 {vdd18 rail_low} sag_swing vdd18] \
    [list $lv nfet_01v8 xmrn 2 0.15 1 {vss rail_low} sag_swing vss]]]

# resistor arrays: straight strips 0.83 um apart inside one p+ ring, tops level with res_top
# Each entry of heads is strip side net: a stub from that head to the net's track.
# Each entry of bridges is strip side: metal1 joins that strip's head to the next strip's.
proc resistors {name x strips length heads bridges} {
    global res_top
    set y [expr {$res_top - $length / 2.0 - 2.645}]
    lassign [place res_high_po_0p35 $name $x $y l $length nx $strips] fx fy
    set head [expr {$length / 2.0 + 1.0}]
    ring_corner $x $y [expr {-$fx}] [expr {-$fy}]
    foreach {k side net} $heads {
        set sx [expr {$x + ($k - ($strips - 1) / 2.0) * 0.83}]
        if {$side eq "top"} {
            stub upper $net $sx [expr {$y + $head}]
        } else {
            stub lower $net $sx [expr {$y - $head}]
        }
    }
    foreach {k side} $bridges {
        set sx [expr {$x + ($k - ($strips - 1) / 2.0) * 0.83}]
        set hy [expr {$side eq "top" ? $y + $head : $y - $head}]
        rect metal1 [expr {$sx - 0.125}] [expr {$hy - 0.3}] [expr {$sx + 0.955}] [expr {$hy + 0.3}]
    }
    return [expr {$y - $length / 2.0 - 2.645}]
}

# tie a resistor ring to vss at its upper left corner
proc ring_corner {x y hx hy} {
    mcon [expr {$x - $hx}] [expr {$y + $hy}]
    stub upper vss [expr {$x - $hx}] [expr {$y + $hy}]
}

# gate divider: eight 300 kohm units of three 100 um strips, a dummy strip at each end
# Units in order of position: T1 T2 B1 T3 T4 B2 T5 T6, where T1 to T6 run from the gate to the
# tap and B1, B2 from the tap to vss. Each unit enters on its left strip and leaves on its
# right one, on the opposite end, and the units' ends alternate so that neighbours in the chain
# meet at the same end.
# It lies under the input pair, with the tap's and the gate's trunks just left of its ring.
set pair_gap [expr {$ring_right(xmt) + 1.1}]
set divider_x [expr {$pair_gap + 2.0 + 11.115}]
set heads {0 top vss 0 bottom vss 25 top vss 25 bottom vss}
set bridges {}
# unit slot, entry end, entry net, exit net
set units {0 bottom gate d1  1 top d1 d2  2 bottom tap d7  3 bottom d2 d3  4 top d3 d4
    5 top d7 vss  6 bottom d4 d5  7 top d5 tap}
foreach {slot entry in out} $units {
    set a [expr {1 + 3 * $slot}]
    set exit [expr {$entry eq "top" ? "bottom" : "top"}]
    lappend bridges $a $exit [expr {$a + 1}] $entry
    # neighbours in the chain that meet at one end are bridged, the rest go to their tracks
    foreach {k side net} [list $a $entry $in [expr {$a + 2}] $exit $out] {
        if {$net in {d1 d3 d5}} {
            if {$k % 3 == 0} { lappend bridges $k $side }
        } else {
            lappend heads $k $side $net
        }
    }
}
set res_bottom [resistors gate_divider $divider_x 26 100 $heads $bridges]

# reference resistor: 577 um as six 96.165 um strips in series, both ends on top
set ref_x [expr {$row_start + 5.0}]
resistors reference $ref_x 6 96.165 {0 top vdd18 5 top nbias} {0 bottom 1 top 2 bottom 3 top 4 bottom}

# rail divider: fifteen 100 kohm strips in series, far from the gate divider
# vdd5 enters the first strip's top; the tap is the joined tops of the last two strips.
set rail_x [expr {$row_end - 8.0}]
set rail_bridges {}
for {set k 0} {$k < 14} {incr k} {
    lappend rail_bridges $k [expr {$k % 2 ? "top" : "bottom"}]
}
resistors rail_divider $rail_x 15 100 {0 top vdd5 13 top rail_tap 14 bottom rail_foot} $rail_bridges


# capacitors between the reference resistor and the rail divider, tops 4.5 um under the upper channel
# Each top plate leaves on metal4 and drops to metal3 1.9 um above its MIM. The bottom plate
# leaves on its own metal3, at the left.
proc capacitor {name left size top bottom} {
    global upper_first channel_nets pitch
    set plate_top [expr {$upper_first - $pitch * [llength [dict get $channel_nets upper]] - 3.9}]
    set x [expr {$left + $size / 2.0 + 0.93}]
    lassign [place cap_mim_m3_1 $name $x [expr {$plate_top - $size / 2.0 - 0.2}] w $size l $size] fx fy gx gy
    set left [expr {$x + $fx}]
    set centre [expr {$x + $fx + 0.2 + $size / 2.0}]
    rect metal3 [expr {$left + 0.3}] [expr {$plate_top - 0.5}] [expr {$left + 0.7}] [expr {$plate_top + 1.0}]
    stub upper $bottom [expr {$left + 0.5}] [expr {$plate_top + 0.8}] via2
    rect metal4 [expr {$centre - 0.3}] [expr {$plate_top - 1.0}] [expr {$centre + 0.3}] [expr {$plate_top + 2.1}]
    via3 $centre [expr {$plate_top + 1.9}]
    rect metal3 [expr {$centre - 0.2}] [expr {$plate_top + 1.7}] [expr {$centre + 0.2}] [expr {$plate_top + 2.4}]
    stub upper $top $centre [expr {$plate_top + 1.9}] via2
    return [expr {$x + $gx}]
}
set x [expr {$divider_x + 14.0}]
set x [capacitor xctail $x 16 tail vss]
set x [capacitor xct [expr {$x + 3.0}] 9.4 gate tap]
foreach name {xcb1 xcb2 xcb3} {
    set x [capacitor $name [expr {$x + 3.0}] 5 tap vss]
}
if {$x > $rail_x - 10.0} { error "the capacitors reach the rail divider" }

# draw each track from its trunk, or its first stub, to its last stub
set index 0
foreach net $left_trunks {
    set trunk_x($net) [expr {0.4 + $pitch * $index}]
    incr index
}
set right_edge [expr {max($row_end, $rail_x + 6.55) + 1.0}]
set index 0
foreach net $right_trunks {
    set trunk_x($net) [expr {$right_edge + $pitch * $index}]
    incr index
}
foreach {net device offset} $gap_trunks {
    set trunk_x($net) [expr {$ring_right($device) + 1.1 + $offset}]
}
set trunk_x(gate) [expr {$pair_gap + 1.2}]
dict for {key xs} $reach {
    lassign [split $key /] channel net
    set y [track_y $channel $net]
    if {[info exists trunk_x($net)]} {
        via2 $trunk_x($net) $y
        lappend trunk_ys($net) $y
        lappend xs $trunk_x($net)
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.6)}]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}
foreach net [array names trunk_x] {
    set ys $trunk_ys($net)
    if {[llength $ys] < 2} { error "trunk $net reaches only one channel" }
    set x $trunk_x($net)
    rect metal2 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}

# label the ports on their tracks, in the schematic's order
set order 0
foreach {name channel} {gate lower vref gates sense_en gates sense_out top rail_low top vdd5 upper
        vdd18 top vss top} {
    set xs [dict get $reach $channel/$name]
    set x [tcl::mathfunc::min {*}$xs]
    set y [track_y $channel $name]
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    label $name c metal3
    port make [incr order]
}

# write the cell
gds write gate_sense.gds
quit -noprompt
