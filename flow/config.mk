# testctl on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = testctl
export DESIGN_NICKNAME = testctl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/testctl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/testctl.sdc

# Liberty of the kit, repaired at both corners
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Repair hold with margin for the 5% derate of the sign-off timing
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Widen the margin around the core to 60 um for the density rules
# The kit asks for 35% of every metal and of Activ over the whole block. The
# platform's Metal1 fill (2 um wide, 1 um from other metal) does not fit
# between the rails of the rows, so only the margin can raise Metal1, and with
# the stock 17.5 um margin it stayed below 35%. The die is larger than the
# logic needs for this reason alone.
export CORE_MARGIN = 60

# Keep the clock tree within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Leave the decap cells out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Metal fill over the die with the platform's rules
export USE_FILL = 1
export PRE_DENSITY_FILL_TCL = $(FLOW_DIR)/fill.tcl
