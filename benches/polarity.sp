* pipit-tag row gates of the first two words, both polarities, without the core
.include ../design/pt_decoder.spice
.include ../design/pt_bias.spice
.include ../design/pt_power.spice
.include ../build/rtl/pt_seq.spice

* the macro's top level with each row line loaded by its sixteen cell pairs in place of the core
.subckt rows VDD VSS PD RSTN CLK REQ A0 A1 A2 A3 STEP0 STEP1 IREF SA DONE
XPOWER PD VDD VDDV VSS pt_power
XBIAS IREF STEP_OUT0 STEP_OUT1 POL PD VGP VGN VDDV VDD VSS pt_bias
XDEC ADDR0 ADDR1 ADDR2 ADDR3 ROW_EN VGP VGN
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15
+ VDDV VDD VSS pt_decoder
XLOAD0 GP0 GN0 VSS row_load
XLOAD1 GP1 GN1 VSS row_load
XLOAD2 GP2 GN2 VSS row_load
XLOAD3 GP3 GN3 VSS row_load
XLOAD4 GP4 GN4 VSS row_load
XLOAD5 GP5 GN5 VSS row_load
XLOAD6 GP6 GN6 VSS row_load
XLOAD7 GP7 GN7 VSS row_load
XLOAD8 GP8 GN8 VSS row_load
XLOAD9 GP9 GN9 VSS row_load
XLOAD10 GP10 GN10 VSS row_load
XLOAD11 GP11 GN11 VSS row_load
XLOAD12 GP12 GN12 VSS row_load
XLOAD13 GP13 GN13 VSS row_load
XLOAD14 GP14 GN14 VSS row_load
XLOAD15 GP15 GN15 VSS row_load
XSEQ CLK RSTN REQ A0 A1 A2 A3 STEP0 STEP1 SA SA SA SA SA SA SA SA SA SA SA SA SA SA SA SA
+ ADDR0 ADDR1 ADDR2 ADDR3 STEP_OUT0 STEP_OUT1 POL ROW_EN PREB SAE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ DONE VDDV VDD VSS pt_seq
* PREB and SAE drive the sixteen columns in the macro
CPREB PREB VSS 100f
CSAE SAE VSS 100f
.ends rows

* one row line's cells, drains and sources at VSS, with the drawn core's wiring
* The extracted core puts 69 fF on each row line, 40 fF of it to the other line of its row.
* The polarity flip swings that coupling by twice the split, so the bench carries it as drawn.
.subckt row_load GP GN VSS
XP0 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN0 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN1 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN2 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN3 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP4 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN4 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN5 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP6 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN6 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP7 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN7 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP8 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN8 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP9 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN9 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP10 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN10 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP11 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN11 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP12 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN12 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP13 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN13 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP14 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN14 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP15 VSS GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XN15 VSS GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
CWP GP VSS 29f
CWN GN VSS 29f
CWC GP GN 40f
.ends row_load

* supplies: the macro's pin, and the bench's own reference
* Every node starts at 0 V and the supplies ramp up in 1 ns, with PD high and RSTN low.
* The operating point of the powered-down macro took gmin stepping and five minutes.
VVDD vdd 0 pwl(0 0 1n {vdd})
VBENCH bench 0 pwl(0 0 1n {vdd})

* reference current: 1 V over a res_high_po resistor, mirrored from VDD
VBANDGAP bandgap 0 1.0
XRREF bandgap refsense 0 sky130_fd_pr__res_high_po_0p69 l=52
VREFSENSE refsense 0 0
FREF mirrorgate 0 VREFSENSE 1
XMIRROR1 mirrorgate mirrorgate bench bench sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
VIREF bench mirrorsource 0
XMIRROR2 iref mirrorgate mirrorsource bench sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* control inputs through 200 Ohm, 80 ps edges
VPD pdi 0 pwl(0 0 1n {vdd} 5n {vdd} 5.08n 0)
RPD pdi pd 200
VRSTN rstni 0 pwl(0 0 160n 0 160.08n {vdd})
RRSTN rstni rstn 200
VREQ reqi 0 pwl(0 0 150n 0 150.08n {vdd})
RREQ reqi req 200
VCLK clki 0 pulse(0 {vdd} 170n 80p 80p 1.17n 2.5n)
RCLK clki clk 200
VSTEP0 step0i 0 pwl(0 {vdd})
RSTEP0 step0i step0 200
VSTEP1 step1i 0 pwl(0 0)
RSTEP1 step1i step1 200
VA0 a0i 0 pulse(0 {vdd} 188.75n 80p 80p 19.92n 40n)
RA0 a0i a0 200
VA1 a1i 0 pulse(0 {vdd} 208.75n 80p 80p 39.92n 80n)
RA1 a1i a1 200
VA2 a2i 0 pulse(0 {vdd} 248.75n 80p 80p 79.92n 160n)
RA2 a2i a2 200
VA3 a3i 0 pulse(0 {vdd} 328.75n 80p 80p 159.92n 320n)
RA3 a3i a3 200

* sense outputs held low
VSA sai 0 0
RSA sai sa 200

XDUT vdd 0 pd rstn clk req a0 a1 a2 a3 step0 step1 iref sa done rows
CLDONE done 0 5f

.control
set vecs = ( v(done) v(xdut.sae) v(xdut.xbias.t2) v(xdut.xbias.t6)
+ v(xdut.gp0) v(xdut.gn0) v(xdut.gp1) v(xdut.gn1) v(xdut.gp2) v(xdut.gn2) v(xdut.gp3) v(xdut.gn3)
+ v(xdut.gp4) v(xdut.gn4) v(xdut.gp5) v(xdut.gn5) v(xdut.gp6) v(xdut.gn6) v(xdut.gp7) v(xdut.gn7)
+ v(xdut.gp8) v(xdut.gn8) v(xdut.gp9) v(xdut.gn9) v(xdut.gp10) v(xdut.gn10) v(xdut.gp11) v(xdut.gn11)
+ v(xdut.gp12) v(xdut.gn12) v(xdut.gp13) v(xdut.gn13) v(xdut.gp14) v(xdut.gn14) v(xdut.gp15) v(xdut.gn15) )
save $vecs
tran 25p 211n 0 250p uic
linearize $vecs
set wr_singlescale
set wr_vecnames
wrdata rows.data $vecs
.endc
.end
