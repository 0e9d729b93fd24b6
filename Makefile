# pipit-tag build, tests and benches

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all netlist test demo blocks signoff clean

all: netlist

include rtl/seq.mk

netlist: build/rtl/pt_seq.spice

test:
	$(PYTHON) -m pytest -q tests

demo: netlist
	$(PYTHON) -m pipit_tag.run benches/read.sp --corner $(CORNER) --seed 1

# block benches carry their own .lib call at tt and run from the project's root
blocks:
	for deck in benches/blocks/*.sp; do \
		ngspice -b $$deck || exit 1; \
	done

signoff: netlist
	$(SIGNOFF) run signoff/pipit_tag.toml

clean:
	rm -rf build
