# pt_seq synthesis and SPICE netlist

YOSYS ?= yosys
FLOW_HOME ?= /opt/orfs/flow
PYTHON ?= python3

# Keep the includer's default goal
seq_default_goal := $(.DEFAULT_GOAL)

build/rtl/pt_seq.v build/rtl/pt_seq.json &: rtl/pt_seq.sv rtl/synth.tcl $(FLOW_HOME)/platforms/sky130hd/config.mk
	mkdir -p build/rtl
	TMPDIR=/tmp TERM=xterm SEQ_OUT=build/rtl $(YOSYS) -q -l build/rtl/pt_seq.yosys.log -c rtl/synth.tcl

build/rtl/pt_seq.spice: build/rtl/pt_seq.json scripts/netlist_seq.py
	$(PYTHON) scripts/netlist_seq.py build/rtl/pt_seq.json $@

.DEFAULT_GOAL := $(seq_default_goal)
