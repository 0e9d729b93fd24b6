* pipit-tag read of all sixteen words at the second step
.include ../design/pipit_tag.spice

* 400 MHz
.param period=2.5n
.include read_body.inc

.control
tran 25p 495n 0 1n uic
meas tran charge_vdd integ i(vvdd) from=168.75n to=490n
meas tran charge_iref integ i(viref) from=168.75n to=490n
linearize $vecs
set wr_singlescale
set wr_vecnames
wrdata read.data $vecs
.endc
.end
