export DESIGN_NAME = band_select
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/band_select.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's adder map builds every counter and comparator as a ripple chain of half
# adders, which cost 1.6 ns at the slow corner on the window-end path. ABC maps them instead.
export ADDER_MAP_FILE :=

# LIBERTY CORNERS
# The IP runs from 1.62 to 1.98 V and -40 to 85 C. At 1.60 V the cells are slower cold than
# hot, so the slow corner is ss at -40 C, and the fast one ff at -40 C and 1.95 V, the
# highest supply that the kit gives.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

export NUM_CORES = 2

export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/final_slack.tcl
