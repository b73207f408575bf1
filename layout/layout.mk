MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/layout/cta.gds build/layout/latch.gds

.PHONY: layout

layout: $(LAYOUTS)

# a Tcl error can leave magic with exit 0, so the old GDS goes first and the new one must exist
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no $@, see build/layout/$*.log"; exit 1; }

.PHONY: layout-plots

# the plots in doc/ are committed; this target redraws them from the current GDS
layout-plots: $(LAYOUTS)
	$(PYTHON_EXE) layout/plot.py build/layout/cta.gds doc/cta_layout.png 900
	$(PYTHON_EXE) layout/plot.py build/layout/latch.gds doc/latch_layout.png 500
