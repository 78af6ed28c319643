# Conversion control on sky130hd

THERM_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
THERM_ROOT := $(patsubst %/,%,$(dir $(THERM_FLOW_DIR)))
THERM_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = therm_ctrl
export DESIGN_NICKNAME = therm_ctrl
export PLATFORM = sky130hd

# Read the SystemVerilog source
export VERILOG_FILES = $(THERM_ROOT)/rtl/therm_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(THERM_FLOW_DIR)/constraint.sdc

# ABC would otherwise take the period from the first -period in the SDC,
# which is a Tcl variable there. Give it the oscillator period in ps.
export ABC_CLOCK_PERIOD_IN_PS = 250000

# Repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(THERM_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(THERM_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

# The stock CTS repair sees one corner only. Skip it and repair both
# corners in the post-CTS hook, which reads the SDC under its own name
# because SDC_FILE is unset in that stage.
export SKIP_CTS_REPAIR_TIMING = 1
export THERM_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(THERM_FLOW_DIR)/post_cts.tcl

# Pad the tie cells before every legalisation
export PRE_DETAIL_PLACE_TCL = $(THERM_FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(THERM_FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(THERM_FLOW_DIR)/padding.tcl
