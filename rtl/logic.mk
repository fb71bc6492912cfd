# Logic targets, included by the top Makefile and run from the project root.
# Build products go under build/logic and build/flow.

LOGIC_SOURCES := rtl/adc_logic.sv rtl/adc_logic_cosim.v
LOGIC_BUILD   := build/logic
LOGIC_SO      := $(LOGIC_BUILD)/adc_logic_cosim.so
NGSPICE_SHIM  := $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
# vlnggen reads sourcepath in lower case, so the patched shim is reached through a link whose
# name has no capitals, whatever the folder of the clone
SHIM_LINK     := /tmp/oursplitloopadc-shim-$(shell printf '%s' '$(CURDIR)' | md5sum | cut -c1-12)

.PHONY: logic-so logic-smoke logic-bench flow logic-power

logic-so: $(LOGIC_SO)

# d_cosim library for the modulator decks
# The stock Verilator shim tests port bits with (1 << i), which wraps above bit 31 and garbles
# out[39:32]. We build with a copy that shifts a 64-bit one, placed first on ngspice's sourcepath.
$(LOGIC_SO): $(LOGIC_SOURCES)
	rm -rf $(LOGIC_BUILD)/shim $(LOGIC_BUILD)/adc_logic_cosim_obj_dir $@
	mkdir -p $(LOGIC_BUILD)/shim
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SHIM)/verilator_shim.cpp > $(LOGIC_BUILD)/shim/verilator_shim.cpp
	grep -q '(1ULL << i)' $(LOGIC_BUILD)/shim/verilator_shim.cpp
	ln -s $(NGSPICE_SHIM)/ngspice $(NGSPICE_SHIM)/verilator_main.cpp $(LOGIC_BUILD)/shim/
	ln -sfn $(CURDIR)/$(LOGIC_BUILD)/shim $(SHIM_LINK)
	echo 'set sourcepath = ( $(SHIM_LINK) $$sourcepath )' > $(LOGIC_BUILD)/.spiceinit
	cd $(LOGIC_BUILD) && ngspice vlnggen -- --top-module adc_logic_cosim $(addprefix $(CURDIR)/,$(LOGIC_SOURCES)) > vlnggen.log 2>&1
	grep -q '$(SHIM_LINK)/verilator_shim.cpp' $(LOGIC_BUILD)/vlnggen.log || { echo "vlnggen did not use the patched shim" >&2; exit 1; }
	test -f $@ || { tail -20 $(LOGIC_BUILD)/vlnggen.log >&2; exit 1; }

# d_cosim smoke deck, with $ROOT filled in as signoff does
logic-smoke: $(LOGIC_SO)
	mkdir -p $(LOGIC_BUILD)/smoke
	sed 's|$$ROOT|$(CURDIR)|g' tests/cases/cosim_smoke.sp > $(LOGIC_BUILD)/smoke/cosim_smoke.sp
	cd $(LOGIC_BUILD)/smoke && { ngspice -b cosim_smoke.sp > run.log 2>&1; status=$$?; grep '^smoke_' run.log; exit $$status; }

logic-bench:
	bash scripts/logic_bench.sh

flow:
	bash scripts/flow_bench.sh

logic-power:
	bash scripts/logic_power.sh
