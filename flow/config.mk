# =============================================================================
# config.mk  --  OpenROAD flow settings of the SAR logic
# =============================================================================
# FLOW_ROOT is the project's flow/ folder, set by run_flow.py.

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export DESIGN_NAME        = sar_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_ROOT)/../rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_ROOT)/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The kit has no library at 0 or 70 C. ss at 100 C was slower than ss at
# -40 C, and ff at -40 C faster than ff at 100 C, on the routed logic.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
export DIE_AREA       = 0 0 80 80
export CORE_AREA      = 10 10 70 70
export IO_CONSTRAINTS = $(FLOW_ROOT)/pins.tcl
export PLACE_DENSITY  = 0.5

# -----------------------------------------------------------------------------
# Timing repair
# -----------------------------------------------------------------------------
# The tree is built before the SDC is read again and timing is repaired, so
# that the repair sees propagated clocks at both corners.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_ROOT)/post_cts.tcl
export KHUSAR_SDC             = $(SDC_FILE)
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.25
