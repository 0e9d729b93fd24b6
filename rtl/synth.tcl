# Synthesis of pt_seq to sky130_fd_sc_hd

yosys -import

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir [expr {[info exists ::env(SEQ_OUT)] ? $::env(SEQ_OUT) : "build/rtl"}]

# Don't-use list of the stock sky130hd platform
# It is read from the platform's own config.mk so that synthesis and the stock flow refuse the
# same cells (the lpflow cells among them). Only plain words are taken, no make references.
proc dont_use_cells {path} {
    if {[catch {open $path r} handle]} {
        error "synth: cannot read the platform's don't-use list: $handle"
    }
    set text [string map [list "\\\n" " "] [read $handle]]
    close $handle
    set cells {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(?:export\s+)?DONT_USE_CELLS\s*(?:\+|:|\?)?=(.*)$} $line -> words]} {
            foreach word [regexp -all -inline {\S+} $words] {
                if {[string first "\$" $word] >= 0 || [string index $word 0] eq "#"} {
                    error "synth: $path: DONT_USE_CELLS holds $word, which this script cannot expand"
                }
                lappend cells $word
            }
        }
    }
    if {[llength $cells] == 0} {
        error "synth: $path sets no DONT_USE_CELLS"
    }
    return $cells
}

set dont_use [dont_use_cells $flow_home/platforms/sky130hd/config.mk]
set dont_use_args {}
foreach cell $dont_use {
    lappend dont_use_args -dont_use $cell
}
log "synth: [llength $dont_use] cells on the platform's don't-use list"

# Kit cells as black boxes
read_liberty -lib $liberty
read_slang rtl/pt_seq.sv
hierarchy -check -top pt_seq

# FSM extraction stays off so every control output keeps its own flip-flop
synth -top pt_seq -flatten -nofsm

# Mapping
dfflibmap -liberty $liberty {*}$dont_use_args
abc -liberty $liberty {*}$dont_use_args
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

check -assert

# The list also covers the cells that the RTL instantiates
foreach cell $dont_use {
    if {[llength [tee -q -s result.string select -list t:$cell]] > 0} {
        error "synth: pt_seq uses $cell, which the platform's don't-use list refuses"
    }
}

tee -o $out_dir/pt_seq.stat stat -liberty $liberty

# Short names for unnamed nets and cells, the same in both outputs
# Tcl has its own rename, hence the yosys prefix
yosys rename -enumerate
write_verilog -noattr -noexpr $out_dir/pt_seq.v
select pt_seq
write_json -selected $out_dir/pt_seq.json
