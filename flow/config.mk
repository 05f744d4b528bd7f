# ctrl through ORFS on sky130hd (flow/flow.tcl sets LAZOR_ROOT and WORK_HOME)
export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(LAZOR_ROOT)/rtl/*.sv))
export SDC_FILE      = $(LAZOR_ROOT)/flow/constraint.sdc

# Yosys' own adders, not the full-adder cells: a ripple of fa_2 took 10 ns at the slow corner
export ADDER_MAP_FILE :=

# floorplan
export CORE_UTILIZATION = 30
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45

# A site either side of every cell leaves the detailed router fewer violations to mend (204
# against 521 after its second iteration)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The stock flow repairs only the corners that it is given, so it gets the two that we time.
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

export TNS_END_PERCENT = 100

# The SDC is read again once the tree is built, so that the register port counts from its mean
# arrival, and the repair after the tree runs there.
export SKIP_CTS_REPAIR_TIMING = 1
export LAZOR_SDC    = $(SDC_FILE)
export POST_CTS_TCL = $(LAZOR_ROOT)/flow/post_cts.tcl

# Pin access with one access point a pin: the stock search took 232 s of the global route's
# 252 s and as long again in the detailed route. The detailed route keeps its own pin access,
# because the antenna repair's diodes have none from the global route.
export PRE_GLOBAL_ROUTE_TCL = $(LAZOR_ROOT)/flow/pre_global_route.tcl
export DETAILED_ROUTE_ARGS  = -min_access_points 1 -drc_report_iter_step 5 -verbose 1
