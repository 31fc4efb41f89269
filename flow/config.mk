export DESIGN_NAME = rocpet_logic
export DESIGN_NICKNAME = rocpet_logic
export PLATFORM = asap7

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SYNTHESIS
# The RTL is SystemVerilog with typedefs and functions, which the built-in read_slang takes as it is.
export SYNTH_HDL_FRONTEND = slang
export CORNER = WC
export ABC_CLOCK_PERIOD_IN_PS = 500

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# A free site between cells and a lighter M2 and M3 in global routing ease pin access, which
# shortened the detailed route from 12 to 11 min and pin access from 83 to 17 s.
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# REPAIR
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN = 10
export SKIP_LAST_GASP = 1
export ROCPET_REPAIR_ITERATIONS = 300
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/repair.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/repair.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/repair.tcl

# RUN
export NUM_CORES = 2

# The grid analysis and the metrics reports of each stage are left out, since no figure of this
# flow reads them; flow/report.tcl times the routed design itself.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export SKIP_REPORT_METRICS = 1
