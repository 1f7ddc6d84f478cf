CELLS := dco_inv_1 dco_ring5
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= python3
SHELL := bash

# step with its time; the step's own exit status is kept
timed = start=$$SECONDS; status=0; $(2) || status=$$?; echo "step $(1): $$((SECONDS - start)) s"; exit $$status

.PHONY: all views test unit signoff ring5 clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views

views: $(foreach cell,$(CELLS),build/lef/$(cell).lef build/xschem/$(cell).spice)

build/lef/%.lef: cells/$$*/$$*.mag flow/magic/views.tcl $(wildcard cells/*/*.mag)
	@test -n "$(PDK_ROOT)" || { echo "views: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p build/magic/$*
	cd build/magic/$* && CELL=$* ROOT=$(CURDIR) $(MAGIC) $(CURDIR)/flow/magic/views.tcl > views.out 2>&1 \
		|| { tail -n 20 views.out >&2; echo "views: magic failed on $*" >&2; exit 1; }

build/xschem/%.spice: cells/$$*/$$*.sch flow/xschem/netlist.sh $(wildcard cells/*/*.sym)
	flow/xschem/netlist.sh $*

# the ring layout is generated, and committed
ring5:
	rm -f cells/dco_ring5/dco_ring5.mag
	cd cells/dco_ring5 && $(MAGIC) ../../flow/magic/ring5.tcl > /dev/null
	test -s cells/dco_ring5/dco_ring5.mag

test: unit signoff

unit: views
	@$(call timed,unit tests,$(PYTHON) -m pytest -q tests)

signoff: views
	@$(call timed,sign-off,signoff run signoff/cells.toml)

clean:
	rm -rf build
