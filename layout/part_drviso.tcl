# HOUPAD output driver and isolation block (houpad_drviso)

# Device geometry is recorded here when placed, so the wiring below can use it.
array set drviso_geo {}

# Place a guarded device with its gate contacts on one side only ("top" or
# "bottom"), so that the strips can leave from the other side.
proc drviso_fet {inst type cx cy w l nf side} {
    global drviso_geo
    set top [expr {$side eq "top"}]
    dev $inst $type $cx $cy w $w l $l nf $nf guard 1 topc $top botc [expr {!$top}]
    set wd [expr {round($w * 200)}]
    set pitch [expr {round(($l + 0.29) * 200)}]
    set pmos [string match p* $type]
    set off [expr {$pmos ? 72 : 62}]
    set gap [expr {$pmos ? 41 : 32}]
    if {$top} {
        set d1 [expr {$cy - ($off + $wd) / 2}]
        set d2 [expr {$d1 + $wd}]
        set p1 [expr {$d2 + $gap}]
    } else {
        set d2 [expr {$cy + ($off + $wd) / 2}]
        set d1 [expr {$d2 - $wd}]
        set p1 [expr {$d1 - $gap - 46}]
    }
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$cx + ($i * 2 - $nf) * $pitch / 2}]
    }
    set half [expr {$nf * $pitch / 2 + 131}]
    set drviso_geo($inst,cols) $cols
    set drviso_geo($inst,d1) $d1
    set drviso_geo($inst,d2) $d2
    set drviso_geo($inst,p1) $p1
    set drviso_geo($inst,p2) [expr {$p1 + 46}]
    set drviso_geo($inst,pad) [expr {round($l * 100) - 4}]
    set drviso_geo($inst,pitch) $pitch
    set drviso_geo($inst,nf) $nf
    set drviso_geo($inst,x1) [expr {$cx - $half}]
    set drviso_geo($inst,x2) [expr {$cx + $half}]
}

proc drviso_col {inst i} {
    global drviso_geo
    return [lindex $drviso_geo($inst,cols) $i]
}

proc drviso_get {inst key} {
    global drviso_geo
    return $drviso_geo($inst,$key)
}

# Diffusion centre line and pad centre line
proc drviso_dy {inst} {
    return [expr {([drviso_get $inst d1] + [drviso_get $inst d2]) / 2}]
}
proc drviso_py {inst} {
    return [expr {[drviso_get $inst p1] + 23}]
}

# Metal1 strip on a contact column, stretched to y1..y2
proc drviso_strip {inst i y1 y2} {
    set x [drviso_col $inst $i]
    r metal1 [expr {$x - 23}] $y1 [expr {$x + 23}] $y2
}

# Join the gate pads of a multi-finger device
proc drviso_gatebar {inst {x1 ""} {x2 ""}} {
    set pitch [drviso_get $inst pitch]
    set pad [drviso_get $inst pad]
    set first [expr {[drviso_col $inst 0] + $pitch / 2 - $pad}]
    set last [expr {[lindex [drviso_get $inst cols] end] - $pitch / 2 + $pad}]
    if {$x1 ne ""} { set first [expr {min($first, $x1)}] }
    if {$x2 ne ""} { set last [expr {max($last, $x2)}] }
    r metal1 $first [drviso_get $inst p1] $last [drviso_get $inst p2]
}

proc drviso_via1 {x y} {
    r via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
    r metal1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    r metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# Vertical and horizontal wires of the usual widths
proc drviso_m1v {x y1 y2} { r metal1 [expr {$x - 23}] $y1 [expr {$x + 23}] $y2 }
proc drviso_m1h {y x1 x2} { r metal1 $x1 [expr {$y - 23}] $x2 [expr {$y + 23}] }
proc drviso_m2v {x y1 y2} { r metal2 [expr {$x - 32}] $y1 [expr {$x + 32}] $y2 }
proc drviso_m2h {y x1 x2} { r metal2 $x1 [expr {$y - 32}] $x2 [expr {$y + 32}] }

# Contacts and metal1 along a tap segment of li1 (34 units wide)
proc drviso_tie {x1 y1 x2 y2} {
    r viali $x1 $y1 $x2 $y2
    r metal1 [expr {$x1 - 12}] [expr {$y1 - 12}] [expr {$x2 + 12}] [expr {$y2 + 12}]
}

# A tap ring with its contacts kept clear of the corners
proc drviso_ring {diff cont x1 y1 x2 y2} {
    foreach layer [list $diff locali] {
        r $layer $x1 $y1 [expr {$x1 + 34}] $y2
        r $layer [expr {$x2 - 34}] $y1 $x2 $y2
        r $layer $x1 $y1 $x2 [expr {$y1 + 34}]
        r $layer $x1 [expr {$y2 - 34}] $x2 $y2
    }
    r $cont $x1 [expr {$y1 + 60}] [expr {$x1 + 34}] [expr {$y2 - 60}]
    r $cont [expr {$x2 - 34}] [expr {$y1 + 60}] $x2 [expr {$y2 - 60}]
    r $cont [expr {$x1 + 60}] $y1 [expr {$x2 - 60}] [expr {$y1 + 34}]
    r $cont [expr {$x1 + 60}] [expr {$y2 - 34}] [expr {$x2 - 60}] $y2
}

proc draw_houpad_drviso {} {
    set xc 2189
    set y2 3130
    set y1 [expr {$y2 + 452}]
    set yp [expr {$y2 + 929}]
    set ys [expr {$y2 - 1450}]
    set xr [expr {$xc + 3653}]
    set ytop [expr {$y2 + 1660}]

    # Rows below the deep n-well. The VSS n-well must stay 4.5 um below it.
    set yq 1500
    set yc 810

    # driver and NOR D pull-downs in the p-well
    drviso_fet xnd nfet_01v8_lvt [expr {$xc - 841}] $y1 0.42 0.5 5 top
    drviso_fet xns nfet_01v8_lvt [expr {$xc + 311}] $y1 0.42 0.5 5 top
    drviso_fet xnn1 nfet_01v8_lvt [expr {$xc - 800}] $y2 0.42 0.5 8 top
    drviso_fet xnp1 nfet_01v8_lvt [expr {$xc + 800}] $y2 0.42 0.5 8 top

    # NAND and header drive
    set xnr [expr {$xc + 1837}]
    set xna [expr {$xc + 2317}]
    set xpe [expr {$xc + 2767}]
    drviso_fet xnr nfet_01v8_lvt $xnr [expr {$y1 - 58}] 1 0.5 1 top
    drviso_fet xna nfet_01v8_lvt $xna [expr {$y1 - 58}] 1 0.5 1 top
    drviso_fet xpr pfet_01v8_lvt [expr {$xnr - 35}] $yp 0.42 1 1 bottom
    drviso_fet xpa pfet_01v8_lvt $xna $yp 0.42 0.35 1 bottom
    drviso_fet xpe pfet_01v8_lvt $xpe $yp 0.42 0.35 1 bottom
    set xne [expr {$xc + 3253}]
    set xng [expr {$xc + 2000}]
    foreach k {1 2 3} {
        drviso_fet xne$k nfet_01v8_lvt $xne [expr {$y2 + 57 - ($k - 1) * 1146}] 4 2 1 top
    }
    drviso_fet xng nfet_01v8_lvt $xng $ys 0.42 1 1 bottom

    # CLAMP pull-ups in the VDD n-well under the ring
    drviso_fet xpn1 pfet_01v8_lvt 996 [expr {$y2 - 640}] 2 0.35 1 top
    drviso_fet xpp1 pfet_01v8_lvt 2785 [expr {$y2 - 640}] 2 0.35 1 top

    # driver PMOS and NOR pull-ups in the VSS n-well
    drviso_fet xpd pfet_01v8_lvt 496 $yq 0.42 0.35 1 bottom
    drviso_fet xpn2 pfet_01v8_lvt 996 $yq 0.7 0.35 1 bottom
    drviso_fet xps pfet_01v8_lvt 1624 $yq 0.42 0.35 3 bottom
    drviso_fet xpn3 pfet_01v8_lvt 2270 $yq 1 0.5 1 bottom
    drviso_fet xpp2 pfet_01v8_lvt 2785 $yq 0.7 0.35 1 bottom
    drviso_fet xpp3 pfet_01v8_lvt 3300 $yq 1 0.5 1 bottom

    # clamps in the substrate
    drviso_fet xnn2 nfet_01v8_lvt 1682 $yc 0.42 1 1 top
    drviso_fet xnn3 nfet_01v8_lvt 2257 $yc 1 0.35 1 top
    drviso_fet xnp3 nfet_01v8_lvt 3310 $yc 1 0.35 1 top
    drviso_fet xnp2 nfet_01v8_lvt 3960 $yc 0.42 1 1 top

    # deep n-well, its n-well ring and the isolated p-well
    set hx1 [expr {$xc - 1603}]
    set hx2 [expr {$xc + 2567}]
    set hy1 [expr {$y2 - 225}]
    set hy2 [expr {$y2 + 677}]
    r dnwell [expr {$hx1 - 206}] [expr {$hy1 - 206}] [expr {$hx2 + 206}] [expr {$hy2 + 206}]
    r nwell [expr {$hx1 - 286}] [expr {$hy1 - 286}] $hx1 [expr {$hy2 + 286}]
    r nwell $hx2 [expr {$hy1 - 286}] [expr {$hx2 + 286}] [expr {$hy2 + 286}]
    r nwell [expr {$hx1 - 286}] [expr {$hy1 - 286}] [expr {$hx2 + 286}] $hy1
    r nwell [expr {$hx1 - 286}] $hy2 [expr {$xpe + 231}] [expr {$y2 + 1155}]
    r pwell $hx1 $hy1 $hx2 $hy2

    # n-tap of the ring on its left side; the p-well is tapped by the device guards
    set x [expr {$xc - 1734}]
    r nsubdiff $x [expr {$y2 - 224}] [expr {$x + 34}] [expr {$y2 + 674}]
    r locali $x [expr {$y2 - 216}] [expr {$x + 34}] [expr {$y2 + 666}]
    r nsubdiffcont $x [expr {$y2 - 200}] [expr {$x + 34}] [expr {$y2 + 650}]

    # VSS n-well with its p-tap guard, strapped on li1 to the xpd n-tap ring
    r nwell 240 1200 3570 1795
    drviso_ring psubdiff psubdiffcont 180 1140 3630 1855
    r locali 214 1550 335 1600

    # supply rails
    set vddg_y [expr {$y2 + 1240}]
    set vdd_y [expr {$y2 + 1420}]
    set vss_y [expr {$y2 + 210}]
    set vssb_y 240
    set vddgb_y 2098
    pin VDDG metal2 0 [expr {$vddg_y - 60}] $xr [expr {$vddg_y + 60}]
    pin VDD metal2 0 [expr {$vdd_y - 60}] $xr [expr {$vdd_y + 60}]
    pin VSS metal2 0 [expr {$vss_y - 60}] [expr {$xne - 197}] [expr {$vss_y + 60}]
    r metal2 0 [expr {$vssb_y - 60}] [expr {$xne - 197}] [expr {$vssb_y + 60}]
    drviso_m2h $vddgb_y 148 [expr {$xng - 97}]

    # left verticals for VSS and VDDG
    r metal1 40 $vssb_y 100 $vss_y
    foreach y [list $vss_y [expr {$y2 - 31}] $vssb_y] { drviso_via1 70 $y }
    r metal1 150 $vddgb_y 210 $vddg_y
    foreach y [list $vddg_y $vddgb_y] { drviso_via1 180 $y }
    drviso_tie 180 1530 214 1620
    r metal1 40 1518 226 1632
    drviso_tie 1183 1140 1217 1174
    drviso_m1v 1200 [expr {$vssb_y - 32}] 1186
    drviso_via1 1200 $vssb_y

    # n-well ring tie to VDD, p-well guard ties to VDDG
    set x [expr {$xc - 1717}]
    drviso_tie [expr {$x - 17}] [expr {$y2 - 188}] [expr {$x + 17}] [expr {$y2 + 638}]
    drviso_m1v $x [expr {$y2 - 200}] $vdd_y
    drviso_via1 $x $vdd_y
    set xa [drviso_get xnd x2]
    set xb [drviso_get xns x1]
    drviso_tie [expr {$xa - 34}] [expr {$y1 - 60}] $xa [expr {$y1 + 60}]
    drviso_tie $xb [expr {$y1 - 60}] [expr {$xb + 34}] [expr {$y1 + 60}]
    r metal1 [expr {$xa - 46}] [expr {$y1 - 72}] [expr {$xb + 46}] [expr {$y1 + 72}]
    set x [expr {($xa + $xb) / 2}]
    drviso_m1v $x $y1 $vddg_y
    drviso_via1 $x $vddg_y

    # XN from its pin to the first-stage gates, xpd down the left side
    set xn_y [expr {$y2 + 760}]
    drviso_m2h $xn_y 0 1032
    pin XN metal2 0 [expr {$y2 + 700}] 120 [expr {$y2 + 820}]
    drviso_gatebar xnd
    drviso_via1 1000 $xn_y
    drviso_m1v 1000 [drviso_py xnd] $xn_y
    drviso_via1 345 $xn_y
    drviso_m1v 345 [drviso_py xpd] $xn_y
    drviso_m1h [drviso_py xpd] 322 [expr {496 + 31}]

    # first stage: sources to VSS, drains onto the xnn1 gate bar
    foreach i {0 2 4} {
        drviso_strip xnd $i [expr {$vss_y - 32}] [drviso_get xnd d2]
        drviso_via1 [drviso_col xnd $i] $vss_y
    }
    foreach i {1 3 5} {
        drviso_strip xnd $i [drviso_get xnn1 p1] [drviso_get xnd d2]
    }
    drviso_strip xpd 0 [drviso_get xpd d1] $vddgb_y
    drviso_via1 [drviso_col xpd 0] $vddgb_y

    # DN over the first stage to the second-stage gates and up to its pin
    set dn_y [expr {$y2 + 650}]
    set pin_y1 [expr {$y2 + 1540}]
    set pin_y [expr {$y2 + 1600}]
    set x [drviso_col xnd 3]
    drviso_via1 $x [drviso_dy xnd]
    drviso_m2v $x [drviso_dy xnd] $dn_y
    drviso_gatebar xns
    set xg [expr {[drviso_col xns 0] + 55}]
    drviso_m1v $xg [drviso_py xns] $dn_y
    drviso_via1 $xg $dn_y
    drviso_via1 1325 $dn_y
    drviso_m2h $dn_y 1293 [expr {$xg + 32}]
    drviso_m1v 1325 $dn_y $pin_y
    drviso_via1 1325 $pin_y
    pin DN metal2 1265 $pin_y1 1385 $ytop

    # second stage NMOS: sources to VSS, drains onto the xnp1 gate bar
    foreach i {0 2 4} {
        drviso_strip xns $i [expr {$vss_y - 32}] [drviso_get xns d2]
        drviso_via1 [drviso_col xns $i] $vss_y
    }
    foreach i {1 3 5} {
        drviso_strip xns $i [drviso_get xnp1 p1] [drviso_get xns d2]
    }

    # DP up to its pin
    set x [drviso_col xns 5]
    drviso_via1 $x [drviso_dy xns]
    drviso_m2v $x [drviso_dy xns] $dn_y
    drviso_m2h $dn_y [expr {$x - 32}] 2957
    drviso_via1 2925 $dn_y
    drviso_m1v 2925 $dn_y $pin_y
    drviso_via1 2925 $pin_y
    pin DP metal2 2865 $pin_y1 2985 $ytop

    # NOR D pull-downs: sources on metal2, drains down to the output buses
    set dnlane 560
    set dplane [drviso_col xns 1]
    drviso_gatebar xnn1 [expr {$dnlane - 23}] ""
    drviso_gatebar xnp1 [expr {$dplane - 23}] ""
    set dy [drviso_dy xnn1]
    foreach inst {xnn1 xnp1} {
        foreach i {0 2 4 6 8} { drviso_via1 [drviso_col $inst $i] $dy }
    }
    drviso_m2h $dy 38 [drviso_col xnp1 8]
    set obus [expr {$y2 - 307}]
    set outn 2002
    set outp 3565
    foreach inst {xnn1 xnp1} x2 [list [expr {$outn + 23}] [expr {$outp + 23}]] {
        foreach i {1 3 5 7} { drviso_strip $inst $i [expr {$obus - 23}] [drviso_get $inst d2] }
        drviso_m1h $obus [expr {[drviso_col $inst 1] - 23}] $x2
    }

    # DN down the left lane to xpd, xpn2 and the xps gates
    set yj 1640
    set xj 746
    drviso_m1v $dnlane [drviso_get xpd d1] [drviso_get xnn1 p2]
    drviso_m1h $yj [expr {$dnlane - 23}] [expr {$xj + 23}]
    drviso_m1v $xj 1413 $yj
    r metal1 [expr {$xj - 23}] 1390 [expr {[drviso_col xps 3] - 33}] 1436
    drviso_gatebar xps

    # DP down the centre lane to the xps drains and the xpp2 gate
    set dp_y 1770
    set xk 2535
    drviso_m1v $dplane $dp_y [drviso_get xnp1 p2]
    foreach i {1 3} {
        drviso_strip xps $i [drviso_get xps d1] $dp_y
        drviso_via1 [drviso_col xps $i] $dp_y
    }
    drviso_via1 $dplane $dp_y
    drviso_via1 $xk $dp_y
    drviso_m2h $dp_y [expr {[drviso_col xps 1] - 32}] [expr {$xk + 32}]
    set y [drviso_py xpp2]
    drviso_m1v $xk $y $dp_y
    drviso_m1h $y [expr {$xk - 23}] [expr {2785 + 31}]

    # driver sources from VDDG
    foreach i {0 2} {
        drviso_strip xps $i [drviso_get xps d1] $vddgb_y
        drviso_via1 [drviso_col xps $i] $vddgb_y
    }

    # NAND: READY and EN gates, CLAMP out
    set x [expr {($xc + 1123 + [drviso_get xpr x1]) / 2}]
    drviso_m1v $xnr [drviso_get xnr p1] [drviso_get xpr p2]
    drviso_m1h [expr {$y2 + 700}] [expr {$x - 23}] [expr {$xnr + 23}]
    drviso_m1v $x [expr {$y2 + 677}] $pin_y
    drviso_via1 $x $pin_y
    pin READY metal2 [expr {$x - 60}] $pin_y1 [expr {$x + 60}] $ytop
    drviso_m1v [expr {$xna}] [drviso_get xna p1] [drviso_get xpa p2]
    drviso_m1h [drviso_py xpa] [expr {$xna - 31}] [expr {$xne + 23}]
    drviso_strip xpr 0 [drviso_get xpr d1] $vdd_y
    drviso_via1 [drviso_col xpr 0] $vdd_y
    drviso_strip xpa 1 [drviso_get xpa d1] $vdd_y
    drviso_via1 [drviso_col xpa 1] $vdd_y
    drviso_strip xpe 0 [drviso_get xpe d1] $vdd_y
    drviso_via1 [drviso_col xpe 0] $vdd_y
    set dy [drviso_dy xpa]
    drviso_m1h $dy [drviso_col xpr 1] [drviso_col xpa 0]
    set x [drviso_get xpr x2]
    drviso_m1v $x $dy $pin_y
    drviso_via1 $x $pin_y
    pin CLAMP metal2 [expr {$x - 60}] $pin_y1 [expr {$x + 60}] $ytop
    drviso_via1 $x $dy
    set cx [drviso_col xna 1]
    drviso_m2v $x [expr {$y2 + 568}] $dy
    drviso_m2h [expr {$y2 + 600}] [expr {$x - 32}] [expr {$cx + 32}]
    drviso_m2v $cx [drviso_dy xna] [expr {$y2 + 632}]
    drviso_via1 $cx [drviso_dy xna]
    set clamp_y [expr {$y2 - 412}]
    drviso_strip xna 1 $clamp_y [drviso_get xna d2]
    drviso_via1 $cx $clamp_y
    drviso_m2h $clamp_y 964 [expr {$cx + 32}]
    set dy [drviso_dy xna]
    drviso_m1h $dy [drviso_col xnr 1] [drviso_col xna 0]
    drviso_strip xnr 0 [expr {$vss_y - 32}] [drviso_get xnr d2]
    drviso_via1 [drviso_col xnr 0] $vss_y

    # ENB: header drive, VDDG discharge and the pin
    set x [drviso_col xpe 1]
    drviso_strip xpe 1 [drviso_get xpe d1] $pin_y
    drviso_via1 $x $pin_y
    pin ENB metal2 [expr {$x - 60}] $pin_y1 [expr {$x + 60}] $ytop
    set dy [drviso_dy xpe]
    drviso_via1 $x $dy
    set ex [drviso_col xne1 1]
    drviso_m2h $dy $x [expr {$ex + 32}]
    drviso_m2v $ex [drviso_dy xne3] $dy
    foreach k {1 2 3} { drviso_via1 $ex [drviso_dy xne$k] }
    set y [drviso_py xng]
    drviso_m2h $y $xng [expr {$ex + 32}]
    drviso_via1 $xng $y

    # EN lane through the header drive and down to its pin
    set pin_b [expr {$y2 - 3070}]
    drviso_m1v $xne $pin_b [drviso_get xpe p2]
    drviso_via1 $xne $pin_b
    pin EN metal2 [expr {$xne - 60}] [expr {$y2 - 3130}] [expr {$xne + 60}] [expr {$y2 - 3010}]

    # header drive sources and guards on VSS; the column runs over the guard
    # side because the source strips pass too close to the gate pads
    set x [expr {[drviso_get xne1 x1] + 17}]
    drviso_m1v $x [expr {$vssb_y - 32}] [expr {$vss_y + 32}]
    drviso_via1 $x $vss_y
    drviso_via1 $x $vssb_y
    foreach k {1 2 3} {
        set x1 [drviso_get xne$k x1]
        set d1 [drviso_get xne$k d1]
        set d2 [drviso_get xne$k d2]
        r viali $x1 [expr {$d1 + 12}] [expr {$x1 + 34}] [expr {$d2 - 12}]
        r metal1 [expr {$x1 - 6}] $d1 [expr {[drviso_col xne$k 0] + 23}] $d2
    }

    # VDDG discharge device: drain up to VDDG, source through its guard to VSS
    drviso_strip xng 0 [drviso_get xng d1] $vddgb_y
    drviso_via1 [drviso_col xng 0] $vddgb_y
    set x2 [drviso_get xng x2]
    set dy [drviso_dy xng]
    r metal1 [drviso_col xng 1] [expr {$dy - 23}] $x2 [expr {$dy + 23}]
    drviso_tie [expr {$x2 - 34}] [expr {$ys - 100}] $x2 [expr {$ys + 100}]
    drviso_m1v [expr {$x2 - 17}] $vssb_y [expr {$ys + 100}]
    drviso_via1 [expr {$x2 - 17}] $vssb_y

    # CLAMP pull-ups: sources from VDDG, drains straight down to the D pull-ups
    foreach p1 {xpn1 xpp1} p2 {xpn2 xpp2} {
        set x [drviso_col $p1 1]
        drviso_strip $p1 1 $vddgb_y [drviso_get $p1 d2]
        drviso_via1 $x $vddgb_y
        drviso_strip $p1 0 [drviso_get $p2 d1] [drviso_get $p1 d2]
        set x [expr {([drviso_col $p1 0] + [drviso_col $p1 1]) / 2}]
        drviso_via1 $x $clamp_y
    }

    # D pull-ups to the cross-coupled pull-ups
    set pn2_y 2000
    drviso_strip xpn2 1 [drviso_get xpn2 d1] [expr {$pn2_y + 32}]
    drviso_strip xpn3 1 [drviso_get xpn3 d1] [expr {$pn2_y + 32}]
    drviso_via1 [drviso_col xpn2 1] $pn2_y
    drviso_via1 [drviso_col xpn3 1] $pn2_y
    drviso_m2h $pn2_y [drviso_col xpn2 1] [drviso_col xpn3 1]
    set y 1720
    drviso_strip xpp2 1 [drviso_get xpp2 d1] [expr {$y + 23}]
    drviso_strip xpp3 0 [drviso_get xpp3 d1] [expr {$y + 23}]
    drviso_m1h $y [expr {[drviso_col xpp2 1] - 23}] [expr {[drviso_col xpp3 0] + 23}]

    # cross-coupled pull-up drains to the output trunks
    set y 1680
    drviso_strip xpn3 0 [drviso_get xpn3 d1] [expr {$y + 23}]
    drviso_m1h $y [expr {$outn - 23}] [expr {[drviso_col xpn3 0] + 23}]
    set y 1720
    drviso_strip xpp3 1 [drviso_get xpp3 d1] [expr {$y + 23}]
    drviso_m1h $y [expr {[drviso_col xpp3 1] - 23}] [expr {$outp + 23}]

    # output trunks down to the pins
    foreach x [list $outn $outp] name {OUTN OUTP} {
        drviso_m1v $x $pin_b $obus
        drviso_via1 $x $pin_b
        pin $name metal2 [expr {$x - 60}] [expr {$y2 - 3130}] [expr {$x + 60}] [expr {$y2 - 3010}]
    }

    # clamps: drains to the trunks, sources and guards to VSS
    set yo 540
    drviso_m1h $yo [expr {[drviso_col xnn2 1] - 23}] [expr {[drviso_col xnn3 0] + 23}]
    drviso_m1h $yo [expr {[drviso_col xnp3 1] - 23}] [expr {[drviso_col xnp2 0] + 23}]
    foreach inst {xnn2 xnn3 xnp3 xnp2} d {1 0 1 0} s {0 1 0 1} {
        drviso_strip $inst $d $yo [drviso_get $inst d1]
        set x [drviso_col $inst $s]
        drviso_strip $inst $s [expr {$vssb_y - 32}] [drviso_get $inst d1]
        drviso_via1 $x $vssb_y
    }
    foreach inst {xnn2 xnn3 xnp3 xnp2} s {0 1 0 1} half {185 243 243 185} {
        set x [drviso_col $inst $s]
        set y [expr {$yc - $half}]
        drviso_tie [expr {$x - 17}] $y [expr {$x + 17}] [expr {$y + 34}]
    }

    # cross-coupling: each output to the other half's gates, under the pull-up row
    set outp_y 1130
    set outn_y 1230
    foreach xg {2264 3305} y [list $outp_y $outn_y] xt [list $outp $outn] {
        drviso_m1v $xg [drviso_py xnn3] [drviso_py xpn3]
        drviso_via1 $xg $y
        drviso_via1 $xt $y
        drviso_m2h $y [expr {min($xg, $xt) - 32}] [expr {max($xg, $xt) + 32}]
    }

    # CLAMP down to the clamp gates
    set y 1030
    set xv 3660
    foreach inst {xnn2 xnp2} {
        set x [lindex [drviso_get $inst cols] 0]
        set x [expr {$x + [drviso_get $inst pitch] / 2}]
        drviso_m1v $x [drviso_py $inst] $y
        drviso_via1 $x $y
    }
    drviso_m1v $xv $y $clamp_y
    drviso_via1 $xv $y
    drviso_via1 $xv $clamp_y
    drviso_m2h $y 1650 3992
}
