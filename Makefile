IVERILOG ?= iverilog
PYTHON ?= python3
RTL_BUILD := build/rtl

.PHONY: all rtl netlists layout check test signoff transfer crossed clean

all: netlists rtl layout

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
	@for name in hopjit_core hopjit_top; do \
	    cmp -s build/netlists/$$name.spice spice/$$name.spice || { echo "spice/$$name.spice differs from its generator"; exit 1; }; \
	done

# Draw the cells and the core, and add the trees' drawn resistance to Magic's capacitance-only
# extraction of the core
layout:
	$(PYTHON) layout/hopjit_layout.py build/gds
	signoff extract signoff/hopjit_core.toml hopjit_core -D tree_netlist= --to build/extracted/magic --out build/signoff/hopjit_core.magic
	$(PYTHON) layout/tree_rc.py build/extracted/magic/hopjit_core.spice build/extracted/hopjit_core_rc.spice

# pytest exits 5 when it collects nothing, which must not pass as a green run
PYTEST = $(PYTHON) -m pytest -v tests; status=$$?; \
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

# Crossed corners, outside CI: each process corner with the other temperature, supply or passive corner
CROSSED_CORNERS := ss_cold_hv,ff_hot_lv,ff_cold,ss_hot,ss_cold_bcs,ff_hot_wcs
CROSSED_BENCHES ?= trim startup skew step decision lead
CROSSED_OUT ?= build/crossed

define CROSSED_TABLE
import csv, pathlib, re, sys, tomllib

out, config, command = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2]), sys.argv[3]
benches = ["trim", "startup", "skew", "step", "decision", "lead"]
corners = tomllib.loads(config.read_text())["corner"]
names = [corner["name"] for corner in corners]

# read each bench's rows, limits and status
rows = []
for bench in benches:
    spec = out / bench / "spec"
    if not (spec / "values.csv").exists() or not (spec / "table.md").exists():
        sys.exit(f"no results for bench {bench} under {spec}")
    with open(spec / "values.csv") as handle:
        values = list(csv.DictReader(handle))
    order = list(dict.fromkeys(value["row"] for value in values))
    lines = [line.split("|")[1:-1] for line in (spec / "table.md").read_text().splitlines()[2:] if line.startswith("|")]
    if len(lines) != len(order):
        sys.exit(f"{spec}: {len(order)} rows in values.csv, {len(lines)} in table.md")
    for name, line in zip(order, lines):
        limit, unit, status = line[1].strip(), line[3].strip(), line[7].strip()
        low = re.search(r"at least ([-\d.e+]+)", limit)
        high = re.search(r"at most ([-\d.e+]+)", limit)
        low = float(low[1]) if low else None
        high = float(high[1]) if high else None

        def margin(value):
            return min(value - low if low is not None else float("inf"), high - value if high is not None else float("inf"))

        cells = []
        for corner in names:
            found = [float(value["value"]) for value in values
                     if value["row"] == name and re.match(rf"{corner}\b(?!_)", value["where"])]
            if not found:
                sys.exit(f"{spec}: row {name} has no value at {corner}")
            worst = min(found, key=margin)
            cells.append(f"{worst:.4g}" + (" (missed)" if margin(worst) < 0 else ""))
        rows.append([bench, name, f"{limit} {unit}".strip(), *cells, status])

# write the page
def table(header, body, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {widths}", ""]
    for row in [header, *body]:
        text += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return text + [""]

passives = lambda corner: " / ".join(corner.get(key, "typical") for key in ("res", "cap", "hbt"))
page = [
    f".. Generated by make crossed ({command}), from the runs in {out}. Do not edit.",
    "",
    "Crossed corners",
    "===============",
    "",
    "The sign-off corners pair slow MOS with -40 C, 1.08 V and the worst-case resistors and capacitors, "
    "and fast MOS with 85 C, 1.32 V and the best-case ones. Each corner below crosses one of those pairings, "
    "within the supply range (1.08 to 1.32 V) and temperature range (-40 to 85 C) of the specification. "
    "The corners are defined in tb/crossed.toml, which runs the sign-off decks and rows and which CI does not run. "
    "You run them with make crossed.",
    "",
    *table(["Corner", "MOS", "Supply (V)", "Temperature (C)", "res / cap / hbt"],
           [[corner["name"], corner["process"], corner["vdd"], corner["temp"], passives(corner)] for corner in corners],
           "20 10 15 20 35"),
    "Each cell holds the worst figure at that corner. The trim rows sweep both temperatures and both supplies at every corner, "
    "so their cells hold the worst of four runs. The step row is the offset sigma of 40 mismatch samples.",
    "",
    *table(["Bench", "Row", "Limit", *names, "Status"], rows, " ".join(["8", "12", "12"] + ["8"] * len(names) + ["12"])),
]
print("\n".join(page))
endef
export CROSSED_TABLE

# Run every bench, then write the table even when a bench fails, and fail after it
crossed: rtl
	@status=0; for bench in $(CROSSED_BENCHES); do \
	    echo "crossed corners: $$bench"; \
	    signoff sim tb/crossed.toml $$bench --corner $(CROSSED_CORNERS) -j 2 --out $(CROSSED_OUT)/$$bench || status=1; \
	done; \
	$(PYTHON) -c "$$CROSSED_TABLE" $(CROSSED_OUT) tb/crossed.toml "signoff sim tb/crossed.toml BENCH --corner $(CROSSED_CORNERS)" > doc/crossed_corners.rst.new \
	    && mv doc/crossed_corners.rst.new doc/crossed_corners.rst || { rm -f doc/crossed_corners.rst.new; status=1; }; \
	exit $$status

clean:
	rm -rf build
