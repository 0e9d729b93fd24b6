* pipit-tag read of all sixteen words at the second step, 10 MHz clock
.include ../design/pipit_tag.spice

* At 100 ns a cycle the bitlines settle fully before SAE, so a cell with both devices strong
* must still decide in time. The step ceiling scales with the period. The vectors are written
* at the simulator's own time points: a 25 ps grid over 13 us would be half a million rows.
.param period=100n
.include read_body.inc

.control
tran 25p 13075n 0 10n uic
meas tran charge_vdd integ i(vvdd) from=120n to=12970n
meas tran charge_iref integ i(viref) from=120n to=12970n
set wr_singlescale
set wr_vecnames
wrdata read.data $vecs
.endc
.end
