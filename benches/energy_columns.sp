* pipit-tag column energy over the read's sixteen words
.include ../design/pt_core.spice
.include ../design/pt_decoder.spice
.include ../design/pt_bias.spice
.include ../build/rtl/pt_seq.spice

* sequencer outputs follow the clock edge by this much (0.33 to 0.54 ns in the energy_seq bench at tt)
.param late=0.35n

* supplies: the core's own (VDDV and VDD pins), its neighbours' and the reference mirror's
VCORE core 0 pwl(0 0 1n {vdd})
VSEQ seq 0 pwl(0 0 1n {vdd})
VLOAD load 0 pwl(0 0 1n {vdd})
VBENCH bench 0 pwl(0 0 1n {vdd})

* reference current as in the read, for the bias that drives the rows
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


* PREB low from E1 to E2 and from E4 to E5, SAE high from E3 to E4 and from E6 to E7, two pulses in series each
VPREB1 preba 0 pulse({vdd} 0 {172.5n+late} 80p 80p 2.42n 20n)
VPREB2 prebi preba pulse(0 {-vdd} {180n+late} 80p 80p 2.42n 20n)
RPREB prebi preb 200
VSAE1 saea 0 pulse(0 {vdd} {177.5n+late} 80p 80p 2.42n 20n)
VSAE2 saei saea pulse(0 {vdd} {185n+late} 80p 80p 2.42n 20n)
RSAE saei sae 200

XDUT gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ preb sae sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15 core core 0 pt_core

* rows from the bias and decoder, as in the read
XBIAS iref step0 step1 pol pd vgp vgn load load 0 pt_bias
XDEC addr0 addr1 addr2 addr3 rowen vgp vgn
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ load load 0 pt_decoder

* decisions into the sequencer, run from the read's own inputs on a supply of its own
VRSTN rstni 0 pwl(0 0 160n 0 160.08n {vdd})
RRSTN rstni rstn 200
VREQ reqi 0 pwl(0 0 150n 0 150.08n {vdd})
RREQ reqi req 200
VCLK clki 0 pulse(0 {vdd} 170n 80p 80p 1.17n 2.5n)
RCLK clki clk 200
VA0 a0i 0 pulse(0 {vdd} 188.75n 80p 80p 19.92n 40n)
RA0 a0i a0 200
VA1 a1i 0 pulse(0 {vdd} 208.75n 80p 80p 39.92n 80n)
RA1 a1i a1 200
VA2 a2i 0 pulse(0 {vdd} 248.75n 80p 80p 79.92n 160n)
RA2 a2i a2 200
VA3 a3i 0 pulse(0 {vdd} 328.75n 80p 80p 159.92n 320n)
RA3 a3i a3 200
VSTEPPIN0 steppin0i 0 pwl(0 {vdd})
RSTEPPIN0 steppin0i steppin0 200
VSTEPPIN1 steppin1i 0 pwl(0 0)
RSTEPPIN1 steppin1i steppin1 200
XSEQ clk rstn req a0 a1 a2 a3 steppin0 steppin1
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ seqaddr0 seqaddr1 seqaddr2 seqaddr3 seqstep0 seqstep1 seqpol seqrowen seqpreb seqsae
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ done seq seq 0 pt_seq

.control
save i(vcore) v(core) v(sae) v(sa0) v(sa7) v(xdut.bl0p) v(xdut.bl0n) v(xdut.bl7p) v(xdut.bl7n)
tran 25p 495n 0 250p uic

* the read's window: the first address change to the edge after the last word
meas tran charge_core integ i(vcore) from=168.75n to=490n
meas tran supply find v(core) at=300n
let columns_pj_per_bit = -charge_core * supply / 256 * 1e12
print columns_pj_per_bit

* column 7 at the plus read of word 5
let middle = (v(xdut.bl7p) + v(xdut.bl7n)) / 2
let difference = v(xdut.bl7n) - v(xdut.bl7p)
meas tran common_mode find middle when v(sae)=0.9 rise=11
meas tran split find difference when v(sae)=0.9 rise=11
.endc
.end
