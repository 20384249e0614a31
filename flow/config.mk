FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM = asap7
export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = agrrx

# SOURCES
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
# Area mapping: 1% fewer cells and about 8% less detailed-routing CPU than
# delay mapping in trial runs, with +0.44 to +0.50 ns of setup slack left at
# the slow corner.
export ABC_AREA = 1
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export AGRRX_SDC = $(FLOW_DIR)/constraint.sdc

# LIBRARIES AND CORNERS
export ASAP7_USE_VT = LVT
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export PLACE_DENSITY = 0.55
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# Global placement neither timing- nor routability-driven: the word clock
# kept about a quarter of its period as setup slack without it, global
# placement took 0.6 of its CPU time and detailed routing stayed within 10%
# (trial runs in doc/design_notes.rst).
export GPL_TIMING_DRIVEN = 0
export GPL_ROUTABILITY_DRIVEN = 0

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 20
export SKIP_LAST_GASP = 1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# ROUTING
# The platform's own global-route script fixes the layer adjustment at 0.25.
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export ROUTING_LAYER_ADJUSTMENT = 0.35
export OR_SEED = 7

# FINISH
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
