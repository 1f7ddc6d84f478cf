# clkmon on sky130hd, for both builds; the build's file sets BLOCK_BUILD first
BLOCK_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

export PLATFORM = sky130hd
export DESIGN_NAME = clkmon
export DESIGN_NICKNAME = clkmon
export FLOW_VARIANT = $(BLOCK_BUILD)

# the joined netlist of make synth: the glue synthesised, the structural core as written
export SYNTH_NETLIST_FILES = $(BLOCK_ROOT)/build/synth/$(BLOCK_BUILD)/clkmon.v
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(BLOCK_ROOT)/block/clkmon.sdc

# one fixed core for both builds, wide enough for the kit-only TDC row
export DIE_AREA = 0 0 144.44 48.96
export CORE_AREA = 5.52 5.44 138.92 43.52

# the structural core: dont_touch before dead-logic removal, its groups fixed before global
# placement, the stop buffer freed for the ref_clk tree
export PRE_FLOORPLAN_TCL = $(BLOCK_ROOT)/block/dont_touch.tcl
export POST_TAPCELL_TCL = $(BLOCK_ROOT)/block/place_groups.tcl
export PRE_CTS_TCL = $(BLOCK_ROOT)/block/cts.tcl
# worst slack of each clock at each corner, after extraction
export POST_FINAL_REPORT_TCL = $(BLOCK_ROOT)/block/timing.tcl

# clock trees from ref_clk's port net and DCO/8 only
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets {ref_clk dco_div8}

# both corners of the specification in every timing step
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = tt ss
export TT_LIB_FILES = $(PLATFORM_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(BLOCK_TT_LIBS)
export SS_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib $(BLOCK_SS_LIBS)

export OR_SEED = 1
