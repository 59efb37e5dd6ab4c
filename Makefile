IVERILOG ?= iverilog
PYTHON ?= python3
RTL_BUILD := build/rtl

.PHONY: all rtl netlists check test signoff transfer clean

all: netlists rtl

rtl: $(RTL_BUILD)/hopjit_popcount.vvp $(RTL_BUILD)/hopjit_trimsearch.vvp $(RTL_BUILD)/hopjit_logic.vvp

$(RTL_BUILD):
	mkdir -p $@

# Compile the co-simulation tops, which d_cosim loads by path
$(RTL_BUILD)/hopjit_popcount.vvp: rtl/hopjit_popcount.sv tb/hopjit_cosim.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s hopjit_popcount_cosim -o $@ $^

$(RTL_BUILD)/hopjit_trimsearch.vvp: tb/hopjit_trimsearch.sv tb/hopjit_cosim.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s hopjit_trimsearch_cosim -o $@ $^

# Icarus runs once per ngspice process, so the whole-circuit benches load both modules in one top
$(RTL_BUILD)/hopjit_logic.vvp: rtl/hopjit_popcount.sv tb/hopjit_trimsearch.sv tb/hopjit_cosim.sv | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s hopjit_logic_cosim -o $@ $^

# Regenerate the tree, core and top netlists and fail if the committed ones differ
netlists:
	$(PYTHON) scripts/gen_netlists.py build/netlists
	@for name in hopjit_htree hopjit_core hopjit_top; do \
	    cmp -s build/netlists/$$name.spice spice/$$name.spice || { echo "spice/$$name.spice differs from its generator"; exit 1; }; \
	done

# pytest exits 5 when it collects nothing, which must not pass as a green run
PYTEST = $(PYTHON) -m pytest -v tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

test: all
	@$(PYTEST)

signoff: all
	signoff run signoff/hopjit.toml

check: all
	@$(PYTEST)
	signoff run signoff/hopjit.toml
	@echo "pending rows (signoff/pending):"
	@cat signoff/pending

transfer: all
	signoff sim signoff/hopjit.toml transfer --corner tt

clean:
	rm -rf build
