* pipit_tag: 256-bit device-ID ROM, sixteen words of code and mask

.include pt_core.spice
.include pt_decoder.spice
.include pt_bias.spice
.include pt_power.spice
.include ../build/rtl/pt_seq.spice

.subckt pipit_tag VDD VSS PD RSTN CLK REQ A0 A1 A2 A3 STEP0 STEP1 IREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ DONE

XPOWER PD VDD VDDV VSS pt_power
XBIAS IREF STEP_OUT0 STEP_OUT1 POL PD VGP VGN VDDV VDD VSS pt_bias
XDEC ADDR0 ADDR1 ADDR2 ADDR3 ROW_EN VGP VGN
+ GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15
+ VDDV VDD VSS pt_decoder
XCORE GP0 GP1 GP2 GP3 GP4 GP5 GP6 GP7 GP8 GP9 GP10 GP11 GP12 GP13 GP14 GP15
+ GN0 GN1 GN2 GN3 GN4 GN5 GN6 GN7 GN8 GN9 GN10 GN11 GN12 GN13 GN14 GN15
+ PREB SAE SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15 VDDV VDD VSS pt_core
XSEQ CLK RSTN REQ A0 A1 A2 A3 STEP0 STEP1 SA0 SA1 SA2 SA3 SA4 SA5 SA6 SA7 SA8 SA9 SA10 SA11 SA12 SA13 SA14 SA15
+ ADDR0 ADDR1 ADDR2 ADDR3 STEP_OUT0 STEP_OUT1 POL ROW_EN PREB SAE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 M11 M12 M13 M14 M15
+ DONE VDDV VDD VSS pt_seq
.ends pipit_tag
