# ----------------------------------------------------------------------------
# config.mk  ORFS settings for easmix_trim on sky130hd
# ----------------------------------------------------------------------------

export DESIGN_NAME     = easmix_trim
export DESIGN_NICKNAME = easmix_trim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(EASMIX_ROOT)/rtl/easmix_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(EASMIX_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core is only a little wider than the platform grid needs. pdngen
# stops with PDN-0185 below about 29 um, since the first met4 strap sits
# 13.6 um in.
export DIE_AREA      = 0 0 36 38
export CORE_AREA     = 2.76 2.72 33.12 35.36
export PLACE_DENSITY = 0.50

export TNS_END_PERCENT = 100
