* pipit-tag sequencer energy over the read's sixteen words
.include ../build/rtl/pt_seq.spice
.include ../design/pt_decoder.spice
.include ../design/pt_bias.spice

* supplies: the sequencer's own (VDDV and VDD pins), its loads', and the reference mirror's
VSEQ seq 0 pwl(0 0 1n {vdd})
VLOAD load 0 pwl(0 0 1n {vdd})
VBENCH bench 0 pwl(0 0 1n {vdd})

* reference current for the bias that loads STEP_OUT and POL, as in the read
VBANDGAP bandgap 0 1.0
XRREF bandgap refsense 0 sky130_fd_pr__res_high_po_0p69 l=52
VREFSENSE refsense 0 0
FREF mirrorgate 0 VREFSENSE 1
XMIRROR1 mirrorgate mirrorgate bench bench sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMIRROR2 iref mirrorgate bench bench sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58

* control inputs as in the read, through 200 Ohm with 80 ps edges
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

* column decisions, 1 ns after the sense edges E3 and E6 of each word
* Five columns flip between the two reads and eleven are stable, near the read's stable fraction.
* That makes 13 output changes a word, what random cells give on average.
VSA0 sa0i 0 pulse(0 {vdd} 178.5n 80p 80p 7.42n 20n)
VSA1 sa1i 0 pulse(0 {vdd} 178.5n 80p 80p 7.42n 20n)
VSA2 sa2i 0 pulse(0 {vdd} 178.5n 80p 80p 7.42n 20n)
VSA3 sa3i 0 pulse(0 {vdd} 178.5n 80p 80p 7.42n 20n)
VSA4 sa4i 0 pulse(0 {vdd} 178.5n 80p 80p 7.42n 20n)
VSA5 sa5i 0 pulse(0 {vdd} 178.5n 80p 80p 19.92n 40n)
VSA6 sa6i 0 pulse(0 {vdd} 198.5n 80p 80p 19.92n 40n)
VSA7 sa7i 0 pulse(0 {vdd} 178.5n 80p 80p 39.92n 80n)
VSA8 sa8i 0 pulse(0 {vdd} 218.5n 80p 80p 39.92n 80n)
VSA9 sa9i 0 pwl(0 0)
VSA10 sa10i 0 pwl(0 0)
VSA11 sa11i 0 pwl(0 0)
VSA12 sa12i 0 pwl(0 0 178.5n 0 178.58n {vdd})
VSA13 sa13i 0 pwl(0 0 178.5n 0 178.58n {vdd})
VSA14 sa14i 0 pwl(0 0 178.5n 0 178.58n {vdd})
VSA15 sa15i 0 pwl(0 0 178.5n 0 178.58n {vdd})
RSA0 sa0i sa0 200
RSA1 sa1i sa1 200
RSA2 sa2i sa2 200
RSA3 sa3i sa3 200
RSA4 sa4i sa4 200
RSA5 sa5i sa5 200
RSA6 sa6i sa6 200
RSA7 sa7i sa7 200
RSA8 sa8i sa8 200
RSA9 sa9i sa9 200
RSA10 sa10i sa10 200
RSA11 sa11i sa11 200
RSA12 sa12i sa12 200
RSA13 sa13i sa13 200
RSA14 sa14i sa14 200
RSA15 sa15i sa15 200

XDUT clk rstn req a0 a1 a2 a3 step0 step1
+ sa0 sa1 sa2 sa3 sa4 sa5 sa6 sa7 sa8 sa9 sa10 sa11 sa12 sa13 sa14 sa15
+ addr0 addr1 addr2 addr3 stepout0 stepout1 pol rowen preb sae
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ m0 m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15
+ done seq seq 0 pt_seq

* the gates that one column hangs on PREB and SAE, with the nodes behind them at their idle levels
.subckt column_inputs PREB SAE VDDV VSS
XPP VDDV PREB VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN VDDV PREB VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPE VDDV PREB VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XFP VSS PREB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSBP SAEB SAE VDDV VDDV sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XFS VSS SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLP LOCAL SAEB VDDV VDDV sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSLN LOCAL SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends column_inputs

* loads: sixteen columns with the core's clock lines, the decoder and the bias
XCOL0 preb sae load 0 column_inputs
XCOL1 preb sae load 0 column_inputs
XCOL2 preb sae load 0 column_inputs
XCOL3 preb sae load 0 column_inputs
XCOL4 preb sae load 0 column_inputs
XCOL5 preb sae load 0 column_inputs
XCOL6 preb sae load 0 column_inputs
XCOL7 preb sae load 0 column_inputs
XCOL8 preb sae load 0 column_inputs
XCOL9 preb sae load 0 column_inputs
XCOL10 preb sae load 0 column_inputs
XCOL11 preb sae load 0 column_inputs
XCOL12 preb sae load 0 column_inputs
XCOL13 preb sae load 0 column_inputs
XCOL14 preb sae load 0 column_inputs
XCOL15 preb sae load 0 column_inputs
CWPREB preb 0 20f
CWSAE sae 0 20f
XBIAS iref stepout0 stepout1 pol pd vgp vgn load load 0 pt_bias
XDEC addr0 addr1 addr2 addr3 rowen vgp vgn
+ gp0 gp1 gp2 gp3 gp4 gp5 gp6 gp7 gp8 gp9 gp10 gp11 gp12 gp13 gp14 gp15
+ gn0 gn1 gn2 gn3 gn4 gn5 gn6 gn7 gn8 gn9 gn10 gn11 gn12 gn13 gn14 gn15
+ load load 0 pt_decoder
CLQ0 q0 0 5f
CLQ1 q1 0 5f
CLQ2 q2 0 5f
CLQ3 q3 0 5f
CLQ4 q4 0 5f
CLQ5 q5 0 5f
CLQ6 q6 0 5f
CLQ7 q7 0 5f
CLQ8 q8 0 5f
CLQ9 q9 0 5f
CLQ10 q10 0 5f
CLQ11 q11 0 5f
CLQ12 q12 0 5f
CLQ13 q13 0 5f
CLQ14 q14 0 5f
CLQ15 q15 0 5f
CLM0 m0 0 5f
CLM1 m1 0 5f
CLM2 m2 0 5f
CLM3 m3 0 5f
CLM4 m4 0 5f
CLM5 m5 0 5f
CLM6 m6 0 5f
CLM7 m7 0 5f
CLM8 m8 0 5f
CLM9 m9 0 5f
CLM10 m10 0 5f
CLM11 m11 0 5f
CLM12 m12 0 5f
CLM13 m13 0 5f
CLM14 m14 0 5f
CLM15 m15 0 5f
CLDONE done 0 5f

.control
save i(vseq) v(seq) v(clk) v(preb) v(sae) v(rowen) v(pol) v(addr0) v(done) v(q0) v(m0)
tran 25p 495n 0 250p uic

* the read's window: the first address change to the edge after the last word
meas tran charge_seq integ i(vseq) from=168.75n to=490n
meas tran supply find v(seq) at=300n
let energy_pj_per_bit = -charge_seq * supply / 256 * 1e12
print energy_pj_per_bit

* output delays after the clock edge, for the other block benches: E1 is the second rising edge
meas tran preb_fall trig v(clk) val=0.9 rise=2 targ v(preb) val=0.9 fall=1 td=170n
meas tran preb_rise trig v(clk) val=0.9 rise=3 targ v(preb) val=0.9 rise=1 td=170n
meas tran sae_rise trig v(clk) val=0.9 rise=4 targ v(sae) val=0.9 rise=1 td=170n
meas tran sae_fall trig v(clk) val=0.9 rise=5 targ v(sae) val=0.9 fall=1 td=170n
meas tran rowen_rise trig v(clk) val=0.9 rise=2 targ v(rowen) val=0.9 rise=1 td=170n
meas tran pol_fall trig v(clk) val=0.9 rise=5 targ v(pol) val=0.9 fall=1 td=170n
meas tran addr_rise trig v(clk) val=0.9 rise=9 targ v(addr0) val=0.9 rise=1 td=170n
.endc
.end
