# ----------------------------------------------------------------------------
# config.mk    ORFS asap7 configuration of kitspan_ctrl
# ----------------------------------------------------------------------------
KITSPAN_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM           = asap7
export DESIGN_NAME        = kitspan_ctrl
export DESIGN_NICKNAME    = kitspan_ctrl

export VERILOG_FILES      = $(KITSPAN_FLOW)/../rtl/kitspan_ctrl.sv
export SDC_FILE           = $(KITSPAN_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# The platform's default corner is the fast one, so synthesis is pointed at
# the slow library and repair sees both.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# floorplan and placement
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.45

# repair (ps)
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

export OR_SEED            = 1

# The stage reports are skipped to save run time, since the bench's own STA
# on the routed design replaces them.
export SKIP_REPORT_METRICS = 1
