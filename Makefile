IVERILOG ?= iverilog
PYTHON ?= python3
RTL_BUILD := build/rtl

.PHONY: all requirements rtl netlists layout check test signoff transfer model counter plots referred convergence crossed montecarlo clean

all: requirements netlists rtl layout

# Install the Python packages that the scripts and benches import
requirements: build/requirements.stamp

build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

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
netlists: requirements
	$(PYTHON) scripts/gen_netlists.py build/netlists
	@for name in hopjit_core hopjit_top; do \
	    cmp -s build/netlists/$$name.spice spice/$$name.spice || { echo "spice/$$name.spice differs from its generator"; exit 1; }; \
	done

# Draw the cells and the core, and add the trees' drawn resistance to Magic's capacitance-only
# extraction of the core. Every extraction that a bench simulates has its parallel fingers merged.
DRAWN_CELLS := hopjit_drv hopjit_leaf hopjit_tcmp hopjit_qload
layout: requirements
	$(PYTHON) layout/hopjit_layout.py build/gds
	signoff extract signoff/hopjit_core.toml hopjit_core $(DRAWN_CELLS) -D tree_netlist= --to build/extracted/magic --out build/signoff/hopjit_core.magic
	$(PYTHON) layout/tree_rc.py build/extracted/magic/hopjit_core.spice build/extracted/hopjit_core_rc.spice
	@for cell in $(DRAWN_CELLS); do \
	    $(PYTHON) layout/fingers.py build/extracted/magic/$$cell.spice build/extracted/$$cell.spice || exit 1; \
	done

# pytest exits 5 when it collects nothing, which must not pass as a green run. -rx lists the test
# cases that fail and stand as listed misses (strict xfail), with the figure each one reached.
PYTEST = $(PYTHON) -m pytest -v -rx tests; status=$$?; \
	if [ $$status -eq 5 ]; then echo "pytest collected no test"; exit 1; fi; exit $$status

test: all
	@$(PYTEST)

# Sign off the drawn core first, then the whole circuit, which simulates its extraction
SIGNOFF_CONFIGS := signoff/hopjit_core.toml signoff/hopjit.toml

SIGNOFF_RUN = status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done

signoff: all
	@$(SIGNOFF_RUN); exit $$status

check: all
	@$(PYTEST)
	@$(SIGNOFF_RUN); echo "pending rows (signoff/pending):"; cat signoff/pending; exit $$status

transfer: all
	signoff sim signoff/hopjit.toml transfer --corner tt

model: all
	signoff sim signoff/hopjit.toml model --corner tt

# Counter bench, reset test and OpenROAD flow, each at its one corner
counter: requirements rtl
	@status=0; for bench in counter reset flow; do signoff sim signoff/hopjit.toml $$bench --corner tt || status=1; done; exit $$status

# Redraw the datasheet's plots from the last sign-off run's folders
PLOT_RUNS ?= build/signoff/hopjit/spec
plots: requirements
	$(PYTHON) scripts/plot_transfer.py $(PLOT_RUNS)/transfer doc/transfer.png
	$(PYTHON) scripts/plot_model.py $(PLOT_RUNS)/model doc

# The Correction figures referred to the clocks' skew, from the last sign-off run's model and transfer folders;
# REFERRED_RUN names that run in doc/referred_gain.rst
REFERRED_RUN ?= the last sign-off run
referred: requirements
	$(PYTHON) scripts/referred_gain.py $(PLOT_RUNS) "$(REFERRED_RUN)" doc/referred_gain.rst

# Fixed step against gear start on one long model record, outside CI, at the tt and ss_cold offsets unless
# CONVERGENCE_ARGS gives --mean, --sigma and --noise; writes doc/convergence.rst and doc/convergence.png
CONVERGENCE_ARGS ?=
convergence: requirements
	$(PYTHON) scripts/convergence.py $(CONVERGENCE_ARGS)

# Crossed corners, outside CI: each process corner with the other temperature, supply or passive corner
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ff_cold,ss_hot,ss_cold_bcs,ff_hot_wcs
CROSSED_BENCHES ?= trim startup skew step decision lead
CROSSED_OUT ?= build/crossed
CROSSED_JOBS ?= 2

# Run every bench, then write the table even when a bench fails, and fail after it
crossed: rtl layout
	@status=0; for bench in $(CROSSED_BENCHES); do \
	    echo "crossed corners: $$bench"; \
	    signoff sim tb/crossed.toml $$bench --corner $(CROSSED_CORNERS) -j $(CROSSED_JOBS) --out $(CROSSED_OUT)/$$bench || status=1; \
	done; \
	$(PYTHON) scripts/crossed_table.py $(CROSSED_OUT) tb/crossed.toml "signoff sim tb/crossed.toml BENCH --corner $(CROSSED_CORNERS)" "$$(git describe --always --dirty)" > doc/crossed_corners.rst.new \
	    && mv doc/crossed_corners.rst.new doc/crossed_corners.rst || { rm -f doc/crossed_corners.rst.new; status=1; }; \
	exit $$status

# Comparator offsets over many mismatch samples, outside CI, and doc/montecarlo.rst with its histogram
MONTECARLO_CORNERS := tt,ss_cold,ff_hot,ff_cold,ss_hot
MONTECARLO_SAMPLES ?= 200
MONTECARLO_OUT ?= build/montecarlo
MONTECARLO_RUN = signoff sim tb/crossed.toml step --corner $(MONTECARLO_CORNERS) --samples $(MONTECARLO_SAMPLES) -j 4 --out $(MONTECARLO_OUT)

# Write the table even when the row fails, and fail after it
montecarlo: layout
	@status=0; $(MONTECARLO_RUN) || status=1; \
	$(PYTHON) scripts/montecarlo.py $(MONTECARLO_OUT) $(MONTECARLO_CORNERS) "$(MONTECARLO_RUN)" doc || status=1; \
	exit $$status

clean:
	rm -rf build
