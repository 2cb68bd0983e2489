# ==============================================================================
# config.mk  trim decoder through the sky130hd flow
# ==============================================================================

DECODER_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(abspath $(DECODER_FLOW)/../..)
CELL_LIBS    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = nq_trim_decode
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/nq_trim_decode.sv
export SDC_FILE           = $(DECODER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power grid's met4 and met5 straps repeat every 27 um, so the core is
# made wide enough to hold one of each.
export DIE_AREA      = 0 0 40 40
export CORE_AREA     = 5.52 5.44 34.5 35.36
export PLACE_DENSITY = 0.5

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export OR_SEED   = 1
export NUM_CORES = 1
