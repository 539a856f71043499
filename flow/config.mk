# rx_top (16 lanes) through the stock OpenROAD flow on sky130hd.
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=...   (benches/flow.py does this)
# Corners: the flow repairs slow and fast at once; sign-off times each alone (flow/sta_corner.tcl).
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = rx_top
export DESIGN_NICKNAME = rx_top
export PLATFORM        = sky130hd

# rx_pkg first: the other files import it
export VERILOG_FILES = $(RTL_DIR)/rx_pkg.sv $(RTL_DIR)/retime_2to1.sv $(RTL_DIR)/prbs7_chk.sv \
                       $(RTL_DIR)/dll_ctrl.sv $(RTL_DIR)/deskew.sv $(RTL_DIR)/train_seq.sv \
                       $(RTL_DIR)/regs.sv $(RTL_DIR)/rx_top.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = LANES 16
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
# the flow unsets SDC_FILE before CTS; flow/post_cts.tcl reads the SDC again under this name
export RX_SDC   = $(FLOW_DIR)/constraint.sdc
# abc maps for clk250's 4 ns (the -period sed of the stock flow would read "4" as 4 ps)
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Liberty corners as sign-off times them: slow ss 100 C 1.60 V, fast ff -40 C 1.95 V.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Synthesis maps against the slow corner, where the setup paths are timed; the platform names the
# typical Liberty (LIB_FILES), which only synthesis reads once CORNERS is set.
override export LIB_FILES = $(SLOW_LIB_FILES)
# Adders left to abc rather than mapped to the kit's ha/fa cells, whose ripple chains set the
# dll_ctrl lock-window path on the second run (slow setup slack -3.5 ns after the tree).
export ADDER_MAP_FILE :=

# Floorplan and placement: a register-heavy block of small flops; 45 % leaves room for hold buffers.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
# Routability-driven global placement took 2400 of its 2800 iterations (8 of the flow's CPU
# minutes) on the first run; at 45 % the block routes without it.
export GPL_ROUTABILITY_DRIVEN = 0

# Repair: hold with 50 ps to spare over both corners, so that each corner alone stays >= 0.
# The tree is built first, then the SDC is read again (port budgets count from the tree's mean
# arrival) and timing is repaired in flow/post_cts.tcl.
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.0
# The last-gasp setup pass: with the slow paths pipelined in the RTL, what is left short (the word
# register's 17-way select from the history, clk250 to clk125 in one clk250 period) is within a
# few hundred ps, where its sizing helps (on the first run of that RTL the repair stopped at -0.09
# ns after the tree and -0.23 ns after global routing without it).
export SKIP_LAST_GASP         = 0
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Clock trees: clk125's tree (about 4,300 sinks) is the longest and sets the others' length once
# flow/post_cts.tcl balances them, so it is built as short as the builder allows. Measured on the
# first run's placement at the slow corner (mean arrival over clk125's registers): default settings
# 2.54 ns; clusters of up to 30 sinks within 100 um 2.36 ns; with a buf_16 root 2.28 ns; a buffer
# every 100 um or 50 um along the wires 3.04 and 3.13 ns (more stages, each slower than the wire it
# splits); balanced levels no change.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 30 \
                  -sink_clustering_max_diameter 100 -root_buf sky130_fd_sc_hd__buf_16

export NUM_CORES ?= 4
