export DESIGN_NAME = sg_cal
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/sg_cal.sv
export SDC_FILE           = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# The flow reads the period for ABC only from a literal in the SDC, so it is
# given here, in ps.
export ABC_CLOCK_PERIOD_IN_PS = 200000

# CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core edges sit on the unithd site grid (0.46 um by 2.72 um).
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10.12 10.88 69.92 68.00
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# REPORT
# slack.tcl runs inside the flow's final report, where both corners and the
# extracted parasitics of the routed block are loaded.
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/slack.tcl
