export DESIGN_NAME = aon_bridge
export DESIGN_NICKNAME = aon_bridge
export PLATFORM = sky130hd

BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(BLOCK_DIR)/..)
OWN_CELLS := tap_dw inv_lv_x1 lsup_x1 isolo_x1

export VERILOG_FILES = $(BLOCK_DIR)aon_bridge.v
export SDC_FILE = $(BLOCK_DIR)constraint.sdc

# OWN LIBRARY
export ADDITIONAL_LEFS = $(foreach cell,$(OWN_CELLS),$(ROOT_DIR)/lef/$(cell).lef)
export ADDITIONAL_LIBS = $(ROOT_DIR)/lib/dual_tt_025C_1v80_0v50.lib
export ADDITIONAL_GDS = $(foreach cell,$(OWN_CELLS),$(ROOT_DIR)/build/gds/$(cell).gds)
export ADDITIONAL_SITES = unithddbl
export DONT_USE_CELLS = $(OWN_CELLS)

# FLOORPLAN
# pdngen found no room for its met5 straps at 35% on a die this small.
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.50

# Kit buffers on the 0.5 V ports would take VDDL levels into VPWR cells.
export DONT_BUFFER_PORTS = 1

# FILL
# The frame wells of a low-side cell rely on their neighbours, so every gap
# is filled, with decaps where three sites or more are free.
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
	sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1

# OWN STEPS
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)dont_touch.tcl
export TAPCELL_TCL = $(BLOCK_DIR)tapcell.tcl
export PDN_TCL = $(BLOCK_DIR)pdn.tcl
export POST_DETAIL_PLACE_TCL = $(BLOCK_DIR)vddl.tcl

export OR_SEED = 1
