# pt_seq on the stock sky130hd platform at 400 MHz

export DESIGN_NAME = pt_seq
export PLATFORM = sky130hd

PT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PT_ROOT := $(abspath $(PT_FLOW)/../..)
PDK_ROOT ?= /opt/pdk
PT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# The flow synthesises the RTL itself, read with read_slang as rtl/synth.tcl reads it, so it
# takes the same logic that the macro simulates. FSM extraction stays off there too.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PT_ROOT)/rtl/pt_seq.sv
export SYNTH_ARGS = -nofsm
export SDC_FILE = $(PT_FLOW)/pt_seq.sdc
export POST_SYNTH_TCL = $(PT_FLOW)/keep_cells.tcl

# Repair at both corners, with margins over the 5 % derate of the slack runs
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.2

# Outputs leave through the RTL's own drivers, sized for the analog lines
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 35

# Clock tree on capture_clock only, of clkbuf_1
# CLK reaches five control registers and the clock gate, all within a few tens of um, so its
# pin drives them straight. The tree that the flow builds on CLK by default is six clkbuf_16
# toggling on every edge, about 0.6 pJ a bit of read energy. The latch enables keep the RTL's
# gates, one for sixteen latches.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets capture_clock \
	-buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load
