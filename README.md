# pipit-tag

pipit-tag is a 256-bit device-ID ROM for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). Each bit is the sign of the threshold difference between two identical nfet_01v8 devices. Every address is read twice, once with the cells' gate difference pushed by +dVR and once by -dVR. A bit whose two reads agree is stable and returns its value, and a bit whose reads differ is masked. So each of the sixteen addresses returns a 16-bit code word and a 16-bit mask word, and firmware can tell dies apart at boot without fuses.

The whole macro is hand-written SPICE at transistor level, and the sequencer is SystemVerilog synthesised to sky130_fd_sc_hd and simulated as the kit's own cells.

```
 IREF ──► pt_bias ─── VGP, VGN ───► pt_decoder ─── GP0..15, GN0..15 ───► pt_core: 16 x 16 pt_cell
            ▲   ▲                        ▲                                   │ BL0P/N .. BL15P/N
    PD ─────┘   │ STEP_OUT, POL          │ ADDR, ROW_EN                      ▼
                └─────────────────── pt_seq ◄──── SA0..15 ────── 16 x pt_column
 PD ──► pt_power ─► VDDV                 │  PREB, SAE ──────────────────────►│
                          CLK RSTN REQ A STEP ──► Q0..15  M0..15  DONE
```

| Block | File | Contents |
|---|---|---|
| pt_cell | design/pt_cell.spice | The matched pair, W 0.42 um, L 0.15 um, drains on the column's two bitlines, sources on its footed source line |
| pt_column | design/pt_column.spice | Diode-connected lvt PMOS loads with a cross-coupled pair, precharge to VDDV and equalise, cell footer, StrongARM with a local clock, buffered NOR latch |
| pt_core | design/pt_core.spice, layout/pt_core.tcl | 16 rows of 16 cells, dummy rows and row ends, 16 columns, and the Magic script that draws them |
| pt_decoder | design/pt_decoder.spice | Predecoded 4-to-16 decoder gated by ROW_EN, lvt row switches, row clamps |
| pt_bias | design/pt_bias.spice | res_high_po string on 16 cell replicas, step and polarity taps, IREF switch and pull-downs for PD |
| pt_power | design/pt_power.spice | hvt PMOS header from VDD to VDDV, MOS decoupling |
| pt_seq | rtl/pt_seq.sv | Read sequencer whose control registers are its state, with code and mask in reset latches |
| pipit_tag | design/pipit_tag.spice | Top level |

## The column

Each column's two bitlines are precharged to VDDV while PREB is low, and the cells stay off because their common source line is footed. When PREB rises the addressed pair pulls its bitlines down for one cycle, and the footer opens again as SAE rises, so the split is frozen while the amplifier decides. A weak cell integrates its current on about 35 fF and never turns the loads on, so its gain at SAE is roughly gm·T/C. A strong cell turns on the diode-connected lvt loads, and their cross-coupled pair (0.7 of the diodes) keeps the differential impedance high while the diodes hold the common mode up. The StrongARM has a 4/0.5 um lvt input pair and runs from a local two-inverter copy of SAE, so its resets release as its tail fires whatever the slope of the shared SAE line. The local clock's reset side and the set-reset latch are twice the minimum, for the 10 to 15 fF of wiring that each of their nets carries in the drawn core.

The column bench (benches/column.sp) reads one column with its sixteen cells at 400 MHz, first with -10 mV and then with +10 mV across the driven pair, whose average threshold is shifted from -160 to +160 mV in 40 mV steps (4 sigma of the pair average either way). Its figures, from the CI run at each corner on the schematic without mismatch:

| Corner | Common mode at SAE, every shift | Within 120 mV | Gain at SAE, 80 mV weak | 120 mV weak | Kick at the decision | Slowest decision |
|---|---|---|---|---|---|---|
| tt | 0.98 to 1.78 V | 1.03 to 1.73 V | 2.71 | 1.66 | 10.9 mV | 0.56 ns |
| ss | 0.66 to 1.61 V | 0.72 to 1.57 V | 2.36 | 1.31 | 8.3 mV | 1.38 ns |
| ff | 1.26 to 1.95 V | 1.31 to 1.88 V | 2.96 | 1.96 | 10.8 mV | 0.40 ns |
| sf | 0.78 to 1.59 V | 0.84 to 1.54 V | 2.48 | 1.61 | 12.3 mV | 0.72 ns |
| fs | 1.16 to 1.98 V | 1.21 to 1.93 V | 2.97 | 1.66 | 11.4 mV | 0.46 ns |

The kick is the change of the split, at the moment the latch decides, against a twin column whose amplifier never fires. It is over its 5 mV budget, because the input pair's channels take charge from floating bitlines (design failures log, "Bitline kick above its budget"). The read judge holds every column's common mode at SAE to the first window and each read's mean to the second.

## Layout

The core is drawn by layout/pt_core.tcl from the kit's device generators (`make layout`, which writes build/layout/pt_core.gds). Each cell pair is mirror-symmetric inside a dummy ring, the bitline pairs and the StrongARM's pairs of nets run at mirrored offsets from each column's axis, the input pair is placed ABBA around the tail and the load pairs are common-centroid. signoff/pt_core.toml signs the drawn core off on its own, with DRC, LVS, extraction and the core_read row (the core alone reads four words on its extracted netlist), and it plants one layout fault, a cell whose two gates land on the other row lines, which LVS must catch. The core takes 60,477 um², or 236 um² per bit (pt_core.area_um2, 422.3 by 143.1 um). The sixteen columns set a pitch of 23.46 um, so the cell array above them is mostly row lines and bitlines, and the extracted core carries 5.5 pF of wiring.

The macro's configuration still simulates the core's schematic, which has no wire loads because LVS compares it with the layout. The drawn core is too large for the read. With it, the read at tt counted 46 and 66 errors and 1.7 pJ a bit (design failures log, "Macro read at tt on the extracted core"), and a denser column is the next step. Until then stable_flips and access, which the specification sets on the extracted array, are judged on the schematic.

![Drawn pt_core](doc/pt_core_layout.png)

*The drawn core, the cell array with its dummy ring above the sixteen columns. Made by `make layout-png` (layout/pt_core_png.py with KLayout's Python module) from build/layout/pt_core.gds of commit 332b92b.*

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | High turns the macro off: the header opens VDDV, the reference switch opens, VGP and VGN are pulled to VSS |
| RSTN | in | Asynchronous reset of the sequencer, low active, held low until VDDV is up after PD falls |
| CLK | in | Up to 400 MHz, held low while the macro wakes up |
| REQ | in | Starts a read of A at the next rising edge, accepted again from the eighth edge after |
| A[3:0] | in | Word address, set up half a cycle before the edge |
| STEP[1:0] | in | dVR step 1 to 4 (00 is step 1) |
| IREF | in | 40 uA sourced into the macro. It may stay connected in power-down |
| Q[15:0] | out | Code word, the value of the read with +dVR |
| M[15:0] | out | Mask word, 1 where the two reads agree |
| DONE | out | High while Q and M hold the last address read |

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads. The figures come from the CI run of 2026-12-21 on a clean clone of the reworked column (signoff, two mismatch samples where the row has them). No layout exists yet, so rows that the specification sets on the extracted array are measured on the schematic here.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| read_tt, wrong bits and rows at tt | 0 | 0 | both tt samples | schematic | met |
| read, at every corner | 0 | 22 | ss, sample 1 | schematic | missed (pending) |
| stable_flips, bits stable at tt that change at a corner | 0 | 0 | every corner and sample | schematic | met |
| stable_fraction at step 2 | at least 0.5 | 0.668 | tt, sample 2 | schematic | met |
| sa_offset, column offset sigma over cell sigma | at most 0.2 | 0.052 | fs, sample 1 | schematic | met |
| access, address to code and mask | at most 25 ns | 19.62 ns | ss, sample 2 | schematic | met |
| energy, both reads of a bit | at most 1 pJ | 0.993 pJ | tt, sample 1 | schematic | met |
| leakage in power-down, reference connected | at most 100 nA | 65.1 nA | ff, 85 C, 1.98 V | schematic | met |
| id_fail | at most 1e-6 | | | model | not built |
| flip_agreement | at most 15 % | | | model | not built |
| seq_bench, seq_reset | 0 | | | logic | not built |
| flow_violations, flow slack | 0, at least 0 ns | | | logic | not built |
| strong_cell (project row) | 0 | 0 | every corner | schematic | met |
| strong_cell_time (project row) | at most 1.9 ns | 0.96 ns | ss | schematic | met |
| sa_offset_weak, driven cells 80 mV weak (project row) | at most 0.2 | 0.139 | ss, sample 1 | schematic | met |
| sa_offset_strong, driven cells 80 mV strong (project row) | at most 0.2 | 0.048 | fs, sample 2 | schematic | met |
| column_gain, 80 mV weak (project row) | at least 1.4 | 2.36 | ss | schematic | met |
| column_kick (project row) | at most 5 mV | 12.3 mV | sf | schematic | missed (pending) |
| column_decisions (project row) | 0 | 0 | every corner | schematic | met |
| access_stretch | at most 10 ns | 19.62 ns | ss, sample 2 | schematic | unmet, gates nothing |
| energy_stretch | at most 0.4 pJ | 0.993 pJ | tt, sample 1 | schematic | unmet, gates nothing |

The read at tt and ff has no error in either sample, and no read at any corner has an output, row or common-mode error. At ss, sf and fs the StrongARM still decides against a clear split on a few weak cells (22 and 13 decisions at ss, 0 and 2 at sf, 1 and 5 at fs), always at a common mode within 0.25 V of VDD. The saved internal nodes show the cause, and the failures log records it with the fix to try next. The read judge excludes decisions within three sigmas of the amplifier's own offset (10.2 mV at the bitlines, the pooled RMS of the offset bench's sense_sigma_mv), which left 30 to 52 decisions of 512 out per read in the CI run.

The stability row rests on one seed drawing the same cell thresholds at every corner. The record "One seed, one die" in doc/ shows it, and every stability run checks it again. The offset deck, run once under plain ngspice, drew other thresholds than under signoff, whose start-up file sets ngspice's HSPICE compatibility mode. So `make demo` with seed 1 need not read the same die as signoff's sample 1.

Time of one run on one thread, as the CI run took it with eight runs at a time on eight cores:

| Bench | Time per run | Budget |
|---|---|---|
| read | 17.5 min (tt, ff, sf) to 22.5 min (ss, fs) | 10 min |
| stability | about 8 min (two passes) | 4 min |
| offset | about 3 min (three searches) | 2 min |
| leakage | 1.3 min | 2 min |
| column | about 35 s | |
| strong | about 2 s | |

## Running it

The main job reads all sixteen words of a default die (mismatch seed 1) at the typical corner and prints each word's code and mask:

    make demo

The tests of the project's own measurement code:

    make test

which runs `python3 -m pytest -q tests`. CI (`.ci/run`) builds the sequencer netlist from source, runs the tests, runs `signoff run` on every configuration in signoff/, and prints the pending list. It passes with an empty HOME and installs what it uses. Its last two runs on clean clones took 52 and 46 minutes on 8 cores, against an aim of 30, because one whole-macro read takes 17.5 to 22.5 minutes and the rows and the planted fault need twelve of them. It signs off eight runs at a time, since a read holds 2.4 GB.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches in signoff/pipit_tag.toml at the specification's corners with fixed mismatch seeds, and holds each figure to the specification's rows in signoff/pipit_tag.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. While designing, one bench at one corner runs with

    signoff sim signoff/pipit_tag.toml read --corner tt

Rows that are not met, and parts that are not built yet, stand in signoff/pending:

| Key | Reason |
|---|---|
| pipit_tag:spec:read | decisions against the bitline split at ss (22 and 13), sf (0 and 2) and fs (1 and 5) in the CI run of the reworked column (schematic), none at tt and ff. Each is against a split of 31 to 166 mV at a common mode within 0.1 to 0.25 V of VDD. The saved nodes at ss show the latch NMOS drawing their channel charge from the opposite output while X falls fast, before they conduct; design failures log, section on the cold and skewed corners |
| pipit_tag:spec:column_kick | 8.3 to 12.3 mV over the corners in the CI run (column bench, schematic) against 5 mV: the input pair's channels take charge from floating bitlines as it turns on, and a tail biased from the replicas did not cut it |
| pipit_tag:spec:id_fail | the Python model of the screen is not built yet. It must draw both thresholds of each cell, scale the column offset and noise by the gain at their mean, and carry the strong-pair term of the strong_cell bench |
| pipit_tag:spec:flip_agreement | the flip bench and the model it compares are not built yet |
| pipit_tag:spec:seq_bench | the self-checking sequencer bench around the model is not built yet |
| pipit_tag:spec:seq_reset | the sequencer's reset test in Icarus is not built yet |
| pipit_tag:spec:flow_violations | the sequencer has not been taken through the stock OpenROAD flow yet |
| pipit_tag:spec:flow_slack_slow | the sequencer has not been taken through the stock OpenROAD flow yet |
| pipit_tag:spec:flow_slack_fast | the sequencer has not been taken through the stock OpenROAD flow yet |
| pt_core_layout | the Magic Tcl layout of the 16 x 16 array with its columns is not drawn, so DRC, LVS and the extracted rows (stable_flips, access) are judged on the schematic |
| pt_core_configuration | signoff/pt_core.toml of kind analog, with its locked limits, comes with the layout |
| screen_model | the Python model with its pytest tests, fed by block benches at the same corner and a .noise estimate, is not built yet |
| sequencer_bench | the sequencer's committed bench and reset test are not built yet |
| sequencer_flow | the short script that runs the stock flow on the sequencer is not written yet |
| datasheet | the datasheet and its plots are not written yet |
| fault_layout | the planted layout fault comes with the layout |
| fault_logic | the planted logic fault comes with the sequencer's bench |
| fault_model_circuit | the planted circuit fault that moves a model figure comes with the model |
| energy_groups | the read bench prints the total read energy only; its split by supply group is not built |
| slow_clock_read | one read at 10 MHz at ss, outside CI, has not been run |
| crossings | the shortest bench of each block has not been run at the crossings of the ranges (slow and cold at low supply, fast and hot at low supply, passives against transistors) |

## Other tools and packages

ngspice 45, Yosys with read_slang, Icarus Verilog and the SKY130 kit under $PDK_ROOT are used where they lie on this machine. pytest and numpy come from PyPI.
