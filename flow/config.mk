# Test-mode decoder on sky130hd, for $(FLOW_HOME)/Makefile
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ferrule_testmode
export DESIGN_NICKNAME = ferrule_testmode
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/ferrule_testmode.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ORFS calls read_slang for this frontend, which the installed Yosys has built in.
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# The slow corner is ss at 1.60 V and -40 C. At this supply the cells are
# slower cold than at 100 C (a buf_4 on the reset net takes 0.59 against
# 0.48 ns), and it matches the LDO's own ss_cold corner. The fast corner is
# ff at 1.95 V and -40 C. Synthesis still maps with the platform's typical library.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is a little over two PDN stripe pitches (27 um) on each side, so
# met4 and met5 get two stripes each. The cells fill about 30% of it.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

export OR_SEED = 1

# `make lvs` is left out. KLayout stops on the platform's own CDL, where a
# conb_1 inside macro_sparecell is called with one pin too many.
