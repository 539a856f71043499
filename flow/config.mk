# rx_top through the stock OpenROAD flow's hierarchical mode on sky130hd (make flow-top): rx_lane is
# hardened once (flow/rx_lane/config.mk, BLOCKS) and placed seventeen times by its abstract (16 and
# the spare); rx_ctrl's logic, the repair mux, the read bus's OR and the three common clock trees
# are placed and routed at the top.
# Run with RX_TOP=rx_top on the command line (the lane's results go under the top's name).
export DESIGN_NAME     = rx_top
export DESIGN_NICKNAME = rx_top
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(RX_FLOW)/rx_top.sdc
export BLOCKS   = rx_lane
export VERILOG_TOP_PARAMS = LANES 16

# Two rows of lanes, nine and eight (230 um square, 20 um apart), facing a 150 um channel
# (flow/top_macros.tcl), each 40 um inside the core for the repair mux between the lanes' word pins
# and the word ports, and the core 40 um from the die's edge for the wires from the ports. With the
# lanes on the core's edge the mux had room only in the channel, each word went round its lane and
# back, and global placement diverged (GPL-0305, routability inflation +120 %).
export DIE_AREA     = 0 0 2310 770
export CORE_AREA    = 40 40 2270 730
export MACRO_PLACEMENT_TCL = $(RX_FLOW)/top_macros.tcl
export IO_CONSTRAINTS      = $(RX_FLOW)/top_io.tcl
export MACRO_PLACE_HALO    = 4 4
export PLACE_DENSITY       = 0.40
# No buffers at rx_top's ports: the lanes buffer their own pins, and a buffer placed in the channel
# took every analog and word wire of a lane round the lane and back (GRT-0116, build/flow-top).
export DONT_BUFFER_PORTS   = 1

# The lane's abstract views of the two corners come with its LEF (the stock flow's rule makes the
# LEF and a typical view, which CORNERS leaves unwritten); synthesis reads the slow one.
RX_LANE_RESULTS = $(WORK_HOME)/results/$(PLATFORM)/rx_top_rx_lane/$(or $(FLOW_VARIANT),base)
$(RX_LANE_RESULTS)/rx_lane_slow.lib $(RX_LANE_RESULTS)/rx_lane_fast.lib: $(RX_LANE_RESULTS)/rx_lane.lef
