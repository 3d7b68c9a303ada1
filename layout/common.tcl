# Shared procedures for the HOUPAD core layout. Coordinates are Magic's internal
# units of 5 nm (um 1 = 200), so every edge lands on the kit's grid.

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
