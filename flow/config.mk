export PLATFORM    = asap7
export DESIGN_NAME = beaclk_ctrl

# The bench passes the sources in the top Makefile's order, package first.
export VERILOG_FILES          = $(BEACLK_RTL)
export SYNTH_HDL_FRONTEND     = slang
export SYNTH_CANONICALIZE_TCL = $(BEACLK_ROOT)/flow/canonicalize.tcl
export SDC_FILE               = $(BEACLK_ROOT)/rtl/beaclk_ctrl.sdc

# CORNERS
# Synthesis maps onto the slow libraries. Repair sees both corners through
# CORNERS, since the flow otherwise times only the libraries of CORNER.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# Repair aims past zero, since the bench times each corner alone with a 5 % derate.
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# The fastest clock, clk_mod at 1460 MHz.
export ABC_CLOCK_PERIOD_IN_PS = 685

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# One thread, so that the routed result and its slack repeat from run to run.
export NUM_CORES = 1
