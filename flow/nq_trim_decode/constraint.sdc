# ==============================================================================
# constraint.sdc  trim decoder timing
# ==============================================================================

current_design nq_trim_decode

# ------------------------------------------------------------------------------
# Virtual clock
# ------------------------------------------------------------------------------

# The code is written once at trim and then held, so no clock reaches the
# decoder. A virtual clock at 100 MHz with a fifth of it at each side still
# bounds the decode, and gives every path a setup and a hold check.
set period    10.0
set port_time [expr {0.2 * $period}]

create_clock -name trim -period $period

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay  -clock trim -max $port_time [all_inputs]
set_input_delay  -clock trim -min 0          [all_inputs]

# The segment lines run to the bridge's switch gates across the core.
set_load 0.05 [all_outputs]
set_output_delay -clock trim -max $port_time [all_outputs]
set_output_delay -clock trim -min 0          [all_outputs]

# ------------------------------------------------------------------------------
# Electrical limits
# ------------------------------------------------------------------------------

set_max_fanout     10  [current_design]
set_max_transition 1.5 [current_design]
