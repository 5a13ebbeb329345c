# source path sense comparator

# The comparator lies in the upper device row and the reference, the enable and the release
# in the lower one, with the resistors and capacitors in a band between them. The pair is
# common-centroid with a dummy at each end. Every device is the kit's generator cell inside its
# own ring, and nets in more than one channel meet on metal4 trunks.

drc off
load source_sense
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
# A gap of zero shares the ring bar with the previous device, which must be as wide, and is
# kept to the input pair. Thick NMOS rings that share a bar leave their hvntm 0.66 um apart,
# and rings 0.5 um apart bring a ring within 0.21 um of the next tap, so other neighbours in
# one well or one substrate sit 0.6 um apart.
set apart 0.6
set hv 4.0
set core_devices [list \
    [list 0 pfet_g5v0d10v5 xm_dummy_left 10 2 1 {tail tail} tail tail] \
    [list 0 pfet_g5v0d10v5 xm1_left 10 2 1 {tail side_a} vssc_filtered tail] \
    [list 0 pfet_g5v0d10v5 xm2_left 10 2 1 {tail side_b} vref tail] \
    [list 0 pfet_g5v0d10v5 xm2_right 10 2 1 {side_b tail} vref tail] \
    [list 0 pfet_g5v0d10v5 xm1_right 10 2 1 {side_a tail} vssc_filtered tail] \
    [list 0 pfet_g5v0d10v5 xm_dummy_right 10 2 1 {tail tail} tail tail] \
    [list $hv nfet_g5v0d10v5 xmda 2 4 1 {vss side_a} side_a vss] \
    [list $apart nfet_g5v0d10v5 xmxa 0.84 4 1 {vss side_a} side_b vss] \
    [list $apart nfet_g5v0d10v5 xmxb 0.84 4 1 {vss side_b} side_a vss] \
    [list $apart nfet_g5v0d10v5 xmdb 2 4 1 {vss side_b} side_b vss] \
    [list $apart nfet_g5v0d10v5 xm5 2 4 1 {vss copy_a} side_a vss] \
    [list $apart nfet_g5v0d10v5 xm6 2 4 1 {vss swing} side_b vss] \
    [list $apart nfet_g5v0d10v5 xmha 1 0.5 1 {vss side_a} en_b vss] \
    [list $apart nfet_g5v0d10v5 xmhb 1 0.5 1 {vss side_b} en_b vss] \
    [list $apart nfet_g5v0d10v5 xmht 1 0.5 1 {vss tail} en_b vss] \
    [list $apart nfet_g5v0d10v5 xmon 1 0.5 1 {vss source_high} swing vss] \
    [list $hv pfet_g5v0d10v5 xmop 2 0.5 1 {vdd18 source_high} swing vdd18] \
    [list $apart pfet_g5v0d10v5 xmps 1 0.5 1 {vdd18 swing} release vdd18] \
    [list $apart pfet_g5v0d10v5 xm8 4 2 1 {vdd18 swing} copy_a vdd18] \
    [list $apart pfet_g5v0d10v5 xm7 4 2 1 {vdd18 copy_a} copy_a vdd18]]
set reference_devices [list \
    [list 0 nfet_g5v0d10v5 xmbn 2 4 1 {ref_low nbias} nbias vss] \
    [list $apart nfet_g5v0d10v5 xmbm 2 4 1 {copy_low pbias} nbias vss] \
    [list $apart nfet_g5v0d10v5 xmsb 1 1 1 {vss ref_low} sense_en vss] \
    [list $apart nfet_g5v0d10v5 xmsm 1 1 1 {vss copy_low} sense_en vss] \
    [list $apart nfet_g5v0d10v5 xmen 0.42 0.5 1 {vss en_b} sense_en vss] \
    [list $apart nfet_g5v0d10v5 xmln 0.42 1 1 {vss en_late_b} en_late vss] \
    [list $apart nfet_g5v0d10v5 xmrn 0.42 0.5 1 {vss release} en_late_b vss] \
    [list $hv pfet_g5v0d10v5 xmrp 0.84 0.5 1 {vdd18 release} en_late_b vdd18] \
    [list $apart pfet_g5v0d10v5 xmep 0.84 0.5 1 {vdd18 en_b} sense_en vdd18] \
    [list $apart pfet_g5v0d10v5 xmlp 0.42 1 1 {vdd18 en_late_b} en_late vdd18] \
    [list $apart pfet_g5v0d10v5 xmpb 1 0.5 1 {vdd18 pbias} sense_en vdd18] \
    [list $apart pfet_g5v0d10v5 xmb 4 2 1 {vdd18 pbias} pbias vdd18] \
    [list $apart pfet_g5v0d10v5 xmt 4 2 1 {vdd18 tail} pbias vdd18]]

# channels: each net's metal3 track, 0.8 um apart, listed from the block they serve outward
set pitch 0.8
set channel_nets {
    core_top {vss vdd18 tail side_a side_b copy_a swing source_high}
    core_gates {tail vssc_filtered vref side_a side_b copy_a swing en_b release}
    upper {vss vdd18 vssc vssc_filtered nbias sense_en en_late}
    reference_top {vss vdd18 ref_low copy_low nbias pbias en_b en_late_b release tail}
    reference_gates {nbias sense_en en_late en_late_b pbias}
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
set strip 25.0
set res_bottom [expr {$res_top - $strip - 2 * 2.645}]
set reference_half [row_half $reference_devices]
set first(reference_top) [expr {$res_bottom - 1.6 - $pitch * ([count reference_top] - 1)}]
set step(reference_top) $pitch
set reference_y [expr {$first(reference_top) - $reference_half - 1.4}]
set first(reference_gates) [expr {$reference_y - $reference_half - 1.6}]
set step(reference_gates) -$pitch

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
set trunk_count 3
set row_start [expr {$pitch * $trunk_count + 1.6}]
set core_end [row $row_start $core_y $core_half core_top core_gates $core_devices]
set reference_end [row $row_start $reference_y $reference_half reference_top reference_gates $reference_devices]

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

# resistors: straight 25 um strips in one ring, a dummy strip at each end
# From the left: the vssc filter (four strips), the reference (sixteen) and the release delay
# (twenty).
# Each enters on its left strip's top and leaves on its right strip's top.
set strips 42
set heads {}
set bridges {}
foreach {first_strip count in out} {1 4 vssc vssc_filtered  5 16 vdd18 nbias  21 20 sense_en en_late} {
    for {set k 0} {$k < $count - 1} {incr k} {
        lappend bridges [expr {$first_strip + $k}] [expr {$k % 2 ? "top" : "bottom"}]
    }
    lappend heads $first_strip $in [expr {$first_strip + $count - 1}] $out
}
lassign [resistors resistor_array $row_start $strips $strip $heads $bridges] array_x array_y array_right

# tie both heads of each dummy strip to the ring bar beside it
set ring_half [expr {($strips - 1) / 2.0 * 0.83 + 0.74}]
foreach side {-1 1} {
    set sx [expr {$array_x + $side * ($strips - 1) / 2.0 * 0.83}]
    set bar [expr {$array_x + $side * $ring_half}]
    foreach end {-1 1} {
        set hy [expr {$array_y + $end * ($strip / 2.0 + 1.0)}]
        rect metal1 [expr {min($sx, $bar) - 0.145}] [expr {$hy - 0.3}] [expr {max($sx, $bar) + 0.145}] [expr {$hy + 0.3}]
        mcon $bar $hy
    }
}

# capacitors beside the resistors, hanging from the upper channel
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
set keepout {}
set caps_left [expr {$array_right + 2.0}]
set x [capacitor xcd $caps_left 20 en_late vss upper]
set caps_right [capacitor xcin [expr {$x + 3.0}] 10 vssc_filtered vss upper]

proc strip_x {x strips k} { expr {$x + ($k - ($strips - 1) / 2.0) * 0.83} }
# trunks: net, x and the channels that its metal4 column joins
# The supplies and sense_en run at the left edge. The others sit over the resistors or among
# the devices of their own row, so that their tracks stay short.
set trunks [list \
    vss 0.4 {core_top upper reference_top} \
    vdd18 1.2 {core_top upper reference_top} \
    sense_en 2.0 {upper reference_gates} \
    tail [expr {$centre(xm_dummy_left)}] {core_top core_gates reference_top} \
    vssc_filtered [strip_x $array_x $strips 4.5] {core_gates upper} \
    side_a [expr {$centre(xmxa) + 0.8}] {core_top core_gates} \
    side_b [expr {$centre(xmxb) - 0.8}] {core_top core_gates} \
    copy_a [expr {$centre(xm5)}] {core_top core_gates} \
    swing [expr {$centre(xm6)}] {core_top core_gates} \
    en_b [strip_x $array_x $strips 27.5] {core_gates reference_top} \
    release [strip_x $array_x $strips 33.5] {core_gates reference_top} \
    nbias [strip_x $array_x $strips 20.5] {upper reference_top reference_gates} \
    en_late [strip_x $array_x $strips 40.5] {upper reference_gates} \
    pbias [expr {$centre(xmb)}] {reference_top reference_gates} \
    en_late_b [expr {$centre(xmrn)}] {reference_top reference_gates}]

# draw each trunk with a via on each of its tracks, refusing one that meets another or a capacitor
set columns {}
foreach {net x channels} $trunks {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        if {![dict exists $reach $channel/$net]} { error "trunk $net has no track in $channel" }
        dict lappend reach $channel/$net $x
        via3 $x $y
        lappend ys $y
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    foreach column $columns {
        lassign $column other ox oy1 oy2
        if {abs($x - $ox) < 0.79 && $y1 < $oy2 + 0.5 && $y2 > $oy1 - 0.5} {
            error "trunks $net and $other meet at $x"
        }
    }
    foreach area $keepout {
        lassign $area kx1 kx2 ky1 ky2
        if {$x > $kx1 - 2.0 && $x < $kx2 + 2.0 && $y1 < $ky2 && $y2 > $ky1} {
            error "trunk $net crosses a capacitor"
        }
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
foreach {name channel} {vssc upper vss core_top vref core_gates sense_en upper source_high core_top
        vdd18 core_top} {
    set xs [dict get $reach $channel/$name]
    set x [tcl::mathfunc::min {*}$xs]
    set y [track_y $channel $name]
    box [format %.3f $x]um [format %.3f $y]um [format %.3f $x]um [format %.3f $y]um
    label $name c metal3
    port make [incr order]
}

# write the cell
gds write source_sense.gds
quit -noprompt
