# ---------------------------------------------------------------------------------------------------------------
# config.mk: chop_clock's design configuration for ORFS on sky130hd
# ---------------------------------------------------------------------------------------------------------------
# Read by ORFS's Makefile through DESIGN_CONFIG (flow/run.sh).
JURLO_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = chop_clock
export DESIGN_NICKNAME = chop_clock
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(JURLO_FLOW)/../../rtl/chop_clock.sv
export SDC_FILE = $(JURLO_FLOW)/constraint.sdc

# timing corners: slow and fast Liberty of the kit, bounding AVDD 1.7-1.9 V and -40..85 C
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# about 40 cells: a 50 x 50 um core, two met4 and two met5 straps of the platform's grid across it
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
