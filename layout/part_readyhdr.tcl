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
    set yN 570
    set yP1 1480
    set yP2 3210
    set yD 4170
    set yH 2600
    set xH 7100
    set c0 300
    set vss1 890
    set t1 1020
    set t2 1112
    set t3 1204
    foreach level {1 2 3 4 5 6} y {1740 1832 1924 2016 2108 2200} {
        set l($level) $y
    }
    set vddg 2360
    foreach level {8 9 10} y {2520 2612 2704} {
        set l($level) $y
    }
    set vdd 2834
    foreach level {1 2 3 4 5} y {3530 3622 3714 3806 3898} {
        set m($level) $y
    }
    set vss4 4540
    set pin 75

    # Substrate NMOS row, gates on XN, DN and DP
    set nmos {w 0.42 l 0.5 nf 1 topc 0 botc 1}
    foreach inst {xnc2 xnb2 xnc1 xnb1 xnc3 xnb3} i {0 1 2 3 4 5} {
        dev $inst nfet_01v8_lvt [expr {1000 + 386 * $i}] $yN {*}$nmos
    }

    # PMOS row on XN, DN, DP and the latch gates
    set pmos {w 0.42 l 0.5 nf 1 topc 0 botc 1}
    foreach inst {xpb1 xpc2 xpc1 xpb3 xpb2 xpc3 xpb4 xprl xpl1 xpl2} k {0 1 2 3 4 5 6 7 8 9} {
        dev $inst pfet_01v8_lvt [expr {1193 + 386 * $k}] $yP1 {*}$pmos
    }

    # Assist switch at the end of the PMOS row, its drain next to the XN gates
    set xA 728
    set yA 1514
    dev xpa2 pfet_01v8_lvt $xA $yA w 1 l 0.5 nf 2 topc 1 botc 0

    # Wide PMOS row
    dev xpa1 pfet_01v8_lvt 1178 $yP2 w 1 l 0.35 nf 1 topc 1 botc 0
    dev xpv1 pfet_01v8_lvt 2093 $yP2 w 1 l 0.5 nf 1 topc 1 botc 0
    dev xpv2 pfet_01v8_lvt 2479 $yP2 w 1 l 0.5 nf 1 topc 1 botc 0
    dev xpg pfet_01v8_lvt 2944 $yP2 w 1 l 0.5 nf 2 topc 1 botc 0
    dev xpo1 pfet_01v8_lvt 3488 $yP2 w 1 l 0.5 nf 2 topc 1 botc 0
    dev xpo2 pfet_01v8_lvt 4032 $yP2 w 1 l 0.5 nf 2 topc 1 botc 0

    # NMOS row in the VDDG p-well
    foreach inst {xnrl xnb4 xnv1 xnv2 xnl1 xnl2 xno1 xno2} i {0 1 2 3 4 5 6 7} {
        dev $inst nfet_01v8_lvt [expr {1193 + 386 * $i}] $yD {*}$nmos
    }
    dev xng nfet_01v8_lvt 4431 $yD w 0.42 l 2 nf 1 topc 0 botc 1

    # Header, four fingers of 5/2 in the ENB well
    dev xm1 pfet_01v8_lvt $xH $yH w 5 l 2 nf 4

    # Wells
    # The PMOS rows share one n-well with the ring over the deep n-well edge, so the
    # 4.5 um deep n-well spacing applies to the ENB well only.
    r nwell 580 1254 5200 3900
    r nwell 403 1230 580 1822
    r nwell 580 1230 1053 1254
    r nwell 580 3900 900 4760
    r nwell 4880 3900 5200 4760
    r nwell 580 4440 5200 4760
    r dnwell 680 3680 5100 4660

    # Rails
    pin VSS metal2 20 820 8380 960
    pin VDDG metal2 20 2260 8380 2460
    pin VDD metal2 20 2764 8380 2904
    pin VSS metal2 20 4470 8380 4610
    readyhdr_vline 450 $vss1 $vss4
    readyhdr_via1 450 $vss1
    readyhdr_via1 450 $vss4

    # Ring ties
    readyhdr_mcon 807 $yN
    readyhdr_drop 807 [expr {$yN - 29}] $vss1
    readyhdr_mcon 4860 $yP1
    readyhdr_drop 4860 [expr {$yP1 - 29}] $vdd
    readyhdr_mcon 1000 $yP2
    readyhdr_drop 1000 [expr {$yP2 + 29}] $vdd
    readyhdr_mcon 4774 $yD
    readyhdr_drop 4774 [expr {$yD + 29}] $m(1)

    # XN, DN and DP along the bottom
    set padN [expr {$yN - 89}]
    set padP1 [expr {$yP1 - 93}]
    set gateP1 [expr {$yP1 - 70}]
    foreach bus {XN DN DP} x0 {1000 1772 2544} xpin {1290 2060 2830} {
        r metal1 [expr {$x0 - 23}] [expr {$c0 - 23}] [expr {$x0 + 386 + 23}] [expr {$c0 + 23}]
        foreach dx {0 386} {
            readyhdr_vline [expr {$x0 + $dx}] $c0 $padN
        }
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
    readyhdr_vline 536 [expr {$barY - 23}] 2968
    readyhdr_via1 536 2968
    readyhdr_track 2968 536 1242
    readyhdr_drop 1242 [expr {$yP2 - 136}] 2968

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
    set topN [expr {$yN + 73}]
    foreach x {1307 1851 2465 3009} {
        readyhdr_drop $x $topN $vss1
    }
    readyhdr_drop 921 $topN $t1
    readyhdr_drop 2623 $topN $t1
    readyhdr_track $t1 921 2623
    foreach x {1465 2079 2851} {
        readyhdr_drop $x $topN $t2
    }
    readyhdr_track $t2 1465 2851
    readyhdr_drop 1079 $topN $t3
    readyhdr_drop 1693 $topN $t3
    readyhdr_via1 1386 $t3
    readyhdr_track $t3 1079 1693
    readyhdr_drop 2237 $topN $t3
    readyhdr_drop 3509 $padP1 $t3
    readyhdr_track $t3 2237 3509

    # CHECK through the PMOS row
    set stripP1 [expr {$yP1 - 6}]
    set topP1 [expr {$yP1 + 78}]
    readyhdr_vline 1386 $t3 $l(8)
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
    foreach x {2819 3363 3907} {
        r metal1 $x $padP2 [expr {$x + 250}] $padP2top
    }
    foreach x {1114 2014 3330} {
        readyhdr_drop $x $botP2 $vddg
    }
    readyhdr_vline 3646 $botP2 $vddg
    r metal1 3565 [expr {$vddg - 32}] 3669 [expr {$vddg + 32}]
    readyhdr_drop 2865 $padP2 $vddg
    readyhdr_drop 1900 $m(3) $l(3)
    readyhdr_drop 2558 $botP2 $l(5)
    readyhdr_drop 2786 $botP2 $l(6)
    readyhdr_drop 3102 $botP2 $l(6)
    readyhdr_drop 4304 $m(2) $l(6)
    readyhdr_drop 2093 $padP2 $l(8)
    readyhdr_drop 3874 $botP2 $l(8)
    readyhdr_drop 4190 $botP2 $l(8)
    readyhdr_drop 2479 $padP2 $l(9)
    readyhdr_drop 3953 $padP2 $l(9)
    readyhdr_drop 3488 $botP2 $l(10)
    readyhdr_drop 4032 $botP2 $l(10)
    readyhdr_drop 2944 $botP2 $vdd

    # Middle channel tracks
    readyhdr_track $l(1) 1272 2816
    readyhdr_track $l(2) 1658 3044
    readyhdr_track $l(3) 1900 3509
    readyhdr_track $l(4) $xA 3816
    readyhdr_track $l(5) 2558 4281
    readyhdr_track $l(6) 2786 3102
    readyhdr_track $l(6) 3895 4304
    readyhdr_track $l(8) 1386 3202
    readyhdr_track $l(8) 3874 4667
    readyhdr_track $l(9) 2479 3430
    readyhdr_track $l(9) 3953 4746
    readyhdr_track $l(10) 3488 4032

    # Strip joins and side exits in the wide PMOS row
    r metal1 2149 $botP2 2423 $topP2
    readyhdr_vline 2672 $botP2 $m(5)
    r metal1 2649 [expr {$m(5) - 32}] 2760 [expr {$m(5) + 32}]
    r metal1 2649 $botP2 2581 $topP2
    readyhdr_drop 3216 $botP2 $m(4)
    r metal1 3079 $botP2 3239 $topP2
    readyhdr_vline 3760 $botP2 $m(5)
    r metal1 3679 [expr {$m(5) - 32}] 3783 [expr {$m(5) + 32}]
    r metal1 3737 $botP2 3897 $topP2

    # Wide PMOS gates up into the top channel
    readyhdr_drop 1178 $padP2top $m(1)
    readyhdr_drop 2093 $padP2top $m(4)
    readyhdr_drop 2479 $padP2top $m(1)
    readyhdr_drop 2944 $padP2top $m(1)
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
    readyhdr_track $m(1) 2944 4774
    readyhdr_track $m(2) 1193 4304
    readyhdr_track $m(3) 1579 1900
    readyhdr_track $m(3) 2930 4032
    readyhdr_track $m(4) 1965 2093
    readyhdr_track $m(4) 3216 4088
    readyhdr_track $m(5) 2158 2737
    readyhdr_track $m(5) 3123 3760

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
    readyhdr_tap_ring psub 5920 1780 8280 3420
    foreach x {6400 7800} {
        readyhdr_mcon $x 1797
        readyhdr_drop $x 1797 $vss1
    }
}
