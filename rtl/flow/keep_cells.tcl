# Drivers that the RTL instantiates keep their size and connections
# The clock gate is left to the tree builder, which has to connect its clock pin, and the
# latches to the resizer, which may buffer the reset in front of them.

set patterns {
    code_gate mask_gate
    preb_driver sae_driver row_en_driver pol_driver
    address_drivers*driver step_drivers*driver
}
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
    foreach pattern $patterns {
        if {[string match $pattern [$inst getName]]} {
            $inst setDoNotTouch 1
            incr kept
            break
        }
    }
}

# two latch enables, four analog lines, four address and two step lines
if {$kept != 12} {
    error "keep_cells: $kept instances matched, expected 12"
}
puts "keep_cells: $kept instances kept"
