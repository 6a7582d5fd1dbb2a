export DESIGN_NAME = aubclk_ctrl
export PLATFORM = sky130hd

# VERILOG_FILES comes from the run script, which takes the logic's source list
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/aubclk_ctrl.sdc
export CTRL_SDC = $(SDC_FILE)

# the kit's fa and ha ripple adders left the count comparison short of setup at the slow corner,
# so ABC maps the adders with the rest of the logic
export ADDER_MAP_FILE :=

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# repair at both sign-off corners
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# the stock repair after the tree runs on budgets from before it, so repair runs again in POST_CTS_TCL
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl
