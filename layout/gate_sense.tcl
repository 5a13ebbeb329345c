# gate sense comparator and rail-sag detector

# The comparator's core lies in the upper device row and the reference, the tails and the
# rail-sag detector in the lower one, with the resistors and capacitors in a band between them.
# Every device is the kit's generator cell inside its own ring. Sources, drains and rings leave
# upward and gates downward on metal2, each to its net's metal3 track in the channel above or
# below its row. Nets in more than one channel meet on metal4 trunks, which cross the rows and
# the resistors freely but keep clear of the capacitors.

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

# devices of each row, left to right: gap to the previous ring, kind, name, w, l, nf, strips,
# gate and body
# A gap of zero shares the ring bar with the previous device, which must be as wide. A gap of
# 0.5 um keeps two rings apart but merges their wells, so it only joins wells of one net.
# Thick-oxide NMOS never share a bar, because the implant that Magic grows around each one's
# diffusion must either merge or keep 0.7 um, and 1 um between their rings does that. Thick PMOS
# share a bar when equally wide and otherwise keep the 4 um that their wells need.
set same 0.5
set mv 1.0
set lv 2.2
set hv 4.0
set tail_pair {tail tail tail}
set core_devices [list \
    [list 0 pfet_01v8 xm_dummy_left 16 2 2 $tail_pair tail tail] \
    [list 0 pfet_01v8 xm1_left 16 2 2 {tail side_a tail} tap tail] \
    [list 0 pfet_01v8 xm2_left 16 2 2 {tail side_b tail} vref tail] \
    [list 0 pfet_01v8 xm2_right 16 2 2 {tail side_b tail} vref tail] \
    [list 0 pfet_01v8 xm1_right 16 2 2 {tail side_a tail} tap tail] \
    [list 0 pfet_01v8 xm_dummy_right 16 2 2 $tail_pair tail tail] \
    [list $lv nfet_01v8 xmda 3 8 1 {vss side_a} side_a vss] \
    [list $same nfet_01v8 xmxa 1.3 8 1 {vss side_a} side_b vss] \
    [list $same nfet_01v8 xmxb 1.3 8 1 {vss side_b} side_a vss] \
    [list $same nfet_01v8 xmdb 3 8 1 {vss side_b} side_b vss] \
    [list 0 nfet_01v8 xm5 3 8 1 {vss fold_a} side_a vss] \
    [list 0 nfet_01v8 xm6 3 8 1 {vss fold_b} side_b vss] \
    [list $hv nfet_g5v0d10v5 xmc5 4 1 1 {fold_a copy_a} ncasc vss] \
    [list $mv nfet_g5v0d10v5 xmc6 4 1 1 {fold_b swing} ncasc vss] \
    [list $mv nfet_g5v0d10v5 xmon 3 0.5 1 {vss sense_out} swing vss] \
    [list $mv nfet_g5v0d10v5 xmen 1 0.5 1 {vss en_b} en_filtered vss] \
    [list $mv nfet_g5v0d10v5 xmfn 1 0.5 1 {vss en} en_b vss] \
    [list $mv nfet_g5v0d10v5 xmdr 1 0.5 1 {vss dly} en_b vss] \
    [list $mv nfet_g5v0d10v5 xmln 1 0.5 1 {vss late_b} dly vss] \
    [list $mv nfet_g5v0d10v5 xmkn 1 0.5 1 {vss late} late_b vss] \
    [list $hv pfet_g5v0d10v5 xmkp 2 0.5 1 {vdd18 late} late_b vdd18] \
    [list 0 pfet_g5v0d10v5 xmep 2 0.5 1 {vdd18 en_b} en_filtered vdd18] \
    [list 0 pfet_g5v0d10v5 xmfp 2 0.5 1 {vdd18 en} en_b vdd18] \
    [list 0 pfet_g5v0d10v5 xmop 2 0.5 1 {vdd18 sense_out} swing vdd18] \
    [list 0 pfet_g5v0d10v5 xmps 2 0.5 1 {vdd18 swing} late vdd18] \
    [list $hv pfet_g5v0d10v5 xmlp 1 0.5 1 {vdd18 late_b} dly vdd18] \
    [list $hv pfet_g5v0d10v5 xm8 12 2 2 {vdd18 swing vdd18} copy_a vdd18] \
    [list 0 pfet_g5v0d10v5 xm7 12 2 2 {vdd18 copy_a vdd18} copy_a vdd18]]
set sag_devices [list \
    [list 0 nfet_g5v0d10v5 xmbn 2 8 1 {vss nbias} nbias vss] \
    [list $mv nfet_g5v0d10v5 xmbm 2 8 1 {vss pbias} nbias vss] \
    [list $mv nfet_g5v0d10v5 xmtd 1 0.5 1 {vss tail} en_b vss] \
    [list $mv nfet_g5v0d10v5 xmrtd 1 0.5 1 {vss sag_tail} en_b vss] \
    [list $mv nfet_g5v0d10v5 xmrsa 1 0.5 1 {vss sag_side_a} en_b vss] \
    [list $mv nfet_g5v0d10v5 xmrsb 1 0.5 1 {vss sag_side_b} en_b vss] \
    [list $hv pfet_g5v0d10v5 xmsb 2 0.5 1 {vdd18 ref_top} en_b vdd18] \
    [list 0 pfet_g5v0d10v5 xmpb 2 0.5 1 {vdd18 pbias} en_filtered vdd18] \
    [list $hv pfet_g5v0d10v5 xmb 4 2 1 {vdd18 pbias} pbias vdd18] \
    [list 0 pfet_g5v0d10v5 xmt 4 2 6 {vdd18 tail vdd18 tail vdd18 tail vdd18} pbias vdd18] \
    [list 0 pfet_g5v0d10v5 xmrt 4 2 2 {vdd18 sag_tail vdd18} pbias vdd18] \
    [list $hv pfet_g5v0d10v5 xmra 10 2 2 {sag_tail sag_side_a sag_tail} vref sag_tail] \
    [list 0 pfet_g5v0d10v5 xmrb 10 2 2 {sag_tail sag_side_b sag_tail} rail_tap sag_tail] \
    [list $hv nfet_g5v0d10v5 xmfoot 4 1 1 {vss rail_foot} en_filtered vss] \
    [list $mv nfet_g5v0d10v5 xmrc7 4 1 1 {sag_fold_a sag_copy} ncasc vss] \
    [list $mv nfet_g5v0d10v5 xmrc8 4 1 1 {sag_fold_b sag_swing} ncasc vss] \
    [list $mv nfet_g5v0d10v5 xmrn 1 0.5 1 {vss rail_low} sag_swing vss] \
    [list $hv nfet_01v8 xmrda 2 4 1 {vss sag_side_a} sag_side_a vss] \
    [list $same nfet_01v8 xmrxa 0.84 4 1 {vss sag_side_a} sag_side_b vss] \
    [list 0 nfet_01v8 xmrxb 0.84 4 1 {vss sag_side_b} sag_side_a vss] \
    [list $same nfet_01v8 xmrdb 2 4 1 {vss sag_side_b} sag_side_b vss] \
    [list 0 nfet_01v8 xmr7 2 4 1 {vss sag_fold_a} sag_side_a vss] \
    [list 0 nfet_01v8 xmr8 2 4 1 {vss sag_fold_b} sag_side_b vss] \
    [list $hv pfet_g5v0d10v5 xmrp 2 0.5 1 {vdd18 rail_low} sag_swing vdd18] \
    [list 0 pfet_g5v0d10v5 xmrps 2 0.5 1 {vdd18 sag_swing} late vdd18] \
    [list $hv pfet_g5v0d10v5 xmr10 4 2 1 {vdd18 sag_swing} sag_copy vdd18] \
    [list 0 pfet_g5v0d10v5 xmr9 4 2 1 {vdd18 sag_copy} sag_copy vdd18]]

# channels: each net's metal3 track, 0.8 um apart, listed from the block they serve outward
set pitch 0.8
set channel_nets {
    core_top {vss vdd18 tail side_a side_b fold_a fold_b copy_a swing sense_out en_b en dly late_b
        late}
    core_gates {tail tap vref side_a side_b ncasc swing en_filtered en_b dly late_b late copy_a}
    upper {vss gate tap d2 d7 d4 tail dly en sense_en en_filtered ncasc nbias ref_top vdd5 rail_tap
        rail_foot}
    lower {vss gate tap}
    sag_top {vss vdd18 nbias pbias tail sag_tail sag_side_a sag_side_b ref_top rail_foot sag_fold_a
        sag_fold_b sag_copy sag_swing rail_low}
    sag_gates {nbias ncasc en_b en_filtered pbias vref rail_tap sag_side_a sag_side_b sag_swing late
        sag_copy}
}

# half height of a row's tallest ring
proc row_half {entries} {
    set half 0
    foreach entry $entries {
        lassign $entry gap kind name w
        set edge [expr {[string match *g5v0* $kind] ? 1.01 : 0.83}]
        set half [expr {max($half, $w / 2.0 + $edge)}]
    }
    return $half
}

# rows and channels, top down, um
# Each channel is its first track's y and the step to the next.
proc count {channel} { llength [dict get $::channel_nets $channel] }
set core_y 0.0
set core_half [row_half $core_devices]
set first(core_top) [expr {$core_y + $core_half + 1.4}]
set step(core_top) $pitch
set first(core_gates) [expr {$core_y - $core_half - 1.6}]
set step(core_gates) -$pitch
set first(upper) [expr {$first(core_gates) - $pitch * [count core_gates] - 0.4}]
set step(upper) -$pitch
set upper_last [expr {$first(upper) - $pitch * ([count upper] - 1)}]
set res_top [expr {$upper_last - 2.0}]
set strip 50.0
set res_bottom [expr {$res_top - $strip - 2 * 2.645}]
set first(lower) [expr {$res_bottom - 1.6}]
set step(lower) -$pitch
set lower_last [expr {$first(lower) - $pitch * ([count lower] - 1)}]
set sag_half [row_half $sag_devices]
set first(sag_top) [expr {$lower_last - 1.2 - $pitch * ([count sag_top] - 1)}]
set step(sag_top) $pitch
set sag_y [expr {$first(sag_top) - $sag_half - 1.4}]
set first(sag_gates) [expr {$sag_y - $sag_half - 1.6}]
set step(sag_gates) -$pitch

proc track_y {channel net} {
    global channel_nets first step
    set k [lsearch -exact [dict get $channel_nets $channel] $net]
    if {$k < 0} { error "net $net has no track in channel $channel" }
    return [expr {$first($channel) + $step($channel) * $k}]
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

# MOS in one ring centred on x y: strips are the nets of the source and drain stripes from left
# to right
# The strips leave upward, the gate from the joined lower gate pads downward. A left strip on
# the body's net joins the ring's stub on metal2, clear of the next strip's via.
proc mos {kind name x y w l nf strips gate body top gates} {
    lassign [place $kind $name $x $y w $w l $l nf $nf] fx fy
    set hx [expr {-$fx}]
    set hy [expr {-$fy}]
    set p [expr {$l + 0.29}]
    set g [expr {[string match p* $kind] ? 0.32 : 0.275}]
    set ring_x [expr {$x - $hx}]
    set ring_y [expr {$y + $hy}]
    mcon $ring_x $ring_y
    stub $top $body $ring_x $ring_y
    set via_y [expr {$y + $w / 2.0 - 0.16}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$x + ($k - $nf / 2.0) * $p}]
        set net [lindex $strips $k]
        # at L = 0.15 the stripes are too close for level vias, so every other one sits lower
        set sy [expr {$p < 0.6 && $k % 2 ? $via_y - 0.5 : $via_y}]
        if {$k == 0 && $net eq $body} {
            via1 $sx $via_y
            rect metal2 $ring_x [expr {$via_y - 0.16}] $sx [expr {$via_y + 0.16}]
            rect metal2 [expr {$ring_x - 0.14}] [expr {$via_y - 0.16}] [expr {$ring_x + 0.14}] $ring_y
        } else {
            stub $top $net $sx $sy
        }
    }
    set pad_y [expr {$y - $w / 2.0 - $g}]
    set upper_pad_y [expr {$y + $w / 2.0 + $g}]
    set pad_half [expr {max($l - 0.04, 0.29) / 2.0}]
    # the upper pad of a short gate is under metal1's least area, so it is lengthened
    if {$l < 0.3} {
        rect metal1 [expr {$x - $pad_half}] [expr {$upper_pad_y - 0.115}] [expr {$x + $pad_half}] [expr {$upper_pad_y + 0.2}]
    }
    set first [expr {$x - ($nf - 1) / 2.0 * $p - $pad_half}]
    set last [expr {$x + ($nf - 1) / 2.0 * $p + $pad_half}]
    rect metal1 $first [expr {$pad_y - 0.115}] $last [expr {$pad_y + 0.115}]
    set gate_y [expr {$y - $hy - 0.6}]
    rect metal1 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] $pad_y
    stub $gates $gate $x $gate_y
    return $hy
}

# place a row of devices left to right from x, centred on y, and return its right ring's x
proc row {x y half top gates entries} {
    set hx_prev 0
    foreach entry $entries {
        lassign $entry gap kind name w l nf strips gate body
        set p [expr {$l + 0.29}]
        set edge [expr {[string match *g5v0* $kind] ? 0.67 : 0.57}]
        set hx [expr {$nf * $p / 2.0 + $edge}]
        set x [expr {$x + $hx_prev + $gap + $hx}]
        set hy [mos $kind $name $x $y $w $l $nf $strips $gate $body $top $gates]
        if {$hy > $half + 0.001} { error "$name is taller than its row" }
        set ::centre($name) $x
        set hx_prev $hx
    }
    return [expr {$x + $hx_prev}]
}

# the two device rows
set trunk_count 4
set row_start [expr {$pitch * $trunk_count + 1.6}]
set core_end [row $row_start $core_y $core_half core_top core_gates $core_devices]
set sag_end [row $row_start $sag_y $sag_half sag_top sag_gates $sag_devices]

# resistor arrays: straight strips 0.83 um apart inside one p+ ring, tops level with res_top
# Every head that leaves goes up to the upper channel. Each entry of heads is strip net, each
# entry of bridges is strip side: metal1 joins that strip's head to the next strip's. The ring
# is tied to vss at its upper left corner.
proc resistors {name left strips length heads bridges} {
    global res_top
    set half [expr {($strips - 1) / 2.0 * 0.83 + 0.74}]
    set x [expr {$left + $half}]
    set y [expr {$res_top - $length / 2.0 - 2.645}]
    lassign [place res_high_po_0p35 $name $x $y l $length nx $strips] fx fy
    set head [expr {$length / 2.0 + 1.0}]
    mcon [expr {$x + $fx}] [expr {$y - $fy}]
    stub upper vss [expr {$x + $fx}] [expr {$y - $fy}]
    foreach {k net} $heads {
        set sx [expr {$x + ($k - ($strips - 1) / 2.0) * 0.83}]
        stub upper $net $sx [expr {$y + $head}]
    }
    foreach {k side} $bridges {
        set sx [expr {$x + ($k - ($strips - 1) / 2.0) * 0.83}]
        set hy [expr {$side eq "top" ? $y + $head : $y - $head}]
        rect metal1 [expr {$sx - 0.125}] [expr {$hy - 0.3}] [expr {$sx + 0.955}] [expr {$hy + 0.3}]
    }
    return [list $x $y [expr {$x - $fx}]]
}

# gate divider: eight 300 kohm units of six 50 um strips, a dummy strip at each end
# Units in order of position: T1 T2 B1 T3 T4 B2 T5 T6, where T1 to T6 run from the gate to the
# tap and B1, B2 from the tap to vss. Each unit enters on its left strip's top and leaves on its
# right strip's top, and neighbours in the chain that sit side by side are bridged there.
set divider_strips 50
set heads {}
set bridges {}
foreach {slot in out} {0 gate d1  1 d1 d2  2 tap d7  3 d2 d3  4 d3 d4  5 d7 vss  6 d4 d5
        7 d5 tap} {
    set a [expr {1 + 6 * $slot}]
    foreach k {0 1 2 3 4} {
        lappend bridges [expr {$a + $k}] [expr {$k % 2 ? "top" : "bottom"}]
    }
    foreach {k net} [list $a $in [expr {$a + 5}] $out] {
        if {$net in {d1 d3 d5}} {
            if {$k % 6 == 0} { lappend bridges $k top }
        } else {
            lappend heads $k $net
        }
    }
}
set divider_left $row_start
lassign [resistors gate_divider $divider_left $divider_strips $strip $heads $bridges] \
    divider_x divider_y divider_right

# tie both heads of each dummy strip to the ring bar beside it
set ring_half [expr {($divider_strips - 1) / 2.0 * 0.83 + 0.74}]
foreach side {-1 1} {
    set sx [expr {$divider_x + $side * ($divider_strips - 1) / 2.0 * 0.83}]
    set bar [expr {$divider_x + $side * $ring_half}]
    foreach end {-1 1} {
        set hy [expr {$divider_y + $end * ($strip / 2.0 + 1.0)}]
        rect metal1 [expr {min($sx, $bar) - 0.145}] [expr {$hy - 0.3}] [expr {max($sx, $bar) + 0.145}] [expr {$hy + 0.3}]
        mcon $bar $hy
    }
}

# capacitors beside the gate divider, in two rows: the upper row hangs from the upper channel
# and the lower row from the lower channel
# Each top plate leaves on metal4 and drops to metal3 1.9 um outside its MIM. The bottom plate
# leaves on its own metal3, at the left. The generator also joins each bottom plate to metal4
# along its right edge, 1.3 um outside the cell's fixed box, so trunks keep 2 um from that box.
set keepout {}
proc capacitor {name left size top bottom channel} {
    global first step pitch keepout
    if {$channel eq "upper"} {
        set s 1
        set edge [expr {$first(upper) + $step(upper) * [count upper] - 3.9}]
    } else {
        set s -1
        set edge [expr {$first(lower) + 3.9 + $pitch}]
    }
    set x [expr {$left + $size / 2.0 + 0.93}]
    set y [expr {$edge - $s * ($size / 2.0 + 0.2)}]
    lassign [place cap_mim_m3_1 $name $x $y w $size l $size] fx fy gx gy
    set left [expr {$x + $fx}]
    set centre [expr {$x + $fx + 0.2 + $size / 2.0}]
    rect metal3 [expr {$left + 0.3}] [expr {$edge - $s * 0.5}] [expr {$left + 0.7}] [expr {$edge + $s * 1.0}]
    stub $channel $bottom [expr {$left + 0.5}] [expr {$edge + $s * 0.8}] via2
    rect metal4 [expr {$centre - 0.3}] [expr {$edge - $s * 1.0}] [expr {$centre + 0.3}] [expr {$edge + $s * 2.1}]
    via3 $centre [expr {$edge + $s * 1.9}]
    rect metal3 [expr {$centre - 0.2}] [expr {$edge + $s * 1.7}] [expr {$centre + 0.2}] [expr {$edge + $s * 2.4}]
    stub $channel $top $centre [expr {$edge + $s * 1.9}] via2
    lappend keepout [list [expr {$x + $fx}] [expr {$x + $gx}] [expr {min($y + $fy, $edge + $s * 2.4)}] [expr {max($y + $gy, $edge + $s * 2.4)}]]
    return [expr {$x + $gx}]
}
set caps_left [expr {$divider_right + 2.0}]
set x [capacitor xctail $caps_left 16 tail vss upper]
set x [capacitor xcb1 [expr {$x + 3.0}] 5 tap vss upper]
set x [capacitor xcfe [expr {$x + 3.0}] 8 en_filtered vss upper]
set x [capacitor xcdl [expr {$x + 3.0}] 28 dly vss upper]
set caps_right $x
set x [capacitor xct $caps_left 9.4 gate tap lower]
set x [capacitor xcb2 [expr {$x + 3.0}] 5 tap vss lower]
set x [capacitor xcb3 [expr {$x + 3.0}] 5 tap vss lower]
set caps_right [expr {max($caps_right, $x)}]

# rail divider: fifteen 100 kohm units of two 50 um strips in series, apart from the gate divider
# vdd5 enters the last strip's top, the tap is the joined tops of the second and third strips,
# and the foot leaves from the first strip's top, so that the tap and the foot drop to the lower
# row beside its thick-oxide devices.
set rail_bridges {}
for {set k 0} {$k < 29} {incr k} {
    lappend rail_bridges $k [expr {$k % 2 ? "top" : "bottom"}]
}
set rail_left [expr {$caps_right + 3.0}]
lassign [resistors rail_divider $rail_left 30 $strip {0 rail_foot 2 rail_tap 29 vdd5} \
    $rail_bridges] rail_x rail_y rail_right

# serpentine of strips in series with both ends on top, bridged alternately below and above
proc serpentine {name left strips length first last} {
    set bridges {}
    for {set k 0} {$k < $strips - 1} {incr k} {
        lappend bridges $k [expr {$k % 2 ? "top" : "bottom"}]
    }
    resistors $name $left $strips $length [list 0 $first [expr {$strips - 1}] $last] $bridges
}

# reference resistor: 330 um as eight 41.25 um strips, tapped for the cascodes after four
proc tapped {name left strips length heads} {
    set bridges {}
    for {set k 0} {$k < $strips - 1} {incr k} {
        lappend bridges $k [expr {$k % 2 ? "top" : "bottom"}]
    }
    resistors $name $left $strips $length $heads $bridges
}
lassign [tapped reference [expr {$rail_right + 1.0}] 8 41.25 {0 ref_top 3 ncasc 7 nbias}] \
    ref_x ref_y ref_right

# release delay: 850 um as eighteen 47.222 um strips
lassign [serpentine delay [expr {$ref_right + 1.0}] 18 47.2222 en dly] delay_x delay_y delay_right

# enable filter: 100 um as two 50 um strips
lassign [serpentine filter [expr {$delay_right + 1.0}] 2 $strip sense_en en_filtered] \
    filter_x filter_y filter_right

# trunks: net, x and the channels that its metal4 column joins
# The supplies and sense_en run at the left edge. The others sit over the resistors, or among
# the devices of their own row, so that their tracks stay short.
# The gate gets a second trunk over the divider, so that its tracks run beside the tap's in both
# channels. That coupling adds to xct, and with one trunk the tap lagged the gate 9 ns more at tt.
# The trunk stays far from nbias's: 1.4 um apart, a gate step coupled nbias past 1.8 V in the
# rail-sag bench.
proc strip_x {x strips k} { expr {$x + ($k - ($strips - 1) / 2.0) * 0.83} }
set trunks [list \
    vss 0.4 {core_top upper lower sag_top} \
    vdd18 1.2 {core_top sag_top} \
    en_b 2.0 {core_top core_gates sag_gates} \
    late 2.8 {core_top core_gates sag_gates} \
    vref [expr {$centre(xm2_left) + 2.0}] {core_gates sag_gates} \
    tap [expr {$centre(xm1_right) + 1.0}] {core_gates upper lower} \
    tail [expr {$centre(xm_dummy_right) + 1.0}] {core_top core_gates upper sag_top} \
    gate [strip_x $divider_x $divider_strips 25.5] {upper lower} \
    gate [expr {$caps_right + 2.0}] {upper lower} \
    side_a [expr {$centre(xmxa) + 0.8}] {core_top core_gates} \
    side_b [expr {$centre(xmxb) - 0.8}] {core_top core_gates} \
    copy_a [expr {$centre(xm7) - 1.5}] {core_top core_gates} \
    swing [expr {$centre(xm8) - 1.5}] {core_top core_gates} \
    late_b [expr {$centre(xmln) + 0.8}] {core_top core_gates} \
    dly [strip_x $delay_x 18 17] {core_top core_gates upper} \
    en [strip_x $delay_x 18 0] {core_top upper} \
    en_filtered [strip_x $filter_x 2 1] {core_gates upper sag_gates} \
    nbias [strip_x $ref_x 8 6] {upper sag_top sag_gates} \
    ncasc [strip_x $ref_x 8 3] {core_gates upper sag_gates} \
    ref_top [strip_x $ref_x 8 0] {upper sag_top} \
    rail_tap [strip_x $rail_x 30 4.5] {upper sag_gates} \
    rail_foot [strip_x $rail_x 30 -0.5] {upper sag_top} \
    pbias [expr {$centre(xmb)}] {sag_top sag_gates} \
    sag_side_a [expr {$centre(xmrxa) + 0.8}] {sag_top sag_gates} \
    sag_side_b [expr {$centre(xmrxb) - 0.8}] {sag_top sag_gates} \
    sag_copy [expr {$centre(xmr9) - 0.8}] {sag_top sag_gates} \
    sag_swing [expr {$centre(xmr10) - 0.8}] {sag_top sag_gates}]

# draw each trunk with a via on each of its tracks, moved sideways by a track pitch at a time
# until it meets no other trunk and no capacitor
proc trunk_clear {net x y1 y2} {
    foreach column $::columns {
        lassign $column other ox oy1 oy2
        if {abs($x - $ox) < 0.79 && $y1 < $oy2 + 0.5 && $y2 > $oy1 - 0.5} { return 0 }
    }
    foreach area $::keepout {
        lassign $area kx1 kx2 ky1 ky2
        if {$x > $kx1 - 2.0 && $x < $kx2 + 2.0 && $y1 < $ky2 && $y2 > $ky1} { return 0 }
    }
    return 1
}
set columns {}
foreach {net x channels} $trunks {
    set ys {}
    foreach channel $channels {
        if {![dict exists $reach $channel/$net]} { error "trunk $net has no track in $channel" }
        lappend ys [track_y $channel $net]
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    set start $x
    foreach shift {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6} {
        set x [expr {$start + $shift * $pitch}]
        if {[trunk_clear $net $x $y1 $y2]} { break }
    }
    if {![trunk_clear $net $x $y1 $y2]} { error "trunk $net finds no clear column near $start" }
    foreach channel $channels {
        dict lappend reach $channel/$net $x
        via3 $x [track_y $channel $net]
    }
    lappend columns [list $net $x $y1 $y2]
    rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# draw each track from its first stub or trunk to its last
dict for {key xs} $reach {
    lassign [split $key /] channel net
    set y [track_y $channel $net]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 0.6)}]
    rect metal3 [expr {$x1 - 0.2}] [expr {$y - 0.2}] [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

# label the ports on their tracks, in the schematic's order
set order 0
foreach {name channel} {gate upper vref core_gates sense_en upper sense_out core_top
        rail_low sag_top vdd5 upper vdd18 core_top vss core_top} {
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
