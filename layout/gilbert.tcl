# ==============================================================================
# gilbert.tcl  Gilbert phase comparator layout
# ==============================================================================

namespace eval nq_layout {}
namespace eval nq_layout::gilbert_draw {}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# All helper coordinates are in microns; Magic works in 0.005 um units here.
proc nq_layout::gilbert_draw::unit {value} {
    return [expr {int(round($value * 200.0))}]
}

proc nq_layout::gilbert_draw::rect {layer x1 y1 x2 y2} {
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    paint $layer
}

proc nq_layout::gilbert_draw::li {x1 y1 x2 y2} { rect locali $x1 $y1 $x2 $y2 }
proc nq_layout::gilbert_draw::m1 {x1 y1 x2 y2} { rect metal1 $x1 $y1 $x2 $y2 }
proc nq_layout::gilbert_draw::m2 {x1 y1 x2 y2} { rect metal2 $x1 $y1 $x2 $y2 }
proc nq_layout::gilbert_draw::m3 {x1 y1 x2 y2} { rect metal3 $x1 $y1 $x2 $y2 }
proc nq_layout::gilbert_draw::m4 {x1 y1 x2 y2} { rect metal4 $x1 $y1 $x2 $y2 }

# vias with their minimum enclosures
proc nq_layout::gilbert_draw::via1 {x y} {
    m1 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    m2 [expr {$x - 0.13}] [expr {$y - 0.17}] [expr {$x + 0.13}] [expr {$y + 0.17}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc nq_layout::gilbert_draw::via2 {x y} {
    m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc nq_layout::gilbert_draw::via3 {x y} {
    m3 [expr {$x - 0.2}] [expr {$y - 0.21}] [expr {$x + 0.2}] [expr {$y + 0.21}]
    m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# vertical and horizontal wires of a given width
proc nq_layout::gilbert_draw::vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc nq_layout::gilbert_draw::hwire {layer y x1 x2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Place a generated device with its own origin at (x, y).
proc nq_layout::gilbert_draw::place {device parameters x y {orient 0}} {
    # Start at the target: a second copy dropped on the first is refused.
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    set instance [magic::gencell_create $device sky130 $parameters $orient]
    select cell $instance
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[unit $x] - ($x1 + $x2) / 2}]
    set dy [expr {[unit $y] - ($y1 + $y2) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    return $instance
}

# port label on a metal rectangle
proc nq_layout::gilbert_draw::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [unit $x1] [unit $y1] [unit $x2] [unit $y2]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Resistor chains
# ------------------------------------------------------------------------------

# A row of 0.35 um high-resistance strips, tops aligned at top_y.  Each group
# of strips is one resistor in series, entered at the top of its first strip.
# Returns the strip centres.
proc nq_layout::gilbert_draw::resistor_row {x0 length count groups top_y} {
    set pitch  0.83
    set centre [expr {$x0 + ($count - 1) * $pitch / 2.0}]
    set centre_y [expr {$top_y - 2.05 - $length / 2.0}]
    place sky130_fd_pr__res_high_po_0p35 \
        [list l $length nx $count guard 0] $centre $centre_y

    set strips {}
    for {set i 0} {$i < $count} {incr i} {
        lappend strips [expr {$x0 + $i * $pitch}]
    }

    # series jumpers
    set bottom_y [expr {$centre_y - $length / 2.0 - 2.05}]
    set first 0
    foreach size $groups {
        for {set i 0} {$i < $size - 1} {incr i} {
            set left  [lindex $strips [expr {$first + $i}]]
            set right [lindex $strips [expr {$first + $i + 1}]]
            if {$i % 2 == 0} {
                m1 [expr {$left - 0.125}] [expr {$bottom_y + 0.05}] \
                    [expr {$right + 0.125}] [expr {$bottom_y + 0.45}]
            } else {
                m1 [expr {$left - 0.125}] [expr {$top_y - 0.45}] \
                    [expr {$right + 0.125}] [expr {$top_y - 0.05}]
            }
        }
        incr first $size
    }
    return $strips
}

# via from a strip's top pad up to metal2
proc nq_layout::gilbert_draw::pad_via {x top_y} {
    set y [expr {$top_y - 1.0}]
    m1 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via1 $x $y
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc nq_layout::gilbert {{cell nq_gilbert}} {
    set saved_units [units]
    units internal

    cellname create $cell
    load $cell
    box values 0 0 0 0
    gilbert_draw::body
    select clear
    box values 0 0 [gilbert_draw::unit 80] [gilbert_draw::unit 80]
    property FIXED_BBOX "0 0 [gilbert_draw::unit 80] [gilbert_draw::unit 80]"

    units {*}$saved_units
    return $cell
}

proc nq_layout::gilbert_draw::body {} {
    set width  80.0
    set height 80.0

    # row positions
    set tail_y   3.4
    set pair_y   10.8
    set quad_y   20.0
    set load_y   69.5
    set centre_x 40.0
    set pair_x   40.355
    set bank_top 50.0

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------

    pin vss metal1 0 0 $width 1.5
    pin vdd metal1 0 [expr {$height - 1.5}] $width $height

    # left and right vss trunks
    m1 2.2 1.5 2.7 60.6
    m1 76.6 1.5 77.1 60.6

    # --------------------------------------------------------------------------
    # Tail
    # --------------------------------------------------------------------------

    place sky130_fd_pr__nfet_01v8 \
        {w 2 l 2 nf 17 guard 1 topc 1 botc 0 viagb 100} $centre_x $tail_y

    # ring and sources to the vss strap
    m1 [expr {$centre_x - 20.0}] 1.5 [expr {$centre_x + 20.0}] [expr {$tail_y - 1.6}]
    for {set k 0} {$k <= 17} {incr k} {
        set x [expr {$centre_x - 19.465 + 2.29 * $k}]
        if {$k % 2 == 0} {
            m1 [expr {$x - 0.115}] [expr {$tail_y - 1.7}] \
                [expr {$x + 0.115}] [expr {$tail_y - 1.0}]
        } else {
            m1 [expr {$x - 0.13}] [expr {$tail_y - 0.4}] \
                [expr {$x + 0.13}] [expr {$tail_y + 0.1}]
            via1 $x [expr {$tail_y - 0.155}]
            vwire metal2 $x [expr {$tail_y - 0.155}] [expr {$tail_y + 2.0}] 0.26
            via1 $x [expr {$tail_y + 2.0}]
        }
    }

    # tail bus
    hwire metal1 [expr {$tail_y + 2.0}] [expr {$centre_x - 17.4}] [expr {$centre_x + 19.7}]

    # gate bar out to vbn
    m1 18.9 [expr {$tail_y + 1.005}] [expr {$centre_x + 19.3}] [expr {$tail_y + 1.235}]
    m1 18.95 [expr {$tail_y + 0.95}] 19.35 [expr {$tail_y + 1.29}]
    via1 19.15 [expr {$tail_y + 1.12}]
    hwire metal2 [expr {$tail_y + 1.12}] 0 19.3
    pin vbn metal2 0 [expr {$tail_y + 0.97}] 0.5 [expr {$tail_y + 1.27}]

    # --------------------------------------------------------------------------
    # Lower pair
    # --------------------------------------------------------------------------

    # Fingers A B B A share their diffusions: ea tail eb tail ea.  The pair
    # sits off centre so that its right tail drain lands on a tail drain.
    place sky130_fd_pr__nfet_01v8 \
        {w 5 l 0.5 nf 4 guard 1 topc 1 botc 0} $pair_x $pair_y

    set pair_nets {ea tail eb tail ea}
    set pair_bus  [dict create ea [expr {$pair_y - 4.0}] eb [expr {$pair_y - 4.7}] \
                       tail [expr {$tail_y + 2.0}]]
    for {set k 0} {$k < 5} {incr k} {
        set x [expr {$pair_x - 1.58 + 0.79 * $k}]
        set bus_y [dict get $pair_bus [lindex $pair_nets $k]]
        m1 [expr {$x - 0.13}] [expr {$pair_y - 1.75}] \
            [expr {$x + 0.13}] [expr {$pair_y - 1.25}]
        via1 $x [expr {$pair_y - 1.5}]
        vwire metal2 $x [expr {$pair_y - 1.5}] $bus_y 0.26
        via1 $x $bus_y
    }
    hwire metal1 [dict get $pair_bus ea] [expr {$pair_x - 1.75}] [expr {$pair_x + 4.0}]
    hwire metal1 [dict get $pair_bus eb] [expr {$pair_x - 0.2}] [expr {$pair_x + 4.7}]

    # gates: gln bar in the middle, glp bridged over it on metal2
    set gate_y [expr {$pair_y + 2.62}]
    m1 [expr {$pair_x - 0.625}] [expr {$pair_y + 2.505}] \
        [expr {$pair_x + 0.625}] [expr {$pair_y + 2.735}]
    foreach side {-1 1} {
        set x [expr {$pair_x + 1.185 * $side}]
        m1 [expr {$x - 0.2}] [expr {$pair_y + 2.505}] [expr {$x + 0.2}] [expr {$pair_y + 3.0}]
        via1 $x [expr {$pair_y + 2.78}]
    }
    hwire metal2 [expr {$pair_y + 2.78}] [expr {$pair_x - 1.3}] [expr {$pair_x + 2.95}]
    vwire metal2 [expr {$pair_x + 2.8}] [expr {$pair_y + 2.78}] [expr {$pair_y + 4.3}]
    via1 [expr {$pair_x + 2.8}] [expr {$pair_y + 4.3}]
    vwire metal1 $pair_x [expr {$pair_y + 2.6}] [expr {$pair_y + 3.6}]

    set glp_y [expr {$pair_y + 4.3}]
    set gln_y [expr {$pair_y + 3.6}]
    hwire metal1 $glp_y [expr {$pair_x + 2.65}] 67.75
    hwire metal1 $gln_y [expr {$pair_x - 0.15}] 68.55

    # --------------------------------------------------------------------------
    # Switching quad
    # --------------------------------------------------------------------------

    # Fingers A B C D D C B A in one diffusion; odd fingers are contacted at
    # the top and even ones at the bottom.
    place sky130_fd_pr__nfet_01v8 {w 4 l 0.15 nf 8 guard 1} $centre_x $quad_y

    set quad_nets {outp ea outn eb outp eb outn ea outp}
    set quad_bus  [dict create ea [expr {$quad_y + 3.4}] eb [expr {$quad_y + 4.1}] \
                       outn [expr {$quad_y + 4.8}] outp [expr {$quad_y + 5.5}]]
    for {set k 0} {$k < 9} {incr k} {
        set x [expr {$centre_x - 1.92 + 0.48 * $k}]
        set bus_y [dict get $quad_bus [lindex $quad_nets $k]]
        m1 [expr {$x - 0.13}] [expr {$quad_y + 1.25}] \
            [expr {$x + 0.13}] [expr {$quad_y + 1.75}]
        via1 $x [expr {$quad_y + 1.5}]
        vwire metal2 $x [expr {$quad_y + 1.5}] $bus_y 0.26
        via1 $x $bus_y
    }
    hwire metal1 [dict get $quad_bus ea]   [expr {$centre_x - 1.55}] [expr {$centre_x + 4.0}]
    hwire metal1 [dict get $quad_bus eb]   [expr {$centre_x - 0.6}]  [expr {$centre_x + 4.7}]
    hwire metal1 [dict get $quad_bus outn] [expr {$centre_x - 1.05}] [expr {$centre_x + 3.35}]
    hwire metal1 [dict get $quad_bus outp] [expr {$centre_x - 3.35}] [expr {$centre_x + 2.05}]

    # ea and eb down to the pair
    foreach {net x} [list ea [expr {$centre_x + 3.8}] eb [expr {$centre_x + 4.5}]] {
        via1 $x [dict get $quad_bus $net]
        vwire metal2 $x [dict get $quad_bus $net] [dict get $pair_bus $net]
        via1 $x [dict get $pair_bus $net]
    }

    # gate buses below the quad
    set gqp_y [expr {$quad_y - 3.4}]
    set gqn_y [expr {$quad_y - 4.1}]
    hwire metal1 $gqp_y 6.6 [expr {$centre_x + 3.3}]
    hwire metal1 $gqn_y 7.4 [expr {$centre_x + 0.92}]

    # top gate bars: gqn on the left, gqp on the right
    set top_gate [expr {$quad_y + 2.275}]
    m1 [expr {$centre_x - 3.3}] [expr {$quad_y + 2.16}] \
        [expr {$centre_x - 0.095}] [expr {$quad_y + 2.39}]
    m1 [expr {$centre_x + 0.575}] [expr {$quad_y + 2.16}] \
        [expr {$centre_x + 3.3}] [expr {$quad_y + 2.39}]
    foreach {x bus_y} [list [expr {$centre_x - 3.1}] $gqn_y [expr {$centre_x + 3.1}] $gqp_y] {
        via1 $x $top_gate
        vwire metal2 $x $top_gate $bus_y
        via1 $x $bus_y
    }

    # bottom gate bars: gqp on the left, gqn on the right
    m1 [expr {$centre_x - 1.825}] [expr {$quad_y - 2.39}] \
        [expr {$centre_x - 0.575}] [expr {$quad_y - 2.16}]
    vwire metal1 [expr {$centre_x - 1.25}] [expr {$quad_y - 2.2}] $gqp_y
    m1 [expr {$centre_x + 0.095}] [expr {$quad_y - 2.39}] \
        [expr {$centre_x + 1.345}] [expr {$quad_y - 2.16}]
    m1 [expr {$centre_x + 0.57}] [expr {$quad_y - 3.0}] \
        [expr {$centre_x + 0.87}] [expr {$quad_y - 2.2}]
    via1 [expr {$centre_x + 0.72}] [expr {$quad_y - 2.8}]
    vwire metal2 [expr {$centre_x + 0.72}] [expr {$quad_y - 2.8}] $gqn_y
    via1 [expr {$centre_x + 0.72}] $gqn_y

    # Tie the quad and pair rings to the tail ring, which the vss strap holds.
    li [expr {$centre_x - 2.55}] [expr {$tail_y + 1.6}] \
        [expr {$pair_x - 2.15}] [expr {$quad_y - 2.7}]

    # --------------------------------------------------------------------------
    # Loads
    # --------------------------------------------------------------------------

    set loads [resistor_row [expr {$centre_x - 1.245}] 10 4 {2 2} [expr {$load_y + 7.05}]]
    set load_top [expr {$load_y + 7.05}]
    foreach index {0 3} {
        set x [lindex $loads $index]
        m1 [expr {$x - 0.125}] [expr {$load_top - 0.5}] [expr {$x + 0.125}] [expr {$height - 1.0}]
    }

    # outputs to the top edge and down to the quad
    set out_y [expr {$height - 3.0}]
    foreach {index net x} [list 1 outp [expr {$centre_x - 3.2}] 2 outn [expr {$centre_x + 3.2}]] {
        set strip [lindex $loads $index]
        pad_via $strip [expr {$load_top + 0.1}]
        vwire metal2 $strip [expr {$load_top - 0.9}] $out_y
        hwire metal2 $out_y $strip $x
        vwire metal2 $x $out_y [dict get $quad_bus $net]
        via1 $x [dict get $quad_bus $net]
        pin $net metal2 [expr {$x - 0.15}] [expr {$height - 0.5}] [expr {$x + 0.15}] $height
        m2 [expr {$x - 0.15}] $out_y [expr {$x + 0.15}] $height
    }

    # --------------------------------------------------------------------------
    # Bias resistors
    # --------------------------------------------------------------------------

    # Series segments: 145 = 4 x 36.25, 210 = 6 x 35, 73 = 2 x 36.5, 266 = 7 x 38.
    set rq1 [resistor_row 3.5  36.25 4  {4}   $bank_top]
    set rbq [resistor_row 8.5  35    12 {6 6} $bank_top]
    set rq2 [resistor_row 20.13 36.5 2  {2}   $bank_top]
    set rbl [resistor_row 57.5 35    12 {6 6} $bank_top]
    set rq3 [resistor_row 70.0 38    7  {7}   $bank_top]

    # vq bus over the left bank
    set vq_y [expr {$bank_top + 1.0}]
    hwire metal1 $vq_y [expr {[lindex $rq1 3] - 0.15}] [expr {[lindex $rq2 0] + 0.15}]
    foreach x [list [lindex $rq1 3] [lindex $rbq 0] [lindex $rbq 6] [lindex $rq2 0]] {
        m1 [expr {$x - 0.125}] [expr {$bank_top - 0.5}] [expr {$x + 0.125}] $vq_y
    }

    # vl bus across the cell
    set vl_y [expr {$bank_top + 2.0}]
    hwire metal1 $vl_y [expr {[lindex $rq2 1] - 0.15}] [expr {[lindex $rq3 0] + 0.15}]
    foreach x [list [lindex $rq2 1] [lindex $rbl 0] [lindex $rbl 6] [lindex $rq3 0]] {
        m1 [expr {$x - 0.125}] [expr {$bank_top - 0.5}] [expr {$x + 0.125}] $vl_y
    }

    # vdd end of the divider, on metal1 to keep metal2 off the top edge
    set x [lindex $rq1 0]
    m1 [expr {$x - 0.125}] [expr {$bank_top - 0.5}] [expr {$x + 0.125}] [expr {$height - 1.0}]

    # vss end of the divider
    set x [lindex $rq3 6]
    set bottom [expr {$bank_top - 4.1 - 38}]
    m1 [expr {$x - 0.125}] [expr {$bottom + 0.1}] 77.1 [expr {$bottom + 0.5}]

    # gate bias ends to the gate verticals
    set verticals [list \
        [lindex $rbq 5]  53.0 6.8  $gqp_y \
        [lindex $rbq 11] 53.7 7.6  $gqn_y \
        [lindex $rbl 5]  53.0 67.6 $glp_y \
        [lindex $rbl 11] 53.7 68.4 $gln_y]
    foreach {strip run_y x bus_y} $verticals {
        pad_via $strip $bank_top
        vwire metal2 $strip [expr {$bank_top - 1.0}] $run_y
        via1 $strip $run_y
        hwire metal1 $run_y $strip $x
        via1 $x $run_y
        vwire metal2 $x $run_y $bus_y
        via1 $x $bus_y
    }

    # --------------------------------------------------------------------------
    # Port couplings
    # --------------------------------------------------------------------------

    # The right column is mirrored so both columns keep their bottom-plate
    # contact strips in the middle channel, clear of the outer pin routes.
    set left_x  26.5
    set right_x 53.5
    set low_y   14.0
    set high_y  38.0
    set coupling {w 22 l 22}
    place sky130_fd_pr__cap_mim_m3_1 $coupling $left_x  $low_y
    place sky130_fd_pr__cap_mim_m3_1 $coupling $left_x  $high_y
    place sky130_fd_pr__cap_mim_m3_1 $coupling $right_x $low_y  h
    place sky130_fd_pr__cap_mim_m3_1 $coupling $right_x $high_y h

    # bottom plates to the gate verticals
    m3 6.5  [expr {$low_y + 5.7}]  14.6 [expr {$low_y + 6.3}]
    via2 6.8 [expr {$low_y + 6.0}]
    m3 7.3  [expr {$high_y + 1.7}] 14.6 [expr {$high_y + 2.3}]
    via2 7.6 [expr {$high_y + 2.0}]
    m3 65.4 [expr {$low_y + 5.7}]  67.9 [expr {$low_y + 6.3}]
    via2 67.6 [expr {$low_y + 6.0}]
    m3 65.4 [expr {$high_y + 1.7}] 68.7 [expr {$high_y + 2.3}]
    via2 68.4 [expr {$high_y + 2.0}]

    # top plates to the bottom edge
    foreach {net x cap_y exit_x} [list \
        lo_n 9.2  $high_y [expr {$left_x - 11.3}] \
        lo_p 26.5 $low_y  {} \
        rf_p 53.5 $low_y  {} \
        rf_n 70.8 $high_y [expr {$right_x + 11.3}]] {
        if {$exit_x eq ""} {
            m4 [expr {$x - 0.4}] 0.9 [expr {$x + 0.4}] [expr {$cap_y - 10.5}]
        } else {
            hwire metal4 $cap_y $x $exit_x 0.8
            m4 [expr {$x - 0.3}] 0.9 [expr {$x + 0.3}] [expr {$cap_y + 0.4}]
        }
        m3 [expr {$x - 0.4}] 0.35 [expr {$x + 0.4}] 1.45
        via3 $x 1.15
        via2 $x 0.6
        pin $net metal2 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.85
    }

    # --------------------------------------------------------------------------
    # Bypass capacitors
    # --------------------------------------------------------------------------

    set bypass_y 65.5
    place sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} 19.5 $bypass_y
    place sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} 60.5 $bypass_y

    # top plates down to the vq and vl buses
    foreach {x bus_y} [list 11.0 $vq_y 56.0 $vl_y] {
        via1 $x $bus_y
        m2 [expr {$x - 0.2}] [expr {$bus_y - 0.2}] [expr {$x + 0.2}] [expr {$bus_y + 0.8}]
        via2 $x [expr {$bus_y + 0.6}]
        m3 [expr {$x - 0.4}] [expr {$bus_y + 0.35}] [expr {$x + 0.4}] [expr {$bus_y + 1.45}]
        via3 $x [expr {$bus_y + 1.15}]
        m4 [expr {$x - 0.4}] [expr {$bus_y + 0.9}] [expr {$x + 0.4}] [expr {$bypass_y - 9.5}]
    }

    # bottom plates out to the vss trunks
    m3 2.2  60.0 8.7  60.6
    m3 71.3 60.0 77.3 60.6
    foreach x {2.45 76.85} {
        via2 $x 60.3
        m2 [expr {$x - 0.15}] 59.5 [expr {$x + 0.15}] 60.3
        via1 $x 59.7
    }
}
