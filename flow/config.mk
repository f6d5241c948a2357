# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of coufrac_ctrl on sky130hd
# ------------------------------------------------------------------------------

COUFRAC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = coufrac_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(addprefix $(COUFRAC_ROOT)/rtl/, coufrac_ctrl.sv regs.sv sequencer.sv \
                              band_search.sv lock_detect.sv lms_trim.sv mash2.sv dac_code.sv)
export VERILOG_INCLUDE_DIRS = $(COUFRAC_ROOT)/rtl
export SDC_FILE           = $(COUFRAC_ROOT)/flow/coufrac_ctrl.sdc

# The RTL is SystemVerilog, which the stock Verilog reader does not take.
export SYNTH_HDL_FRONTEND = slang

# The kit's full-adder cells ripple: the modulator's carry chains took 16.9 ns
# at the slow corner. Yosys's own adders are Brent-Kung trees.
export ADDER_MAP_FILE    :=

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# 1.60 V and 1.95 V lie outside the supply's 1.71 to 1.89 V, and the kit has
# no view hotter than 100 C.

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export PLACE_DENSITY      = 0.50

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
