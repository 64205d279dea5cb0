# hp_ctrl on the stock sky130hd flow
export DESIGN_NAME = hp_ctrl
export PLATFORM    = sky130hd

HP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export VERILOG_FILES = $(HP_ROOT)/rtl/hp_ctrl.sv
export SDC_FILE      = $(HP_ROOT)/flow/hp_ctrl/constraint.sdc

# slow and fast corners nearest the chain's supply and temperature range
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The stock grid's met4 straps start 13.57 um into the core at a 27.14 um
# pitch, so a core under about 30 x 30 um stops the floorplan (PDN-0185).
export DIE_AREA  = 0 0 50 50
export CORE_AREA = 5 5 45 45

export PLACE_DENSITY     = 0.30
export HOLD_SLACK_MARGIN = 0.1
