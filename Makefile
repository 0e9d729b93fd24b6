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

# pt_core layout: Magic with the kit's device generators
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout layout-png

layout: build/layout/pt_core.gds

build/layout/pt_core.gds: layout/pt_core.tcl
	mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pt_core.tcl > build/layout/magic.log 2>&1 </dev/null
	test -s $@

layout-png: build/layout/pt_core.gds layout/pt_core_png.py
	$(PYTHON_EXE) layout/pt_core_png.py build/layout/pt_core.gds doc/pt_core_layout.png
