# Schmitt trigger block (houpad_schmitt)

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
