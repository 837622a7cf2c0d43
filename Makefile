# simtherm build: netlists from xschem, the controller for d_cosim, benches and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ptat_core iref_gen subtractor cap_array comparator arbiter
NETLISTS := $(CELLS:%=build/netlists/%.spice)
# The kit's Python has the klayout module, which the array's GDS check reads.
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlists sim check tools signoff clean crossings temperatures model-checks steps

all: netlists logic layout

netlists: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem
build/netlists/%.spice: circuits/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@

include logic/Makefile.inc
include layout/Makefile.inc

# whole circuit at tt, 27 C
sim: all
	signoff sim signoff/simtherm.toml conversion --corner tt --out build/signoff/sim

tools:
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest

check: tools all test-logic check-array
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/simtherm.toml

# Outside CI: block benches at the crossings of the ranges, conversions between
# the temperature ends, the array's major steps, and the block benches with
# ngspice's model checks on.
CROSSINGS := ff_low_supply ss_passives_low ff_passives_high
CROSSING_BENCHES := bias ota_loop ptat_start line comparator cap_array isub_copy

crossings: all
	@mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings/crossings.toml $$bench --corner $$corner -j 2 --out build/crossings/$$corner/$$bench \
	    > build/crossings/$$corner.$$bench.log 2>&1; grep -E '^row' build/crossings/$$corner.$$bench.log || echo "$$corner $$bench: no row printed"; \
	done; done

temperatures: all
	@mkdir -p build/temperatures
	for corner in tt slow fast; do \
	  signoff sim signoff/simtherm.toml conversion --corner $$corner --at temp=0,50 -j 2 --out build/temperatures/$$corner \
	    > build/temperatures/$$corner.log 2>&1; grep -E '^conversion' build/temperatures/$$corner.log; \
	done

# major-step errors of the extracted array at tt, slow and fast
steps: all
	for corner in tt slow fast; do \
	  signoff sim signoff/cap_array.toml steps --corner $$corner --out build/steps/$$corner > build/steps/$$corner.log 2>&1 || exit 1; \
	  echo $$corner; grep -h '^code\|^step\|^p_lsb' build/steps/$$corner/spec/steps/*/run.log; \
	done

model-checks: all
	@mkdir -p build
	bash benches/model_checks.sh build/model-checks

clean:
	rm -rf build
