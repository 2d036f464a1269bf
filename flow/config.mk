# ------------------------------------------------------------------
# config.mk  mdll_logic on asap7 in the stock flow
# ------------------------------------------------------------------

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# ------------------------------------------------------------------
# Design
# ------------------------------------------------------------------
export PLATFORM           = asap7
export DESIGN_NAME        = mdll_logic
export DESIGN_NICKNAME    = mdll_logic
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ASAP7_USE_VT       = LVT

# The flow's sed would read the first -period as a Tcl variable name, so
# ABC is given divout's period, the faster clock, here.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# ------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------
# Repair after the clock tree moves to post_cts.tcl, which sources the
# project's SDC again with propagated clocks, so that the repair works on
# the constraints that the final timing reads. Margins are in ps.
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export MDLL_SDC               = $(SDC_FILE)
