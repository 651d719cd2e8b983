# rx_logic through the stock flow on sky130hd

export KOSRIN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KOSRIN_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_logic
export DESIGN_NICKNAME = kosrin
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(KOSRIN_ROOT)/,$(shell cat $(KOSRIN_ROOT)/rtl/files.f))
export SDC_FILE = $(KOSRIN_ROOT)/flow/rx_logic.sdc

# The platform's adder map builds every add from full-adder cells, whose carry takes
# 0.7 to 0.9 ns at the slow library; Yosys's own mapping read 0.75 to 1.4 ns better
export ADDER_MAP_FILE :=

# The flow deletes SDC_FILE after floorplan, so the post-tree script reads it by its own name
export KOSRIN_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KOSRIN_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KOSRIN_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Drive-0 cells and the slowest drive-1 ORs and majority gates took 0.6 to 1.1 ns each on the
# worst paths at the slow library, where the repair after the tree left them unsized. Every
# majority gate took 0.65 ns in a carry, and a four-input mux 1.1 ns, against about 0.3 ns for
# the AOI gates that ABC takes in their place. A flop with a set took 1.3 to 1.4 ns from its
# clock against 0.8 ns for one with a reset, so none is used: a register that resets to 1 is a
# reset flop between two inverters, which synthesis builds where the set flops are refused.
export DONT_USE_CELLS = \
    sky130_fd_sc_hd__a2111oi_0 sky130_fd_sc_hd__a21boi_0 sky130_fd_sc_hd__and2_0 \
    sky130_fd_sc_hd__o21ai_0 sky130_fd_sc_hd__o311ai_0 sky130_fd_sc_hd__or2_0 \
    sky130_fd_sc_hd__or3_1 sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__a2111o_1 \
    sky130_fd_sc_hd__maj3_1 sky130_fd_sc_hd__maj3_2 sky130_fd_sc_hd__maj3_4 \
    sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 sky130_fd_sc_hd__mux4_4 \
    sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
    sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# floorplan and placement. With today's slack the floorplan's timing repair runs for
# thousands of moves, so it only takes out the synthesis buffers.
export REMOVE_ABC_BUFFERS = 1
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.35
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export GPL_TIMING_DRIVEN = 1

# timing repair once the tree is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KOSRIN_ROOT)/flow/post_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export KOSRIN_REPAIR_ITERATIONS = 400

# routing
export FASTROUTE_TCL = $(KOSRIN_ROOT)/flow/fastroute.tcl
export PRE_GLOBAL_ROUTE_TCL = $(KOSRIN_ROOT)/flow/global_route_pre.tcl
export KOSRIN_ANTENNA_MARGIN = 60
export PRE_DETAIL_ROUTE_TCL = $(KOSRIN_ROOT)/flow/detail_route_pre.tcl
export DETAILED_ROUTE_END_ITERATION = 20

# per-corner slack, derates and counts for the flow bench
export POST_FINAL_REPORT_TCL = $(KOSRIN_ROOT)/flow/final_report.tcl
