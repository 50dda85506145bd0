# caddis_logic on sky130hd through OpenROAD-flow-scripts

CADDIS_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = caddis_logic
export DESIGN_NICKNAME = caddis_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(CADDIS_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES    = -D CADDIS_KIT_CELLS
export SDC_FILE           = $(CADDIS_ROOT)/flow/constraint.sdc

# The kit's full and half adders are slow at ss, so adders are left to ABC
export ADDER_MAP_FILE :=

# Slow and fast corners, repaired together
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The platform lists most lpflow cells, and the pattern keeps out the rest
export DONT_USE_CELLS += sky130_fd_sc_hd__lpflow_*

# The flow's default tree is all clkbuf_16, and smaller buffers take less power at 100 MHz
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# Floorplan. The margin keeps the pins on met3 at the die edge clear of the supply at the
# core edge.
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# A site of room on each side of every cell eases pin access and shortens detailed routing
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
