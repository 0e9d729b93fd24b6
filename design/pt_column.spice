* pt_column: bitline loads, precharge, cell footer, StrongARM and set-reset latch

.subckt pt_column BLP BLN CS PREB SAE SA_OUT VDDV VDD VSS

* bitline loads
* lvt 2/1 diodes take over from a strong cell and keep its bitlines above 0.64 V at ss
XDP BLP BLP VDDV VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN BLN BLN VDDV VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross pair at 0.7 of the diodes raises the differential impedance
XXP BLP BLN VDDV VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XXN BLN BLP VDDV VDD sky130_fd_pr__pfet_01v8_lvt w=1.4 l=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* precharge and equalise
* to VDDV: a switch to the rail sets the level from either side, so a kick from the
* last decision cannot carry into the next read; 0.5 um restores 35 fF in well under a cycle
XPP BLP PREB VDDV VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPN BLN PREB VDDV VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPE BLP PREB BLN VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* cell footer
* on only between PREB rising and SAE rising: the cells draw nothing while the bitlines
* precharge or the amplifier decides, and both share it, so its drop is common mode only
XFP CS PREB FOOT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFS FOOT SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* local sense clock
* The shared SAE line takes about 0.2 ns to rise, and the StrongARM must fire on a fast edge of its own.
* SAEB and CLK each carry 13 to 15 fF of wiring in the drawn core.
XSBP SAEB SAE VDDV VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2 um PMOS for the firing edge, 55 ps from 10 to 90 % at tt
* 1 um NMOS for the reset edge: with 0.42 um the reset ran into the next precharge at ss
XSLP CLK SAEB VDDV VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSLN CLK SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* StrongARM input pair and tail
* lvt 4/0.5: decides a strong cell's 0.75 V at ss within 1.3 ns
XINP X1 BLN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XINN X2 BLP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* plain switch: a tail biased from the replicas was slower and kicked as much
XTAIL TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
* NMOS 2/0.3: at a high common mode the input pair leaves saturation before these
* turn on, so their mismatch sets the offset there (1/0.15 gave 25 mV sigma at 1.53 V, tt)
XLN1 OUT1 OUT2 X1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2 OUT2 OUT1 X2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1 OUT1 OUT2 VDDV VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLP2 OUT2 OUT1 VDDV VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset while the sense clock is low
XRO1 OUT1 CLK VDDV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRO2 OUT2 CLK VDDV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRX1 X1 CLK VDDV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRX2 X2 CLK VDDV VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equal buffers on both outputs
* the latch state must not load OUT1 and OUT2 unequally, or the last decision wins a close call
XI1P SET OUT1 VDDV VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI1N SET OUT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P RESET OUT2 VDDV VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XI2N RESET OUT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR set-reset latch, SET high holds a one
* twice the minimum: HOLD and HOLDB carry 10 to 13 fF of wiring, and SA settled after its sample at ss
XS1P S1 RESET VDDV VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS2P HOLD HOLDB S1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XS1N HOLD RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XS2N HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1P R1 SET VDDV VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR2P HOLDB HOLD R1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR1N HOLDB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2N HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer
XB1P HOLDI HOLD VDDV VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB1N HOLDI HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2P SA_OUT HOLDI VDDV VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB2N SA_OUT HOLDI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends pt_column
