# ==============================================================================
# common.tcl  shared drawing helpers for the core layout
# ==============================================================================

namespace eval nq_draw {
    namespace export *
}

# ------------------------------------------------------------------------------
# Units and shapes
# ------------------------------------------------------------------------------

# Coordinates are in microns; Magic works in 0.005 um units here.
proc nq_draw::unit {value} {
    return [expr {int(round($value * 200.0))}]
}

proc nq_draw::rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

proc nq_draw::square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# ------------------------------------------------------------------------------
# Vias with their landing pads
# ------------------------------------------------------------------------------

proc nq_draw::via1 {x y {pad 0.17} {cut 0.13}} {
    square metal1 $x $y $pad
    square metal2 $x $y $pad
    square via1   $x $y $cut
}

proc nq_draw::via2 {x y {pad 0.26} {cut 0.16}} {
    square metal2 $x $y $pad
    square metal3 $x $y $pad
    square via2   $x $y $cut
}

proc nq_draw::via3 {x y {pad 0.3} {cut 0.2}} {
    square metal3 $x $y $pad
    square metal4 $x $y $pad
    square via3   $x $y $cut
}

# ------------------------------------------------------------------------------
# Wires and pins
# ------------------------------------------------------------------------------

proc nq_draw::hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc nq_draw::vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc nq_draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Cell placement
# ------------------------------------------------------------------------------

# Places a drawn cell with its lower-left corner at (x, y); orient h mirrors
# it left to right.
proc nq_draw::place {cell x y {orient ""}} {
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    if {$orient eq ""} {
        return [getcell $cell]
    }
    return [getcell $cell $orient]
}
