# Synthesis of pt_seq to sky130_fd_sc_hd

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir [expr {[info exists ::env(SEQ_OUT)] ? $::env(SEQ_OUT) : "build/rtl"}]

# Kit cells as black boxes
read_liberty -lib $liberty
read_slang rtl/pt_seq.sv
hierarchy -check -top pt_seq

# FSM extraction stays off so every control output keeps its own flip-flop
synth -top pt_seq -flatten -nofsm

# Mapping
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert
tee -o $out_dir/pt_seq.stat stat -liberty $liberty

# Short names for unnamed nets and cells, the same in both outputs
# Tcl has its own rename, hence the yosys prefix
yosys rename -enumerate
write_verilog -noattr -noexpr $out_dir/pt_seq.v
select pt_seq
write_json -selected $out_dir/pt_seq.json
