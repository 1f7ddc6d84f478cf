PYTHON ?= python3
TCLSH ?= tclsh
JOBS ?= $(shell nproc)

# cell lists of char/cells.tcl
cell_list = $(or $(shell $(TCLSH) char/cells.tcl list $(1)),$(error char/cells.tcl gives no $(1) list))
LIB_CELLS := $(call cell_list,ours)
KIT_CELLS := $(call cell_list,kit)
# the longest characterisations, started first in the pool
FLIP_FLOPS := $(call cell_list,flip_flops)
BLOCKS := dco_ring5
CELLS := $(LIB_CELLS) $(BLOCKS)

CORNERS := tt_025C_1v80 ss_100C_1v60
TYPICAL := tt_025C_1v80
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

SHELL := bash

# step with its time; the step's own exit status is kept
timed = start=$$SECONDS; status=0; $(2) || status=$$?; echo "step $(1): $$((SECONDS - start)) s"; exit $$status

CHAR_SOURCES := char/characterise.tcl char/common.tcl char/cells.tcl char/sequential.tcl
LIBS := $(foreach corner,$(CORNERS),build/lib/thorn_tick__$(corner).lib)
VERILOG := $(foreach cell,$(LIB_CELLS),build/verilog/$(cell).v)
SWEEPS := $(foreach corner,$(CORNERS),build/trim_sweep/$(corner)/sweep.txt)
DIVIDERS := $(foreach corner,$(CORNERS),build/divider/$(corner)/divider.txt)
LINES := $(foreach view,schematic extracted,$(foreach corner,$(CORNERS),build/tdc_line/$(view)/$(corner)/line.txt))
LINE_CHECKS := $(foreach corner,$(CORNERS),build/tdc_line/extracted/$(corner)/liberty.txt)
LINE_SOURCES := benches/tdc_line.sp benches/tdc_line.tcl benches/bench.tcl char/common.tcl char/libread.tcl signoff/cells.limits.toml
GLUE ?= block/clkmon.v
BUILDS := custom kit
SYNTH_SOURCES := block/synth.tcl block/cell_map.tcl block/netlist.tcl flow/yosys/glue.tcl block/clkmon_core.v char/cells.tcl char/common.tcl $(GLUE)
SYNTH := $(foreach build,$(BUILDS),build/synth/$(build)/clkmon.v)
MTBFS := $(foreach corner,$(CORNERS),build/mtbf/$(corner)/mtbf.txt)
MTBF_SOURCES := benches/mtbf.sp benches/mtbf.tcl benches/bench.tcl char/common.tcl char/report.tcl char/libread.tcl char/cells.tcl signoff/cells.limits.toml
PINS_SOURCES := flow/openroad/pin_access.tcl flow/openroad/row_cells.tcl char/common.tcl signoff/cells.toml
RESULTS := $(foreach corner,$(CORNERS),$(foreach cell,$(LIB_CELLS) $(KIT_CELLS),build/char/$(corner)/$(cell)/result.tcl))
FLIP_FLOP_RESULTS := $(foreach corner,$(CORNERS),$(foreach cell,$(FLIP_FLOPS),build/char/$(corner)/$(cell)/result.tcl))

.PHONY: all views lib lib-files sweep divider line mtbf pins reports synth connectivity connectivity-synth block block-custom block-kit timing area test unit signoff ring5 refresh clean
.DELETE_ON_ERROR:
# the sweep reports feed the divider through a pattern rule, which would make them intermediate
.SECONDARY: $(SWEEPS)
.SECONDEXPANSION:

all: views lib sweep divider line reports synth block

views: $(foreach cell,$(CELLS),build/lef/$(cell).lef build/xschem/$(cell).spice)

build/lef/%.lef: cells/$$*/$$*.mag flow/magic/views.tcl $(wildcard cells/*/*.mag)
	@test -n "$(PDK_ROOT)" || { echo "views: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/magic/$*
	cd build/magic/$* && CELL=$* ROOT=$(CURDIR) $(MAGIC) $(CURDIR)/flow/magic/views.tcl > views.out 2>&1 \
		|| { tail -n 20 views.out >&2; echo "views: magic failed on $*" >&2; exit 1; }

build/xschem/%.spice: cells/$$*/$$*.sch flow/xschem/netlist.sh $(wildcard cells/*/*.sym cells/*/*.sch)
	flow/xschem/netlist.sh $*

# DCO core schematic for the trim sweep
build/xschem/dco_core.spice: benches/dco_core.sch flow/xschem/netlist.sh $(wildcard cells/*/*.sch cells/*/*.sym)
	flow/xschem/netlist.sh dco_core

# trim sweep: one ngspice process a corner
sweep: build/xschem/dco_core.spice
	@$(call timed,trim sweep,$(MAKE) --no-print-directory -j$(JOBS) $(SWEEPS))

build/trim_sweep/%/sweep.txt: build/xschem/dco_core.spice benches/trim_sweep.sp benches/trim_sweep.tcl benches/bench.tcl char/common.tcl signoff/cells.limits.toml
	$(TCLSH) benches/trim_sweep.tcl run $*

# first divide-by-2 at 1.2 times the code-15 frequency: one ngspice process a corner
divider: build/extracted/done
	@$(call timed,divider,$(MAKE) --no-print-directory -j$(JOBS) $(DIVIDERS))

build/divider/%/divider.txt: build/extracted/done build/trim_sweep/%/sweep.txt benches/divider.sp benches/divider.tcl benches/bench.tcl char/common.tcl signoff/cells.limits.toml
	$(TCLSH) benches/divider.tcl run $*

# TDC line of tdc_buf_1 and tdc_dff_1 on both views: one ngspice process a view and corner
line: build/xschem/tdc_buf_1.spice build/xschem/tdc_dff_1.spice build/extracted/done lib
	@$(call timed,tdc line,$(MAKE) --no-print-directory -j$(JOBS) $(LINES) $(LINE_CHECKS))

build/tdc_line/schematic/%/line.txt: build/xschem/tdc_buf_1.spice build/xschem/tdc_dff_1.spice $(LINE_SOURCES)
	$(TCLSH) benches/tdc_line.tcl run $* schematic

build/tdc_line/extracted/%/line.txt: build/extracted/done $(LINE_SOURCES)
	$(TCLSH) benches/tdc_line.tcl run $* extracted

# second method: tdc_buf_1's Liberty delay at the extracted line's slew and load
build/tdc_line/extracted/%/liberty.txt: build/tdc_line/extracted/%/line.txt build/lib/thorn_tick__%.lib benches/tdc_line.tcl char/libread.tcl
	$(TCLSH) benches/tdc_line.tcl liberty $< build/lib/thorn_tick__$*.lib > $@

# synchroniser MTBF, a design study outside all: one ngspice process a corner
mtbf: build/extracted/done
	@$(call timed,mtbf,$(MAKE) --no-print-directory -j$(JOBS) $(MTBFS))

build/mtbf/%/mtbf.txt: build/extracted/done build/char/%/sky130_fd_sc_hd__dfxtp_1/result.tcl $(MTBF_SOURCES)
	$(TCLSH) benches/mtbf.tcl run $*

# Liberty and Verilog: extraction, then one characteriser process a cell and corner
lib: views
	@$(call timed,characterisation,$(MAKE) --no-print-directory -j$(JOBS) lib-files)

lib-files: $(FLIP_FLOP_RESULTS) $(LIBS) $(VERILOG) $(RESULTS)

# char/cells.tcl holds the cell lists, so a new kit cell extracts again
build/extracted/done: $(foreach cell,$(LIB_CELLS),cells/$(cell)/$(cell).mag build/xschem/$(cell).spice) signoff/cells.toml char/cells.tcl Makefile
	signoff extract signoff/cells.toml --out build/extracted/log $(LIB_CELLS) $(KIT_CELLS)
	touch $@

build/char/%/result.tcl: build/extracted/done $(CHAR_SOURCES) signoff/cells.limits.toml
	$(TCLSH) char/characterise.tcl $(notdir $*) $(patsubst %/,%,$(dir $*))

build/lib/thorn_tick__%.lib: $(foreach cell,$(LIB_CELLS),build/char/%/$(cell)/result.tcl)
	$(TCLSH) char/liberty.tcl $* $@ $^

build/verilog/%.v: build/lib/thorn_tick__$(TYPICAL).lib char/verilog.tcl char/libread.tcl
	$(TCLSH) char/verilog.tcl $< $* $@

# pin access of every row cell alone at each track offset and orientation, in one single-threaded OpenROAD run
pins:
	@$(call timed,pin access,$(MAKE) --no-print-directory build/pins/report.txt)

# a failed run leaves its report as build/pins/failed.txt
build/pins/report.txt: $(PINS_SOURCES) $(wildcard lef/*.lef)
	@test -n "$(FLOW_HOME)" || { echo "pins: FLOW_HOME is not set" >&2; exit 1; }
	@mkdir -p build/pins
	@rm -f $@ build/pins/failed.txt build/pins/openroad.log
	@cells=$$($(TCLSH) flow/openroad/row_cells.tcl signoff/cells.toml) || exit 1; \
	PINS_PLATFORM=$(FLOW_HOME)/platforms/sky130hd PINS_LEFS="$$(printf 'lef/%s.lef ' $$cells)" PINS_REPORT=$@ PINS_OFFSETS= \
		openroad -exit -no_init -threads 1 flow/openroad/pin_access.tcl > build/pins/openroad.log 2>&1; \
	status=$$?; \
	grep '^pins:' build/pins/openroad.log; \
	if [ $$status -eq 0 ] && [ "$$(tail -n 1 $@ 2>/dev/null)" != "result: pass" ]; then \
		echo "pins: OpenROAD ended without a passing report" >&2; \
		status=1; \
	fi; \
	if [ $$status -ne 0 ]; then \
		mv -f $@ build/pins/failed.txt 2>/dev/null; \
		echo "pins: failed (exit $$status), report in build/pins/failed.txt, log in build/pins/openroad.log" >&2; \
	fi; \
	exit $$status

# glue synthesis joined to the core, for both builds; only the custom build reads our Liberty
synth:
	@$(call timed,synthesis,$(MAKE) --no-print-directory $(SYNTH))

build/synth/custom/clkmon.v: $(SYNTH_SOURCES) lib/thorn_tick__$(TYPICAL).lib
	$(TCLSH) block/synth.tcl custom $(GLUE)

build/synth/kit/clkmon.v: $(SYNTH_SOURCES)
	$(TCLSH) block/synth.tcl kit $(GLUE)

# clkmon through OpenROAD-flow-scripts: the custom build to the end, the kit-only build to placement,
# side by side, one thread each; every run starts from an empty folder. The flow's own make is
# called by name, not as $(MAKE), so that make -n never starts it.
BLOCK_TARGET_custom := finish
BLOCK_TARGET_kit := place
block_results = build/block/$(1)/results/sky130hd/clkmon/$(1)
BLOCK_SOURCES := flow/orfs/common.mk block/clkmon.sdc block/dont_touch.tcl block/place_groups.tcl block/cts.tcl block/timing.tcl flow/openroad/place_outputs.tcl char/cells.tcl

block: build/block/done

# our LEFs are committed and our GDS comes with each built LEF
build/block/done: $(foreach cell,$(LIB_CELLS),build/lef/$(cell).lef) $(SYNTH) flow/orfs/custom.mk flow/orfs/kit.mk $(BLOCK_SOURCES) $(wildcard lef/*.lef lib/*.lib)
	@test -n "$(FLOW_HOME)" || { echo "block: FLOW_HOME is not set" >&2; exit 1; }
	@rm -f $@
	@$(call timed,blocks,$(MAKE) --no-print-directory -j2 block-custom block-kit)
	@touch $@

block-custom block-kit: block-%: build/synth/%/clkmon.v flow/orfs/%.mk $(BLOCK_SOURCES)
	@rm -rf build/block/$*
	@mkdir -p build/block/$*
	@start=$$SECONDS; \
	env -u MAKEFLAGS -u MFLAGS make -j1 --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/orfs/$*.mk \
		WORK_HOME=$(CURDIR)/build/block/$* NUM_CORES=1 $(BLOCK_TARGET_$*) > build/block/$*/flow.log 2>&1 \
		|| { tail -n 20 build/block/$*/flow.log >&2; echo "block $*: the flow failed, log in build/block/$*/flow.log" >&2; exit 1; }; \
	for log in build/block/$*/logs/sky130hd/clkmon/$*/[0-9]*.log; do \
		elapsed=$$(sed -n 's/^Elapsed time: \([0-9:.]*\).*/\1/p' $$log | tail -n 1); \
		test -n "$$elapsed" || { echo "block $*: no elapsed time in $$log" >&2; exit 1; }; \
		echo "block $*: stage $$(basename $$log .log): $$elapsed"; \
	done; \
	echo "block $*: flow $$((SECONDS - start)) s"
	@BLOCK_ODB=$(call block_results,$*)/3_place.odb BLOCK_DEF=build/block/$*/3_place.def BLOCK_VERILOG=build/block/$*/3_place.v \
		openroad -exit -no_init -threads 1 flow/openroad/place_outputs.tcl > build/block/$*/place_outputs.log 2>&1 \
		|| { tail -n 20 build/block/$*/place_outputs.log >&2; echo "block $*: no placement DEF or netlist" >&2; exit 1; }

# area of both builds at placement, into the committed reports/area.md:
# tclsh block/area_report.tcl OUT.md CUSTOM_DEF KIT_DEF CUSTOM_FLOW_LOG KIT_FLOW_LOG CUSTOM_NETLIST KIT_NETLIST
place_log = build/block/$(1)/logs/sky130hd/clkmon/$(1)/3_5_place_dp.log

area: block
	$(TCLSH) block/area_report.tcl reports/area.md $(foreach build,$(BUILDS),build/block/$(build)/3_place.def) \
		$(foreach build,$(BUILDS),$(call place_log,$(build))) $(SYNTH)

# worst slacks of the routed custom block at both corners, and its ss DCO/8 setup path by hand
TIMING_REPORTS := build/block/custom/reports/sky130hd/clkmon/custom
SS_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib lib/thorn_tick__ss_100C_1v60.lib

timing: build/block/done
	@test -n "$(PDK_ROOT)" || { echo "timing: PDK_ROOT is not set" >&2; exit 1; }
	@$(TCLSH) block/check_timing.tcl $(TIMING_REPORTS)/timing.txt "tt ss" "ref_clk dco_div8"
	@$(TCLSH) block/timing_hand.tcl $(TIMING_REPORTS)/timing_paths.txt dco_div8 ss $(SS_LIBS)

# connectivity and our cell count: the joined netlists alone after make synth, the final netlists too after make block
FINAL_custom := $(call block_results,custom)/6_final.v
FINAL_kit := build/block/kit/3_place.v
netlist_checks = $(TCLSH) block/check_connectivity.tcl $(2) && $(TCLSH) block/count_cells.tcl $(1) $(2)

connectivity-synth: synth
	@$(call timed,connectivity of the joined netlists,$(foreach build,$(BUILDS),$(call netlist_checks,$(build),build/synth/$(build)/clkmon.v) &&) true)

connectivity: connectivity-synth block
	@$(call timed,connectivity of the final netlists,$(foreach build,$(BUILDS),$(call netlist_checks,$(build),$(FINAL_$(build))) &&) true)

# kit comparison, from the same characterisation
reports: lib
	@$(MAKE) --no-print-directory build/reports/kit_comparison.md

build/reports/kit_comparison.md: $(RESULTS) char/report.tcl char/libread.tcl char/cells.tcl
	$(TCLSH) char/report.tcl $@

# the ring layout is generated, and committed
# Magic stamps the cell's own save time, so a ring that did not change keeps its old file
ring5:
	mkdir -p build/ring5
	rm -f build/ring5/old.mag
	if [ -f cells/dco_ring5/dco_ring5.mag ]; then mv cells/dco_ring5/dco_ring5.mag build/ring5/old.mag; fi
	cd cells/dco_ring5 && $(MAGIC) ../../flow/magic/ring5.tcl > /dev/null
	test -s cells/dco_ring5/dco_ring5.mag
	if [ -f build/ring5/old.mag ] && cmp -s <(sed '1,5{/^timestamp /d}' build/ring5/old.mag) <(sed '1,5{/^timestamp /d}' cells/dco_ring5/dco_ring5.mag); then \
		mv build/ring5/old.mag cells/dco_ring5/dco_ring5.mag; fi

# copy the built views over the committed ones
refresh: views lib reports
	cp build/lef/*.lef lef/
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/
	cp build/reports/kit_comparison.md reports/

test: unit connectivity timing signoff

unit: views lib sweep divider line pins mtbf synth block
	@$(call timed,unit tests,$(PYTHON) -m pytest -q tests)

signoff: views lib
	@$(call timed,sign-off,signoff run signoff/cells.toml)

clean:
	rm -rf build
