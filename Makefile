XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := sink sampler latch cta
NETLISTS := $(CELLS:%=build/xschem/%.spice)

STIMULUS := $(foreach bench,column wakeup powerup settling threshold powerdown noise transfer,build/bench/$(bench)_stimulus.spice)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist stimulus column crossings model-records datasheet-plots test clean

all: netlist rtl stimulus layout

include rtl/rtl.mk
include rtl/sequencer_bench.mk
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

# bit error rate records from the model at every corner, outside CI
model-records: all
	signoff sim signoff/hatchreadout.toml model --corner tt,ss_cold,ff_hot -j 2 --out build/signoff/model-records
	python3 -m hatchreadout.records build/signoff/model-records doc/model_ber.png

# transfer curve, threshold histogram and wake-up for the datasheet, outside CI
datasheet-plots: all
	signoff sim signoff/plots/plots.toml transfer --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/plots-transfer
	# signoff sim exits 1 while threshold_sigma is missed, which signoff/pending lists; the histogram
	# is drawn from the samples either way, and the plot fails on any sample that did not run
	-signoff sim signoff/hatchreadout.toml threshold --corner tt,ss_cold --samples 30 -j 4 --out build/signoff/plots-threshold
	signoff sim signoff/hatchreadout.toml wakeup --corner ss_cold --out build/signoff/plots-wakeup
	python3 -m hatchreadout.plot transfer build/signoff/plots-transfer doc/transfer.png
	python3 -m hatchreadout.plot threshold build/signoff/plots-threshold doc/threshold.png
	python3 -m hatchreadout.plot wakeup build/signoff/plots-wakeup doc/wakeup.png

# signoff exits 0 on PASS and OPEN, 1 on FAIL
test: all
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build spec
