FLOW_SETUP := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SETUP)/../rtl/trim_search.sv $(FLOW_SETUP)/../rtl/trim_reg.sv
export SDC_FILE = $(FLOW_SETUP)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners
# At 1.6 V the library shows temperature inversion, so the flip-flops and
# inverters are slowest at -40 C. The fast corner is cold as well, where the
# flip-flops' clock-to-output delay is shortest.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 100 100
export CORE_AREA = 10.12 10.88 89.7 89.76
export PLACE_DENSITY = 0.4

# The dummy loads that CTS adds to balance the gated cal_clk leave a cell output without
# a net, on which the final report's image step stops and hangs. CTS runs without them.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

export OR_SEED = 20
export NUM_CORES = 2
