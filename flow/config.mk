FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# DESIGN
export PLATFORM = asap7
export DESIGN_NAME = cestrel_ctrl
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)cestrel_ctrl.sdc

# CORNERS
# The platform's default corner is the fast one, so synthesis is pointed at the slow one.
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# FLOORPLAN AND PLACEMENT
# Detailed routing takes most of the run in two full passes of about 2 minutes each. Lower
# utilisation, one site of cell padding, a power grid without M2 rails and M5 as the top layer did
# not shorten it, and two of the padded runs ended on a few stubborn violations that took minutes more.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.5

# ROUTING
# The detailed router takes the pin access points that global routing has already found,
# which saves a second pin access analysis of about 48 s.
export OR_SEED = 1
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -no_pin_access

# REPORTS
# The flow's own stage metrics are left out, because the flow bench times the result itself.
export SKIP_REPORT_METRICS = 1
