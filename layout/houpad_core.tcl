# HOUPAD core layout, drawn in Magic from the kit's device generators
# Coordinates are Magic's internal units of 5 nm, 200 to the micron, so every edge lands on
# the kit's grid.

snap internal
drc off

proc um {x} { return [expr {int(round($x * 200))}] }

# Place one of the kit's device generators with its centre at (x, y).
proc dev {inst type x y args} {
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    box $x $y $x $y
    getcell $g child 0 0 parent $x $y
    identify $inst
    return $g
}

# One rectangle of one layer.
proc r {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# A port: a labelled rectangle on metal.
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Schmitt trigger

# Via1 with the extra 0.03 um enclosure on metal1 and metal2, each either
# horizontal (h) or vertical (v)
proc schmitt_via {x y1 y2 {m1 h} {m2 h}} {
    r via1 [expr {$x - 26}] $y1 [expr {$x + 26}] $y2
    if {$m1 eq "h"} {
        r metal1 [expr {$x - 32}] $y1 [expr {$x + 32}] $y2
    } else {
        r metal1 [expr {$x - 26}] [expr {$y1 - 6}] [expr {$x + 26}] [expr {$y2 + 6}]
    }
    if {$m2 eq "h"} {
        r metal2 [expr {$x - 32}] $y1 [expr {$x + 32}] $y2
    } else {
        r metal2 [expr {$x - 26}] [expr {$y1 - 6}] [expr {$x + 26}] [expr {$y2 + 6}]
    }
}

# li to metal1 contact centred on (x, y)
proc schmitt_mcon {x y} {
    r viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    r metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

# Tap strip on metal1: n (VDD, inside the well) or p (VSS)
proc schmitt_tap {kind x1 x2 y} {
    r ${kind}subdiff $x1 [expr {$y - 41}] $x2 [expr {$y + 41}]
    r ${kind}subdiffcont [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    r locali [expr {$x1 + 8}] [expr {$y - 25}] [expr {$x2 - 8}] [expr {$y + 25}]
    r viali [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    r metal1 [expr {$x1 + 12}] [expr {$y - 29}] [expr {$x2 - 12}] [expr {$y + 29}]
}

# Gate bar on metal1 from x1 to x2 between y1 and y2, broken around the
# centre line where the XN and XP spines pass and bridged there in li
proc schmitt_bar {xc x1 x2 y1 y2} {
    if {$x2 < $xc - 165} {
        r metal1 $x1 $y1 $x2 $y2
        return
    }
    r metal1 $x1 $y1 [expr {$xc - 165}] $y2
    r metal1 [expr {$xc + 165}] $y1 $x2 $y2
    set mid [expr {($y1 + $y2) / 2}]
    r locali [expr {$xc - 217}] [expr {$mid - 17}] [expr {$xc + 217}] [expr {$mid + 17}]
    foreach x [list [expr {$xc - 200}] [expr {$xc + 200}]] {
        r viali [expr {$x - 17}] [expr {$mid - 17}] [expr {$x + 17}] [expr {$mid + 17}]
        r metal1 [expr {$x - 35}] [expr {$mid - 23}] [expr {$x + 35}] [expr {$mid + 23}]
    }
}

# Input PMOS row: two halves of seven fingers, each a dummy at the outer end
# and three drain-sharing pairs. Letters name the pairs from west to east,
# A drains XN under PADI and B drains XP under REF.
proc schmitt_input_row {xc y letters padi_x ref_x vddg_x} {
    set west [expr {$xc - 1083}]
    set east [expr {$xc + 1083}]
    dev xpin_w$y pfet_01v8_lvt $west $y w 0.9 l 1 nf 7 guard 0 viasrc 0 viadrn 0
    dev xpin_e$y pfet_01v8_lvt $east $y w 0.9 l 1 nf 7 guard 0 viasrc 0 viadrn 0

    # The strips carry no metal1 of the generator. A full-height strip
    # couples every drain to its source neighbours, so each strip gets one
    # contact where its via lands.

    # strips and fingers of the two halves, pairs from west to east
    set sources {}
    set pairs {}
    for {set k 0} {$k < 3} {incr k} {
        set drain [expr {$west - 903 + 258 * (2 * $k + 2)}]
        lappend pairs [list $drain [expr {$drain - 129}] [expr {$drain + 129}]]
    }
    for {set k 0} {$k < 3} {incr k} {
        set drain [expr {$east - 903 + 258 * (2 * $k + 1)}]
        lappend pairs [list $drain [expr {$drain - 129}] [expr {$drain + 129}]]
    }
    foreach k {0 1 3 5 7} {
        lappend sources [expr {$west - 903 + 258 * $k}]
    }
    foreach k {0 2 4 6 7} {
        lappend sources [expr {$east - 903 + 258 * $k}]
    }

    # dummies tied to their outer strips
    set outer [expr {$west - 903}]
    r metal1 [expr {$outer - 23}] $y [expr {$outer + 33}] [expr {$y + 177}]
    set outer [expr {$east + 903}]
    r metal1 [expr {$outer - 33}] $y [expr {$outer + 23}] [expr {$y + 177}]

    # VDDG in the middle, XN above and XP below
    foreach x $sources {
        schmitt_mcon $x $y
        schmitt_via $x [expr {$y - 26}] [expr {$y + 26}] h h
    }
    r metal2 [expr {$vddg_x - 32}] [expr {$y - 14}] [expr {[lindex $sources end] + 32}] [expr {$y + 14}]
    set xn {}
    set xp {}
    set padi {}
    set ref {}
    foreach pair $pairs letter $letters {
        lassign $pair drain left right
        if {$letter eq "A"} {
            schmitt_mcon $drain [expr {$y + 68}]
            schmitt_via $drain [expr {$y + 42}] [expr {$y + 94}] h h
            lappend xn $drain
            lappend padi $left $right
        } else {
            schmitt_mcon $drain [expr {$y - 68}]
            schmitt_via $drain [expr {$y - 94}] [expr {$y - 42}] h h
            lappend xp $drain
            lappend ref $left $right
        }
    }
    set xn_ends [list [lindex $xn 0] [lindex $xn end] [expr {$xc + 80}]]
    set xp_ends [list [lindex $xp 0] [lindex $xp end] [expr {$xc - 80}]]
    r metal2 [expr {[::tcl::mathfunc::min {*}$xn_ends] - 32}] [expr {$y + 66}] [expr {[::tcl::mathfunc::max {*}$xn_ends] + 32}] [expr {$y + 94}]
    r metal2 [expr {[::tcl::mathfunc::min {*}$xp_ends] - 32}] [expr {$y - 94}] [expr {[::tcl::mathfunc::max {*}$xp_ends] + 32}] [expr {$y - 66}]
    schmitt_via [expr {$xc + 80}] [expr {$y + 42}] [expr {$y + 94}] v h
    schmitt_via [expr {$xc - 80}] [expr {$y - 94}] [expr {$y - 42}] v h

    # PADI above, REF below
    foreach x $padi {
        r metal1 [expr {$x - 40}] [expr {$y + 177}] [expr {$x + 40}] [expr {$y + 208}]
    }
    foreach x $ref {
        r metal1 [expr {$x - 40}] [expr {$y - 208}] [expr {$x + 40}] [expr {$y - 177}]
    }
    schmitt_bar $xc [expr {[lindex $padi 0] - 40}] [expr {$padi_x + 14}] [expr {$y + 208}] [expr {$y + 248}]
    schmitt_bar $xc [expr {$ref_x - 14}] [expr {[lindex $ref end] + 40}] [expr {$y - 248}] [expr {$y - 208}]
    return [list $xn $xp]
}

# One feedback PMOS row at y. The west pair drains the net named by west
# and the east pair the other one. Gate pads are on top and carry li only.
proc schmitt_feedback_row {xc y west vddg_x} {
    set xn_x [expr {$xc + 80}]
    set xp_x [expr {$xc - 80}]
    set east [expr {$west eq "XN" ? "XP" : "XN"}]
    set spine(XN) $xn_x
    set spine(XP) $xp_x
    set centre(w) [expr {$xc - 717}]
    set centre(e) [expr {$xc + 717}]

    # Without the bottom pads the cell origin sits 0.18 um above the
    # diffusion centre, so the cells are placed that much higher.
    dev xpfb_w$y pfet_01v8_lvt $centre(w) [expr {$y + 36}] w 0.42 l 1.5 nf 3 guard 0 botc 0 viagate 0
    dev xpfb_e$y pfet_01v8_lvt $centre(e) [expr {$y + 36}] w 0.42 l 1.5 nf 3 guard 0 botc 0 viagate 0

    foreach side {w e} sign {1 -1} drain [list $west $east] {
        set a $centre($side)

        # dummy gate to its outer strip
        set x [expr {$a - $sign * 483}]
        r metal1 [expr {$x + 23 * $sign}] [expr {$y + 77}] [expr {$x - 77 * $sign}] [expr {$y + 135}]
        r viali [expr {$x - 17}] [expr {$y + 89}] [expr {$x + 17}] [expr {$y + 123}]

        # sources climb to the VDDG line above the row
        foreach {sx near far} [list [expr {$a - $sign * 537}] -23 5 [expr {$a - $sign * 179}] -33 5 [expr {$a + $sign * 537}] -5 23] {
            set x1 [expr {$sx + $sign * $near}]
            set x2 [expr {$sx + $sign * $far}]
            r metal1 [expr {min($x1, $x2)}] [expr {$y - 42}] [expr {max($x1, $x2)}] [expr {$y + 258}]
            schmitt_via [expr {($x1 + $x2) / 2}] [expr {$y + 200}] [expr {$y + 252}] v h
        }

        # drain to its spine, XP above and XN below the centre where the
        # two tracks pass each other
        set dx [expr {$a + $sign * 179}]
        set to $spine($drain)
        if {($to - $xc) * $sign > 0 && $drain eq "XP"} {
            set y1 [expr {$y + 1}]
            set y2 [expr {$y + 53}]
            set t1 [expr {$y + 25}]
        } else {
            set y1 [expr {$y - 55}]
            set y2 [expr {$y - 3}]
            set t1 [expr {$y - 55}]
        }
        schmitt_via $dx $y1 $y2 h h
        schmitt_via $to $y1 $y2 v h
        r metal2 [expr {min($dx, $to) - 32}] $t1 [expr {max($dx, $to) + 32}] [expr {$t1 + 28}]

        # pair gates to the spine of the other net, one level up where the
        # bar has to cross the other spine
        set gate [expr {$drain eq "XN" ? "XP" : "XN"}]
        set to $spine($gate)
        set inner [expr {$a + $sign * 508}]
        set outer [expr {$a - $sign * 150}]
        if {($to - $xc) * $sign > 0 && $gate eq "XP"} {
            set stub [expr {$a + $sign * 358}]
            r locali [expr {$stub - 17}] [expr {$y + 123}] [expr {$stub + 17}] [expr {$y + 191}]
            r locali [expr {min($stub, $to) - 17}] [expr {$y + 157}] [expr {max($stub, $to) + 17}] [expr {$y + 191}]
            schmitt_mcon $to [expr {$y + 174}]
        } else {
            r locali [expr {min($outer, $to - 17)}] [expr {$y + 89}] [expr {max($outer, $to + 17)}] [expr {$y + 123}]
            schmitt_mcon $to [expr {$y + 106}]
        }
        r locali [expr {min($outer, $inner)}] [expr {$y + 89}] [expr {max($outer, $inner)}] [expr {$y + 123}]
    }
    r metal2 [expr {$vddg_x - 32}] [expr {$y + 200}] [expr {$xc + 1254 + 50}] [expr {$y + 252}]

    # XP drain and gate land close together on the spine
    if {$west eq "XN"} {
        r metal1 [expr {$xp_x - 23}] [expr {$y + 53}] [expr {$xp_x + 23}] [expr {$y + 83}]
    }
}

proc draw_houpad_schmitt {} {
    set xc 2440
    set right [expr {$xc + 2700}]
    set ref_x 260
    set vddg_x 100
    set padi_x [expr {$xc + 2180}]
    set xn_x [expr {$xc + 80}]
    set xp_x [expr {$xc - 80}]

    # rows, bottom to top
    set tapp 80
    set yn 570
    set yf [expr {$yn + 670}]
    set yf2 [expr {$yf + 380}]
    set tapn [expr {$yf2 + 340}]
    set yp2 [expr {$tapn + 310}]
    set yp1 [expr {$yp2 + 530}]
    set top [expr {$yp1 + 490}]

    r nwell [expr {$xc - 2155}] [expr {$yf - 150}] [expr {$xc + 2155}] [expr {$yp1 + 200}]

    # Input and reference PMOS as a cross-quad. Each inverter takes one half
    # of a row and the other half of the row below, so the XN and XP tracks
    # span half a row each. Both centroids fall on the centre line, midway
    # between the rows, with no residual error.
    lassign [schmitt_input_row $xc $yp1 {B B B A A A} $padi_x $ref_x $vddg_x] xn1 xp1
    schmitt_input_row $xc $yp2 {A A A B B B} $padi_x $ref_x $vddg_x

    # Feedback PMOS as a cross-quad over two rows. The lower row has the
    # pair into XN (gate XP) in its west half and the pair into XP (gate XN)
    # in its east half, and the upper row has them the other way round. Both
    # groups share the centroid midway between the rows on the centre line,
    # with no residual error. Each half is a dummy at the row end and a pair
    # sharing its drain, so every drain lies 2.7 um from the centre line.
    foreach {row west} [list $yf XN $yf2 XP] {
        schmitt_feedback_row $xc $row $west $vddg_x
    }

    # NMOS row, a mirror image about the centre line. From the west end:
    # short pairs (dummy, REF, PADI), long singles (PADI, REF), feedback
    # pairs (into XP, into XN). Mirroring leaves every group with no residual
    # centroid error.
    set short_w [expr {$xc - 1476}]
    set long_w [expr {$xc - 900}]
    set fb_w [expr {$xc - 372}]
    dev xns_w nfet_01v8_lvt $short_w $yn w 2 l 0.15 nf 5 guard 0 viasrc 0 viadrn 0
    dev xnl_w nfet_01v8_lvt $long_w $yn w 2.75 l 0.5 nf 2 guard 0 viasrc 0 viadrn 0
    dev xnf_w nfet_01v8_lvt $fb_w $yn w 2.1 l 0.15 nf 4 guard 0 viasrc 0 viadrn 0
    dev xns_e nfet_01v8_lvt [expr {2 * $xc - $short_w}] $yn w 2 l 0.15 nf 5 guard 0 viasrc 0 viadrn 0
    dev xnl_e nfet_01v8_lvt [expr {2 * $xc - $long_w}] $yn w 2.75 l 0.5 nf 2 guard 0 viasrc 0 viadrn 0
    dev xnf_e nfet_01v8_lvt [expr {2 * $xc - $fb_w}] $yn w 2.1 l 0.15 nf 4 guard 0 viasrc 0 viadrn 0

    # Short fingers have one gate contact each, top on odd fingers and
    # bottom on even ones. Every pair is joined in poly above the drain, and
    # every contact pad is grown to the metal1 area rule.
    set short {}
    set fb {}
    for {set j 0} {$j < 5} {incr j} {
        lappend short [expr {$xc - 1668 + 96 * $j}]
    }
    for {set j 0} {$j < 4} {incr j} {
        lappend fb [expr {$xc - 516 + 96 * $j}]
    }
    foreach {fingers diff pairs} [list $short 200 {{1 2} {3 4}} $fb 210 {{0 1} {2 3}}] {
        foreach mirror {0 1} {
            set xs [lmap x $fingers {expr {$mirror ? 2 * $xc - $x : $x}}]
            for {set j 0} {$j < [llength $xs]} {incr j} {
                set x [lindex $xs $j]
                set local [expr {$mirror ? [llength $xs] - 1 - $j : $j}]
                set sign [expr {$local % 2 ? 1 : -1}]
                r metal1 [expr {$x - 37}] [expr {$yn + $sign * ($diff + 32)}] [expr {$x + 37}] [expr {$yn + $sign * ($diff + 78)}]
            }
            foreach pair $pairs {
                lassign $pair j1 j2
                set x1 [lindex $xs $j1]
                set x2 [lindex $xs $j2]
                set lo [expr {min($x1, $x2)}]
                set hi [expr {max($x1, $x2)}]
                set odd [expr {$mirror ? [llength $xs] - 1 - $j2 : $j2}]
                # the odd finger carries the wider contact head
                set oddx [expr {$odd % 2 ? $x2 : $x1}]
                set left [expr {$oddx == $lo ? $lo - 33 : $lo - 15}]
                set rightx [expr {$oddx == $hi ? $hi + 33 : $hi + 15}]
                r poly $left [expr {$yn + $diff + 22}] $rightx [expr {$yn + $diff + 88}]
            }
        }
    }

    # strips, one contact each: sources onto VSS, drains onto XN above and
    # XP below
    set nsource {}
    set nxn {}
    set nxp {}
    foreach sign {-1 1} {
        foreach dx {1716 1620 1428 1236 900 564 372 180} {
            lappend nsource [expr {$xc + $sign * $dx}]
        }
        foreach dx {1332 1058 276} {
            lappend nxn [expr {$xc + $sign * $dx}]
        }
        foreach dx {1524 742 468} {
            lappend nxp [expr {$xc + $sign * $dx}]
        }
    }
    foreach x $nsource {
        schmitt_mcon $x $yn
        schmitt_via $x [expr {$yn - 26}] [expr {$yn + 26}] v h
    }
    foreach x $nxn {
        schmitt_mcon $x [expr {$yn + 152}]
        schmitt_via $x [expr {$yn + 126}] [expr {$yn + 178}] v h
    }
    foreach x $nxp {
        schmitt_mcon $x [expr {$yn - 152}]
        schmitt_via $x [expr {$yn - 178}] [expr {$yn - 126}] v h
    }
    r metal2 [expr {$xc - 1748}] [expr {$yn - 14}] [expr {$xc + 1748}] [expr {$yn + 14}]
    r metal2 [expr {$xc - 1364}] [expr {$yn + 150}] [expr {$xc + 1364}] [expr {$yn + 178}]
    r metal2 [expr {$xc - 1556}] [expr {$yn - 178}] [expr {$xc + 1556}] [expr {$yn - 150}]
    schmitt_via $xn_x [expr {$yn + 126}] [expr {$yn + 178}] v h
    schmitt_via $xp_x [expr {$yn - 178}] [expr {$yn - 126}] v h

    # feedback gates in li above the row, the inner pair under the outer
    r locali [expr {$xc - 261}] [expr {$yn + 248}] [expr {$xc + 357}] [expr {$yn + 282}]
    foreach x [list [expr {$xc - 420}] [expr {$xc + 516}]] {
        r locali [expr {$x - 17}] [expr {$yn + 282}] [expr {$x + 17}] [expr {$yn + 316}]
    }
    r locali [expr {$xc - 437}] [expr {$yn + 316}] [expr {$xc + 533}] [expr {$yn + 350}]
    schmitt_mcon $xp_x [expr {$yn + 265}]
    schmitt_mcon $xn_x [expr {$yn + 333}]

    # PADI bar above and REF bar below
    foreach x [list [expr {$xc - 1380}] [expr {$xc + 1380}]] {
        r metal1 [expr {$x - 29}] [expr {$yn + 278}] [expr {$x + 29}] [expr {$yn + 385}]
    }
    foreach x [list [expr {$xc - 979}] [expr {$xc + 979}]] {
        r metal1 [expr {$x - 40}] [expr {$yn + 353}] [expr {$x + 40}] [expr {$yn + 385}]
    }
    schmitt_bar $xc [expr {$xc - 1409}] [expr {$padi_x + 14}] [expr {$yn + 385}] [expr {$yn + 425}]
    foreach x [list [expr {$xc - 1476}] [expr {$xc + 1476}]] {
        r metal1 [expr {$x - 29}] [expr {$yn - 385}] [expr {$x + 29}] [expr {$yn - 278}]
    }
    foreach x [list [expr {$xc - 821}] [expr {$xc + 821}]] {
        r metal1 [expr {$x - 40}] [expr {$yn - 385}] [expr {$x + 40}] [expr {$yn - 353}]
    }
    r metal1 [expr {$ref_x - 14}] [expr {$yn - 425}] [expr {$xc + 1505}] [expr {$yn - 385}]

    # Dummy gates: the west one joins its outer strip, the east one the
    # outer strip that runs down into the tap.
    r metal1 [expr {$xc - 1739}] [expr {$yn - 278}] [expr {$xc - 1693}] $yn
    r metal1 [expr {$xc + 1693}] [expr {$tapp - 29}] [expr {$xc + 1739}] $yn

    # XN and XP spines
    r metal1 [expr {$xn_x - 14}] [expr {$yn + 120}] [expr {$xn_x + 14}] [expr {$yp1 + 100}]
    r metal1 [expr {$xp_x - 14}] [expr {$yn - 184}] [expr {$xp_x + 14}] [expr {$yp1 - 36}]

    # PADI, REF and VDDG verticals
    r metal1 [expr {$padi_x - 14}] [expr {$yn + 385}] [expr {$padi_x + 14}] [expr {$top - 60}]
    r metal1 [expr {$ref_x - 14}] [expr {$yn - 425}] [expr {$ref_x + 14}] [expr {$yp1 - 205}]
    r metal1 [expr {$vddg_x - 14}] [expr {$yf + 194}] [expr {$vddg_x + 14}] [expr {$yp1 + 300}]
    foreach y [list [expr {$yf + 226}] [expr {$yf2 + 226}] $yp2 $yp1 [expr {$yp1 + 274}]] {
        schmitt_via $vddg_x [expr {$y - 26}] [expr {$y + 26}] v h
    }

    # taps, the n tap split where the spines pass
    schmitt_tap p [expr {$xc - 1800}] [expr {$xc + 1800}] $tapp
    schmitt_tap n [expr {$xc - 2000}] [expr {$xc - 150}] $tapn
    schmitt_tap n [expr {$xc + 150}] [expr {$xc + 2000}] $tapn
    foreach dx {-1700 -1200 -700 -200 200 700 1200 1700} {
        schmitt_via [expr {$xc + $dx}] [expr {$tapp - 26}] [expr {$tapp + 26}] h h
    }
    foreach dx {-1900 -1400 -900 -400 400 900 1400 1900} {
        schmitt_via [expr {$xc + $dx}] [expr {$tapn - 26}] [expr {$tapn + 26}] h h
    }

    # XP gate capacitor
    # It sits above the VDDG rail on the west side, where XN never runs. XP
    # climbs past the west end of the top row, and VDD comes up further west.
    set cap_x 1320
    set cap_y [expr {$yp1 + 530}]
    set cap_tap [expr {$cap_y + 340}]
    set riser 316
    set vdd_x 174
    r nwell 285 [expr {$yp1 + 190}] 2320 [expr {$cap_tap + 80}]
    dev xcap pfet_01v8_lvt $cap_x $cap_y w 2 l 2 nf 4 guard 0 topc 0
    schmitt_tap n [expr {$cap_x - 960}] [expr {$cap_x + 960}] $cap_tap

    # source and drain strips up into the tap
    foreach dx {-916 -458 0 458 916} {
        set x [expr {$cap_x + $dx}]
        r metal1 [expr {$x - 23}] [expr {$cap_y + 200}] [expr {$x + 23}] $cap_tap
    }

    # gates along the bottom pads, out to the XP riser
    r metal1 [expr {$riser - 14}] [expr {$cap_y - 251}] [expr {$cap_x + 883}] [expr {$cap_y - 205}]
    r metal1 [expr {$riser - 14}] [expr {$yp1 - 100}] [expr {$riser + 14}] [expr {$cap_y - 205}]
    r metal2 [expr {$riser - 32}] [expr {$yp1 - 94}] [expr {[lindex $xp1 0] - 32}] [expr {$yp1 - 66}]
    schmitt_via $riser [expr {$yp1 - 94}] [expr {$yp1 - 42}] v h

    # VDD from the rail below, west of the riser
    r metal2 [expr {$vdd_x - 32}] [expr {$tapn - 60}] [expr {$xc - 2000}] [expr {$tapn + 60}]
    r metal1 [expr {$vdd_x - 14}] [expr {$tapn - 32}] [expr {$vdd_x + 14}] [expr {$cap_tap + 29}]
    r metal1 [expr {$vdd_x - 14}] [expr {$cap_tap - 29}] [expr {$cap_x - 948}] [expr {$cap_tap + 29}]
    schmitt_via $vdd_x [expr {$tapn - 26}] [expr {$tapn + 26}] v h

    # supply rails to the east edge
    pin VSS metal2 0 [expr {$tapp - 60}] $right [expr {$tapp + 60}]
    pin VDD metal2 [expr {$xc - 2000}] [expr {$tapn - 60}] $right [expr {$tapn + 60}]
    pin VDDG metal2 [expr {$vddg_x - 32}] [expr {$yp1 + 214}] $right [expr {$yp1 + 334}]

    # ports
    set x [lindex $xn1 end]
    pin XN metal2 [expr {$x - 60}] [expr {$yp1 + 66}] [expr {$x + 60}] [expr {$yp1 + 186}]
    set x [lindex $xp1 0]
    pin XP metal2 [expr {$x - 60}] [expr {$yp1 - 186}] [expr {$x + 60}] [expr {$yp1 - 66}]
    schmitt_via $padi_x [expr {$top - 94}] [expr {$top - 42}] v h
    pin PADI metal2 [expr {$padi_x - 60}] [expr {$top - 128}] [expr {$padi_x + 60}] [expr {$top - 8}]
    set y [expr {$yn - 300}]
    schmitt_via $ref_x [expr {$y - 26}] [expr {$y + 26}] v h
    r metal2 120 [expr {$y - 14}] [expr {$ref_x + 26}] [expr {$y + 14}]
    pin REF metal2 0 [expr {$y - 60}] 120 [expr {$y + 60}]
}

# Output driver and isolation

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

# Release logic and power-down header

# Metal1 line, 0.23 um wide
proc readyhdr_vline {x y1 y2} {
    r metal1 [expr {$x - 23}] $y1 [expr {$x + 23}] $y2
}

# Metal2 track, 0.32 um high, ending on via centres
proc readyhdr_track {y x1 x2} {
    r metal2 [expr {$x1 - 32}] [expr {$y - 32}] [expr {$x2 + 32}] [expr {$y + 32}]
}

# Via1 with its metal1 and metal2 landings
proc readyhdr_via1 {x y} {
    r metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    r metal2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    r via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# Line from a device edge to a track, with the via
proc readyhdr_drop {x y1 ytrack} {
    readyhdr_vline $x $y1 $ytrack
    readyhdr_via1 $x $ytrack
}

# Strip moved sideways off a gate line
proc readyhdr_jog {x xnew y} {
    r metal1 [expr {min($x, $xnew) - 23}] [expr {$y - 11}] [expr {max($x, $xnew) + 23}] [expr {$y + 73}]
}

# Mcon onto a tap ring
proc readyhdr_mcon {x y} {
    r viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    r metal1 [expr {$x - 23}] [expr {$y - 29}] [expr {$x + 23}] [expr {$y + 29}]
}

# Tap ring in li1, 0.17 um wide, contacts kept off the corners
proc readyhdr_tap_ring {tap x1 y1 x2 y2} {
    set w 34
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $w}]] \
        [list $x1 [expr {$y2 - $w}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $w}] $y2] \
        [list [expr {$x2 - $w}] $y1 $x2 $y2]]
    foreach side $sides {
        r ${tap}diff {*}$side
        r locali {*}$side
    }
    r ${tap}diffcont [expr {$x1 + 96}] $y1 [expr {$x2 - 96}] [expr {$y1 + $w}]
    r ${tap}diffcont [expr {$x1 + 96}] [expr {$y2 - $w}] [expr {$x2 - 96}] $y2
    r ${tap}diffcont $x1 [expr {$y1 + 96}] [expr {$x1 + $w}] [expr {$y2 - 96}]
    r ${tap}diffcont [expr {$x2 - $w}] [expr {$y1 + 96}] $x2 [expr {$y2 - 96}]
}

proc draw_houpad_readyhdr {} {
    # Row centres and channel tracks
    # Everything from the PMOS row up sits $lift higher to make room for the CHECK
    # pull-downs' p-well, and the top p-well row another $gap higher, so that both deep
    # n-wells keep 4.5 um from the VSS-tied n-well.
    set lift 235
    set gap 641
    set top [expr {$lift + $gap}]
    set yN 570
    set yC 1278
    set yP1 [expr {1480 + $lift}]
    set yP2 [expr {3210 + $lift}]
    set yD [expr {4170 + $top}]
    set yH [expr {2600 + $lift}]
    set xH 7100
    set c0 300
    set vss1 890
    set t1 1020
    set t2 1112
    set t3 1204
    set t4 1296
    foreach level {1 2 3 4 5 6} y {1740 1832 1924 2016 2108 2200} {
        set l($level) [expr {$y + $lift}]
    }
    set vddg [expr {2360 + $lift}]
    foreach level {8 9 10} y {2520 2612 2704} {
        set l($level) [expr {$y + $lift}]
    }
    set vdd [expr {2834 + $lift}]
    foreach level {1 2 3 4 5} y {3530 3622 3714 3806 3898} {
        set m($level) [expr {$y + $top}]
    }
    set vss4 [expr {4540 + $top}]
    set strap [expr {$yP2 + 327}]
    set pin 75

    # NBAD pull-downs in the substrate, CHECK pull-downs above them in the VDDG p-well
    # Each pair sits on its input's gate line, which runs on up to the PMOS row.
    set nmos {w 0.42 l 0.5 nf 1 topc 0 botc 1}
    foreach low {xnb2 xnb1 xnb3} high {xnc2 xnc1 xnc3} x {1193 1965 2737} {
        dev $low nfet_01v8_lvt $x $yN {*}$nmos
        dev $high nfet_01v8_lvt $x $yC {*}$nmos
    }

    # PMOS row on XN, DN, DP and the latch gates
    set pmos {w 0.42 l 0.5 nf 1 topc 0 botc 1}
    foreach inst {xpb1 xpc2 xpc1 xpb3 xpb2 xpc3 xpb4 xprl xpl1 xpl2} k {0 1 2 3 4 5 6 7 8 9} {
        dev $inst pfet_01v8_lvt [expr {1193 + 386 * $k}] $yP1 {*}$pmos
    }

    # Assist switch at the end of the PMOS row, its drain next to the XN gates
    # It sits 0.5 um above the PMOS row so that its P+ diffusion clears the lower deep
    # n-well edge. Its right ring side has no contacts, because it overlaps the ring of
    # xpb1, whose contacts then fall at another pitch.
    set xA 728
    set yA [expr {1614 + $lift}]
    dev xpa2 pfet_01v8_lvt $xA $yA w 1 l 0.5 nf 2 topc 1 botc 0 grc 0

    # Wide PMOS row
    dev xpa1 pfet_01v8_lvt 1178 $yP2 w 1 l 0.35 nf 1 topc 1 botc 0
    dev xpv1 pfet_01v8_lvt 2093 $yP2 w 1 l 0.5 nf 1 topc 1 botc 0
    dev xpv2 pfet_01v8_lvt 2479 $yP2 w 1 l 0.5 nf 1 topc 1 botc 0
    set xG 4940
    dev xpg pfet_01v8_lvt $xG $yP2 w 1 l 0.5 nf 2 topc 1 botc 0
    dev xpo1 pfet_01v8_lvt 3488 $yP2 w 1 l 0.5 nf 2 topc 1 botc 0
    dev xpo2 pfet_01v8_lvt 4032 $yP2 w 1 l 0.5 nf 2 topc 1 botc 0

    # NMOS row in the VDDG p-well
    foreach inst {xnrl xnb4 xnv1 xnv2 xnl1 xnl2 xno1 xno2} i {0 1 2 3 4 5 6 7} {
        dev $inst nfet_01v8_lvt [expr {1193 + 386 * $i}] $yD {*}$nmos
    }
    dev xng nfet_01v8_lvt 4431 $yD w 0.42 l 2 nf 1 topc 0 botc 1

    # Header, four fingers of 5/2 in the ENB well
    dev xm1 pfet_01v8_lvt $xH $yH w 5 l 2 nf 4

    # Lower deep n-well, its ring joined to the PMOS row's n-well
    set hole [list 957 [expr {$yC - 211}] 2973 [expr {$yC + 211}]]
    lassign $hole hx1 hy1 hx2 hy2
    r dnwell [expr {$hx1 - 206}] [expr {$hy1 - 206}] [expr {$hx2 + 206}] [expr {$hy2 + 206}]
    r nwell [expr {$hx1 - 286}] [expr {$hy1 - 286}] [expr {$hx2 + 286}] $hy1
    r nwell [expr {$hx1 - 286}] $hy1 $hx1 $hy2
    r nwell $hx2 $hy1 [expr {$hx2 + 286}] $hy2
    r nwell 580 $hy2 5200 [expr {$yP1 + 226}]
    r nwell 403 [expr {$yA - 284}] 1053 [expr {$yA + 284}]
    r nwell 403 $hy2 580 [expr {$yA - 284}]

    # Upper deep n-well under the VDDG p-well row
    set top1 [expr {$yD - 211}]
    set top2 [expr {$yD + 270}]
    r dnwell 680 [expr {$top1 - 206}] 5100 [expr {$top2 + 220}]
    r nwell 580 [expr {$top1 - 286}] 5200 $top1
    r nwell 580 $top1 900 [expr {$top2 + 320}]
    r nwell 4880 $top1 5200 [expr {$top2 + 320}]
    r nwell 580 $top2 5200 [expr {$top2 + 320}]

    # VSS n-well of the VALID and READY pull-ups, with its VSS guard ring
    set well [list 1847 [expr {$yP2 - 284}] 4357 [expr {$yP2 + 284}]]
    r nwell {*}$well
    lassign $well wx1 wy1 wx2 wy2
    readyhdr_tap_ring psub [expr {$wx1 - 67}] [expr {$strap - 671}] [expr {$wx2 + 60}] [expr {$strap + 17}]

    # Rails
    pin VSS metal2 20 820 8380 960
    pin VDDG metal2 20 [expr {2260 + $lift}] 8380 [expr {2460 + $lift}]
    pin VDD metal2 20 [expr {2764 + $lift}] 8380 [expr {2904 + $lift}]
    pin VSS metal2 20 [expr {$vss4 - 70}] 8380 [expr {$vss4 + 70}]
    readyhdr_vline 450 $vss1 $vss4
    readyhdr_via1 450 $vss1
    readyhdr_via1 450 $vss4

    # Ring ties
    readyhdr_mcon 1000 $yN
    readyhdr_drop 1000 [expr {$yN - 29}] $vss1
    readyhdr_mcon 2930 $yC
    r metal1 2907 [expr {$yC - 23}] 3339 [expr {$yC + 23}]
    readyhdr_drop 3316 [expr {$yC - 23}] $vddg
    readyhdr_mcon 4860 $yP1
    readyhdr_drop 4860 [expr {$yP1 - 29}] $vdd
    readyhdr_mcon 1000 $yP2
    readyhdr_drop 1000 [expr {$yP2 + 29}] $vdd

    # VDD tap in the upper deep n-well's ring, fed from the xpa1 ring tie
    set tapY [expr {$yD - 350}]
    r nsubdiff 958 [expr {$tapY - 60}] 1042 [expr {$tapY + 60}]
    r locali 966 [expr {$tapY - 40}] 1034 [expr {$tapY + 40}]
    r nsubdiffcont 983 [expr {$tapY - 17}] 1017 [expr {$tapY + 17}]
    readyhdr_mcon 1000 $tapY
    readyhdr_vline 1000 $yP2 $tapY
    readyhdr_mcon 4774 $yD
    readyhdr_drop 4774 [expr {$yD + 29}] $m(1)

    # XN, DN and DP, each one line over its two NMOS gates up to the PMOS row
    set padP1 [expr {$yP1 - 93}]
    set gateP1 [expr {$yP1 - 70}]
    foreach bus {XN DN DP} x0 {1000 1772 2544} xpin {1290 2060 2830} {
        r metal1 [expr {$x0 + 193 - 23}] [expr {$c0 - 23}] [expr {$xpin + 26}] [expr {$c0 + 23}]
        readyhdr_vline [expr {$x0 + 193}] $c0 $padP1
        foreach dx {193 579} {
            readyhdr_via1 [expr {$x0 + $dx}] $gateP1
        }
        readyhdr_track $gateP1 [expr {$x0 + 193}] [expr {$x0 + 579}]
        readyhdr_via1 $xpin $c0
        pin $bus metal2 [expr {$xpin - 60}] 0 [expr {$xpin + 60}] [expr {$c0 + 32}]
    }

    # Assist switch: XN drain onto the gate track, assist bar below, RELEASE above
    set xnY [expr {$yA + 22}]
    readyhdr_via1 $xA $xnY
    r metal2 [expr {$xA - 32}] [expr {$gateP1 - 32}] [expr {$xA + 32}] $xnY
    readyhdr_track $gateP1 $xA 1193
    set barY [expr {$yA - 187}]
    r metal1 [expr {$xA - 181}] [expr {$barY - 23}] [expr {$xA + 181}] [expr {$barY + 23}]
    foreach dx {-158 158} {
        readyhdr_vline [expr {$xA + $dx}] $barY [expr {$yA - 136}]
    }
    r metal1 [expr {$xA - 125}] [expr {$yA + 105}] [expr {$xA + 125}] [expr {$yA + 151}]
    readyhdr_drop $xA [expr {$yA + 151}] $l(4)
    readyhdr_drop 1628 $m(1) $l(4)
    readyhdr_via1 1628 $m(1)

    # Assist node up the left side to xpa1, over the rails on metal1
    set assist [expr {2968 + $lift}]
    readyhdr_vline 536 [expr {$barY - 23}] $assist
    readyhdr_via1 536 $assist
    readyhdr_track $assist 536 1242
    readyhdr_drop 1242 [expr {$yP2 - 136}] $assist

    # Single gate pins
    foreach net {PADI CLAMP READY ENB} x {300 3895 4667 7100} {
        readyhdr_via1 $x $pin
        pin $net metal2 [expr {$x - 60}] 0 [expr {$x + 60}] 150
    }
    readyhdr_drop 300 $pin $m(1)
    readyhdr_vline 3895 $pin $padP1
    readyhdr_vline 4667 $pin $padP1
    readyhdr_vline 7100 $pin [expr {$yH - 587}]

    # Substrate NMOS drains and sources
    # Every drop is moved off the strip, away from the gate line, to keep XN, DN and DP light.
    set topN [expr {$yN + 27}]
    foreach x {1114 1272 1886 2044 2658 2816} xnew {1000 1332 1826 2104 2598 2876} {
        readyhdr_jog $x $xnew $yN
    }
    readyhdr_drop 2598 $topN $vss1
    foreach x {1332 1826 2876} {
        readyhdr_drop $x $topN $t1
    }
    readyhdr_track $t1 1332 2876
    readyhdr_drop 2104 $topN $t2
    readyhdr_drop 3509 $padP1 $t2
    readyhdr_track $t2 2104 3509

    # P-well NMOS drains and sources
    set topC [expr {$yC + 27}]
    foreach x {1114 1272 1886 2044 2658 2816} xnew {1054 1386 1826 2104 2598 2850} {
        readyhdr_jog $x $xnew $yC
    }
    # Their tracks run below the row, away from the gate tracks of the PMOS row.
    foreach x {1386 1826 2104} {
        readyhdr_drop $x $topC $t3
    }
    readyhdr_track $t3 1386 1826
    readyhdr_track $t3 2104 2598
    readyhdr_vline 2598 $vss1 $topC
    readyhdr_via1 2598 $t3
    foreach x {1054 2850} {
        readyhdr_drop $x $topC $t4
    }
    readyhdr_track $t4 1054 2850

    # CHECK through the PMOS row
    set stripP1 [expr {$yP1 - 6}]
    set topP1 [expr {$yP1 + 78}]
    readyhdr_vline 1386 $topC $l(8)
    readyhdr_via1 1386 $l(8)
    r metal1 1363 $stripP1 1523 $topP1

    # Strip joins in the PMOS row
    r metal1 1635 $stripP1 1909 $topP1
    r metal1 2407 $stripP1 2681 $topP1
    r metal1 4337 $stripP1 4611 $topP1

    # PMOS row up into the middle channel
    foreach x {1114 2044 2272 3588 3974 4202} {
        readyhdr_drop $x $topP1 $vddg
    }
    readyhdr_drop 1272 $topP1 $l(1)
    readyhdr_drop 2816 $topP1 $l(1)
    readyhdr_drop 1658 $topP1 $l(2)
    readyhdr_drop 3044 $topP1 $l(2)
    readyhdr_drop 2430 $topP1 $l(3)
    readyhdr_drop 3509 $padP1 $l(3)
    readyhdr_drop 3816 $topP1 $l(4)
    readyhdr_drop 4281 $padP1 $l(5)
    readyhdr_drop 3895 $padP1 $l(6)
    readyhdr_drop 3202 $topP1 $l(8)
    readyhdr_drop 4667 $padP1 $l(8)
    readyhdr_drop 3430 $topP1 $l(9)
    readyhdr_drop 4746 $topP1 $l(9)

    # Wide PMOS row down into the middle channel
    set botP2 [expr {$yP2 - 136}]
    set topP2 [expr {$yP2 + 64}]
    set padP2 [expr {$yP2 + 105}]
    set padP2top [expr {$yP2 + 151}]
    foreach x [list 3363 3907 [expr {$xG - 125}]] {
        r metal1 $x $padP2 [expr {$x + 250}] $padP2top
    }
    foreach x {1114 2014 3330} {
        readyhdr_drop $x $botP2 $vddg
    }
    readyhdr_vline 3646 $botP2 $vddg
    r metal1 3565 [expr {$vddg - 32}] 3669 [expr {$vddg + 32}]
    readyhdr_drop [expr {$xG + 79}] $padP2 $vddg
    readyhdr_drop 1900 $m(3) $l(3)
    readyhdr_drop 2558 $botP2 $l(5)
    readyhdr_drop [expr {$xG - 158}] $botP2 $l(10)
    readyhdr_drop [expr {$xG + 158}] $botP2 $l(10)
    readyhdr_drop 4304 $m(2) $l(6)
    readyhdr_drop 2093 $padP2 $l(8)
    readyhdr_drop 3874 $botP2 $l(8)
    readyhdr_drop 4190 $botP2 $l(8)
    readyhdr_drop 2479 $padP2 $l(9)
    readyhdr_drop 3953 $padP2 $l(9)
    readyhdr_drop 3488 $botP2 $l(10)
    readyhdr_drop 4032 $botP2 $l(10)
    readyhdr_drop $xG $botP2 $vdd

    # Middle channel tracks
    readyhdr_track $l(1) 1272 2816
    readyhdr_track $l(2) 1658 3044
    readyhdr_track $l(3) 1900 3509
    readyhdr_track $l(4) $xA 3816
    readyhdr_track $l(5) 2558 4281
    readyhdr_track $l(6) 3895 4304
    readyhdr_track $l(8) 1386 3202
    readyhdr_track $l(8) 3874 4667
    readyhdr_track $l(9) 2479 3430
    readyhdr_track $l(9) 3953 4746
    readyhdr_track $l(10) 3488 4032
    readyhdr_track $l(10) [expr {$xG - 158}] [expr {$xG + 158}]

    # Strip joins and side exits in the wide PMOS row
    r metal1 2149 $botP2 2423 $topP2
    readyhdr_vline 2672 $botP2 $m(5)
    r metal1 2649 [expr {$m(5) - 32}] 2760 [expr {$m(5) + 32}]
    r metal1 2649 $botP2 2581 $topP2
    readyhdr_drop [expr {$xG + 181}] $yP2 $m(4)
    readyhdr_vline 3760 $botP2 $m(5)
    r metal1 3679 [expr {$m(5) - 32}] 3783 [expr {$m(5) + 32}]
    r metal1 3737 $botP2 3897 $topP2

    # Wide PMOS gates up into the top channel
    readyhdr_drop 1178 $padP2top $m(1)
    readyhdr_drop 2093 $padP2top $m(4)
    readyhdr_drop 2479 $padP2top $m(1)
    readyhdr_drop $xG $padP2top $m(1)
    readyhdr_drop 3488 $padP2top $m(4)
    readyhdr_drop 4032 $padP2top $m(3)
    readyhdr_vline 1900 $botP2 $m(3)
    readyhdr_via1 1900 $m(3)
    readyhdr_vline 4304 $l(6) $m(2)
    readyhdr_via1 4304 $m(2)

    # P-well row down into the top channel
    set padD [expr {$yD - 89}]
    set stripD [expr {$yD - 11}]
    set topD [expr {$yD + 73}]
    r metal1 1249 $stripD 1409 $topD
    r metal1 1635 $stripD 1795 $topD
    r metal1 2021 $stripD 2295 $topD
    r metal1 2793 $stripD 3067 $topD
    r metal1 3565 $stripD 3839 $topD
    r metal1 4065 $stripD 4225 $topD
    foreach x {1386 1772} {
        readyhdr_drop $x $stripD $m(1)
    }
    readyhdr_drop 2158 $stripD $m(5)
    readyhdr_drop 2930 $stripD $m(3)
    readyhdr_drop 3702 $stripD $m(5)
    readyhdr_drop 4088 $stripD $m(4)
    readyhdr_drop 1193 $padD $m(2)
    readyhdr_drop 1579 $padD $m(3)
    readyhdr_drop 1965 $padD $m(4)
    readyhdr_drop 2351 $padD $m(1)
    readyhdr_drop 2737 $padD $m(5)
    readyhdr_drop 3123 $padD $m(5)
    readyhdr_drop 3509 $padD $m(4)
    readyhdr_drop 3895 $padD $m(3)
    readyhdr_drop 4431 $padD $m(1)

    # Top channel tracks
    readyhdr_track $m(1) 300 1178
    readyhdr_track $m(1) 1386 1628
    readyhdr_track $m(1) 1772 2479
    readyhdr_track $m(1) 4431 $xG
    readyhdr_track $m(2) 1193 4304
    readyhdr_track $m(3) 1579 1900
    readyhdr_track $m(3) 2930 4032
    readyhdr_track $m(4) 1965 2093
    readyhdr_track $m(4) 3488 [expr {$xG + 181}]
    readyhdr_track $m(5) 2158 2737
    readyhdr_track $m(5) 3123 3760

    # VSS n-well ties, on the n-tap rings and on the guard ring
    foreach x {2286 3216} {
        readyhdr_mcon $x [expr {$yP2 + 125}]
        readyhdr_vline $x [expr {$yP2 + 125}] $strap
        readyhdr_mcon $x $strap
        readyhdr_via1 $x $strap
    }
    readyhdr_track $strap 450 3216
    readyhdr_via1 450 $strap

    # VDD ring tie of xpg
    readyhdr_mcon [expr {$xG + 272}] [expr {$yP2 - 100}]
    readyhdr_drop [expr {$xG + 272}] [expr {$yP2 - 100}] $vdd

    # P-well row sources
    foreach x {1114 1500 1886 2430 2658 3202 3430 3974 4660} {
        readyhdr_drop $x $topD $vss4
    }

    # Header strips onto the rails
    foreach dx {-916 0 916} {
        readyhdr_via1 [expr {$xH + $dx}] $vdd
    }
    foreach dx {-458 458} {
        readyhdr_via1 [expr {$xH + $dx}] $vddg
    }

    # Header gates and the ENB ring
    r metal1 [expr {$xH - 1059}] [expr {$yH - 587}] [expr {$xH + 1059}] [expr {$yH - 541}]
    r metal1 [expr {$xH - 883}] [expr {$yH + 541}] [expr {$xH + 883}] [expr {$yH + 587}]
    foreach dx {-1030 1030} {
        r viali [expr {$xH + $dx - 17}] [expr {$yH - 581}] [expr {$xH + $dx + 17}] [expr {$yH - 547}]
    }

    # VSS guard ring around the ENB well
    readyhdr_tap_ring psub 5920 [expr {1780 + $lift}] 8280 [expr {3420 + $lift}]
    foreach x {6400 7800} {
        readyhdr_mcon $x [expr {1797 + $lift}]
        readyhdr_drop $x [expr {1797 + $lift}] $vss1
    }
}

# Core

# Via from metal2 to metal3, centred, painted after its metals so that they keep it
proc core_via2 {x y} {
    r metal2 [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    r metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    r via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# Via from metal3 to metal4, centred
proc core_via3 {x y} {
    r metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    r metal4 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 50}]
    r via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

# Via from metal2 to metal4, the two cuts side by side
proc core_stack {x y} {
    core_via2 $x $y
    core_via3 $x [expr {$y + 130}]
    r metal3 [expr {$x - 50}] [expr {$y - 50}] [expr {$x + 50}] [expr {$y + 180}]
}

# Minimum-width wire along a list of corner points
proc core_wire {layer width points} {
    set half [expr {$width / 2}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        r $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# Centre of a block's port, in core coordinates
proc core_port {block net} {
    global port origin
    lassign $port($block,$net) x1 y1 x2 y2
    lassign $origin($block) dx dy
    return [list [expr {($x1 + $x2) / 2 + $dx}] [expr {($y1 + $y2) / 2 + $dy}]]
}

proc draw_houpad_core {} {
    global port origin

    # Blocks, each from its own procedure
    foreach block {houpad_schmitt houpad_drviso houpad_readyhdr} {
        load $block -force
        draw_$block
    }
    load houpad_core -force

    # Block ports as drawn (internal units, block origin)
    array set port {
        houpad_schmitt,XN       {3850 2866 3970 2986}
        houpad_schmitt,PADI     {4560 3162 4680 3282}
        houpad_schmitt,REF      {0 210 120 330}
        houpad_schmitt,VDD      {440 1900 5140 2020}
        houpad_schmitt,VDDG     {68 3014 5140 3134}
        houpad_schmitt,VSS      {0 20 5140 140}
        houpad_drviso,XN        {0 3830 120 3950}
        houpad_drviso,DN        {1265 4670 1385 4790}
        houpad_drviso,DP        {2865 4670 2985 4790}
        houpad_drviso,READY     {3461 4670 3581 4790}
        houpad_drviso,CLAMP     {4191 4670 4311 4790}
        houpad_drviso,ENB       {4960 4670 5080 4790}
        houpad_drviso,OUTN      {1942 0 2062 120}
        houpad_drviso,OUTP      {3505 0 3625 120}
        houpad_drviso,EN        {5382 0 5502 120}
        houpad_drviso,VDD       {0 4490 5842 4610}
        houpad_drviso,VDDG      {0 4310 5842 4430}
        houpad_drviso,VSS       {0 3280 5245 3400}
        houpad_readyhdr,PADI    {240 0 360 150}
        houpad_readyhdr,XN      {1230 0 1350 332}
        houpad_readyhdr,DN      {2000 0 2120 332}
        houpad_readyhdr,DP      {2770 0 2890 332}
        houpad_readyhdr,CLAMP   {3835 0 3955 150}
        houpad_readyhdr,READY   {4607 0 4727 150}
        houpad_readyhdr,ENB     {7040 0 7160 150}
        houpad_readyhdr,VSS     {20 820 8380 960}
        houpad_readyhdr,VDDG    {20 2495 8380 2695}
        houpad_readyhdr,VDD     {20 2999 8380 3139}
    }

    # Floorplan
    # The driver block's deep n-well is 1.9 um inside its left edge and the Schmitt
    # trigger's n-well 2.7 um inside its right edge, and the kit keeps 4.5 um between
    # them. The Schmitt trigger sits at the height of the driver's XN port.
    set origin(houpad_drviso) {5240 0}
    lassign $port(houpad_schmitt,XN) - sy1 - sy2
    lassign $port(houpad_drviso,XN) - dy1 - dy2
    set origin(houpad_schmitt) [list 0 [expr {($dy1 + $dy2 - $sy1 - $sy2) / 2}]]
    set origin(houpad_readyhdr) {2620 5390}
    foreach block {houpad_schmitt houpad_drviso houpad_readyhdr} {
        lassign $origin($block) x y
        box $x $y $x $y
        getcell $block child 0 0 parent $x $y
    }

    # Channel between the driver and the release logic
    set track(0) 4770
    set track(1) 4900
    set track(2) 5030
    set track(3) 5160
    set track(4) 5290
    lassign [core_port houpad_readyhdr XN] - ready_y
    set ready_y [expr {[lindex $origin(houpad_readyhdr) 1] + 75}]

    # XN, to the driver on metal3 and up to the release logic on metal4
    lassign [core_port houpad_schmitt XN] xs ys
    lassign [core_port houpad_drviso XN] xd yd
    lassign [core_port houpad_readyhdr XN] xr -
    core_via2 $xd $yd
    core_stack $xs $ys
    core_wire metal3 60 [list $xs $ys $xd $yd]
    core_stack $xr $ready_y
    core_wire metal4 60 [list $xs [expr {$ys + 130}] $xs $track(1) $xr $track(1) $xr [expr {$ready_y + 130}]]

    # PADI, from the macro pin to the Schmitt trigger and the release logic
    lassign [core_port houpad_schmitt PADI] xs ys
    lassign [core_port houpad_readyhdr PADI] xr -
    core_via2 $xs $ys
    core_via2 $xr $ready_y
    core_wire metal3 60 [list $xs $ys $xs $track(0) 0 $track(0)]
    core_wire metal3 60 [list $xr $track(0) $xr $ready_y]
    pin PADI metal3 0 [expr {$track(0) - 30}] 120 [expr {$track(0) + 30}]

    # Driver outputs to the release logic, nested so that no two cross
    foreach net {DN DP CLAMP ENB} level {1 2 4 1} {
        lassign [core_port houpad_drviso $net] xd yd
        lassign [core_port houpad_readyhdr $net] xr -
        core_via2 $xd $yd
        core_via2 $xr $ready_y
        core_wire metal3 60 [list $xd $yd $xd $track($level) $xr $track($level) $xr $ready_y]
    }

    # READY crosses CLAMP, so it goes over on metal4
    lassign [core_port houpad_drviso READY] xd yd
    lassign [core_port houpad_readyhdr READY] xr -
    core_stack $xd $yd
    core_stack $xr $ready_y
    core_wire metal4 60 [list $xd [expr {$yd + 130}] $xd $track(3) $xr $track(3) $xr [expr {$ready_y + 130}]]

    # Macro pins
    lassign [core_port houpad_schmitt REF] x y
    core_via2 [expr {$x + 20}] $y
    core_wire metal3 60 [list $x $y 0 $y]
    pin REF metal3 0 [expr {$y - 30}] 120 [expr {$y + 30}]
    foreach net {OUTN OUTP EN} {
        lassign [core_port houpad_drviso $net] x y
        core_via2 $x $y
        pin $net metal3 [expr {$x - 50}] 0 [expr {$x + 50}] [expr {$y + 50}]
    }

    # Supply straps on metal4, with a via stack on every rail they join
    foreach {net x blocks} {
        VSS 2760 {houpad_schmitt houpad_readyhdr}
        VDDG 3060 {houpad_schmitt houpad_readyhdr}
        VDD 3360 {houpad_schmitt houpad_readyhdr}
        VSS 5400 {houpad_drviso houpad_readyhdr}
        VDDG 5600 {houpad_drviso houpad_readyhdr}
        VDD 5800 {houpad_drviso houpad_readyhdr}
    } {
        set ys {}
        foreach block $blocks {
            lassign [core_port $block $net] - y
            core_stack $x $y
            lappend ys $y [expr {$y + 130}]
        }
        set ys [lsort -integer $ys]
        r metal4 [expr {$x - 60}] [expr {[lindex $ys 0] - 50}] [expr {$x + 60}] [expr {[lindex $ys end] + 50}]
    }
    lassign [core_port houpad_schmitt VSS] - y
    pin VSS metal4 2700 [expr {$y - 50}] 2820 [expr {$y + 50}]
    lassign [core_port houpad_schmitt VDD] - y
    pin VDD metal4 3300 [expr {$y - 50}] 3420 [expr {$y + 50}]
}

draw_houpad_core
select top cell
gds write houpad_core.gds
quit -noprompt
