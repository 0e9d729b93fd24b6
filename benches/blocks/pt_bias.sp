pt_bias testbench: tap settling after row select and polarity flip, power-down current

* Standalone this runs at tt and ngspice's default 27 C. Run through signoff, the corner's models,
* temperature and vdd replace the .lib line and the default below.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param tr=50p ts=300n
.option seed=1
.include design/pt_bias.spice

* supplies
VDD VDD 0 {vdd}
VDDV VDDV 0 PWL(0 0 10n 0 11n {vdd})
VSS VSS 0 0

* IREF from a PMOS mirror on VDD, left on through power-down
IREFB MREF 0 40u
XMR MREF MREF VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
XMO MOUT MREF VDD VDD sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.6 ps=128.6
VIREF MOUT IREF 0

* logic inputs through a CMOS buffer on VDDV, PD through 1 kOhm, 50 ps edges
* power-down to 10 ns, wake-up to ts, then one 30 ns slot per step
.subckt drv A Y VDDV VDD VSS
XP1 AB A VDDV VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 AB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 Y AB VDDV VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 Y AB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drv
VPDS PDS 0 PWL(0 {vdd} 10n {vdd} {10n+tr} 0)
RPD PDS PD 1k
VS0S S0S 0 PWL(0 0 {ts+30n} 0 {ts+30n+tr} {vdd} {ts+60n} {vdd} {ts+60n+tr} 0 {ts+90n} 0 {ts+90n+tr} {vdd})
XS0 S0S STEP0 VDDV VDD VSS drv
VS1S S1S 0 PWL(0 0 {ts+60n} 0 {ts+60n+tr} {vdd})
XS1 S1S STEP1 VDDV VDD VSS drv
VPOLS POLS 0 PULSE({vdd} 0 {ts+12n} {tr} {tr} {14n-tr} 30n)
XPOL POLS POL VDDV VDD VSS drv

* block
VIDD VDD VDDB 0
XB IREF STEP0 STEP1 POL PD VGP VGN VDDV VDDB VSS pt_bias

* selected row: decoder row switches and clamps
VRENS RENS 0 PULSE(0 {vdd} {ts+2n} {tr} {tr} {20n-tr} 30n)
XREN RENS ROW VDDV VDD VSS drv
XRI2P ROWB ROW VDDV VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRI2N ROWB ROW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPN VGP ROW GP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSPP VGP ROWB GP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNN VGN ROW GN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNP VGN ROWB GN VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLP GP ROWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCLN GN ROWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load of one row line
CGP GP 0 20f
CGN GN 0 20f

* sixteen cell gates on each row line, drains on a bitline held at 1.2 V
VBL BL 0 1.2
XCP0 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN0 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP1 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN1 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP2 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN2 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP3 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN3 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP4 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN4 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP5 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN5 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP6 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN6 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP7 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN7 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP8 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN8 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP9 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN9 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP10 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN10 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP11 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN11 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP12 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN12 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP13 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN13 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP14 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN14 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP15 BL GP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCN15 BL GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fifteen unselected row switches on VGP and VGN, rows clamped to VSS
XOPN0 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP0 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN0 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP0 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN1 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP1 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN1 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP1 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN2 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP2 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN2 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP2 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN3 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP3 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN3 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP3 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN4 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP4 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN4 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP4 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN5 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP5 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN5 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP5 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN6 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP6 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN6 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP6 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN7 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP7 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN7 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP7 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN8 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP8 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN8 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP8 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN9 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP9 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN9 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP9 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN10 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP10 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN10 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP10 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN11 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP11 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN11 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP11 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN12 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP12 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN12 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP12 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN13 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP13 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN13 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP13 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPN14 VGP VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOPP14 VGP VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONN14 VGN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XONP14 VGN VDDV VSS VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(GP) v(GN) v(VGP) v(VGN) v(ROW) v(POL) v(PD) v(IREF) v(VDD) i(VIDD) i(VIREF)

.control
set num_threads=1
tran 2p 420n 0 50p

* power-down current, VDD and the IREF pin
let ipd = i(VIDD) + i(VIREF)
meas tran ipd_avg avg ipd from=2n to=9n
let pd_na = ipd_avg * 1e9

* event times from the waveforms
meas tran vs find v(VDD) at=1n
let half = vs / 2
meas tran tpdf when v(PD)=$&half fall=1
let vd = v(VGP) - v(VGN)
let vc = (v(VGP) + v(VGN)) / 2
let gd = v(GP) - v(GN)
let gc = (v(GP) + v(GN)) / 2

* wake-up, PD falling to VGP and VGN settled at step 1
meas tran trow1 when v(ROW)=$&half rise=1
let tfin = trow1 - 1n
meas tran dwake find vd at=$&tfin
meas tran cwake find vc at=$&tfin
let ewd = abs(vd - dwake) - 0.01 * abs(dwake)
let ewc = abs(vc - cwake) - 5m
let twd = tpdf
let twc = tpdf
meas tran twd when ewd=0 cross=last from=$&tpdf to=$&tfin
meas tran twc when ewc=0 cross=last from=$&tpdf to=$&tfin
let wake_ns = (max(twd, twc) - tpdf) * 1e9
meas tran iref_v find v(IREF) at=$&tfin
meas tran iref_a find i(VIREF) at=$&tfin
let iref_ua = iref_a * 1e6

* settling per step against the DC taps, after row select and after POL falls
* step k nominal is k times the step 1 tap difference, the string being linear
let dsel_ns = 0
let csel_ns = 0
let dpol_ns = 0
let cpol_ns = 0
let sense_pct = 0
let sense_cm = 0
let k = 1
while k <= 4
  meas tran trow when v(ROW)=$&half rise=$&k
  meas tran tpol when v(POL)=$&half fall=$&k
  let tend = tpol + 9.5n
  let dnom = k * dwake
  let e1 = abs(gd - dnom) - 0.01 * dnom
  let e2 = abs(gc - cwake) - 5m
  let e3 = abs(gd + dnom) - 0.01 * dnom
  * the presets stand when a measure finds no crossing, so the error never left its band
  let t1 = trow
  let t2 = trow
  let t3 = tpol
  let t4 = tpol
  meas tran t1 when e1=0 cross=last from=$&trow to=$&tpol
  meas tran t2 when e2=0 cross=last from=$&trow to=$&tpol
  meas tran t3 when e3=0 cross=last from=$&tpol to=$&tend
  meas tran t4 when e2=0 cross=last from=$&tpol to=$&tend
  meas tran f3 find e3 at=$&tend
  meas tran f4 find e2 at=$&tend
  let tend = tpol - 0.1n
  meas tran f1 find e1 at=$&tend
  meas tran f2 find e2 at=$&tend
  meas tran dsel find gd at=$&tend
  let s1 = (t1 - trow) * 1e9
  let s2 = (t2 - trow) * 1e9
  let s3 = (t3 - tpol) * 1e9
  let s4 = (t4 - tpol) * 1e9
  * still outside the band at the end of a window, report the window length
  if f1 > 0
    let s1 = (tpol - trow) * 1e9
  end
  if f2 > 0
    let s2 = (tpol - trow) * 1e9
  end
  if f3 > 0
    let s3 = 9.5
  end
  if f4 > 0
    let s4 = 9.5
  end
  let mv = dsel * 1000
  echo "step$&k: GP-GN $&mv mV, select diff $&s1 ns CM $&s2 ns, flip diff $&s3 ns CM $&s4 ns"
  let dsel_ns = max(dsel_ns, s1)
  let csel_ns = max(csel_ns, s2)
  let dpol_ns = max(dpol_ns, s3)
  let cpol_ns = max(cpol_ns, s4)

  * at the sense edge, two cycles after the select and after the flip
  let tsel = trow + 5n
  let tflip = tpol + 5n
  meas tran gsel find gd at=$&tsel
  meas tran gflip find gd at=$&tflip
  meas tran csel find gc at=$&tsel
  meas tran cflip find gc at=$&tflip
  let sense_pct = max(sense_pct, 100 * abs(gsel - dnom) / abs(dnom))
  let sense_pct = max(sense_pct, 100 * abs(gflip + dnom) / abs(dnom))
  let sense_cm = max(sense_cm, abs(csel - cwake))
  let sense_cm = max(sense_cm, abs(cflip - cwake))
  let k = k + 1
end
let step1_mv = dwake * 1000
let u_mv = step1_mv / 2
let cm_mv = cwake * 1000
let unit_ohm = u_mv / iref_ua * 1000
let settle_ns = max(max(dsel_ns, csel_ns), max(dpol_ns, cpol_ns))
let sense_error_pct = sense_pct
let sense_cm_mv = sense_cm * 1000

echo "u_mv = $&u_mv"
echo "unit_ohm = $&unit_ohm"
echo "step1_mv = $&step1_mv"
echo "cm_mv = $&cm_mv"
echo "sel_diff_ns = $&dsel_ns"
echo "sel_cm_ns = $&csel_ns"
echo "pol_diff_ns = $&dpol_ns"
echo "pol_cm_ns = $&cpol_ns"
echo "settle_ns = $&settle_ns"
echo "sense_error_pct = $&sense_error_pct"
echo "sense_cm_mv = $&sense_cm_mv"
echo "wake_ns = $&wake_ns"
echo "iref_ua = $&iref_ua"
echo "iref_v = $&iref_v"
echo "pd_na = $&pd_na"
rusage time
.endc

.end
