# ORFS configuration of the trim search on sky130hd; flow/run.py sets LOGIC_DIR and FLOW_DIR
export DESIGN_NAME = trim_search
export DESIGN_NICKNAME = trim_search
export PLATFORM = sky130hd

# every RTL source of the logic, its benches and co-simulation wrapper aside
export VERILOG_FILES = $(sort $(shell find $(LOGIC_DIR) \( -path $(LOGIC_DIR)/bench -o -path $(LOGIC_DIR)/cosim \) -prune \
	-o -type f \( -name '*.sv' -o -name '*.v' \) -print))
# Yosys's read_verilog defines SYNTHESIS of itself, and ORFS gives it to slang, but the clock gate's
# `ifdef SYNTHESIS should not rest on the choice of frontend.
export VERILOG_DEFINES = -D SYNTHESIS
export SDC_FILE = $(FLOW_DIR)/trim_search.sdc
export TRIM_SEARCH_SDC = $(FLOW_DIR)/trim_search.sdc

# timing at the slow and fast ends of the detector's supply and temperature
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export TIMING_SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export TIMING_FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib

# The routed design is timed at all four, but the flow repairs at one of each pair. At 1.6 V the cells
# are slower cold than hot, so setup binds at ss_n40C_1v60 (1.8 ns of slack against 2.9 ns at
# ss_100C_1v60), and the shortest paths are a little faster hot at 1.95 V, so hold binds at ff_100C_1v95.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# The logic leaks on the always-on supply while the detector sleeps. Half-adder cells, port buffers and a
# tree of clkbuf_16 with dummy loads added an eighth of its leakage, and the timing does not need them.
export ADDER_MAP_FILE =
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list sky130_fd_sc_hd__clkbuf_4 -dont_use_dummy_load

# The stock flow repairs after the tree with the SDC of the placed design; post_cts.tcl reads ours again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
