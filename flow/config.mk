# ------------------------------------------------------------------
# config.mk
# Sequencer design for the stock sky130hd flow
# ------------------------------------------------------------------

THRUM_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
KIT_LIBS   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME       = thrum_seq
export DESIGN_NICKNAME   = thrum_seq
export PLATFORM          = sky130hd

export VERILOG_FILES     = $(THRUM_ROOT)/rtl/thrum_seq.sv
export SDC_FILE          = $(THRUM_ROOT)/flow/constraint.sdc

export ABC_CLOCK_PERIOD_IN_PS = 100000

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------
# The core is larger than a dozen flip-flops need, because the
# platform's met4 and met5 straps are 27 um apart.
export DIE_AREA          = 0 0 60 60
export CORE_AREA         = 5 5 55 55
export PLACE_DENSITY     = 0.4
