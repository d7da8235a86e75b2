# ticab_cal on sky130hd
export DESIGN_NAME = ticab_cal
export PLATFORM    = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/ticab_cal.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Time both ends of dvdd (1.62 to 1.98 V) with the kit's nearest views:
# ss at 100 C and 1.60 V, ff at -40 C and 1.95 V
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

# Small clock buffers: the free-running part of the tree still toggles in power-down, and at 1 MHz
# the tree's skew matters far less than its current
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2

# Fixed seed of the detailed router
export OR_SEED = 1

# Repair hold with some margin beyond the derate
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
