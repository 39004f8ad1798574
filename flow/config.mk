FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs only the corners it is given: slow is ss at 1.60 V and 100 C, fast is ff
# at 1.95 V and -40 C. The kit's ss at 1.60 V and -40 C is slower still and is not timed
# (signoff/pending).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# At 20 % the core is too narrow for the met4 straps (PDN-0185).
export CORE_UTILIZATION = 5

# OUTPUT DELAY
# The selects and trst must settle within half a clk period of their edge, so the output
# ports get no buffers of their own.
export DONT_BUFFER_PORTS = 1

# HOOKS
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/restore_clock.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl

# PORT STAGE
# The registers on the port paths are clocked from the clk port, not from the tree
# (flow/port_stage.tcl). Timing is repaired once they are back on the port, and repair aims
# for 0.1 ns of setup slack, which sizes up the msel0 gate.
export PRE_CTS_TCL = $(FLOW_DIR)/port_stage.tcl
export POST_CTS_TCL = $(FLOW_DIR)/port_stage_join.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SETUP_SLACK_MARGIN = 0.1
