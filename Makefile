# pipit-tag build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all netlist venv test demo blocks flow datasheet-plots signoff crossings crossings-runs stability-seeds crossings-report slow-read clean

all: netlist

include rtl/seq.mk

netlist: build/rtl/pt_seq.spice build/rtl/pt_seq.v

# pytest, numpy, scipy and matplotlib in an environment of the project's own, since a system python3 may refuse pip
VENV := build/venv
venv:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy scipy matplotlib

test:
	$(PYTHON) -m pytest -q tests

# The signed-off read at one corner, through signoff. SAMPLE picks the sample printed, SEED another draw.
SAMPLE ?= 1
SEED ?=
demo: netlist layout
	$(PYTHON) -m pipit_tag.demo --corner $(CORNER) --sample $(SAMPLE) $(if $(SEED),--seed $(SEED)) \
		--signoff $(SIGNOFF) --out build/demo/$(CORNER)

# block benches carry their own .lib call at tt and run from the project's root
blocks:
	for deck in benches/blocks/*.sp; do \
		ngspice -b $$deck || exit 1; \
	done

# The sequencer through the stock OpenROAD flow, outside signoff (writes build/flow)
flow: netlist
	$(PYTHON) benches/flow.py

# The datasheet's PNGs in doc/ from the last whole signoff run; they are committed
SPEC_RUN ?= build/signoff/pipit_tag/spec
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --spec $(SPEC_RUN) --out doc

signoff: netlist
	$(SIGNOFF) run signoff/pipit_tag.toml

# Crossings of the ranges, outside CI. At most three simulations run at a time.
CROSSINGS_CONFIG := benches/crossings.toml
# the project's ss and ff run too, as the figures to compare with
CROSSINGS := ss ff ss_cold_low ff_hot_low ff_high_rc ss_low_rc
CROSSING_BENCHES := column strong bias decoder power leakage
CROSSINGS_OUT := build/crossings
JOBS ?= 3

# A missed row makes signoff sim exit non-zero, and the report still has to be written.
crossings-runs: netlist
	mkdir -p $(CROSSINGS_OUT)
	for corner in $(CROSSINGS); do \
		git describe --always --dirty > $(CROSSINGS_OUT)/$$corner.commit; \
		$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(CROSSING_BENCHES) --corner $$corner -j $(JOBS) \
			--out $(CROSSINGS_OUT)/$$corner > $(CROSSINGS_OUT)/$$corner.out 2>&1 || true; \
	done

crossings: crossings-runs
	$(PYTHON) scripts/crossings_report.py --runs $(CROSSINGS_OUT) --out doc/crossings.md

# one run a corner, so that the seeds of one corner land even if the other is stopped
stability-seeds: netlist
	mkdir -p $(CROSSINGS_OUT)
	for corner in ss ff; do \
		git describe --always --dirty > $(CROSSINGS_OUT)/stability_$$corner.commit; \
		echo "\`signoff sim signoff/pipit_tag.toml stability --corner $$corner --samples 20\` (\`make stability-seeds\`)" \
			> $(CROSSINGS_OUT)/stability_$$corner.command; \
		$(SIGNOFF) sim signoff/pipit_tag.toml stability --corner $$corner --samples 20 -j $(JOBS) \
			--out $(CROSSINGS_OUT)/stability_$$corner > $(CROSSINGS_OUT)/stability_$$corner.out 2>&1 || true; \
	done
	$(PYTHON) scripts/crossings_report.py --runs $(CROSSINGS_OUT) --out doc/crossings.md

# The read at a 10 MHz clock at ss, outside CI: two mismatch samples, one after the other.
SLOW_READ_OUT := build/slow_read
slow-read: netlist
	mkdir -p $(SLOW_READ_OUT)
	git describe --always --dirty > $(SLOW_READ_OUT)/commit
	$(SIGNOFF) sim signoff/pipit_tag.toml slow_read --corner ss --samples 2 -j 1 \
		--out $(SLOW_READ_OUT)/ss

# rewrite the document from the runs already made
crossings-report:
	$(PYTHON) scripts/crossings_report.py --runs $(CROSSINGS_OUT) --out doc/crossings.md

clean:
	rm -rf build

# pt_core layout: Magic with the kit's device generators
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png column-wiring

layout: build/layout/pt_core.gds

build/layout/pt_core.gds: layout/pt_core.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pt_core.tcl > build/layout/magic.log 2>&1 </dev/null
	test -s $@

layout-png: build/layout/pt_core.gds layout/pt_core_png.py
	$(PYTHON_EXE) layout/pt_core_png.py build/layout/pt_core.gds doc/pt_core_layout.png

# wiring of one column's nets and the core-wide lines, from the extracted core
column-wiring: layout
	$(SIGNOFF) extract signoff/pt_core.toml pt_core
	$(PYTHON) scripts/column_wiring.py build/extracted/pt_core.spice
