XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := sink sampler latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)

STIMULUS := $(foreach bench,column wakeup settling threshold powerdown noise,build/bench/$(bench)_stimulus.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist stimulus column crossings test clean

all: netlist rtl stimulus layout

include rtl/rtl.mk
include layout/layout.mk
include flow/flow.mk

netlist: $(NETLISTS)

stimulus: $(STIMULUS)

$(STIMULUS) &: hatchreadout/stimulus.py hatchreadout/conversions.py
	python3 -m hatchreadout.stimulus build/bench

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

column: all
	signoff sim signoff/hatchreadout.toml column --corner tt

# the shortest benches at the crossings of the supply, temperature and passive ranges, outside CI
crossings: all
	signoff sim signoff/crossings/crossings.toml column settling -j 4 --out build/signoff/crossings

# signoff exits 0 on PASS and OPEN, 1 on FAIL
test: all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build spec
