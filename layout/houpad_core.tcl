# HOUPAD core layout, drawn in Magic from the kit's device generators

set here [file dirname [file normalize [info script]]]
source $here/common.tcl
foreach part {schmitt drviso readyhdr} {
    source $here/part_$part.tcl
}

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
