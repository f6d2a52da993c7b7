# pll_ctrl with mash3 through the stock ASAP7 flow (the flow bench, bench/flow.py)
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM           = asap7
export DESIGN_NAME        = pll_ctrl
export DESIGN_NICKNAME    = bedframe_pll_ctrl
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE           = $(FLOW_DIR)/pll_ctrl.sdc

# the setup slack after global route's repair, which the flow bench reads before detailed routing
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/grt_slack.tcl

# The kit's full-adder cells would chain every adder into a ripple that abc cannot restructure, and
# the modulator's first stage then misses the 1.34 ns fdiv cycle, so adders are left to abc.
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair and reports at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# The flow repairs hold at both corners but judges it one corner a session apart from sign-off, so it
# repairs to a small margin.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.60
