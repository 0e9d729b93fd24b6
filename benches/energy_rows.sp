* pipit-tag decoder and bias energy over the read's sixteen words
.include ../design/pt_core.spice
.include ../design/pt_decoder.spice
.include ../design/pt_bias.spice

* sequencer outputs follow the clock edge by this much (0.33 to 0.54 ns in the energy_seq bench at tt)
.param late=0.35n

* supplies: the decoder's own, the bias's own, the row loads' and the reference mirror's
VDEC dec 0 pwl(0 0 1n {vdd})
VBIAS bias 0 pwl(0 0 1n {vdd})
VLOAD load 0 pwl(0 0 1n {vdd})
VBENCH bench 0 pwl(0 0 1n {vdd})

* reference current as in the read, its pin current counted with the bias
VBANDGAP bandgap 0 1.0
XRREF bandgap refsense 0 sky130_fd_pr__res_high_po_0p69 l=52
VREFSENSE refsense 0 0
FREF mirrorgate 0 VREFSENSE 1
XMIRROR1 mirrorgate mirrorgate bench bench sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
VIREF bench mirrorsource 0
XMIRROR2 iref mirrorgate mirrorsource bench sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* PD as in the read, the sequencer's outputs at its edges, all through 200 Ohm with 80 ps edges
* STEP_OUT0 leaves its reset value at the first request, inside the window.
VPD pdi 0 pwl(0 0 1n {vdd} 5n {vdd} 5.08n 0)
RPD pdi pd 200
VSTEP0 step0i 0 pwl(0 0 {170n+late} 0 {170.08n+late} {vdd})
RSTEP0 step0i step0 200
VSTEP1 step1i 0 pwl(0 0)
RSTEP1 step1i step1 200
* POL is high from E1 to E4 of each word, ROW_EN from E1 to E7, and ADDR moves at E0
VPOL poli 0 pulse(0 {vdd} {172.5n+late} 80p 80p 7.42n 20n)
RPOL poli pol 200
VROWEN roweni 0 pulse(0 {vdd} {172.5n+late} 80p 80p 14.92n 20n)
RROWEN roweni rowen 200
VADDR0 addr0i 0 pulse(0 {vdd} {190n+late} 80p 80p 19.92n 40n)
RADDR0 addr0i addr0 200
VADDR1 addr1i 0 pulse(0 {vdd} {210n+late} 80p 80p 39.92n 80n)
RADDR1 addr1i addr1 200
VADDR2 addr2i 0 pulse(0 {vdd} {250n+late} 80p 80p 79.92n 160n)
RADDR2 addr2i addr2 200
VADDR3 addr3i 0 pulse(0 {vdd} {330n+late} 80p 80p 159.92n 320n)
RADDR3 addr3i addr3 200

XBIAS iref step0 step1 pol pd vgp vgn bias bias 0 pt_bias
XDEC addr0 addr1 addr2 addr3 rowen vgp vgn
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ dec dec 0 pt_decoder

* row loads: the core's rows, bitlines held near their level at the sense edge and source lines on VSS
.subckt row_load GP GN BL VSS
XROW GP GN BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL BL
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS pt_row
.ends row_load
VBL bitline 0 1.4
XLOAD0 gp0 gn0 bitline 0 row_load
XLOAD1 gp1 gn1 bitline 0 row_load
XLOAD2 gp2 gn2 bitline 0 row_load
XLOAD3 gp3 gn3 bitline 0 row_load
XLOAD4 gp4 gn4 bitline 0 row_load
XLOAD5 gp5 gn5 bitline 0 row_load
XLOAD6 gp6 gn6 bitline 0 row_load
XLOAD7 gp7 gn7 bitline 0 row_load
XLOAD8 gp8 gn8 bitline 0 row_load
XLOAD9 gp9 gn9 bitline 0 row_load
XLOAD10 gp10 gn10 bitline 0 row_load
XLOAD11 gp11 gn11 bitline 0 row_load
XLOAD12 gp12 gn12 bitline 0 row_load
XLOAD13 gp13 gn13 bitline 0 row_load
XLOAD14 gp14 gn14 bitline 0 row_load
XLOAD15 gp15 gn15 bitline 0 row_load

.control
save i(vdec) i(vbias) i(viref) v(bias) v(gp5) v(gn5) v(vgp) v(vgn)
tran 25p 495n 0 250p uic

* the read's window: the first address change to the edge after the last word
meas tran charge_decoder integ i(vdec) from=168.75n to=490n
meas tran charge_logic integ i(vbias) from=168.75n to=490n
meas tran charge_iref integ i(viref) from=168.75n to=490n
meas tran supply find v(bias) at=300n
let decoder_pj_per_bit = -charge_decoder * supply / 256 * 1e12
let bias_logic_pj_per_bit = -charge_logic * supply / 256 * 1e12
let bias_iref_pj_per_bit = charge_iref * supply / 256 * 1e12
let bias_pj_per_bit = bias_logic_pj_per_bit + bias_iref_pj_per_bit
print decoder_pj_per_bit bias_logic_pj_per_bit bias_iref_pj_per_bit bias_pj_per_bit

* row 5 as its plus read senses, against the taps
let row_difference = v(gp5) - v(gn5)
let tap_difference = v(vgp) - v(vgn)
let row_middle = (v(gp5) + v(gn5)) / 2
meas tran row_split find row_difference at=278.5n
meas tran tap_split find tap_difference at=278.5n
meas tran row_level find row_middle at=278.5n
.endc
.end
