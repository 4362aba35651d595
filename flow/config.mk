export DESIGN_NAME = trim_register
export PLATFORM = ihp-sg13g2

TRIM_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(TRIM_FLOW)/../logic/trim_register.sv
export SDC_FILE = $(TRIM_FLOW)/trim_register.sdc

# the sdc is re-read after the tree, when SDC_FILE is no longer set
export TRIM_SDC = $(SDC_FILE)

# the period is set in Tcl, which the platform's sed can't read
export ABC_CLOCK_PERIOD_IN_PS = 40000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# the power ring needs a core of at least 100 um, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(TRIM_FLOW)/tracks.tcl

# clock tree
# the kit's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW)/post_cts.tcl

# route
export FASTROUTE_TCL = $(TRIM_FLOW)/fastroute.tcl
# decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1

# final
export POST_FINAL_REPORT_TCL = $(TRIM_FLOW)/corner_slack.tcl

# the flow's own lvs target fails as installed, so it is not run here
