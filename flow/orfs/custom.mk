# clkmon with the custom cells
BLOCK_BUILD = custom
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk

# the row cells of char/cells.tcl
OUR_CELLS := $(or $(shell tclsh $(BLOCK_ROOT)/char/cells.tcl list ours),$(error char/cells.tcl gives no list of our cells))
export ADDITIONAL_LEFS = $(foreach cell,$(OUR_CELLS),$(BLOCK_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(OUR_CELLS),$(BLOCK_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(BLOCK_ROOT)/lib/thorn_tick__tt_025C_1v80.lib
BLOCK_TT_LIBS = $(BLOCK_ROOT)/lib/thorn_tick__tt_025C_1v80.lib
BLOCK_SS_LIBS = $(BLOCK_ROOT)/lib/thorn_tick__ss_100C_1v60.lib
# the resizer and the clock tree never put our cells in the glue
export DONT_USE_CELLS += $(OUR_CELLS)
