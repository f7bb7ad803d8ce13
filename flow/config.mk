# hs_wake_seq on sky130hd, read by the stock ORFS Makefile
HOLDSENSE_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = hs_wake_seq
export DESIGN_NICKNAME = hs_wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(HOLDSENSE_FLOW)/../rtl/hs_wake_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOLDSENSE_FLOW)/constraint.sdc

# slow and fast corners from the kit, not the platform's typical copy
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# floorplan
# The die is sized for the power grid's met4 and met5 straps rather than for the dozen cells.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 6 6 54 54
export PLACE_DENSITY = 0.40

# timing repair
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
