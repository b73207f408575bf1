export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit ships no Liberty at 1.62 V or 1.98 V. ss at 1.60 V and 100 C is slower than the slowest
# supply and temperature, and ff at 1.95 V and -40 C is the fastest view, 30 mV short of 1.98 V.
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.6

# the SDC's fanout limit binds the clock tree too
export CTS_CLUSTER_SIZE = 10

export OR_SEED = 1
export NUM_CORES = 2
