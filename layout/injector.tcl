# fire injector

drc off
load injector
units microns
snap internal

# generate a kit device with its origin at x y
proc place {kind name x y args} {
    box 0um 0um 0um 0um
    set p [sky130::sky130_fd_pr__${kind}_defaults]
    foreach {key value} $args { dict set p $key $value }
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$p
    lassign [cellname property [instance list celldef $name] FIXED_BBOX] fx fy
    select cell $name
    lassign [box values] bx by
    move to [expr {$bx + $x + $fx}]um [expr {$by + $y + $fy}]um
    select clear
}

# paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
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

# run a drain or source out of a MOS on metal1, across its ring
# side is -1 for the left stripe and 1 for the right one. A tie puts a contact on the ring,
# which joins the ring to a source.
proc tab {x y side reach half {tie 0} {stripe 0.395} {ring 1.065}} {
    set from [expr {$x + $side * $stripe}]
    rect metal1 [expr {min($from, $reach)}] [expr {$y - $half}] [expr {max($from, $reach)}] [expr {$y + $half}]
    if {$tie} { mcon [expr {$x + $side * $ring}] $y }
}

# set out the rows and columns
# The shifter's pairs and skew capacitors mirror about x = 11.8.
set yb 8.4
set yn 22.0
set yp 32.0
set yc 40.0
set xi 4.0
set xl 9.2
set xr 14.4
set xv 16.75
set xf 19.485
set xm 24.565
set xh 28.115
set xs 29.215
set xd 21.0
set xg -1.2
set yg 27.0
set xcf 5.3
set ycf 11.5
set xcm 13.5
set ycm 6.0

# place the devices
# Magic extracts a snake about 3.3 um (eight segments) or 3.8 um (four) shorter than its segments' sum,
# so the segments are drawn long enough to extract at 110 um and 55 um.
set yr 1.55
place res_high_po_0p35 xrf 4.3 [expr {$yr + 14.16 / 2}] l 14.16 nx 8 snake 1
place res_high_po_0p35 xrmf 11.0 [expr {$yr + 14.69 / 2}] l 14.69 nx 4 snake 1
place nfet_g5v0d10v5 xmf $xf $yb w 10 nf 4
place nfet_g5v0d10v5 xmi $xm $yb w 10 nf 2
place nfet_g5v0d10v5 xni $xi $yn w 1
place nfet_g5v0d10v5 xn1 $xl $yn w 4
place nfet_g5v0d10v5 xn2 $xr $yn w 4
place nfet_g5v0d10v5 xnpd $xd $yn w 0.42 l 5
place pfet_g5v0d10v5 xpi $xi $yp w 2
place pfet_g5v0d10v5 xp1 $xl $yp w 0.42
place pfet_g5v0d10v5 xp2 $xr $yp w 0.42
place res_high_po_0p35 xrfg $xg [expr {$yg - 11.0}] l 20
place cap_mim_m3_1 xcfg [expr {$xcf + 0.73}] $ycf w 6 l 6
place cap_mim_m3_1 xcmf [expr {$xcm + 0.73}] $ycm w 3 l 3
place cap_mim_m3_1 xch 5.6 $yc w 6 l 6
place cap_mim_m3_1 xcl 18.0 $yc w 6 l 6
select cell xch
sideways
select clear

# draw the vss rails, with the strap to xcl's bottom plate
rect metal1 [expr {$xg - 0.15}] 0.3 [expr {$xs + 0.15}] 0.7
rect metal2 2.2 [expr {$yn - 4.75}] [expr {$xs + 0.15}] [expr {$yn - 4.25}]
rect metal2 [expr {$xs - 0.15}] 0.3 [expr {$xs + 0.15}] [expr {$yc + 0.3}]
via1 $xs 0.5
via2 $xs $yc
rect metal3 21.9 [expr {$yc - 0.3}] [expr {$xs + 0.15}] [expr {$yc + 0.3}]

# contact the resistor ends
# The snake draws no metal on its end contacts.
foreach x {1.395 7.205 9.755 12.245} {
    rect metal1 [expr {$x - 0.125}] [expr {$yr + 0.025}] [expr {$x + 0.125}] [expr {$yr + 2.135}]
    rect mcon [expr {$x - 0.085}] [expr {$yr + 0.085}] [expr {$x + 0.085}] [expr {$yr + 2.075}]
}

# tie the resistor rings and Mi's ring to vss
foreach {x y} [list 4.3 [expr {$yr - 0.565}] 11.0 [expr {$yr - 0.565}] [expr {$xm - 1.0}] [expr {$yb - 5.965}]] {
    mcon $x $y
    rect metal1 [expr {$x - 0.15}] 0.3 [expr {$x + 0.15}] $y
}
rect metal1 7.08 0.3 7.33 [expr {$yr + 0.1}]

# run fire to the resistors, and fire_gate from xrfg up the same column
rect metal1 0.3 [expr {$yr + 1.35}] 0.6 [expr {$yg - 21.85}]
rect metal1 0.3 [expr {$yg - 21.25}] 0.6 [expr {$yn + 5.2}]
rect metal1 0.3 [expr {$yr + 1.35}] 1.52 [expr {$yr + 1.65}]
rect metal1 $xg [expr {$yg - 22.15}] 0.6 [expr {$yg - 21.85}]
rect metal1 $xg [expr {$yg - 0.15}] 0.6 [expr {$yg + 0.15}]

# tie xrfg's ring to vss
mcon $xg [expr {$yg - 23.645}]
rect metal1 [expr {$xg - 0.15}] 0.3 [expr {$xg + 0.15}] [expr {$yg - 23.645}]

# join the filter capacitors' top plates to fire_gate and fire_mf, and their bottom plates to vss
# Each top plate leaves on metal4 and drops to metal2 well clear of its MIM, and each bottom
# plate rises on metal3 to the vss rail on metal2.
rect metal4 0.25 [expr {$ycf - 0.3}] [expr {$xcf - 2.0}] [expr {$ycf + 0.3}]
via3 0.45 $ycf
via2 0.45 $ycf
via1 0.45 $ycf
rect metal3 0.25 [expr {$ycf - 0.35}] 0.65 [expr {$ycf + 0.35}]
rect metal3 [expr {$xcf - 2.9}] [expr {$ycf + 2.7}] [expr {$xcf - 2.5}] [expr {$yn - 4.3}]
via2 [expr {$xcf - 2.7}] [expr {$yn - 4.5}]
rect metal4 [expr {$xcm - 0.3}] 1.1 [expr {$xcm + 0.3}] [expr {$ycm - 0.5}]
via3 $xcm 1.3
via2 $xcm 1.3
rect metal3 [expr {$xcm - 0.35}] 1.1 [expr {$xcm + 0.35}] 1.5
rect metal3 [expr {$xcm - 1.4}] [expr {$ycm + 1.2}] [expr {$xcm - 1.0}] [expr {$yn - 4.3}]
via2 [expr {$xcm - 1.2}] [expr {$yn - 4.5}]
rect metal1 9.63 [expr {$yr + 2.0}] 9.88 [expr {$yr + 3.05}]
via1 0.45 [expr {$yr + 2.9}]
via1 9.755 [expr {$yr + 2.9}]
rect metal2 0.45 [expr {$yr + 2.75}] 9.755 [expr {$yr + 3.05}]

# run fire to the inverter and xn1
rect metal1 0.3 [expr {$yn + 4.8}] [expr {$xi + 0.23}] [expr {$yn + 5.2}]
rect metal1 [expr {$xi - 0.23}] [expr {$yn + 0.89}] [expr {$xi + 0.23}] [expr {$yp - 1.205}]
via1 0.45 [expr {$yn - 3.8}]
via1 $xl [expr {$yn - 3.8}]
rect metal2 0.3 [expr {$yn - 3.95}] [expr {$xl + 0.23}] [expr {$yn - 3.65}]
rect metal1 [expr {$xl - 0.23}] [expr {$yn - 3.95}] [expr {$xl + 0.23}] [expr {$yn - 2.16}]

# run fire_mf from xrmf to Mf's gates
rect metal1 12.12 1.15 12.37 [expr {$yr + 0.1}]
via1 12.245 1.3
via1 $xf 1.3
rect metal2 12.245 1.15 $xf 1.45
rect metal1 [expr {$xf - 0.23}] 1.15 [expr {$xf + 0.23}] [expr {$yb - 5.16}]
rect metal1 [expr {$xf - 1.415}] [expr {$yb - 5.39}] [expr {$xf + 1.415}] [expr {$yb - 5.16}]

# tie Mf's sources to vss
rect metal1 [expr {$xv - 0.15}] 0.3 [expr {$xv + 0.15}] [expr {$yn + 0.2}]
via1 $xv [expr {$yn - 4.5}]
tab $xf $yb -1 $xv 0.4 1 1.58 2.25
rect metal2 $xv [expr {$yb - 3.7}] [expr {$xf + 1.58}] [expr {$yb - 3.3}]
foreach x [list $xv [expr {$xf - 1.58}] $xf [expr {$xf + 1.58}]] { via1 $x [expr {$yb - 3.5}] }

# join Mf's drains to Mi's sources on metal2
rect metal2 [expr {$xf - 0.79}] [expr {$yb - 0.2}] [expr {$xm + 0.79}] [expr {$yb + 0.2}]
foreach x [list [expr {$xf - 0.79}] [expr {$xf + 0.79}] [expr {$xm - 0.79}] [expr {$xm + 0.79}]] { via1 $x $yb }

# bring Mi's drain out to the rc pad
rect metal2 $xm [expr {$yb + 2.8}] [expr {$xm + 2.6}] [expr {$yb + 3.2}]
via1 $xm [expr {$yb + 3.0}]
via1 [expr {$xm + 2.6}] [expr {$yb + 3.0}]

# tie the inverter's sources to vss and vdd18
tab $xi $yn -1 [expr {$xi - 1.8}] 0.4 1
rect metal1 [expr {$xi - 1.8}] [expr {$yn - 4.75}] [expr {$xi - 1.5}] [expr {$yn + 0.4}]
via1 [expr {$xi - 1.65}] [expr {$yn - 4.5}]
tab $xi $yp -1 [expr {$xi - 1.8}] 0.4 1
rect metal1 [expr {$xi - 1.8}] [expr {$yp - 0.4}] [expr {$xi - 1.5}] [expr {$yp + 3.5}]

# run fire_b from the inverter to xn2's gate
tab $xi $yn 1 5.9 0.4
tab $xi $yp 1 5.9 0.4
rect metal1 5.6 [expr {$yn - 3.25}] 5.9 [expr {$yp + 0.4}]
via1 5.75 [expr {$yn - 3.1}]
via1 $xr [expr {$yn - 3.1}]
rect metal2 5.6 [expr {$yn - 3.25}] [expr {$xr + 0.23}] [expr {$yn - 2.95}]
rect metal1 [expr {$xr - 0.23}] [expr {$yn - 3.25}] [expr {$xr + 0.23}] [expr {$yn - 2.16}]

# tie the input pair's sources to vss
tab $xl $yn -1 [expr {$xl - 1.9}] 0.4 1
rect metal1 [expr {$xl - 1.9}] [expr {$yn - 4.75}] [expr {$xl - 1.6}] [expr {$yn + 0.4}]
via1 [expr {$xl - 1.75}] [expr {$yn - 4.5}]
tab $xr $yn 1 [expr {$xr + 1.9}] 0.4 1
rect metal1 [expr {$xr + 1.6}] [expr {$yn - 4.75}] [expr {$xr + 1.9}] [expr {$yn + 0.4}]
via1 [expr {$xr + 1.75}] [expr {$yn - 4.5}]

# tie the pull-down to vss, fire_hv and vdd5
tab $xd $yn -1 [expr {$xv - 0.15}] 0.2 1 2.645 3.315
tab $xd $yn 1 [expr {$xh + 0.15}] 0.2 0 2.645
rect metal1 [expr {$xd - 0.2}] [expr {$yn + 0.4}] [expr {$xd + 0.2}] [expr {$yp + 4.2}]

# run fire_hv from xn2 to the pull-down and Mi's gate
rect metal1 [expr {$xm - 0.625}] [expr {$yb + 5.16}] [expr {$xh + 0.15}] [expr {$yb + 5.6}]
rect metal1 [expr {$xh - 0.15}] [expr {$yb + 5.16}] [expr {$xh + 0.15}] [expr {$yn + 5.15}]
via1 $xh [expr {$yn + 5.0}]
via1 12.7 [expr {$yn + 5.0}]
rect metal2 12.7 [expr {$yn + 4.85}] $xh [expr {$yn + 5.15}]

# join the input drains to the load drains
tab $xl $yn 1 11.05 0.4
tab $xr $yn -1 12.55 0.4
tab $xl $yp 1 11.05 0.2
tab $xr $yp -1 12.55 0.2
rect metal1 10.75 [expr {$yn - 0.4}] 11.05 [expr {$yp + 3.3}]
rect metal1 12.55 [expr {$yn - 0.4}] 12.85 [expr {$yp + 1.1}]

# tie the load sources to vdd5
tab $xl $yp -1 [expr {$xl - 1.9}] 0.2 1
rect metal1 [expr {$xl - 1.9}] [expr {$yp - 0.2}] [expr {$xl - 1.6}] [expr {$yp + 4.2}]
tab $xr $yp 1 [expr {$xr + 1.9}] 0.2 1
rect metal1 [expr {$xr + 1.6}] [expr {$yp - 0.2}] [expr {$xr + 1.9}] [expr {$yp + 4.2}]
rect metal1 [expr {$xl - 1.9}] [expr {$yp + 3.8}] [expr {$xd + 0.2}] [expr {$yp + 4.2}]

# cross-couple the loads
rect metal1 10.75 [expr {$yp + 1.65}] [expr {$xr + 0.23}] [expr {$yp + 1.95}]
rect metal1 [expr {$xr - 0.23}] [expr {$yp + 0.645}] [expr {$xr + 0.23}] [expr {$yp + 1.95}]
via1 12.7 [expr {$yp + 0.95}]
rect metal2 12.55 [expr {$yp + 0.8}] 12.85 [expr {$yc - 0.3}]
rect metal2 $xl [expr {$yp + 2.4}] 12.85 [expr {$yp + 2.7}]
via1 $xl [expr {$yp + 2.55}]
rect metal1 [expr {$xl - 0.23}] [expr {$yp + 0.645}] [expr {$xl + 0.23}] [expr {$yp + 2.7}]

# join the skew capacitors' top plates to the shifter nodes
# Each top plate leaves on metal4 and drops to metal3 1.34 um from its MIM, the least that capm.11 allows.
via1 10.9 [expr {$yp + 3.15}]
rect metal2 10.75 [expr {$yp + 3.0}] 11.05 [expr {$yc - 0.3}]
foreach {x edge} {10.9 9.0 12.7 14.6} {
    rect metal3 [expr {$x - 0.2}] [expr {$yc - 0.6}] [expr {$x + 0.2}] [expr {$yc + 0.6}]
    via2 $x [expr {$yc - 0.3}]
    via3 $x [expr {$yc + 0.3}]
    rect metal4 [expr {min($x, $edge) - 0.2}] [expr {$yc + 0.05}] [expr {max($x, $edge) + 0.2}] [expr {$yc + 0.55}]
}

# tie xch's bottom plate to vdd5
rect metal3 7.15 [expr {$yp + 3.7}] 7.75 [expr {$yc - 2.9}]
via2 7.45 [expr {$yp + 4.0}]
via1 7.45 [expr {$yp + 4.0}]

# label the ports
set order 0
foreach {name x y} [list fire 0.45 [expr {$yr + 2.0}] rc [expr {$xm + 2.6}] [expr {$yb + 3.0}] vdd5 18.0 [expr {$yp + 4.0}] \
        vdd18 [expr {$xi - 1.65}] [expr {$yp + 3.3}] vss 13.0 0.5] {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c metal1
    port make [incr order]
}

# write the cell
gds write injector.gds
quit -noprompt
