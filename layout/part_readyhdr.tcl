# Release logic and power-down header (houpad_readyhdr)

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
