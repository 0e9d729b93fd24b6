* pipit-tag row decoder and row switches

.subckt pt_decoder_inv in out VDDV VDD VSS wn=0.42 wp=0.84
XMP out in VDDV VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pt_decoder_inv

* input a sits next to the output, so the late signal goes there
.subckt pt_decoder_nand2 a b out VDDV VDD VSS wn=0.84 wp=0.84
XPA out a VDDV VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XPB out b VDDV VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XNA out a stack VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XNB stack b VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends pt_decoder_nand2

.subckt pt_decoder_row gate high VGP VGN GP GN VDDV VDD VSS
* select
Xnand gate high off VDDV VDD VSS pt_decoder_nand2 wn=1.26 wp=1.26 $ clamps plus one inverter
Xon off on VDDV VDD VSS pt_decoder_inv wn=1.26 wp=2.52 $ two 3 um NMOS gates
Xonb on onb VDDV VDD VSS pt_decoder_inv wn=1.26 wp=2.52 $ two 8 um long PMOS gates

* row switches
* While the cells conduct, the bitlines' slew pulls each row line through the cells' gate overlap,
* and unequally on GP and GN for a one-sided word. The PMOS is 8 um because at 4 um that pull
* held a row at ss 1.2 mV (3 % of 2ku) off its split at SAE.
XSPN VGP on GP VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wider loads VGP more than it gains
XSPP VGP onb GP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the row alone near 0.95 V
XSNN VGN on GN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XSPN
XSNP VGN onb GN VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XSPP

* clamps
XCP GP off VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ row under 5 mV in 0.6 ns at ss
XCN GN off VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as XCP
.ends pt_decoder_row

.subckt pt_decoder A0 A1 A2 A3 ROW_EN VGP VGN GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15 GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15 VDDV VDD VSS

* address buffers
XB0 A0 a0_b VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84 $ two NAND inputs each
XB1 A1 a1_b VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84
XB2 A2 a2_b VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84
XB3 A3 a3_b VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84
XT0 a0_b a0_t VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84 $ two NAND inputs each
XT1 a1_b a1_t VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84
XT2 a2_b a2_t VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84
XT3 a3_b a3_t VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84

* predecode A1:A0
XPL0 a1_b a0_b low0_b VDDV VDD VSS pt_decoder_nand2 wn=0.84 wp=0.84 $ one small inverter, off the ROW_EN path
XPL1 a1_b a0_t low1_b VDDV VDD VSS pt_decoder_nand2 wn=0.84 wp=0.84
XPL2 a1_t a0_b low2_b VDDV VDD VSS pt_decoder_nand2 wn=0.84 wp=0.84
XPL3 a1_t a0_t low3_b VDDV VDD VSS pt_decoder_nand2 wn=0.84 wp=0.84
XIL0 low0_b low0 VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84 $ one gating input, settled a cycle early
XIL1 low1_b low1 VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84
XIL2 low2_b low2 VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84
XIL3 low3_b low3 VDDV VDD VSS pt_decoder_inv wn=0.42 wp=0.84

* predecode A3:A2
XPH0 a3_b a2_b high0_b VDDV VDD VSS pt_decoder_nand2 wn=0.84 wp=0.84 $ one inverter
XPH1 a3_b a2_t high1_b VDDV VDD VSS pt_decoder_nand2 wn=0.84 wp=0.84
XPH2 a3_t a2_b high2_b VDDV VDD VSS pt_decoder_nand2 wn=0.84 wp=0.84
XPH3 a3_t a2_t high3_b VDDV VDD VSS pt_decoder_nand2 wn=0.84 wp=0.84
XIH0 high0_b high0 VDDV VDD VSS pt_decoder_inv wn=0.84 wp=1.68 $ four row NANDs and the line
XIH1 high1_b high1 VDDV VDD VSS pt_decoder_inv wn=0.84 wp=1.68
XIH2 high2_b high2 VDDV VDD VSS pt_decoder_inv wn=0.84 wp=1.68
XIH3 high3_b high3 VDDV VDD VSS pt_decoder_inv wn=0.84 wp=1.68

* ROW_EN gating
XGL0 ROW_EN low0 gate0_b VDDV VDD VSS pt_decoder_nand2 wn=1.26 wp=1.26 $ on the ROW_EN path
XGL1 ROW_EN low1 gate1_b VDDV VDD VSS pt_decoder_nand2 wn=1.26 wp=1.26
XGL2 ROW_EN low2 gate2_b VDDV VDD VSS pt_decoder_nand2 wn=1.26 wp=1.26
XGL3 ROW_EN low3 gate3_b VDDV VDD VSS pt_decoder_nand2 wn=1.26 wp=1.26
XIG0 gate0_b gate0 VDDV VDD VSS pt_decoder_inv wn=1.68 wp=3.36 $ four row NANDs and the line, on the ROW_EN path
XIG1 gate1_b gate1 VDDV VDD VSS pt_decoder_inv wn=1.68 wp=3.36
XIG2 gate2_b gate2 VDDV VDD VSS pt_decoder_inv wn=1.68 wp=3.36
XIG3 gate3_b gate3 VDDV VDD VSS pt_decoder_inv wn=1.68 wp=3.36

* predecode lines
CG0 gate0 VSS 10f $ estimated wire load, decoder height
CG1 gate1 VSS 10f $ estimated wire load, decoder height
CG2 gate2 VSS 10f $ estimated wire load, decoder height
CG3 gate3 VSS 10f $ estimated wire load, decoder height
CH0 high0 VSS 10f $ estimated wire load, decoder height
CH1 high1 VSS 10f $ estimated wire load, decoder height
CH2 high2 VSS 10f $ estimated wire load, decoder height
CH3 high3 VSS 10f $ estimated wire load, decoder height

* switch supply lines
CVGP VGP VSS 10f $ estimated wire load, decoder height
CVGN VGN VSS 10f $ estimated wire load, decoder height

* rows
Xrow0 gate0 high0 VGP VGN GP0 GN0 VDDV VDD VSS pt_decoder_row
Xrow1 gate1 high0 VGP VGN GP1 GN1 VDDV VDD VSS pt_decoder_row
Xrow2 gate2 high0 VGP VGN GP2 GN2 VDDV VDD VSS pt_decoder_row
Xrow3 gate3 high0 VGP VGN GP3 GN3 VDDV VDD VSS pt_decoder_row
Xrow4 gate0 high1 VGP VGN GP4 GN4 VDDV VDD VSS pt_decoder_row
Xrow5 gate1 high1 VGP VGN GP5 GN5 VDDV VDD VSS pt_decoder_row
Xrow6 gate2 high1 VGP VGN GP6 GN6 VDDV VDD VSS pt_decoder_row
Xrow7 gate3 high1 VGP VGN GP7 GN7 VDDV VDD VSS pt_decoder_row
Xrow8 gate0 high2 VGP VGN GP8 GN8 VDDV VDD VSS pt_decoder_row
Xrow9 gate1 high2 VGP VGN GP9 GN9 VDDV VDD VSS pt_decoder_row
Xrow10 gate2 high2 VGP VGN GP10 GN10 VDDV VDD VSS pt_decoder_row
Xrow11 gate3 high2 VGP VGN GP11 GN11 VDDV VDD VSS pt_decoder_row
Xrow12 gate0 high3 VGP VGN GP12 GN12 VDDV VDD VSS pt_decoder_row
Xrow13 gate1 high3 VGP VGN GP13 GN13 VDDV VDD VSS pt_decoder_row
Xrow14 gate2 high3 VGP VGN GP14 GN14 VDDV VDD VSS pt_decoder_row
Xrow15 gate3 high3 VGP VGN GP15 GN15 VDDV VDD VSS pt_decoder_row

.ends pt_decoder
