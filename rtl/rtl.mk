RTL_BUILD := build/rtl
RTL_LIBRARIES := $(RTL_BUILD)/sequencer_cosim.so $(RTL_BUILD)/threshold_search_cosim.so

.PHONY: rtl rtl-clean

rtl: $(RTL_LIBRARIES)

# vlnggen names the library after its first .v argument and passes over .sv
# files, so each wrapper is linked into the build folder under a .v name.
# vlnggen exits 0 on a failed build, so the library is removed first and
# checked afterwards.
#
# d_cosim loads every library with RTLD_GLOBAL, and all Verilator libraries
# define the same Vlng class, so a second library in one deck would run the
# first one's model. The library is linked again with -Bsymbolic to bind each
# one to its own code.
define vlnggen_library
	@mkdir -p $(RTL_BUILD)
	rm -f $@
	ln -sf $(CURDIR)/$(1) $(RTL_BUILD)/$(basename $(notdir $(1))).v
	cd $(RTL_BUILD) && ngspice vlnggen $(basename $(notdir $(1))).v $(CURDIR)/$(2)
	@test -s $@ || { echo "vlnggen made no $@"; exit 1; }
	cd $(RTL_BUILD)/$(basename $(notdir $(1)))_obj_dir && g++ --shared -Wl,-Bsymbolic \
		verilator_shim.o verilated.o verilated_threads.o Vlng__ALL.a \
		-pthread -lpthread -o $(CURDIR)/$@
endef

$(RTL_BUILD)/sequencer_cosim.so: rtl/sequencer_cosim.sv rtl/sequencer.sv
	$(call vlnggen_library,rtl/sequencer_cosim.sv,rtl/sequencer.sv)

$(RTL_BUILD)/threshold_search_cosim.so: bench/threshold_search_cosim.sv bench/threshold_search.sv
	$(call vlnggen_library,bench/threshold_search_cosim.sv,bench/threshold_search.sv)

rtl-clean:
	rm -rf $(RTL_BUILD)
