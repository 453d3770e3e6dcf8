# ------------------------------------------------------------------------------
# config.mk  stock flow settings for the band decoder
# ------------------------------------------------------------------------------

export DESIGN_NAME     = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM        = sky130hd

# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------
DECODER_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES      = $(DECODER_ROOT)/rtl/decoder.sv
export SDC_FILE           = $(DECODER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Timing corners
# ------------------------------------------------------------------------------
# The kit has no Liberty at the specification's 1.62 V, 85 C or 1.98 V, so the
# nearest slower and faster views stand in.
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# A fixed die, because six cells at any utilisation leave too small a core for
# the met4 and met5 straps of the platform's grid.
export DIE_AREA  = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.5 35.36
