* pt_core wiring for the flip include test: columns 0 and 15 and rows 0, 5, 10 and 15 differ
.subckt pt_core GP0 GN0 GP5 GN5 GP10 GN10 GP15 GN15 PREB SAE VDDV VDD VSS
Cw1 bl0p VSS 20f
Cw2 bl0n VSS 21f
Cw3 bl0p PREB 1f
Cw4 PREB bl0n 1.5f
Cw5 bl0p bl0n 4f
Cw6 cs0 VSS 2.8e-14
Cw7 bl1p VSS 10f
Cw8 bl1n VSS 10f
Cw9 cs1 VSS 10f
Cw10 bl2p VSS 10f
Cw11 bl2n VSS 10f
Cw12 cs2 VSS 10f
Cw13 bl3p VSS 10f
Cw14 bl3n VSS 10f
Cw15 cs3 VSS 10f
Cw16 bl4p VSS 10f
Cw17 bl4n VSS 10f
Cw18 cs4 VSS 10f
Cw19 bl5p VSS 10f
Cw20 bl5n VSS 10f
Cw21 cs5 VSS 10f
Cw22 bl6p VSS 10f
Cw23 bl6n VSS 10f
Cw24 cs6 VSS 10f
Cw25 bl7p VSS 10f
Cw26 bl7n VSS 10f
Cw27 cs7 VSS 10f
Cw28 bl8p VSS 10f
Cw29 bl8n VSS 10f
Cw30 cs8 VSS 10f
Cw31 bl9p VSS 10f
Cw32 bl9n VSS 10f
Cw33 cs9 VSS 10f
Cw34 bl10p VSS 10f
Cw35 bl10n VSS 10f
Cw36 cs10 VSS 10f
Cw37 bl11p VSS 10f
Cw38 bl11n VSS 10f
Cw39 cs11 VSS 10f
Cw40 bl12p VSS 10f
Cw41 bl12n VSS 10f
Cw42 cs12 VSS 10f
Cw43 bl13p VSS 10f
Cw44 bl13n VSS 10f
Cw45 cs13 VSS 10f
Cw46 bl14p VSS 10f
Cw47 bl14n VSS 10f
Cw48 cs14 VSS 10f
Cw49 bl15p VSS 22f
Cw50 bl15p VDD 0.5f
Cw51 bl15n VSS 23f
Cw52 bl15n PREB 2f
Cw53 cs15 VSS 30f
Cr1 GP0 GN0 26f
Cr2 GP0 VSS 20f
Cr3 GN0 VSS 19f
Cr4 GN5 GP5 27f
Cr5 GP5 VSS 21f
Cr6 GN5 VSS 18f
Cr7 GP5 GN4 3f
Cr8 GP10 GN10 28f
Cr9 GP10 VSS 22f
Cr10 GN10 VSS 17f
Cr11 GP15 GN15 29f
Cr12 GP15 VSS 23f
Cr13 GN15 VSS 16f
.ends pt_core
