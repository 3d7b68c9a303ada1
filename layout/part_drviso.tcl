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
    set h 800
    set y2 3130
    set y1 [expr {$y2 + 452}]
    set yp [expr {$y2 + 929}]
    set ys [expr {$y2 - 1450}]
    set yb [expr {$y2 - 2404}]
    set xr [expr {$xc + 3653}]
    set ytop [expr {$y2 + 1660}]

    # driver, p-well rows and n-well row
    drviso_fet xpd pfet_01v8_lvt [expr {$xc - $h}] $yp 0.42 0.35 3 bottom
    drviso_fet xps pfet_01v8_lvt [expr {$xc + $h}] $yp 0.42 0.35 3 bottom
    drviso_fet xnd nfet_01v8_lvt [expr {$xc - $h}] $y1 0.42 0.5 5 top
    drviso_fet xns nfet_01v8_lvt [expr {$xc + $h}] $y1 0.42 0.5 5 top
    drviso_fet xnn1 nfet_01v8_lvt [expr {$xc - $h}] $y2 0.42 0.5 8 top
    drviso_fet xnp1 nfet_01v8_lvt [expr {$xc + $h}] $y2 0.42 0.5 8 top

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

    # NOR pull-ups and clamps, mirrored about the centre line
    foreach s {-1 1} tag {n p} {
        drviso_fet xp${tag}1 pfet_01v8_lvt [expr {$xc + $s * 300}] [expr {$y2 - 640}] 2 0.35 1 top
        drviso_fet xn${tag}3 nfet_01v8_lvt [expr {$xc + $s * 494}] $ys 1 0.35 1 top
        drviso_fet xn${tag}2 nfet_01v8_lvt [expr {$xc + $s * 1009}] $ys 0.42 1 1 top
        drviso_fet xp${tag}2 pfet_01v8_lvt [expr {$xc + $s * 300}] $yb 0.7 0.35 1 top
        drviso_fet xp${tag}3 pfet_01v8_lvt [expr {$xc + $s * 805}] $yb 1 0.5 1 top
    }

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
    r nwell [expr {$xc - 531}] [expr {$y2 - 1024}] [expr {$xc + 531}] [expr {$hy1 - 286}]

    # n-tap of the ring on its left side; the p-well is tapped by the device guards
    set x [expr {$xc - 1734}]
    r nsubdiff $x [expr {$y2 - 224}] [expr {$x + 34}] [expr {$y2 + 674}]
    r locali $x [expr {$y2 - 216}] [expr {$x + 34}] [expr {$y2 + 666}]
    r nsubdiffcont $x [expr {$y2 - 200}] [expr {$x + 34}] [expr {$y2 + 650}]

    # n-well of the NOR pull-ups on VSS, with its p-tap guard
    r nwell [expr {$xc - 1051}] [expr {$yb - 284}] [expr {$xc + 1051}] [expr {$y2 - 2120}]
    drviso_ring psubdiff psubdiffcont [expr {$xc - 1111}] [expr {$yb - 344}] [expr {$xc + 1111}] [expr {$y2 - 2060}]

    # supply rails
    set vddg_y [expr {$y2 + 1240}]
    set vdd_y [expr {$y2 + 1420}]
    set vss_y [expr {$y2 + 210}]
    set vssb_y [expr {$y2 - 2890}]
    set vssm_y [expr {$y2 - 1758}]
    set vddgb_y [expr {$y2 - 1032}]
    pin VDDG metal2 0 [expr {$vddg_y - 60}] $xr [expr {$vddg_y + 60}]
    pin VDD metal2 0 [expr {$vdd_y - 60}] $xr [expr {$vdd_y + 60}]
    pin VSS metal2 0 [expr {$vss_y - 60}] [expr {$xne - 197}] [expr {$vss_y + 60}]
    r metal2 0 [expr {$vssb_y - 60}] [expr {$xne - 197}] [expr {$vssb_y + 60}]
    drviso_m2h $vssm_y 38 [expr {$xng + 266}]
    drviso_m2h $vddgb_y 148 [expr {$xng - 97}]

    # left verticals for VSS and VDDG
    r metal1 40 $vssb_y 100 $vss_y
    foreach y [list $vss_y [expr {$y2 - 31}] $vssm_y $vssb_y] { drviso_via1 70 $y }
    r metal1 150 $vddgb_y 210 $vddg_y
    foreach y [list $vddg_y [expr {$y2 + 450}] $vddgb_y] { drviso_via1 180 $y }

    # n-well ring tie to VDD, p-well guard ties to VDDG
    set x [expr {$xc - 1717}]
    drviso_tie [expr {$x - 17}] [expr {$y2 - 188}] [expr {$x + 17}] [expr {$y2 + 638}]
    drviso_m1v $x [expr {$y2 - 200}] $vdd_y
    drviso_via1 $x $vdd_y
    set x [expr {[drviso_get xnn1 x1] + 17}]
    drviso_tie [expr {$x - 17}] [expr {$y2 - 60}] [expr {$x + 17}] [expr {$y2 + 60}]
    drviso_m1v $x [expr {$y2 - 60}] [expr {$y2 + 450}]
    drviso_via1 $x [expr {$y2 + 450}]
    drviso_m2h [expr {$y2 + 450}] 180 $x
    set xa [drviso_get xnd x2]
    set xb [drviso_get xns x1]
    drviso_tie [expr {$xa - 34}] [expr {$y1 - 60}] $xa [expr {$y1 + 60}]
    drviso_tie $xb [expr {$y1 - 60}] [expr {$xb + 34}] [expr {$y1 + 60}]
    drviso_m1h $y1 [expr {$xa - 40}] [expr {$xb + 40}]
    drviso_m1v $xc $y1 $vddg_y
    drviso_via1 $xc $vddg_y

    # first stage: XN in, DN out
    foreach i {0 2} {
        drviso_strip xpd $i [drviso_get xpd d1] $vddg_y
        drviso_via1 [drviso_col xpd $i] $vddg_y
    }
    set dy [drviso_dy xpd]
    foreach i {1 3} { drviso_via1 [drviso_col xpd $i] $dy }
    drviso_m2h $dy [drviso_col xpd 1] [drviso_col xpd 3]
    drviso_gatebar xpd
    drviso_gatebar xnd
    set x [expr {[drviso_col xpd 0] + 64}]
    drviso_m1v $x [drviso_get xnd p1] [drviso_get xpd p2]
    drviso_via1 $x [expr {$y2 + 760}]
    drviso_m2h [expr {$y2 + 760}] 0 $x
    pin XN metal2 0 [expr {$y2 + 700}] 120 [expr {$y2 + 820}]
    foreach i {0 2 4} {
        drviso_strip xnd $i [expr {$vss_y - 32}] [drviso_get xnd d2]
        drviso_via1 [drviso_col xnd $i] $vss_y
    }
    foreach i {1 3 5} {
        drviso_strip xnd $i [drviso_get xnn1 p1] [drviso_get xnd d2]
    }
    set x [drviso_col xnd 3]
    drviso_via1 $x [drviso_dy xnd]
    drviso_m2v $x [drviso_dy xnd] $dy
    set dnx $x

    # second stage: DN in, DP out
    foreach i {0 2} {
        drviso_strip xps $i [drviso_get xps d1] $vddg_y
        drviso_via1 [drviso_col xps $i] $vddg_y
    }
    foreach i {1 3} { drviso_via1 [drviso_col xps $i] $dy }
    drviso_m2h $dy [drviso_col xps 1] [drviso_col xps 3]
    drviso_gatebar xps
    drviso_gatebar xns
    set x [expr {[drviso_col xps 0] + 64}]
    drviso_m1v $x [drviso_get xns p1] [drviso_get xps p2]
    drviso_via1 $x [expr {$y2 + 730}]
    drviso_via1 $dnx [expr {$y2 + 730}]
    drviso_m2h [expr {$y2 + 730}] $dnx $x
    foreach i {0 2 4} {
        drviso_strip xns $i [expr {$vss_y - 32}] [drviso_get xns d2]
        drviso_via1 [drviso_col xns $i] $vss_y
    }
    foreach i {1 3 5} {
        drviso_strip xns $i [drviso_get xnp1 p1] [drviso_get xns d2]
    }
    set x [drviso_col xns 3]
    drviso_via1 $x [drviso_dy xns]
    drviso_m2v $x [drviso_dy xns] $dy

    # DN and DP up to their pins
    set pin_y1 [expr {$y2 + 1540}]
    set pin_y [expr {$y2 + 1600}]
    foreach inst {xpd xps} name {DN DP} {
        set x [drviso_col $inst 1]
        drviso_strip $inst 1 [drviso_get $inst d1] $pin_y
        drviso_via1 $x $pin_y
        pin $name metal2 [expr {$x - 60}] $pin_y1 [expr {$x + 60}] $ytop
    }

    # NOR D pull-downs: sources on metal2, drains down to the output buses
    drviso_gatebar xnn1 "" [expr {$xc - 17}]
    drviso_gatebar xnp1 [expr {$xc + 17}] ""
    set dy [drviso_dy xnn1]
    foreach inst {xnn1 xnp1} {
        foreach i {0 2 4 6 8} { drviso_via1 [drviso_col $inst $i] $dy }
    }
    drviso_m2h $dy 38 [drviso_col xnp1 8]
    set obus [expr {$y2 - 307}]
    foreach inst {xnn1 xnp1} {
        foreach i {1 3 5 7} { drviso_strip $inst $i [expr {$obus - 23}] [drviso_get $inst d2] }
        drviso_m1h $obus [expr {[drviso_col $inst 1] - 23}] [expr {[drviso_col $inst 7] + 23}]
    }

    # NAND: READY and EN gates, CLAMP out
    set x [expr {($xc + $h + 323 + [drviso_get xpr x1]) / 2}]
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
    drviso_m2h $clamp_y [expr {$xc - 1041}] [expr {$cx + 32}]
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
    drviso_m1v [expr {$x2 - 17}] $vssm_y [expr {$ys + 100}]
    drviso_via1 [expr {$x2 - 17}] $vssm_y

    # NOR pull-ups, clamps and cross-coupling, one half at a time
    foreach s {-1 1} tag {n p} dl {40 40} {
        set out [expr {$xc + $s * 642}]
        set lane [expr {$xc + $s * 80}]
        set dnlane_y [expr {$s < 0 ? $y2 - 2040 : $y2 - 2134}]
        set p1 xp${tag}1
        set p2 xp${tag}2
        set p3 xp${tag}3
        set n2 xn${tag}2
        set n3 xn${tag}3
        # column indices seen from the centre line
        set in [expr {$s < 0 ? 1 : 0}]
        set outc [expr {$s < 0 ? 0 : 1}]

        # D lane from the gate bar down to the pull-up gate
        drviso_m1v $lane $dnlane_y [drviso_get xnn1 p2]
        drviso_via1 $lane $dnlane_y
        set gx [expr {$xc + $s * 300}]
        drviso_m2h $dnlane_y [expr {min($lane, $gx) - 32}] [expr {max($lane, $gx) + 32}]
        drviso_via1 $gx $dnlane_y
        drviso_m1v $gx [drviso_py $p2] $dnlane_y

        # output trunk: bus down to the pin
        drviso_m1v $out $pin_b $obus
        drviso_via1 $out $pin_b

        # CLAMP pull-up gate and clamp gate
        drviso_via1 $gx $clamp_y
        set x [expr {$xc + $s * 1009}]
        drviso_via1 $x $clamp_y
        drviso_m1v $x [drviso_py $n2] $clamp_y

        # pull-up source from VDDG
        set x [drviso_col $p1 $outc]
        drviso_strip $p1 $outc $vddgb_y [drviso_get $p1 d2]
        drviso_via1 $x $vddgb_y

        # pull-up chain: p1 to p2 along a side lane
        set plane [expr {$xc + $s * 200}]
        set y [expr {$y2 - 677}]
        drviso_m1h $y [expr {min($plane, [drviso_col $p1 $in]) - 23}] [expr {max($plane, [drviso_col $p1 $in]) + 23}]
        set yj [expr {$yb - 40}]
        drviso_m1v $plane $yj $y
        drviso_m1h $yj [expr {min($plane, [drviso_col $p2 $in]) - 23}] [expr {max($plane, [drviso_col $p2 $in]) + 23}]

        # p2 to p3 over the trunk on metal2
        set xa [drviso_col $p2 $outc]
        set xb [drviso_col $p3 $outc]
        drviso_via1 $xa $yj
        drviso_via1 $xb $yj
        drviso_m2h $yj [expr {min($xa, $xb)}] [expr {max($xa, $xb)}]

        # output drains of p3, n3 and n2 joined to the trunk
        drviso_m1h $yj [expr {min($out, [drviso_col $p3 $in]) - 23}] [expr {max($out, [drviso_col $p3 $in]) + 23}]
        set y [expr {$ys - 35}]
        drviso_m1h $y [expr {min([drviso_col $n2 $in], [drviso_col $n3 $outc]) - 23}] [expr {max([drviso_col $n2 $in], [drviso_col $n3 $outc]) + 23}]

        # clamp sources and guards to VSS
        foreach inst [list $n2 $n3] c [list $outc $in] {
            set x [drviso_col $inst $c]
            drviso_strip $inst $c $vssm_y [drviso_get $inst d2]
            drviso_via1 $x $vssm_y
            set xs [expr {$s * ($c == $outc ? 1 : -1) < 0 ? [drviso_get $inst x1] : [drviso_get $inst x2] - 34}]
            set dy [drviso_dy $inst]
            r viali $xs [expr {$dy - 30}] [expr {$xs + 34}] [expr {$dy + 30}]
            r metal1 [expr {min($xs - 6, $x)}] [expr {$dy - 42}] [expr {max($xs + 40, $x)}] [expr {$dy + 42}]
        }

        # n-tap of the VSS n-well and its p-tap guard, down to the bottom rail
        set xs [expr {$s < 0 ? [drviso_get $p3 x1] : [drviso_get $p3 x2] - 34}]
        drviso_tie $xs [expr {$yb - 100}] [expr {$xs + 34}] [expr {$yb + 100}]
        drviso_m1v [expr {$xs + 17}] $vssb_y [expr {$yb + 100}]
        drviso_via1 [expr {$xs + 17}] $vssb_y
        set xg [expr {$s < 0 ? $xc - 1111 : $xc + 1077}]
        drviso_tie [expr {$xg}] [expr {$yb - 344}] [expr {$xg + 34}] [expr {$yb - 310}]
        r metal1 [expr {min($xg, $xs)}] [expr {$yb - 356}] [expr {max($xg + 34, $xs + 34)}] [expr {$yb - 298}]
    }

    # cross-coupling: each output to the other half's gates
    foreach s {-1 1} ya {1126 1220} yb2 {1852 1946} {
        set from [expr {$xc - $s * 642}]
        set tag [expr {$s < 0 ? "n" : "p"}]
        set y [expr {$y2 - $ya}]
        set gx [expr {$xc + $s * 494}]
        drviso_via1 $from $y
        drviso_via1 $gx $y
        drviso_m2h $y [expr {min($from, $gx)}] [expr {max($from, $gx)}]
        drviso_m1v $gx [drviso_py xn${tag}3] $y
        set y [expr {$y2 - $yb2}]
        set gx [expr {$xc + $s * 805}]
        drviso_via1 $from $y
        drviso_via1 $gx $y
        drviso_m2h $y [expr {min($from, $gx)}] [expr {max($from, $gx)}]
        drviso_m1v $gx [drviso_py xp${tag}3] $y
    }

    # output pins
    pin OUTN metal2 [expr {$xc - 702}] [expr {$y2 - 3130}] [expr {$xc - 582}] [expr {$y2 - 3010}]
    pin OUTP metal2 [expr {$xc + 582}] [expr {$y2 - 3130}] [expr {$xc + 702}] [expr {$y2 - 3010}]
}
