# ==============================================================================
# nq_core.tcl  discriminator core: blocks, channels and supplies
# ==============================================================================

set layout_dir [file dirname [file normalize [info script]]]
set out_dir    [lindex $argv end]
if {$out_dir eq "" || [string match *.tcl $out_dir]} {
    set out_dir build/layout
}
file mkdir $out_dir

source $layout_dir/common.tcl
source $layout_dir/trim_bridge.tcl
source $layout_dir/portamp.tcl
source $layout_dir/gilbert.tcl

namespace eval nq_core {
    namespace import ::nq_draw::*

    # block sizes, um
    variable bridge_width    144.5
    variable bridge_height   109.0
    variable amp_width        65.0
    variable amp_height       93.0
    variable gilbert_width    80.0
    variable gilbert_height   80.0

    # pin offsets from each block's lower-left corner, um
    variable bridge_pins {
        top 2.40  th0 7.90  th1 14.54  th2 19.52  th3 25.33  th4 31.97
        th5 37.78  th6 43.59  b1 50.25  b0 56.06  res 61.26
    }
    variable bridge_lo_p   20.0
    variable bridge_lo_n   30.0
    variable amp_inp       33.40
    variable amp_inn       34.20
    variable amp_outp      43.35
    variable amp_outn      52.80
    variable amp_vbn_y     46.50
    variable gilbert_lo_n   9.2
    variable gilbert_lo_p  26.5
    variable gilbert_outp  36.8
    variable gilbert_outn  43.2
    variable gilbert_vbn_y  4.52
    variable gilbert_tail_y 5.4

    # floorplan, um
    variable left          8.0
    variable amp_inset     2.0
    variable input_gap     8.0
    variable output_gap    8.0
}

# ------------------------------------------------------------------------------
# Channel routes
# ------------------------------------------------------------------------------

# A net from a pin on one block's top edge to a pin on the next block's bottom
# edge: up on met2, across on met3 at its own track, up on met2.
proc nq_core::jog {x_from y_from x_to y_to track net} {
    vwire metal2 $x_from $y_from $track 0.3
    via2 $x_from $track
    hwire metal3 $track $x_from $x_to 0.4
    label $net c metal3
    via2 $x_to $track
    vwire metal2 $x_to $track $y_to 0.3
}

# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------

proc nq_core::draw {} {
    variable bridge_width
    variable bridge_height
    variable amp_width
    variable amp_height
    variable gilbert_width
    variable gilbert_height
    variable bridge_pins
    variable bridge_lo_p
    variable bridge_lo_n
    variable amp_inp
    variable amp_inn
    variable amp_outp
    variable amp_outn
    variable amp_vbn_y
    variable gilbert_lo_n
    variable gilbert_lo_p
    variable gilbert_outp
    variable gilbert_outn
    variable gilbert_vbn_y
    variable gilbert_tail_y
    variable left
    variable amp_inset
    variable input_gap
    variable output_gap

    # blocks
    nq_trim_layout::trim_bridge nq_bridge_trim
    nq_portamp_layout::portamp nq_portamp
    nq_layout::gilbert nq_gilbert

    units internal
    snap internal
    cellname create nq_core
    load nq_core

    # The core is symmetric about the bridge's centre line, so the two port
    # amplifiers are mirror images with mirror-image routes to the Gilbert cell.
    set centre    [expr {$left + $bridge_width / 2.0}]
    set amp_y     [expr {$bridge_height + $input_gap}]
    set lo_x      [expr {$left + $amp_inset}]
    set rf_x      [expr {2 * $centre - $lo_x - $amp_width}]
    set gilbert_x [expr {$centre - $gilbert_width / 2.0}]
    set gilbert_y [expr {$amp_y + $amp_height + $output_gap}]
    set top_y     [expr {$gilbert_y + $gilbert_height}]
    set right     [expr {$left + $bridge_width}]

    place nq_bridge_trim $left 0
    place nq_portamp $lo_x $amp_y
    place nq_portamp $rf_x $amp_y h
    place nq_gilbert $gilbert_x $gilbert_y

    # mirror of an x position about the centre line
    set mirror [list apply {{centre x} {expr {2 * $centre - $x}}} $centre]

    # bridge taps to the port amplifier inputs
    set tap_y   [expr {$bridge_height - 0.25}]
    set input_y [expr {$amp_y + 0.25}]
    set lower   [expr {$bridge_height + 3.0}]
    set upper   [expr {$bridge_height + 5.0}]
    foreach {from to track left_net right_net} [list \
            [expr {$left + $bridge_lo_p}] [expr {$lo_x + $amp_inp}] $lower lo_p rf_p \
            [expr {$left + $bridge_lo_n}] [expr {$lo_x + $amp_inn}] $upper lo_n rf_n] {
        jog $from $tap_y $to $input_y $track $left_net
        jog [{*}$mirror $from] $tap_y [{*}$mirror $to] $input_y $track $right_net
    }

    # port amplifier outputs to the Gilbert ports
    set output_y [expr {$amp_y + $amp_height - 0.25}]
    set port_y   [expr {$gilbert_y + 0.425}]
    set lower    [expr {$amp_y + $amp_height + 3.0}]
    set upper    [expr {$amp_y + $amp_height + 5.0}]
    foreach {from to track left_net right_net} [list \
            [expr {$lo_x + $amp_outp}] [expr {$gilbert_x + $gilbert_lo_p}] $lower lo_qp rf_qp \
            [expr {$lo_x + $amp_outn}] [expr {$gilbert_x + $gilbert_lo_n}] $upper lo_qn rf_qn] {
        jog $from $output_y $to $port_y $track $left_net
        jog [{*}$mirror $from] $output_y [{*}$mirror $to] $port_y $track $right_net
    }

    # Gilbert tail, named for the benches' probe
    set tail_x [expr {$gilbert_x + $gilbert_width / 2.0}]
    set tail_y [expr {$gilbert_y + $gilbert_tail_y}]
    rect metal1 [expr {$tail_x - 0.5}] [expr {$tail_y - 0.15}] [expr {$tail_x + 0.5}] [expr {$tail_y + 0.15}]
    label gilbert_tail c metal1

    # bias line
    # The right amplifier's vbn pin lands on the right edge after the mirror,
    # so one met3 track in the output channel brings it to the left trunk.
    set vbn_left   [expr {$left - 7.0}]
    set vbn_right  [expr {$right + 7.0}]
    set amp_vbn    [expr {$amp_y + $amp_vbn_y}]
    set vbn_track  [expr {$gilbert_y - 1.0}]
    set gilbert_vbn [expr {$gilbert_y + $gilbert_vbn_y}]
    hwire metal2 $amp_vbn $vbn_left [expr {$lo_x + 0.5}] 0.4
    hwire metal2 $amp_vbn [expr {$rf_x + $amp_width - 0.5}] $vbn_right 0.4
    vwire metal2 $vbn_left $amp_vbn $gilbert_vbn 0.4
    vwire metal2 $vbn_right $amp_vbn $vbn_track 0.4
    via2 $vbn_left $vbn_track
    via2 $vbn_right $vbn_track
    hwire metal3 $vbn_track $vbn_left $vbn_right 0.4
    hwire metal2 $gilbert_vbn $vbn_left [expr {$gilbert_x + 0.5}] 0.4

    # vss spine on the left, joined to every block's bottom strap
    set vss_x1 [expr {$left - 4.0}]
    set vss_x2 [expr {$left - 2.0}]
    rect metal1 $vss_x1 0 $vss_x2 [expr {$gilbert_y + 1.5}]
    rect metal1 $vss_x1 0 $left 0.9
    rect metal1 $vss_x1 $amp_y [expr {$rf_x + 0.5}] [expr {$amp_y + 1.0}]
    rect metal1 $vss_x1 $gilbert_y [expr {$gilbert_x + 0.5}] [expr {$gilbert_y + 1.5}]

    # vdd spine on the right, joined to every block's top strap
    set vdd_x1  [expr {$right + 2.0}]
    set vdd_x2  [expr {$right + 4.0}]
    set amp_top [expr {$amp_y + $amp_height}]
    rect metal1 $vdd_x1 [expr {$amp_top - 1.0}] $vdd_x2 $top_y
    rect metal1 [expr {$lo_x + $amp_width - 0.5}] [expr {$amp_top - 1.0}] $vdd_x2 $amp_top
    rect metal1 [expr {$gilbert_x + $gilbert_width - 0.5}] [expr {$top_y - 1.5}] $vdd_x2 $top_y

    # ports
    foreach {name offset} $bridge_pins {
        set x [expr {$left + $offset}]
        pin $name metal2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.5
    }
    pin vss metal1 $vss_x1 [expr {$amp_y + 10.0}] $vss_x2 [expr {$amp_y + 12.0}]
    pin vdd metal1 $vdd_x1 [expr {$top_y - 12.0}] $vdd_x2 [expr {$top_y - 10.0}]
    pin vbn metal2 [expr {$vbn_left - 0.2}] [expr {$amp_vbn + 10.0}] [expr {$vbn_left + 0.2}] [expr {$amp_vbn + 11.0}]
    set outp [expr {$gilbert_x + $gilbert_outp}]
    set outn [expr {$gilbert_x + $gilbert_outn}]
    pin gil_p metal2 [expr {$outp - 0.15}] [expr {$top_y - 0.5}] [expr {$outp + 0.15}] $top_y
    pin gil_n metal2 [expr {$outn - 0.15}] [expr {$top_y - 0.5}] [expr {$outn + 0.15}] $top_y

    select clear
    box values 0 0 [unit [expr {$vbn_right + 1.0}]] [unit $top_y]
    property FIXED_BBOX "0 0 [unit [expr {$vbn_right + 1.0}]] [unit $top_y]"
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

nq_core::draw
gds write $out_dir/nq_core.gds
quit -noprompt
