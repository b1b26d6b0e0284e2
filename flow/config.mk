export DESIGN_NAME = pawl_chop_clock
export DESIGN_NICKNAME = pawl_chop_clock
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/pawl_chop_clock.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/pawl_chop_clock.sdc

# repair at both ends of the supply and temperature range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# nine registers and a few gates
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.5 34.0
export PLACE_DENSITY = 0.6
export PDN_TCL = $(PROJECT_ROOT)/flow/pdn.tcl

# no clock tree: clk drives only its two gates, and a tree ahead of them would run at clk's rate with
# chopping off; the divider's stages drive one or two clock pins each, and built as trees the tree
# builder balanced count4's latency against clk with some 800 delay buffers
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets divider_clock
export NUM_CORES = 2
