export DESIGN_NAME     = tick_ctrl
export DESIGN_NICKNAME = tick_ctrl
export PLATFORM        = sky130hd

# The flow script passes a copy of the RTL taken at its start, so that an edit made during
# the run cannot reach a later step.
TICK_RTL ?= $(TICK_ROOT)/rtl/tick_ctrl.sv

export VERILOG_FILES      = $(TICK_RTL)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = N $(TICK_RING_STAGES)
export SDC_FILE           = $(TICK_ROOT)/flow/constraint.sdc

# The kit's full-adder map builds ripple chains about 1.5 times slower than ABC's own adders
# on the loop's sums, so it is left out.
export ADDER_MAP_FILE :=

# CORNERS
SC_HD_LIB_DIR  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
# The grid's last met4 strap can land on the core edge, where its via stack puts met3 within
# 0.22 um of the met3 pins (0.8 um deep) on the east side. A 2 um margin keeps the pins clear.
export CORE_UTILIZATION = 50
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.62

# TIMING REPAIR
# Placement parasitics read about 1 ns more slack at the slow corner than the routed ones
# (0.64 ns after the tree's repair against -0.32 ns routed), so setup is repaired to 1.3 ns.
# The tree's repair takes every endpoint under that margin (post_cts.tcl), and the one at
# floorplan only the worst 5%.
# The repair after the clock tree runs in post_cts.tcl, with the SDC read again over the built
# tree. The flow has unset SDC_FILE by then, so the path is passed under a name of its own.
export SETUP_SLACK_MARGIN     = 1.3
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 5
export SKIP_LAST_GASP         = 1
export SKIP_GATE_CLONING      = 1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TICK_ROOT)/flow/post_cts.tcl
export TICK_SDC               = $(SDC_FILE)

# ROUTING
export FASTROUTE_TCL = $(TICK_ROOT)/flow/fastroute.tcl

# Repair after global routing is left out. The tree's repair has already run on placement
# parasitics, and another pass on the same misses took over five minutes.
export SKIP_INCREMENTAL_REPAIR = 1

# REPORTS
# The bench reads only its own timing report, the router's violations and the DRC count.
export SKIP_REPORT_METRICS = 1

# Pin access is found by the detailed router, which does it again from scratch. Done here
# as well, it cost about 450 s of CPU in every run. The same hook gives the antenna repair of
# global routing a margin, so that the detailed router runs once.
export PRE_GLOBAL_ROUTE_TCL = $(TICK_ROOT)/flow/pre_global_route.tcl

# Ten iterations bound the router's time on violations it cannot clear, and any that remain
# are counted in the violations figure. One access point for each pin in place of three cut
# the router's pin access from about 450 s to 110 s.
export DETAILED_ROUTE_ARGS = -droute_end_iter 10 -min_access_points 1 -verbose 1
export PRE_DETAIL_ROUTE_TCL = $(TICK_ROOT)/flow/pre_detail_route.tcl
