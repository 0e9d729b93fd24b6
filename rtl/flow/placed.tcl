# After global routing: the placed pt_seq and each net's wiring, for the macro's benches
# The stock flow sources this as POST_GLOBAL_ROUTE_TCL once it has estimated the parasitics of
# the global routes, so the wiring is that estimate. PT_PLACED_OUT names the folder.

if {![info exists ::env(PT_PLACED_OUT)]} {
    error "placed: PT_PLACED_OUT is not set"
}
set out $::env(PT_PLACED_OUT)
file mkdir $out

write_verilog $out/pt_seq_placed.v

# one line a signal net, its name as OpenSTA gives it and its wire capacitance in fF
set scene [sta::cmd_scene]
set handle [open $out/pt_seq_wiring.txt w]
set count 0
foreach net [get_nets *] {
    if {[$net is_power] || [$net is_ground]} {
        continue
    }
    set wire [$net wire_capacitance $scene max]
    puts $handle [format "%s %.4f" [get_full_name $net] [expr {$wire * 1e15}]]
    incr count
}
close $handle

if {$count == 0} {
    error "placed: no nets"
}
puts "placed: $count nets written to $out/pt_seq_wiring.txt"
