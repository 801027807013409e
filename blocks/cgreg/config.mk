UGARD_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BLOCK_DIR  := $(UGARD_ROOT)/blocks/cgreg

export DESIGN_NAME = cgreg
export PLATFORM    = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/cgreg.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# ---- UGARD CELLS ----
export ADDITIONAL_LEFS  = $(UGARD_ROOT)/lef/ugard_dbl.lef $(UGARD_ROOT)/lef/ug_latp_1.lef
export ADDITIONAL_LIBS  = $(UGARD_ROOT)/lib/ugard__tt_025C_1v80.lib
export ADDITIONAL_GDS   = $(UGARD_ROOT)/build/gds/ug_latp_1.gds
export ADDITIONAL_SITES = ugard_dbl

# The resizer must neither pick our cells nor swap one for its kit twin.
export DONT_USE_CELLS += ug_latp_1 sky130_fd_sc_hd__dl* sky130_fd_sc_hd__sdlclkp*

# ---- FLOORPLAN ----
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4

# Double-height rows go out before the followpin rails are made and come back after.
export PRE_PDN_TCL  = $(BLOCK_DIR)/pre_pdn.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/post_pdn.tcl

export OR_SEED = 1
