* pt_power: VDDV header and decoupling

.subckt pt_power PD VDD VDDV VSS

* header, off while PD is high
* hvt for power-down leakage, 120 um for about 40 Ohm at ss, -40 C, 1.62 V
XHDR VDDV PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* decoupling, about 10 pF
* L = 2 keeps the channel fast enough for 200 ps current peaks
XDEC VSS VDDV VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=64 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends pt_power
