# ==============================================================================
# portamp.tcl  port amplifier layout
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval nq_portamp_layout {
    namespace import ::nq_draw::unit ::nq_draw::rect ::nq_draw::square ::nq_draw::pin
}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

# li to met1
proc nq_portamp_layout::mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] \
                [expr {$x + 0.145}] [expr {$y + 0.115}]
    square mcon $x $y 0.085
}

# vias and wires in this cell's own sizes
proc nq_portamp_layout::via1 {x y} {nq_draw::via1 $x $y 0.16 0.13}
proc nq_portamp_layout::via2 {x y} {nq_draw::via2 $x $y 0.185 0.14}
proc nq_portamp_layout::via3 {x y} {nq_draw::via3 $x $y 0.19 0.16}
proc nq_portamp_layout::hwire {layer x1 x2 y width} {nq_draw::hwire $layer $y $x1 $x2 $width}
proc nq_portamp_layout::vwire {layer x y1 y2 width} {nq_draw::vwire $layer $x $y1 $y2 $width}

# Generate a device away from everything already drawn.
# The generator places a new instance at the box; Magic refuses to place a copy
# of a cell exactly on another instance, so each one starts at its own spot.
namespace eval nq_portamp_layout {
    variable spawn_count 0
}

proc nq_portamp_layout::create {name params} {
    variable spawn_count
    incr spawn_count
    set x [expr {-200000 - 20000 * $spawn_count}]
    box values $x -200000 $x -200000
    return [magic::gencell_create $name sky130 $params]
}

# Place a generated device with its bounding-box centre at (x, y).
# The kit's generators draw every cell used here symmetric about its origin.
proc nq_portamp_layout::device {name params x y} {
    set inst [create $name $params]
    select cell $inst
    set bbox [box values]
    set width  [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {round($x * 200 - $width / 2.0)}] \
            [expr {round($y * 200 - $height / 2.0)}]
    select clear
    return $inst
}

# Place a generated device with its bounding box lower-left at (x, y)
proc nq_portamp_layout::device_ll {name params x y} {
    set inst [create $name $params]
    select cell $inst
    move to [expr {round($x * 200)}] [expr {round($y * 200)}]
    select clear
    return $inst
}

# Strip centres of a resistor array of nx strips centred on xc
proc nq_portamp_layout::strips {xc nx} {
    set result {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend result [expr {$xc + ($i - ($nx - 1) / 2.0) * 0.83}]
    }
    return $result
}

# Series link of two resistor heads on met1
proc nq_portamp_layout::link {xs i j y} {
    set xi [lindex $xs $i]
    set xj [lindex $xs $j]
    mcon $xi $y
    mcon $xj $y
    hwire metal1 [expr {$xi - 0.145}] [expr {$xj + 0.145}] $y 0.23
}

# Substrate tie: li strap from a guard ring down to a met1 rail
proc nq_portamp_layout::tie {x y_rail y_ring} {
    rect locali [expr {$x - 0.17}] [expr {$y_rail - 0.15}] \
                [expr {$x + 0.17}] $y_ring
    mcon $x $y_rail
}

# ------------------------------------------------------------------------------
# Stage geometry
# ------------------------------------------------------------------------------

namespace eval nq_portamp_layout {
    variable stage_width   46.5
    variable stage_height  31.0

    # gate nets, left of the transistor column
    variable x_inp         18.4
    variable x_inn         19.2

    # transistor column
    variable x_column      28.35
    variable y_tail         5.0
    variable y_pair        11.0
    variable x_tail_tap    31.85
    variable x_outn        37.8

    # resistor arrays
    variable x_bias         9.01
    variable x_load        42.2
    variable y_arrays      15.5

    # head tracks, outer and inner
    variable bias_bottom   {3.48 4.58}
    variable bias_top      {27.52 26.42}
    variable load_bottom   {2.805 3.905}
    variable load_top      {28.195 27.095}

    # port heights
    variable y_vcm          3.48
    variable y_vbn          6.12
    variable y_inn_row      8.065
    variable y_inp_row     13.935
    variable y_stack       28.9
}

# ------------------------------------------------------------------------------
# One gain stage
# ------------------------------------------------------------------------------

proc nq_portamp_layout::portamp_stage {name} {
    variable stage_width
    variable stage_height
    variable x_inp
    variable x_inn
    variable x_column
    variable y_tail
    variable y_pair
    variable x_tail_tap
    variable x_outn
    variable x_bias
    variable x_load
    variable y_arrays
    variable bias_bottom
    variable bias_top
    variable load_bottom
    variable load_top
    variable y_vcm
    variable y_vbn
    variable y_inn_row
    variable y_inp_row
    variable y_stack

    cellname create $name
    load $name
    snap internal
    box values 0 0 0 0

    # supply rails
    # The vss rail is 2.25 um tall so that its met2 contacts clear the 2 um
    # edge margin of the amplifier cell.
    rect metal1 0 0.2 $stage_width 2.45
    rect metal1 0 [expr {$stage_height - 1.0}] $stage_width [expr {$stage_height - 0.2}]

    # bias resistors, p on even strips, n on odd
    # Interleaved chains cross on one metal: p links use the outer track of
    # each head and n links the inner one, so a link only touches its own heads.
    device sky130_fd_pr__res_high_po_0p35 {l 21 nx 20 guard 1 vias 0} $x_bias $y_arrays
    set xs [strips $x_bias 20]
    lassign $bias_bottom bottom_outer bottom_inner
    lassign $bias_top    top_outer    top_inner
    foreach {i j} {0 2 4 6 8 10 12 14 16 18} {
        link $xs $i $j $top_outer
    }
    foreach {i j} {2 4 6 8 10 12 14 16} {
        link $xs $i $j $bottom_outer
    }
    foreach {i j} {1 3 5 7 9 11 13 15 17 19} {
        link $xs $i $j $top_inner
    }
    foreach {i j} {3 5 7 9 11 13 15 17} {
        link $xs $i $j $bottom_inner
    }
    tie $x_bias 0.6 2.35

    # bias resistor ends
    mcon [lindex $xs 0] $bottom_outer
    mcon [lindex $xs 1] $bottom_inner
    hwire metal1 0 [expr {[lindex $xs 0] + 0.145}] $bottom_outer 0.23
    hwire metal1 0 [expr {[lindex $xs 1] + 0.145}] $bottom_inner 0.23
    rect metal1 0 [expr {$bottom_outer - 0.115}] 0.3 [expr {$bottom_inner + 0.115}]
    mcon [lindex $xs 18] $bottom_outer
    mcon [lindex $xs 19] $bottom_inner
    hwire metal1 [expr {[lindex $xs 18] - 0.145}] $x_inp $bottom_outer 0.23
    hwire metal1 [expr {[lindex $xs 19] - 0.145}] $x_inn $bottom_inner 0.23
    via1 $x_inp $bottom_outer
    via1 $x_inn $bottom_inner

    # load resistors, p on even strips, n on odd
    device sky130_fd_pr__res_high_po_0p35 {l 22.35 nx 8 guard 1 vias 0} $x_load $y_arrays
    set xs [strips $x_load 8]
    lassign $load_bottom bottom_outer bottom_inner
    lassign $load_top    top_outer    top_inner
    link $xs 0 2 $bottom_outer
    link $xs 4 6 $bottom_outer
    link $xs 2 4 $top_outer
    link $xs 1 3 $bottom_inner
    link $xs 5 7 $bottom_inner
    link $xs 3 5 $top_inner
    tie $x_load 0.6 1.7

    # load resistor ends
    mcon [lindex $xs 6] $top_outer
    mcon [lindex $xs 7] $top_inner
    vwire metal1 [lindex $xs 6] [expr {$top_outer - 0.115}] [expr {$stage_height - 0.6}] 0.29
    vwire metal1 [lindex $xs 7] [expr {$top_inner - 0.115}] [expr {$stage_height - 0.6}] 0.29
    mcon [lindex $xs 0] $top_outer
    mcon [lindex $xs 1] $top_inner
    hwire metal1 $x_column [expr {[lindex $xs 0] + 0.145}] $top_outer 0.23
    hwire metal1 $x_outn   [expr {[lindex $xs 1] + 0.145}] $top_inner 0.23
    via1 $x_column $top_outer
    via1 $x_outn   $top_inner

    # tail
    device sky130_fd_pr__nfet_01v8 {w 2 l 2 nf 7 topc 1 botc 0 guard 1} $x_column $y_tail
    set y_source [expr {$y_tail - 0.55}]
    set y_drain  [expr {$y_tail + 0.35}]
    for {set j 0} {$j < 8} {incr j} {
        set x [expr {$x_column - 8.015 + 2.29 * $j}]
        if {$j % 2 == 0} {
            via1 $x $y_source
            vwire metal2 $x 2.2 $y_source 0.32
            via1 $x 2.2
        } else {
            via1 $x $y_drain
        }
    }
    hwire metal2 [expr {$x_column - 8.175}] [expr {$x_column + 6.045}] $y_source 0.32
    hwire metal2 [expr {$x_column - 5.885}] [expr {$x_column + 8.175}] $y_drain  0.32
    rect metal1 0 [expr {$y_vbn - 0.115}] [expr {$x_column + 7.85}] [expr {$y_vbn + 0.115}]
    tie $x_column 0.6 3.37

    # input pair, ABBA: M1 (A) outside, M2 (B) in the middle
    # A has its gate contacts on top and B below, so each gate pair joins on
    # met1 without crossing the other.
    set x_a1 [expr {$x_column - 2.325}]
    set x_a2 [expr {$x_column + 2.325}]
    device sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 1 topc 1 botc 0 guard 1} $x_a1 $y_pair
    device sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 2 topc 0 botc 1 guard 1} $x_column $y_pair
    device sky130_fd_pr__nfet_01v8 {w 5 l 0.5 nf 1 topc 1 botc 0 guard 1} $x_a2 $y_pair
    rect locali [expr {$x_column - 0.17}] 6.6 [expr {$x_column + 0.17}] 7.9

    # pair sources to the tail drain
    set y_bus [expr {$y_pair - 1.6}]
    foreach dx {-1.93 -0.79 0.79 1.93} {
        via1 [expr {$x_column + $dx}] $y_bus
    }
    hwire metal2 [expr {$x_column - 2.09}] [expr {$x_tail_tap + 0.16}] $y_bus 0.32
    vwire metal2 $x_tail_tap $y_drain $y_bus 0.32

    # pair drains
    via1 [expr {$x_column - 2.72}] $y_pair
    via1 [expr {$x_column + 2.72}] $y_pair
    hwire metal2 [expr {$x_column - 2.88}] [expr {$x_outn + 0.16}] $y_pair 0.32
    vwire metal2 $x_outn [expr {$y_pair - 0.16}] [expr {$y_stack + 0.185}] 0.32
    via1 $x_column [expr {$y_pair + 1.6}]
    vwire metal2 $x_column [expr {$y_pair + 1.44}] [expr {$y_stack + 0.185}] 0.32

    # pair gates, A above the pair and B below it
    foreach x [list $x_a1 $x_a2] {
        rect metal1 [expr {$x - 0.23}] [expr {$y_pair + 2.505}] \
                    [expr {$x + 0.23}] [expr {$y_pair + 3.05}]
    }
    rect metal1 [expr {$x_inp - 0.16}] [expr {$y_inp_row - 0.115}] \
                [expr {$x_a2 + 0.23}] [expr {$y_inp_row + 0.115}]
    rect metal1 [expr {$x_column - 0.625}] [expr {$y_pair - 3.05}] \
                [expr {$x_column + 0.625}] [expr {$y_pair - 2.505}]
    rect metal1 [expr {$x_inn - 0.16}] [expr {$y_inn_row - 0.115}] \
                [expr {$x_column + 0.625}] [expr {$y_inn_row + 0.115}]
    via1 $x_inp $y_inp_row
    via1 $x_inn $y_inn_row
    vwire metal2 $x_inp [expr {[lindex $bias_bottom 0] - 0.16}] [expr {$y_inp_row + 0.16}] 0.32
    vwire metal2 $x_inn [expr {[lindex $bias_bottom 1] - 0.16}] [expr {$y_inn_row + 0.16}] 0.32

    # lower-left corner of the drawn cell, for placement by origin
    select top cell
    set bbox [box values]
    select clear
    return [lrange $bbox 0 1]
}

# ------------------------------------------------------------------------------
# Amplifier: divider, three stages, coupling and bypass caps
# ------------------------------------------------------------------------------

namespace eval nq_portamp_layout {
    variable cell_width    65.0
    variable cell_height   93.0
    variable x_stages      15.0

    # trunks on met2
    variable x_vbn         12.3
    variable x_vcm         13.3
    variable x_vss         14.3
    variable x_vdd         62.5
    variable y_vbn_pin     46.5

    # coupling caps, plate lower-left in stage coordinates
    variable x_cap_p        7.5
    variable x_cap_n       26.5
    variable y_cap          8.0
    variable x_top_p       20.0
}

proc nq_portamp_layout::portamp {name} {
    variable cell_width
    variable cell_height
    variable x_stages
    variable stage_width
    variable stage_height
    variable x_vbn
    variable x_vcm
    variable x_vss
    variable x_vdd
    variable y_vbn_pin
    variable x_cap_p
    variable x_cap_n
    variable y_cap
    variable x_top_p
    variable x_inp
    variable x_inn
    variable x_column
    variable x_outn
    variable y_vcm
    variable y_vbn
    variable y_inn_row
    variable y_stack
    variable bias_bottom

    set stage_cell ${name}_stage
    set stage_ll [portamp_stage $stage_cell]

    cellname create $name
    load $name
    snap internal
    box values 0 0 0 0

    # supply straps
    rect metal1 0 0 $cell_width 1.0
    rect metal1 0 [expr {$cell_height - 1.0}] $cell_width $cell_height

    # stages
    set x_inp_cell  [expr {$x_stages + $x_inp}]
    set x_inn_cell  [expr {$x_stages + $x_inn}]
    set x_outp_cell [expr {$x_stages + $x_column}]
    set x_outn_cell [expr {$x_stages + $x_outn}]
    for {set k 0} {$k < 3} {incr k} {
        set y0 [expr {$k * $stage_height}]
        box values 0 0 0 0
        set inst [getcell $stage_cell]
        select cell $inst
        move to [expr {round($x_stages * 200) + [lindex $stage_ll 0]}] \
                [expr {round($y0 * 200) + [lindex $stage_ll 1]}]
        select clear

        # rails to trunks
        rect metal1 [expr {$x_vss - 0.2}] [expr {$y0 + 0.2}] $x_stages [expr {$y0 + 2.9}]
        via1 $x_vss [expr {$y0 + 2.7}]
        set y_rail [expr {$y0 + $stage_height - 0.6}]
        rect metal1 [expr {$x_stages + $stage_width}] [expr {$y_rail - 0.4}] \
                    [expr {$x_vdd + 0.3}] [expr {$y_rail + 0.4}]
        if {$k < 2} {
            via1 $x_vdd $y_rail
        }

        # common-mode and tail bias
        hwire metal1 [expr {$x_vcm - 0.16}] $x_stages [expr {$y0 + $y_vcm}] 0.23
        via1 $x_vcm [expr {$y0 + $y_vcm}]
        hwire metal1 [expr {$x_vbn - 0.16}] $x_stages [expr {$y0 + $y_vbn}] 0.23
        via1 $x_vbn [expr {$y0 + $y_vbn}]
    }
    # The top stage's vdd rail lies in the strap; the trunk meets a tab of the
    # strap instead, outside the 2 um edge margin.
    rect metal1 [expr {$x_vdd - 0.3}] [expr {$cell_height - 2.6}] [expr {$x_vdd + 0.3}] $cell_height
    via1 $x_vdd [expr {$cell_height - 2.3}]
    vwire metal2 $x_vss 2.1 75.16 0.4
    vwire metal2 $x_vdd [expr {$stage_height - 0.8}] [expr {$cell_height - 2.14}] 0.4
    vwire metal2 $x_vbn [expr {$y_vbn - 0.16}] [expr {2 * $stage_height + $y_vbn + 0.16}] 0.4

    # coupling caps, each in the lower half of the stage it drives
    # Via2 may not sit under capm (capm.8), so the bottom plates are reached
    # through met3 tabs below the plates; the p and n plates stand 1.34 um
    # clear of each other's capm (capm.11).
    for {set k 1} {$k < 3} {incr k} {
        set y0     [expr {$k * $stage_height}]
        set y_prev [expr {$y0 - $stage_height}]
        set y_plate [expr {$y0 + $y_cap}]
        device_ll sky130_fd_pr__cap_mim_m3_1 {w 16 l 16} [expr {$x_stages + $x_cap_p}] $y_plate
        device_ll sky130_fd_pr__cap_mim_m3_1 {w 16 l 16} [expr {$x_stages + $x_cap_n}] $y_plate

        # bottom plates through tabs below the plates
        set y_tab [expr {$y_plate - 0.6}]
        rect metal3 [expr {$x_inp_cell - 0.2}] [expr {$y_tab - 0.2}] \
                    [expr {$x_inp_cell + 0.2}] [expr {$y_plate + 0.1}]
        via2 $x_inp_cell $y_tab
        set x_tab_n [expr {$x_stages + $x_column - 1.2}]
        rect metal3 [expr {$x_tab_n - 0.2}] [expr {$y_tab - 0.2}] \
                    [expr {$x_tab_n + 0.2}] [expr {$y_plate + 0.1}]
        via2 $x_tab_n $y_tab
        vwire metal2 $x_tab_n $y_tab [expr {$y0 + $y_inn_row}] 0.32
        via1 $x_tab_n [expr {$y0 + $y_inn_row}]

        # top plates from the previous stage's drains
        set y_via2 [expr {$y_prev + $y_stack}]
        set y_via3 [expr {$y_prev + $stage_height - 0.7}]
        foreach x [list $x_outp_cell $x_outn_cell] {
            via2 $x $y_via2
            vwire metal3 $x [expr {$y_via2 - 0.19}] [expr {$y_via3 + 0.19}] 0.38
            via3 $x $y_via3
        }
        set x_top_p_cell [expr {$x_stages + $x_top_p}]
        hwire metal4 $x_top_p_cell [expr {$x_outp_cell + 0.19}] $y_via3 0.4
        vwire metal4 $x_top_p_cell [expr {$y_via3 - 0.2}] [expr {$y_plate + 1.0}] 0.4
        vwire metal4 $x_outn_cell  $y_via3 [expr {$y_plate + 1.0}] 0.4
    }

    # common-mode bypass cap over the divider
    device_ll sky130_fd_pr__cap_mim_m3_1 {w 20 l 20} 2.5 2.5
    rect metal3 [expr {$x_vss - 0.2}] 2.0 [expr {$x_vss + 0.2}] 2.6
    via2 $x_vss 2.2
    vwire metal4 $x_vcm 22.0 24.5 0.4
    via3 $x_vcm 24.3
    vwire metal3 $x_vcm 24.11 25.0 0.38
    via2 $x_vcm 24.8

    # common-mode divider, vss end below and vdd end above
    set x_divider 6.0
    device sky130_fd_pr__res_high_po_0p35 {l 23.75 nx 12 guard 1 vias 0} $x_divider 16.0
    set xs [strips $x_divider 12]
    set y_bottom 2.605
    set y_top    29.395
    foreach {i j} {0 1 2 3 4 5 6 7 8 9 10 11} {
        link $xs $i $j $y_top
    }
    foreach {i j} {1 2 3 4 5 6 7 8 9 10} {
        link $xs $i $j $y_bottom
    }
    mcon [lindex $xs 0] $y_bottom
    vwire metal1 [lindex $xs 0] 0.5 $y_bottom 0.29
    mcon [lindex $xs 11] $y_bottom
    hwire metal1 [expr {[lindex $xs 11] - 0.145}] $x_vcm $y_bottom 0.23
    via1 $x_vcm $y_bottom
    tie $x_divider 0.6 1.5

    device sky130_fd_pr__res_high_po_0p35 {l 23.75 nx 8 guard 1 vias 0} $x_divider 77.0
    set xs [strips $x_divider 8]
    set y_bottom 63.605
    set y_top    90.395
    foreach {i j} {0 1 2 3 4 5 6 7} {
        link $xs $i $j $y_bottom
    }
    foreach {i j} {1 2 3 4 5 6} {
        link $xs $i $j $y_top
    }
    mcon [lindex $xs 0] $y_top
    vwire metal1 [lindex $xs 0] $y_top [expr {$cell_height - 0.5}] 0.29
    mcon [lindex $xs 7] $y_top
    hwire metal1 [expr {[lindex $xs 7] - 0.145}] $x_vcm $y_top 0.23
    via1 $x_vcm $y_top
    rect locali 9.6 74.83 14.0 75.17
    mcon 13.85 75.0
    hwire metal1 13.705 [expr {$x_vss + 0.16}] 75.0 0.32
    via1 $x_vss 75.0
    vwire metal2 $x_vcm 2.445 [expr {$y_top + 0.16}] 0.4

    # stage 1 inputs and stage 3 outputs to the edges
    vwire metal2 $x_inp_cell 0 [expr {[lindex $bias_bottom 0] + 0.16}] 0.32
    vwire metal2 $x_inn_cell 0 [expr {[lindex $bias_bottom 1] + 0.16}] 0.32
    set y_last [expr {2 * $stage_height + $y_stack}]
    vwire metal2 $x_outp_cell $y_last $cell_height 0.32
    vwire metal2 $x_outn_cell $y_last $cell_height 0.32
    hwire metal2 0 $x_vbn $y_vbn_pin 0.4

    # ports
    pin vdd  metal1 0 [expr {$cell_height - 1.0}] $cell_width $cell_height
    pin vss  metal1 0 0 $cell_width 1.0
    pin inp  metal2 [expr {$x_inp_cell - 0.16}] 0 [expr {$x_inp_cell + 0.16}] 0.5
    pin inn  metal2 [expr {$x_inn_cell - 0.16}] 0 [expr {$x_inn_cell + 0.16}] 0.5
    pin outp metal2 [expr {$x_outp_cell - 0.16}] [expr {$cell_height - 0.5}] \
                    [expr {$x_outp_cell + 0.16}] $cell_height
    pin outn metal2 [expr {$x_outn_cell - 0.16}] [expr {$cell_height - 0.5}] \
                    [expr {$x_outn_cell + 0.16}] $cell_height
    pin vbn  metal2 0 [expr {$y_vbn_pin - 0.2}] 0.5 [expr {$y_vbn_pin + 0.2}]

    select top cell
    select clear
}
