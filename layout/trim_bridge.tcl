# ==============================================================================
# trim_bridge.tcl  bridge and trim array layout
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval nq_trim_layout {
    namespace import ::nq_draw::unit ::nq_draw::rect ::nq_draw::hwire ::nq_draw::vwire \
        ::nq_draw::pin ::nq_draw::via2 ::nq_draw::via3
}

# ------------------------------------------------------------------------------
# drawing helpers
# ------------------------------------------------------------------------------

# centred square cut plus landing pads; shape h widens the pads in x, v in y
proc nq_trim_layout::via1 {x y {shape square}} {
    switch $shape {
        h       {set padx 0.16;  set pady 0.13}
        v       {set padx 0.13;  set pady 0.16}
        default {set padx 0.16;  set pady 0.16}
    }
    rect metal1 [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
    rect metal2 [expr {$x - $padx}] [expr {$y - $pady}] [expr {$x + $padx}] [expr {$y + $pady}]
    rect via1   [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
}

# Each device is generated at its own spot: the generator refuses to put a
# second identical cell exactly on top of the first.
proc nq_trim_layout::create_device {name parameters x y} {
    box values [unit $x] [unit $y] [unit $x] [unit $y]
    return [magic::gencell_create $name sky130 $parameters]
}

# moves a generated device so that its bottom sits on floor; returns its centre
proc nq_trim_layout::place_on_floor {instance x floor} {
    select cell $instance
    set bounds [box values]
    set half_width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2}]
    set height     [expr {[lindex $bounds 3] - [lindex $bounds 1]}]
    move to [expr {[unit $x] - $half_width}] [unit $floor]
    select clear
    return [expr {$floor + $height / 400.0}]
}

# moves a generated device so that its origin lands on (x, y)
proc nq_trim_layout::place_device {instance x y} {
    select cell $instance
    set bounds [box values]
    set half_width  [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 2}]
    set half_height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 2}]
    move to [expr {[unit $x] - $half_width}] [expr {[unit $y] - $half_height}]
    select clear
}

# base column closest to x
proc nq_trim_layout::nearest_column {columns positions x} {
    set best [lindex $columns 0]
    foreach column $columns {
        if {abs([lindex $positions $column] - $x) < abs([lindex $positions $best] - $x)} {
            set best $column
        }
    }
    return $best
}

# ------------------------------------------------------------------------------
# trim array order
# ------------------------------------------------------------------------------

# Each half of the row holds 31 base units and 15 switched units; the
# switched units sit at even steps and their sequence is a palindrome, so
# every segment is centred on its half as well as on the row.
proc nq_trim_layout::trim_order {} {
    set half     [lrepeat 46 tapb]
    set sequence {s0 s1 s2 s3 s4 s5 s6 sb1 s6 s5 s4 s3 s2 s1 s0}
    for {set k 0} {$k < 15} {incr k} {
        set step [expr {int(floor(($k + 0.5) * 46 / 15.0 + 0.5))}]
        lset half [expr {$step - 1}] [lindex $sequence $k]
    }

    set order [lrepeat 95 {}]
    lset order 0  vss
    lset order 47 sb0
    lset order 94 vss
    for {set step 1} {$step <= 46} {incr step} {
        lset order [expr {47 - $step}] [lindex $half [expr {$step - 1}]]
        lset order [expr {47 + $step}] [lindex $half [expr {$step - 1}]]
    }
    return $order
}

# ------------------------------------------------------------------------------
# nq_bridge_trim
# ------------------------------------------------------------------------------

proc nq_trim_layout::trim_bridge {{cell nq_bridge_trim}} {
    set saved_units [lindex [units] 0]
    set saved_snap  [snap]
    units internal
    snap internal
    cellname create $cell
    load $cell
    box values 0 0 0 0

    # outline
    set width  144.5
    set height 109.0

    # trim array geometry
    # The array's lower end is fixed; a longer unit lifts its upper end.
    set unit_length  84.0
    set lift         [expr {$unit_length - 81.3}]
    set array_x      43.0
    set array_y      [expr {59.38 + $lift / 2.0}]
    set strip_pitch  0.83
    set pad_top_low  [expr {99.975 + $lift}]
    set pad_top_high [expr {102.08 + $lift}]
    set pad_bot_low  16.68
    set pad_bot_high 18.785
    set strap_y      [expr {101.05 + $lift}]
    set ring_left    3.135
    set ring_right   82.865

    # bus rows under the array
    array set bus_y {
        tapb 14.6  s0 13.8  s1 13.0  s2 12.2  s3 11.4
        s4   10.6  s5 9.8   s6 9.0   sb1 8.2  sb0 7.4
    }

    # switch row
    set ring_floor 0.65
    set rail_y     2.45
    set gate_y     1.275

    # right column
    set spine_x     84.2
    set lo_p_x      85.4
    set rf_p_x      142.0
    set cap_left_x  98.73
    set cap_right_x 128.59
    set cap_upper_y 92.8
    set cap_lower_y 67.9
    set gap_x       113.66
    set top_drop_x  112.46
    set tapb_drop_x 114.86
    set ratio_x     97.0
    set ratio_y     33.0
    set ratio_pitch 3.33
    set top_run_y   50.0
    set tapa_run_y  48.5
    set outer_run_y 105.5
    set inner_run_y 106.5
    set tab_offset  5.04

    # pins on the top edge, mirrored about the centre line
    set lo_p_pin 20.0
    set lo_n_pin 30.0
    set rf_n_pin [expr {$width - $lo_n_pin}]
    set rf_p_pin [expr {$width - $lo_p_pin}]
    set top_pin  2.4

    # --------------------------------------------------------------------------
    # trim array
    # --------------------------------------------------------------------------

    set array [create_device sky130_fd_pr__res_high_po_0p35 \
            [list l $unit_length nx 95 guard 1 viagl 100 viagr 100] $array_x $array_y]
    place_device $array $array_x $array_y

    set order [trim_order]
    set strip_x {}
    for {set i 0} {$i < 95} {incr i} {
        lappend strip_x [expr {$array_x + ($i - 47) * $strip_pitch}]
    }
    set first_x [lindex $strip_x 1]
    set last_x  [lindex $strip_x 93]

    # The ring sides carry vss on metal1, so the top strap leaves the ring on
    # metal2.
    rect metal1 [expr {$first_x - 0.125}] [expr {$strap_y - 0.65}] [expr {$last_x + 0.125}] [expr {$strap_y + 0.65}]
    via1 $first_x $strap_y
    via1 $last_x  $strap_y
    hwire metal2 $strap_y $top_pin $first_x 0.3
    hwire metal2 $strap_y $last_x [expr {$spine_x + 0.15}] 0.3

    # dummies to the ring
    foreach {low high} [list $pad_top_low $pad_top_high $pad_bot_low $pad_bot_high] {
        rect metal1 [expr {$ring_left + 0.2}] $low [expr {[lindex $strip_x 0] - 0.1}] $high
        rect metal1 [expr {[lindex $strip_x 94] + 0.1}] $low [expr {$ring_right - 0.2}] $high
    }

    # buses
    foreach net [array names bus_y] {
        set east [expr {$last_x + 0.3}]
        if {$net eq "tapb"} {set east [expr {$tapb_drop_x + 0.15}]}
        hwire metal2 $bus_y($net) [expr {$first_x - 0.3}] $east 0.4
    }

    # drops to the buses
    for {set i 1} {$i <= 93} {incr i} {
        set x   [lindex $strip_x $i]
        set net [lindex $order $i]
        vwire metal1 $x [expr {$bus_y($net) - 0.16}] 17.5 0.26
        via1 $x $bus_y($net) v
    }

    # ring ties to the vss strap
    rect metal1 $ring_left 0 [expr {$ring_left + 0.23}] 17.0
    rect metal1 [expr {$ring_right - 0.23}] 0 $ring_right 17.0

    # --------------------------------------------------------------------------
    # switches
    # --------------------------------------------------------------------------

    # Base units stop at the top bus, so below it a base column is free
    # metal1 for a drain link to any other bus.
    set base_columns {}
    for {set i 1} {$i <= 93} {incr i} {
        if {[lindex $order $i] eq "tapb"} {lappend base_columns $i}
    }

    set switches {
        s0  th0 4 2
        s1  th1 4 2
        s2  th2 4 2
        s3  th3 4 2
        s4  th4 4 2
        s5  th5 4 2
        s6  th6 4 2
        sb1 b1  4 1
        sb0 b0  2 1
    }

    set slot 0
    set rail_west {}
    foreach {net gate finger_width fingers} $switches {
        set target [expr {8.0 + 6.0 * $slot}]
        incr slot

        # drain on the nearest base column
        set column  [nearest_column $base_columns $strip_x $target]
        set drain_x [lindex $strip_x $column]

        if {$fingers == 2} {
            set device [create_device sky130_fd_pr__nfet_01v8 \
                    [list w $finger_width l 0.15 nf 2 viagate 0 viagb 100] $drain_x 3.0]
            set centre_x $drain_x
            set sources  [list [expr {$centre_x - 0.48}] [expr {$centre_x + 0.48}]]
            set gate_x   [expr {$centre_x - 0.24}]
        } else {
            set device [create_device sky130_fd_pr__nfet_01v8 \
                    [list w $finger_width l 0.15 nf 1 topc 0 viagb 100] $drain_x 3.0]
            set centre_x [expr {$drain_x - 0.22}]
            set sources  [list [expr {$centre_x - 0.22}]]
            set gate_x   $centre_x
        }

        # ring bottom on the vss strap
        set centre_y [place_on_floor $device $centre_x [expr {$ring_floor - 0.15}]]

        # The two-finger generator contacts its gates at opposite ends; a poly
        # bar joins them at the bottom and the top contact is left without metal.
        if {$fingers == 2} {
            set bar_y [expr {$centre_y - $finger_width / 2.0}]
            rect poly   [expr {$centre_x - 0.405}] [expr {$bar_y - 0.44}] [expr {$centre_x + 0.315}] [expr {$bar_y - 0.11}]
            rect viali  [expr {$gate_x - 0.085}] [expr {$gate_y - 0.085}] [expr {$gate_x + 0.085}] [expr {$gate_y + 0.085}]
        }

        # gate to its pin
        via1 $gate_x $gate_y h
        vwire metal2 $gate_x 0 $gate_y 0.3
        pin $gate metal2 [expr {$gate_x - 0.15}] 0 [expr {$gate_x + 0.15}] 0.5

        # sources on the rail
        foreach source_x $sources {
            via1 $source_x $rail_y v
        }
        if {$rail_west eq ""} {set rail_west [expr {[lindex $sources 0] - 0.15}]}

        # drain to its bus
        set drain_top [expr {$ring_floor + 0.9 + $finger_width}]
        vwire metal1 $drain_x [expr {$drain_top - 0.3}] [expr {$bus_y($net) + 0.16}] 0.26
        via1 $drain_x $bus_y($net) v
    }

    # rail to the base bus, and the res pin
    set column [nearest_column $base_columns $strip_x [expr {8.0 + 6.0 * $slot}]]
    set res_x  [lindex $strip_x $column]
    hwire metal2 $rail_y $rail_west [expr {$res_x + 0.15}] 0.3
    via1 $res_x $rail_y v
    vwire metal1 $res_x $rail_y $bus_y(tapb) 0.26
    vwire metal2 $res_x 0 $rail_y 0.3
    pin res metal2 [expr {$res_x - 0.15}] 0 [expr {$res_x + 0.15}] 0.5

    # --------------------------------------------------------------------------
    # ratio arm
    # --------------------------------------------------------------------------

    # Strips left to right: dummy, R2, R1, R1, R2, dummy.
    set ratio [create_device sky130_fd_pr__res_high_po_2p85 \
            {l 21.625 nx 6 guard 1 viagl 100 viagr 100} $ratio_x $ratio_y]
    place_device $ratio $ratio_x $ratio_y

    set ratio_strip {}
    for {set i 0} {$i < 6} {incr i} {
        lappend ratio_strip [expr {$ratio_x + ($i - 2.5) * $ratio_pitch}]
    }

    # pad and ring edges of the generated arm
    set ratio_top_low  [expr {$ratio_y + 10.79}]
    set ratio_top_high [expr {$ratio_y + 12.835}]
    set ratio_bot_low  [expr {$ratio_y - 12.835}]
    set ratio_bot_high [expr {$ratio_y - 10.79}]
    set ratio_ring_left  [expr {$ratio_x - 10.43}]
    set ratio_ring_right [expr {$ratio_x + 10.43}]
    set pad_half 1.405

    # top into the first R1 strip
    set top_x [lindex $ratio_strip 2]
    via1 $top_x $top_run_y
    vwire metal1 $top_x [expr {$ratio_top_high - 0.5}] $top_run_y 0.5

    # tapa across the R2 and second R1 top ends
    set bridge_y [expr {$ratio_top_low + 0.46}]
    via1 [lindex $ratio_strip 1] $bridge_y
    via1 [lindex $ratio_strip 3] $bridge_y
    hwire metal2 $bridge_y [lindex $ratio_strip 1] [lindex $ratio_strip 3] 0.3
    vwire metal2 [lindex $ratio_strip 3] $bridge_y $tapa_run_y 0.3

    # series joints at the bottom
    rect metal1 [expr {[lindex $ratio_strip 2] + $pad_half - 0.1}] [expr {$ratio_bot_low + 0.2}] \
            [expr {[lindex $ratio_strip 3] - $pad_half + 0.1}] [expr {$ratio_bot_high - 0.2}]
    set joint_y [expr {$ratio_bot_low + 0.7}]
    via1 [lindex $ratio_strip 1] $joint_y
    via1 [lindex $ratio_strip 4] $joint_y
    hwire metal2 $joint_y [lindex $ratio_strip 1] [lindex $ratio_strip 4] 0.3

    # second R2 end and dummies to vss
    rect metal1 [expr {[lindex $ratio_strip 4] + $pad_half - 0.1}] [expr {$ratio_top_low + 0.2}] \
            [expr {[lindex $ratio_strip 5] - $pad_half + 0.1}] [expr {$ratio_top_high - 0.2}]
    foreach {low high} [list $ratio_top_low $ratio_top_high $ratio_bot_low $ratio_bot_high] {
        rect metal1 [expr {$ratio_ring_left + 0.2}] [expr {$low + 0.2}] \
                [expr {[lindex $ratio_strip 0] - $pad_half + 0.1}] [expr {$high - 0.2}]
        rect metal1 [expr {[lindex $ratio_strip 5] + $pad_half - 0.1}] [expr {$low + 0.2}] \
                [expr {$ratio_ring_right - 0.2}] [expr {$high - 0.2}]
    }
    rect metal1 $ratio_ring_left 0 [expr {$ratio_ring_left + 0.23}] [expr {$ratio_y - 12.0}]

    # --------------------------------------------------------------------------
    # port couplings
    # --------------------------------------------------------------------------

    # The left column is mirrored so that every top plate faces the middle
    # gap and every bottom plate contact faces outwards.
    # slot, top plate, bottom plate
    set caps {
        upper_left  tapa lo_n
        lower_left  top  lo_p
        upper_right tapa rf_n
        lower_right tapb rf_p
    }
    foreach {slot plate port} $caps {
        set x [expr {[string match *left $slot] ? $cap_left_x : $cap_right_x}]
        set y [expr {[string match upper* $slot] ? $cap_upper_y : $cap_lower_y}]
        set device [create_device sky130_fd_pr__cap_mim_m3_1 {w 22 l 22} $x $y]
        if {[string match *left $slot]} {
            select cell $device
            sideways
            select clear
        }
        place_device $device $x $y
    }

    # top plate tongues; the upper pair shares tapa
    set left_plate_edge  [expr {$cap_left_x + 11.535 - 0.3}]
    set right_plate_edge [expr {$cap_right_x - 11.535 + 0.3}]
    rect metal4 $left_plate_edge [expr {$cap_upper_y - 1.0}] $right_plate_edge [expr {$cap_upper_y + 1.0}]
    rect metal4 $left_plate_edge [expr {$cap_lower_y - 1.0}] [expr {$top_drop_x + 0.3}] [expr {$cap_lower_y + 1.0}]
    rect metal4 [expr {$tapb_drop_x - 0.3}] [expr {$cap_lower_y - 1.0}] $right_plate_edge [expr {$cap_lower_y + 1.0}]

    # drops to metal2 in the gap
    foreach {x y} [list $top_drop_x $cap_lower_y $gap_x $cap_upper_y $tapb_drop_x $cap_lower_y] {
        rect metal3 [expr {$x - 0.3}] [expr {$y - 0.75}] [expr {$x + 0.3}] [expr {$y + 0.65}]
        via3 $x [expr {$y + 0.3}]
        via2 $x [expr {$y - 0.45}]
    }

    # top: gap, spine and array strap
    vwire metal2 $top_drop_x [expr {$top_run_y - 0.15}] [expr {$cap_lower_y - 0.45}] 0.3
    hwire metal2 $top_run_y $spine_x [expr {$top_drop_x + 0.15}] 0.3
    vwire metal2 $spine_x [expr {$top_run_y - 0.15}] [expr {$strap_y + 0.15}] 0.3

    # tapa: gap to the ratio arm
    vwire metal2 $gap_x [expr {$tapa_run_y - 0.15}] [expr {$cap_upper_y - 0.45}] 0.3
    hwire metal2 $tapa_run_y [expr {[lindex $ratio_strip 3] - 0.15}] [expr {$gap_x + 0.15}] 0.3

    # tapb: gap to the base bus
    vwire metal2 $tapb_drop_x [expr {$bus_y(tapb) - 0.2}] [expr {$cap_lower_y - 0.45}] 0.3

    # bottom plate tabs
    set lower_tab_y $cap_lower_y
    rect metal3 [expr {$lo_p_x - 0.26}] [expr {$lower_tab_y - 0.4}] [expr {$cap_left_x - 11.8}] [expr {$lower_tab_y + 0.4}]
    via2 $lo_p_x $lower_tab_y
    rect metal3 [expr {$cap_right_x + 11.8}] [expr {$lower_tab_y - 0.4}] [expr {$rf_p_x + 0.26}] [expr {$lower_tab_y + 0.4}]
    via2 $rf_p_x $lower_tab_y

    set upper_tab_y [expr {$cap_upper_y + 11.9}]
    set lo_n_tab_x  [expr {$gap_x - $tab_offset}]
    set rf_n_tab_x  [expr {$gap_x + $tab_offset}]
    foreach x [list $lo_n_tab_x $rf_n_tab_x] {
        rect metal3 [expr {$x - 0.26}] [expr {$cap_upper_y + 11.1}] [expr {$x + 0.26}] [expr {$upper_tab_y + 0.26}]
        via2 $x $upper_tab_y
    }

    # port routes to the top edge
    foreach {tab_x tab_y run_y pin_x} [list \
            $lo_p_x     $lower_tab_y $outer_run_y $lo_p_pin \
            $rf_p_x     $lower_tab_y $outer_run_y $rf_p_pin \
            $lo_n_tab_x $upper_tab_y $inner_run_y $lo_n_pin \
            $rf_n_tab_x $upper_tab_y $inner_run_y $rf_n_pin] {
        set side [expr {$pin_x > $tab_x ? 1 : -1}]
        vwire metal2 $tab_x $tab_y [expr {$run_y + 0.15}] 0.3
        hwire metal2 $run_y [expr {$pin_x + 0.2 * $side}] [expr {$tab_x - 0.15 * $side}] 0.3
        vwire metal2 $pin_x $run_y $height 0.4
    }

    foreach {name x} [list lo_p $lo_p_pin lo_n $lo_n_pin rf_n $rf_n_pin rf_p $rf_p_pin] {
        pin $name metal2 [expr {$x - 0.2}] [expr {$height - 0.5}] [expr {$x + 0.2}] $height
    }

    # --------------------------------------------------------------------------
    # supplies and edge pins
    # --------------------------------------------------------------------------

    vwire metal2 $top_pin 0 [expr {$strap_y + 0.15}] 0.3
    pin top metal2 [expr {$top_pin - 0.15}] 0 [expr {$top_pin + 0.15}] 0.5
    pin vss metal1 0 0 $width 0.9

    # outline for the assembly
    box values 0 0 [unit $width] [unit $height]
    property FIXED_BBOX "0 0 [unit $width] [unit $height]"
    select clear

    snap  $saved_snap
    units $saved_units
}
