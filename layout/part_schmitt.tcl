# Schmitt trigger block (houpad_schmitt)

# Device kinds: generator, parameters, finger pitch for one and two fingers,
# half height of the diffusion, poly contact pad rows, pad half width, and the
# metal2 tracks over the diffusion as {wire bottom, wire top, via bottom, via top}.
proc schmitt_kind {name} {
    set kinds {
        pinv {pfet_01v8_lvt {w 0.9 l 1} 258 258 90 131 177 96 metal1
              {66 94 42 94} {-14 14 -26 26} {-94 -66 -94 -42}}
        pfb  {pfet_01v8_lvt {w 0.42 l 1.5} 358 358 42 83 129 146 locali
              {25 53 1 53} {} {-55 -27 -55 -3}}
        nfb  {nfet_01v8_lvt {w 2.1 l 0.15} 88 88 210 242 288 29 metal1
              {79 131 79 131} {-26 26 -26 26} {-131 -79 -131 -79}}
        nlong {nfet_01v8_lvt {w 2.75 l 0.5} 158 158 275 307 353 46 metal1
              {111 163 111 163} {-26 26 -26 26} {-163 -111 -163 -111}}
        nshort {nfet_01v8_lvt {w 2 l 0.15} 88 96 200 232 278 29 metal1
              {74 126 74 126} {-26 26 -26 26} {-126 -74 -126 -74}}
    }
    set fields {type params pitch1 pitch2 diff padlo padhi padhalf gatelayer track1 track2 track3}
    set result {}
    foreach field $fields value [dict get $kinds $name] {
        dict set result $field $value
    }
    return $result
}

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

# Tap strip on metal1: n (VDD, inside the well) or p (VSS)
proc schmitt_tap {kind x1 x2 y {half 41} {metal 29}} {
    r ${kind}subdiff $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    r ${kind}subdiffcont [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    r locali [expr {$x1 + 8}] [expr {$y - 25}] [expr {$x2 - 8}] [expr {$y + 25}]
    r viali [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    r metal1 [expr {$x1 + 12}] [expr {$y - $metal}] [expr {$x2 - 12}] [expr {$y + $metal}]
}

# One row of units, each {instance fingers side}. Side top drains into XN on
# track 1 and takes its gate from the top bar, side bottom drains into XP on
# track 3 and takes its gate from the bottom bar, and a dummy is tied to the
# source net. Every net leaves the row on metal2 at xc +- (half - 40), XN and
# PADI to the east, XP and REF to the west, the source net both ways. Returns
# those ends as {net wire_bottom wire_top via_bottom via_top}.
proc schmitt_row {kind xc yc half units source topnet bottomnet} {
    set k [schmitt_kind $kind]
    dict with k {}
    set gap 112
    set west [expr {$xc - $half + 40}]
    set east [expr {$xc + $half - 40}]
    set exits {}

    # placement
    set widths {}
    foreach unit $units {
        lappend widths [expr {[lindex $unit 1] == 1 ? $pitch1 : 2 * $pitch2}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $gap * ([llength $units] - 1)}]
    set x [expr {$xc - $total / 2}]
    set strips {}
    set pads {}
    set dummies {}
    foreach unit $units width $widths {
        lassign $unit name fingers side
        set u [expr {$x + $width / 2}]
        dev $name $type $u $yc {*}$params nf $fingers guard 0
        if {$fingers == 1} {
            lappend strips [list [expr {$u - $pitch1 / 2}] source $side left]
            lappend strips [list [expr {$u + $pitch1 / 2}] [expr {$side eq "dummy" ? "source" : "drain"}] $side right]
            lappend pads [list $u $side top] [list $u $side bottom]
            if {$side eq "dummy"} {
                lappend dummies $u
            }
        } else {
            lappend strips [list [expr {$u - $pitch2}] source $side left]
            lappend strips [list $u drain $side middle]
            lappend strips [list [expr {$u + $pitch2}] source $side right]
            if {$kind eq "nshort"} {
                # Short fingers get their contacts on alternate sides, so the
                # left finger is joined to the right one's top contact in poly.
                r poly [expr {$u - 63}] [expr {$yc + 222}] [expr {$u + 81}] [expr {$yc + 288}]
                lappend pads [list [expr {$u + $pitch2 / 2}] $side top] [list [expr {$u - $pitch2 / 2}] $side bottom]
            } else {
                foreach finger [list [expr {$u - $pitch2 / 2}] [expr {$u + $pitch2 / 2}]] {
                    lappend pads [list $finger $side top] [list $finger $side bottom]
                }
            }
        }
        set x [expr {$x + $width + $gap}]
    }

    # drains and sources onto the tracks
    set m1 [expr {$kind in {pinv pfb} ? "h" : "v"}]
    foreach strip $strips {
        lassign $strip sx role side position
        if {$role eq "drain"} {
            set track [expr {$side eq "top" ? $track1 : $track3}]
            schmitt_via $sx [expr {$yc + [lindex $track 2]}] [expr {$yc + [lindex $track 3]}] $m1 h
        } elseif {$kind eq "pfb"} {
            # No room for a third track over 0.42 um, so each source climbs
            # beside its own gate contact to a metal1 line above the row.
            if {$position eq "left"} {
                r metal1 [expr {$sx - 23}] $yc [expr {$sx + 5}] [expr {$yc + 280}]
            } else {
                r metal1 [expr {$sx - 5}] $yc [expr {$sx + 23}] [expr {$yc + 280}]
            }
        } else {
            schmitt_via $sx [expr {$yc + [lindex $track2 2]}] [expr {$yc + [lindex $track2 3]}] $m1 h
        }
    }

    # XN and XP run in from their own ends as far as the farther of the two
    # needs, so both carry the same length
    set reach 0
    foreach strip $strips {
        lassign $strip sx role side
        if {$role eq "drain"} {
            set reach [expr {max($reach, $side eq "top" ? $east - $sx : $sx - $west)}]
        }
    }
    set reach [expr {$reach + 32}]
    set tracks [list XN $track1 [expr {$east - $reach}] $east XP $track3 $west [expr {$west + $reach}]]
    if {$kind ne "pfb"} {
        lappend tracks $source $track2 $west $east
    }
    foreach {net track x1 x2} $tracks {
        lassign $track w1 w2 v1 v2
        r metal2 $x1 [expr {$yc + $w1}] $x2 [expr {$yc + $w2}]
        lappend exits [list $net [expr {$yc + $w1}] [expr {$yc + $w2}] [expr {$yc + $v1}] [expr {$yc + $v2}]]
    }

    # dummy gates onto their own source strip
    foreach u $dummies {
        set left [expr {$u - $pitch1 / 2}]
        if {$kind eq "pfb"} {
            r metal1 [expr {$left + 5}] [expr {$yc + $padlo}] [expr {$left + 33}] [expr {$yc + $padhi}]
        } else {
            set inner [expr {max($left + 23, $u - $padhalf)}]
            r metal1 [expr {$left - 23}] [expr {$yc + $diff}] $inner [expr {$yc + $padhi}]
        }
    }

    # gate bars, the same length on both sides
    set reach 0
    foreach pad $pads {
        lassign $pad px side position
        if {$side ne $position} continue
        set net [expr {$side eq "top" ? $topnet : $bottomnet}]
        set reach [expr {max($reach, $net in {XN PADI} ? $east - $px : $px - $west)}]
    }
    set reach [expr {$reach + 40}]
    if {$gatelayer eq "metal1"} {
        set stub [expr {min($padhalf, 40)}]
        foreach pad $pads {
            lassign $pad px side position
            if {$side ne $position} {
                # a lone short-channel contact is under the metal1 area rule
                if {$padhalf < 37} {
                    set sign [expr {$position eq "top" ? 1 : -1}]
                    r metal1 [expr {$px - 37}] [expr {$yc + $sign * $padlo}] [expr {$px + 37}] [expr {$yc + $sign * $padhi}]
                }
                continue
            }
            if {$side eq "top"} {
                r metal1 [expr {$px - $stub}] [expr {$yc + $padhi}] [expr {$px + $stub}] [expr {$yc + $padhi + 28}]
            } else {
                r metal1 [expr {$px - $stub}] [expr {$yc - $padhi - 28}] [expr {$px + $stub}] [expr {$yc - $padhi}]
            }
        }
        foreach {net sign} [list $topnet 1 $bottomnet -1] {
            set b1 [expr {$yc + $sign * ($padhi + 28)}]
            set b2 [expr {$yc + $sign * ($padhi + 68)}]
            if {$net in {XN PADI}} {
                r metal1 [expr {$east - $reach}] $b1 [expr {$east + 32}] $b2
            } else {
                r metal1 [expr {$west - 32}] $b1 [expr {$west + $reach}] $b2
            }
            # keep the via inside the outer edge, clear of the tap strip's via
            set v1 [expr {$sign > 0 ? $b1 - 12 : $b2}]
            set v2 [expr {$sign > 0 ? $b2 : $b1 + 12}]
            set end [expr {$net in {XN PADI} ? $east : $west}]
            schmitt_via $end $v1 $v2 h h
            lappend exits [list $net $v1 $v2 $v1 $v2]
        }
    } else {
        foreach pad $pads {
            lassign $pad px side position
            if {$side ne $position} continue
            if {$side eq "top"} {
                r locali [expr {$px - 40}] [expr {$yc + 123}] [expr {$px + 40}] [expr {$yc + 157}]
            } else {
                r locali [expr {$px - 40}] [expr {$yc - 157}] [expr {$px + 40}] [expr {$yc - 123}]
            }
        }
        foreach {net sign} [list $topnet 1 $bottomnet -1] {
            set b1 [expr {$yc + $sign * 157}]
            set b2 [expr {$yc + $sign * 191}]
            if {$net in {XN PADI}} {
                r locali [expr {$east - $reach}] $b1 [expr {$east + 17}] $b2
            } else {
                r locali [expr {$west - 17}] $b1 [expr {$west + $reach}] $b2
            }
            set end [expr {$net in {XN PADI} ? $east : $west}]
            r viali [expr {$end - 17}] [expr {min($b1, $b2)}] [expr {$end + 17}] [expr {max($b1, $b2)}]
            set v1 [expr {min($b1, $b2) - 9}]
            set v2 [expr {max($b1, $b2) + 9}]
            schmitt_via $end $v1 $v2 h h
            lappend exits [list $net $v1 $v2 $v1 $v2]
        }

        # source line above the row
        r metal1 [expr {$west - 32}] [expr {$yc + 240}] [expr {$east + 32}] [expr {$yc + 280}]
        schmitt_via $west [expr {$yc + 228}] [expr {$yc + 280}] h h
        schmitt_via $east [expr {$yc + 228}] [expr {$yc + 280}] h h
        lappend exits [list $source [expr {$yc + 228}] [expr {$yc + 280}] [expr {$yc + 228}] [expr {$yc + 280}]]
    }
    return $exits
}

proc draw_houpad_schmitt {} {
    set phalf 1490
    set nhalf 680
    set xc [expr {$phalf + 604}]
    set right [expr {2 * $xc}]

    # Trunks on metal1, the same on both sides so that XN and XP see the same
    # crossings. The PMOS rows are wider than the NMOS rows, so XN and XP come
    # in closer below the well to keep the critical nets short.
    set trunks {}
    foreach east {XN PADI VDDG VSS VDD} west {XP REF VDDG VSS VDD} step {1 2 3 4 5} {
        set offset [expr {$phalf + 110 * $step - 18}]
        dict set trunks east $east [expr {$xc + $offset}]
        dict set trunks west $west [expr {$xc - $offset}]
    }
    set inner [dict create XN [expr {$xc + $nhalf + 52}] XP [expr {$xc - $nhalf - 52}]]

    # taps and rows, bottom to top
    set tap7 80
    set n3 [expr {$tap7 + 443}]
    set tap6 [expr {$n3 + 403}]
    set n2 [expr {$tap6 + 478}]
    set tap5 [expr {$n2 + 478}]
    set n1 [expr {$tap5 + 413}]
    set tap4 [expr {$n1 + 413}]
    set tap3 [expr {$tap4 + 300}]
    set p3 [expr {$tap3 + 262}]
    set tap2 [expr {$p3 + 337}]
    set p2 [expr {$tap2 + 302}]
    set tap1 [expr {$p2 + 302}]
    set p1 [expr {$tap1 + 302}]
    set tap0 [expr {$p1 + 342}]
    set top [expr {$tap0 + 420}]

    # PMOS well
    r nwell [expr {$xc - $phalf + 20}] [expr {$tap3 - 77}] [expr {$xc + $phalf - 20}] [expr {$tap0 + 91}]

    # input and reference PMOS, two rows cross-coupled
    set pexits {}
    lappend pexits {*}[schmitt_row pinv $xc $p1 $phalf {
        {xdp1l 1 dummy} {xpi12 2 top} {xpr12 2 bottom} {xpi34 2 top} {xdp1r 1 dummy}
    } VDDG PADI REF]
    lappend pexits {*}[schmitt_row pinv $xc $p2 $phalf {
        {xdp2l 1 dummy} {xpr34 2 bottom} {xpi56 2 top} {xpr56 2 bottom} {xdp2r 1 dummy}
    } VDDG PADI REF]

    # feedback PMOS
    lappend pexits {*}[schmitt_row pfb $xc $p3 $phalf {
        {xdp3l 1 dummy} {xpfn1 1 top} {xpfp1 1 bottom} {xpfp2 1 bottom} {xpfn2 1 top} {xdp3r 1 dummy}
    } VDDG XP XN]

    # feedback NMOS
    set nexits {}
    lappend nexits {*}[schmitt_row nfb $xc $n1 $nhalf {
        {xdn1l 1 dummy} {xnfn1 1 top} {xnfp1 1 bottom} {xnfp2 1 bottom} {xnfn2 1 top} {xdn1r 1 dummy}
    } VSS XP XN]

    # input and reference NMOS, long fingers over the short pairs
    lappend nexits {*}[schmitt_row nlong $xc $n2 $nhalf {
        {xdn2l 1 dummy} {xni1 1 top} {xnr1 1 bottom} {xdn2r 1 dummy}
    } VSS PADI REF]
    lappend nexits {*}[schmitt_row nshort $xc $n3 $nhalf {
        {xdn3l 1 dummy} {xnr23 2 bottom} {xni23 2 top} {xdn3r 1 dummy}
    } VSS PADI REF]

    # tap strips, the outer two under the VDD and VSS rails
    foreach {kind y} [list n $tap1 n $tap2 n $tap3 p $tap4 p $tap5 p $tap6] {
        set reach [expr {$kind eq "n" ? $phalf - 120 : $nhalf - 100}]
        schmitt_tap $kind [expr {$xc - $reach}] [expr {$xc + $reach}] $y
        schmitt_via [expr {$xc - $reach + 40}] [expr {$y - 26}] [expr {$y + 26}] h h
        schmitt_via [expr {$xc + $reach - 40}] [expr {$y - 26}] [expr {$y + 26}] h h
        set exit [list [expr {$kind eq "n" ? "VDD" : "VSS"}] [expr {$y - 26}] [expr {$y + 26}] [expr {$y - 26}] [expr {$y + 26}]]
        if {$kind eq "n"} {
            lappend pexits $exit
        } else {
            lappend nexits $exit
        }
    }
    foreach {kind y reach} [list n $tap0 [expr {$phalf - 120}] p $tap7 [expr {$nhalf - 100}]] {
        schmitt_tap $kind [expr {$xc - $reach}] [expr {$xc + $reach}] $y 55 40
        for {set x [expr {$xc - $reach + 80}]} {$x <= $xc + $reach - 80} {incr x 400} {
            schmitt_via $x [expr {$y - 26}] [expr {$y + 26}] v v
        }
    }

    # supply rails
    pin VDD metal2 0 [expr {$tap0 - 60}] $right [expr {$tap0 + 60}]
    pin VSS metal2 0 [expr {$tap7 - 60}] $right [expr {$tap7 + 60}]
    pin VDDG metal2 0 [expr {$tap4 + 90}] $right [expr {$tap4 + 210}]
    set spans {}
    foreach {net y} [list VDD $tap0 VSS $tap7 VDDG [expr {$tap4 + 150}]] {
        foreach side {east west} {
            schmitt_via [dict get $trunks $side $net] [expr {$y - 26}] [expr {$y + 26}] h h
            dict set spans $side $net [list [expr {$y - 26}] [expr {$y + 26}]]
        }
    }

    # row ends over to the trunks
    set jog [expr {$tap4 + 150}]
    foreach side {east west} net {XN XP} {
        dict set spans $side $net [list $jog $jog]
    }
    set innerspans [dict create XN [list $jog $jog] XP [list $jog $jog]]
    foreach {half exits} [list $phalf $pexits $nhalf $nexits] {
        foreach exit $exits {
            lassign $exit net w1 w2 v1 v2
            set sides [expr {$net in {XN PADI} ? "east" : $net in {XP REF} ? "west" : "east west"}]
            foreach side $sides {
                set inward [expr {$half == $nhalf && [dict exists $inner $net]}]
                set tx [expr {$inward ? [dict get $inner $net] : [dict get $trunks $side $net]}]
                if {$side eq "east"} {
                    r metal2 [expr {$xc + $half - 72}] $w1 [expr {$tx + 32}] $w2
                } else {
                    r metal2 [expr {$tx - 32}] $w1 [expr {$xc - $half + 72}] $w2
                }
                schmitt_via $tx $v1 $v2 v h
                if {$inward} {
                    lassign [dict get $innerspans $net] s1 s2
                    dict set innerspans $net [list [expr {min($s1, $v1)}] [expr {max($s2, $v2)}]]
                } elseif {[dict exists $spans $side $net]} {
                    lassign [dict get $spans $side $net] s1 s2
                    dict set spans $side $net [list [expr {min($s1, $v1)}] [expr {max($s2, $v2)}]]
                } else {
                    dict set spans $side $net [list $v1 $v2]
                }
            }
        }
    }

    # XN and XP step out to the PMOS trunks between the two wells
    foreach side {east west} net {XN XP} {
        set x1 [dict get $inner $net]
        set x2 [dict get $trunks $side $net]
        r metal1 [expr {min($x1, $x2) - 32}] [expr {$jog - 32}] [expr {max($x1, $x2) + 32}] [expr {$jog + 32}]
        lassign [dict get $innerspans $net] s1 s2
        r metal1 [expr {$x1 - 26}] $s1 [expr {$x1 + 26}] [expr {$jog + 32}]
    }

    # ports: XN and XP in the top corners, PADI on the top edge and REF on
    # the left edge, both brought over on metal2 above the VDD rail. The pads
    # keep 0.2 um off the side edges for the neighbouring blocks.
    set joglo [expr {$tap0 + 120}]
    set joghi [expr {$tap0 + 172}]
    foreach side {east west} net {XN XP} {
        set tx [dict get $trunks $side $net]
        set y1 [expr {$top - 86}]
        set y2 [expr {$top - 34}]
        schmitt_via $tx $y1 $y2 h h
        if {$side eq "east"} {
            pin $net metal2 [expr {$right - 160}] [expr {$top - 120}] [expr {$right - 40}] $top
            r metal2 [expr {$tx - 32}] $y1 [expr {$right - 160}] $y2
        } else {
            pin $net metal2 40 [expr {$top - 120}] 160 $top
            r metal2 160 $y1 [expr {$tx + 32}] $y2
        }
        dict set spans $side $net [list [expr {$jog - 32}] $y2]
    }
    set padi [expr {$xc + 1100}]
    set tx [dict get $trunks east PADI]
    schmitt_via $tx $joglo $joghi h h
    r metal2 [expr {$padi - 26}] $joglo [expr {$tx + 32}] $joghi
    pin PADI metal2 [expr {$padi - 60}] [expr {$top - 120}] [expr {$padi + 60}] $top
    r metal2 [expr {$padi - 26}] $joglo [expr {$padi + 26}] [expr {$top - 120}]
    set tx [dict get $trunks west REF]
    schmitt_via $tx $joglo $joghi h h
    pin REF metal2 40 $joglo 160 [expr {$joglo + 120}]
    r metal2 160 $joglo [expr {$tx + 32}] $joghi
    foreach side {east west} net {PADI REF} {
        lassign [dict get $spans $side $net] s1 s2
        dict set spans $side $net [list $s1 $joghi]
    }

    # trunks
    foreach side {east west} {
        dict for {net span} [dict get $spans $side] {
            set tx [dict get $trunks $side $net]
            lassign $span s1 s2
            r metal1 [expr {$tx - 26}] $s1 [expr {$tx + 26}] $s2
        }
    }
}
