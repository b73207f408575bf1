MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cta.gds

build/layout/cta.gds: layout/cta.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cta.tcl build/layout > build/layout/cta.log 2>&1 \
		|| { tail -20 build/layout/cta.log; exit 1; }
	@test -s $@

.PHONY: layout
