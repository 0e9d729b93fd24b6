# pt_seq synthesis, placed block and SPICE netlist

YOSYS ?= yosys
FLOW_HOME ?= /opt/orfs/flow
PDK_ROOT ?= /opt/pdk
PYTHON ?= python3

# Another folder keeps a trial synthesis apart from the netlist the benches use, for example
#   make SEQ_OUT=build/trial/rtl build/trial/rtl/pt_seq.spice
SEQ_OUT ?= build/rtl

SEQ_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ_FLOW_FILES := rtl/pt_seq.sv rtl/flow/config.mk rtl/flow/pt_seq.sdc rtl/flow/keep_cells.tcl rtl/flow/placed.tcl

# Keep the includer's default goal
seq_default_goal := $(.DEFAULT_GOAL)

# Netlist of the logic bench
$(SEQ_OUT)/pt_seq.v $(SEQ_OUT)/pt_seq.json &: rtl/pt_seq.sv rtl/synth.tcl $(FLOW_HOME)/platforms/sky130hd/config.mk
	mkdir -p $(SEQ_OUT)
	TMPDIR=/tmp TERM=xterm SEQ_OUT=$(SEQ_OUT) $(YOSYS) -q -l $(SEQ_OUT)/pt_seq.yosys.log -c rtl/synth.tcl

# The block that the macro simulates: the stock flow up to global routing, with its clock tree,
# hold buffers and resized cells, and each net's wiring from the global routes.
# The flow bench takes the same configuration on to detailed routing. Two threads, as there.
$(SEQ_OUT)/pt_seq_placed.v $(SEQ_OUT)/pt_seq_wiring.txt &: $(SEQ_FLOW_FILES)
	rm -rf $(SEQ_OUT)/flow
	mkdir -p $(SEQ_OUT)/flow
	cd $(SEQ_OUT)/flow && env -u MAKEFLAGS -u MFLAGS FLOW_HOME=$(FLOW_HOME) WORK_HOME=$(abspath $(SEQ_OUT)/flow) \
		NUM_CORES=2 OPENROAD_EXE=$$(command -v openroad) YOSYS_EXE=$$(command -v $(YOSYS)) \
		PT_PLACED_OUT=$(abspath $(SEQ_OUT)) POST_GLOBAL_ROUTE_TCL=$(abspath rtl/flow/placed.tcl) \
		make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(abspath rtl/flow/config.mk) grt \
		> $(abspath $(SEQ_OUT)/flow.log) 2>&1 || { tail -20 $(abspath $(SEQ_OUT)/flow.log); exit 1; }
	test -s $(SEQ_OUT)/pt_seq_placed.v && test -s $(SEQ_OUT)/pt_seq_wiring.txt

# The well taps carry no signal and have no Liberty view. The kit cells' modules stay in the
# JSON for their pins' directions.
$(SEQ_OUT)/pt_seq_placed.json: $(SEQ_OUT)/pt_seq_placed.v
	TMPDIR=/tmp $(YOSYS) -q -p "read_liberty -lib $(SEQ_LIBERTY); read_verilog $<; \
		delete t:sky130_fd_sc_hd__tapvpwrvgnd_1; hierarchy -check -top pt_seq -purge_lib; write_json $@"

$(SEQ_OUT)/pt_seq.spice: $(SEQ_OUT)/pt_seq_placed.json $(SEQ_OUT)/pt_seq_wiring.txt scripts/netlist_seq.py
	$(PYTHON) scripts/netlist_seq.py $(SEQ_OUT)/pt_seq_placed.json $@ --wiring $(SEQ_OUT)/pt_seq_wiring.txt

.DEFAULT_GOAL := $(seq_default_goal)
