# pipit-tag

pipit-tag is a 256-bit device-ID ROM for SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). Each bit is the sign of the threshold difference between two identical nfet_01v8 devices. Every address is read twice, once with the cells' gate difference pushed by +dVR and once by -dVR. A bit whose two reads agree is stable and returns its value, and a bit whose reads differ is masked. So each of the sixteen addresses returns a 16-bit code word and a 16-bit mask word, and firmware can tell dies apart at boot without fuses.

The whole macro is hand-written SPICE at transistor level. The sequencer is SystemVerilog, placed in sky130_fd_sc_hd by the stock OpenROAD flow, and simulated as the flow's block with its kit cells extracted from their own layouts. A Python model of the screen (pipit_tag/model.py) gives the chance that an ID fails, and the datasheet (doc/datasheet.md) describes the macro for its users.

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
| pt_column | design/pt_column.spice | pt_bitline (diode-connected lvt PMOS loads with a cross-coupled pair, precharge to VDDV and equalise, cell footer) and pt_sense (StrongARM, buffered NOR latch) |
| pt_clock | design/pt_clock.spice | The core's sense clock: SAE to the CLK spine of the sixteen StrongARMs, and to the footer line SAEB |
| pt_core | design/pt_core.spice, layout/pt_core.tcl | 16 rows of 16 cells, dummy rows and row ends, 16 columns, the sense clock, and the Magic script that draws them |
| pt_decoder | design/pt_decoder.spice | Predecoded 4-to-16 decoder gated by ROW_EN, lvt row switches, row clamps |
| pt_bias | design/pt_bias.spice | res_high_po string on 16 cell replicas, step and polarity taps, IREF switch and pull-downs for PD |
| pt_power | design/pt_power.spice | hvt PMOS header from VDD to VDDV, MOS decoupling |
| pt_seq | rtl/pt_seq.sv, rtl/flow/ | Read sequencer whose control registers are its state, with code and mask in reset latches, and its stock OpenROAD flow, whose block after global routing the macro simulates |
| pipit_tag | design/pipit_tag.spice | Top level |

## The column

Each column's two bitlines are precharged to VDDV while PREB is low, and the cells stay off because their common source line is footed. When PREB rises the addressed pair pulls its bitlines down for one cycle, and the footer opens again as SAE rises, so the split is frozen while the amplifier decides. A weak cell integrates its current on the bitline's 19 fF of wiring and its devices and never turns the loads on, so its gain at SAE is roughly gm·T/C. A strong cell turns on the diode-connected lvt loads, and their cross-coupled pair (0.7 of the diodes) keeps the differential impedance high while the diodes hold the common mode up. The loads are 1/0.5 um, the W/L of the earlier 2/1 um at a quarter of the gate, which was a third of the bitline's capacitance. The StrongARM has a 2/0.5 um lvt input pair and 2/0.3 um latch NMOS, whose mismatch sets its offset at a high common mode, and the latch PMOS, the SET and RESET inverters, the NOR latch and the output buffer are minimum size.

The sixteen StrongARMs fire from one spine. pt_clock takes SAE through a delay pair and a predriver to a 39 um PMOS driver under the left end column, and drives CLK (each column's tail and four reset PMOS) and the footer line SAEB (each column's second footer switch) along the core on one metal2 track each. The delay pair holds the spine back so that it fires no earlier after the clock edge at ss than the sixteen local clocks did (design review R20). The clock bench (benches/clock.sp) hangs sixteen real columns on the driver through RC ladders with the drawn lines' wiring and measures the firing edge at the farthest column and its spread over the columns (project rows clock_slew and clock_skew).

The column bench (benches/column.sp) reads one column with its sixteen cells at 400 MHz, first with -10 mV and then with +10 mV across the driven pair, whose average threshold is shifted from -160 to +160 mV in 40 mV steps (4 sigma of the pair average either way). Nine columns hang on the core's driver, and the rest of the spine is lumped (benches/sense_clock.inc). Every column net carries the wiring of the extracted core (benches/column_wiring.inc), and the split and common mode are taken as the spine crosses half the supply. Its figures, from the CI run of commit 213fb6d (schematic with the extracted wiring, no mismatch):

| Corner | Common mode at the spine's edge, every shift | Within 120 mV | Gain, 80 mV weak | 120 mV weak | Kick at the decision | Slowest decision |
|---|---|---|---|---|---|---|
| tt | 1.05 to 1.80 V | 1.10 to 1.75 V | 2.91 | 1.82 | 6.2 mV | 0.72 ns |
| ss | 0.74 to 1.63 V | 0.79 to 1.59 V | 2.73 | 1.57 | 5.8 mV | 1.40 ns |
| ff | 1.33 to 1.95 V | 1.38 to 1.89 V | 3.06 | 2.05 | 9.9 mV | 0.52 ns |
| sf | 0.85 to 1.60 V | 0.90 to 1.55 V | 2.72 | 1.80 | 5.7 mV | 0.92 ns |
| fs | 1.24 to 2.00 V | 1.29 to 1.95 V | 3.17 | 1.83 | 6.0 mV | 0.59 ns |

PREB's rising edge lifts bitlines that the cells hardly pull above VDDV, which is why the windows reach past the supply. The gain of a pair 80 mV weak was 1.50 at ss on the core before, so the lighter bitlines and shorter loads give weak pairs about 1.8 times the signal.

The kick is the change of the split, at the moment the latch decides, against a twin column whose amplifier never fires and whose footer turns off with the fired one's. It is over its 5 mV budget after three attempts, and the lighter bitlines make each femtocoulomb of it a larger voltage (design failures log, "Bitline kick above its budget"). The read judge holds every column's common mode at the spine's edge to the first window and each read's mean to the second.

## Layout

The core is drawn by layout/pt_core.tcl from the kit's device generators (`make layout`, which writes build/layout/pt_core.gds). Each cell pair is mirror-symmetric inside a dummy ring, with its bitlines on metal3 1.2 um either side of its axis and its source line on a narrow metal1 line along the axis. Each column is a stack of seven device rows, each mirror-symmetric about the column's axis, with a metal2 channel between each two and the body taps under supply tracks inside the channels. The StrongARM with the inverters that drive SET and RESET, and the NOR latch with its buffer, are each two facing rows that send everything but their supplies into the channel between them. The input pair is interdigitated, the load pairs are common-centroid, and the cross pair is mirrored about the axis because its halves would be narrower than the models allow. CLK runs between OUT1 and OUT2, so every switching net couples to both members of each pair within 0.05 fF. The sense clock driver sits under the left end column, and its CLK and SAEB lines cross every column on one metal2 track each.

| Net, extracted wiring (scripts/column_wiring.py) | Before | Now |
|---|---|---|
| BLP, BLN | 31.2 fF | 19.0 fF |
| CS | 28.2 fF | 14.8 fF |
| X1, X2 | 7.9 fF | 3.8 fF |
| OUT1, OUT2 | 8.4 fF | 4.7 fF |
| TAIL | 7.5 fF | 3.4 fF |
| SET, RESET | 7.8 and 8.0 fF | 2.9 and 3.1 fF |
| FOOT | 5.6 fF | 1.3 fF |
| Nets that switch in every read (X1 to FOOT above) | 61.5 fF | 27.5 fF |
| Local SAEB and CLK, each column | 14.5 and 11.2 fF | none |
| CLK spine, SAEB line | none | 91.2 and 43.4 fF |
| PREB, SAE | 119.6 and 104.4 fF | 72.1 and 2.5 fF |

"Before" is the core of commit c00fcdd, "now" the extraction of commit 213fb6d (`make column-wiring`). The StrongARM's nets miss the plan's 3 fF each and the switched nets its 25 fF in all (design failures log, "StrongARM nets over their wiring budget"). signoff/pt_core.toml signs the drawn core off on its own, with DRC, LVS, extraction and the core_read row (the core alone reads four words on its extracted netlist), and it plants one layout fault, a cell whose two gates land on the other row lines, which LVS must catch. The core takes 19,780 um², or 77 um² per bit (pt_core.area_um2, 240.1 by 82.2 um, column pitch 13.34 um), and carries 2.51 pF of wiring (pt_core.wiring_fF), where the core before took 39,645 um² and 4.48 pF.

The macro simulates the core from its layout, with the decoder, bias and sequencer from their schematics.

![Drawn pt_core](doc/pt_core_layout.png)

*The drawn core, the cell array with its dummy ring above the sixteen columns. Made by `make layout-png` (layout/pt_core_png.py with KLayout's Python module) from build/layout/pt_core.gds of commit 213fb6d.*

## The sequencer

The sequencer's bench (benches/seq.py, signoff bench seq) runs in Icarus on the synthesised netlist with the kit's own cell models, and on the RTL. A behavioural array holds 256 threshold differences (benches/seq/thresholds.hex, written by benches/seq/thresholds.py), and each column decides on a rising SAE from the row, step and polarity that pt_seq gives it. Every output is compared with the edge table twice a cycle, once while SA is inverted in the cycles where both latches must be closed and once after it is restored, so a code or mask latch that opens or closes at another edge fails. It covers every address at every step with REQ held high, X on REQ, A and STEP while a read runs, REQ dropped in each phase, and a reset in each cycle of a read. The reset test runs two copies from power-up, one with known inputs and one with X on the inputs the design must ignore, and counts every output bit that is not 0 or 1. The planted fault mask_xor (M taking Q xor SA) must fail the bench.

Synthesis (rtl/synth.tcl) takes the stock sky130hd platform's own don't-use list from $FLOW_HOME and stops if a listed cell reaches the netlist. benches/flow.py (signoff bench flow, or `make flow`) takes pt_seq through the stock OpenROAD flow on sky130hd at 400 MHz. The flow synthesises rtl/pt_seq.sv with read_slang, keeps the RTL's latch-enable gates and line drivers, and builds a clock tree of clkbuf_1 on capture_clock alone, behind the kit clock gate. CLK drives the five control registers and the clock gate straight from the pin (25 fF with its wiring), because the tree that the flow builds on CLK by default is six clkbuf_16 that switch on every edge. OpenSTA then reads the routed netlist with the flow's extracted parasitics at ss_n40C_1v60 and at ff_n40C_1v95, each with a 5 % derate. The SDC (rtl/flow/pt_seq.sdc) times the analog lines from the control registers to 0.25 ns before the next edge, lets SA arrive up to 1.9 ns after its sense edge plus SAE's own delay, and takes Q and M one edge after DONE rises.

The macro simulates the same block. `make netlist` runs the stock flow to global routing (rtl/seq.mk) and writes build/rtl/pt_seq.spice (scripts/netlist_seq.py) from the placed netlist, with its clock tree, hold buffers and resized cells, and with each net's wire capacitance from the global routes (rtl/flow/placed.tcl, 470 fF on 118 nets). signoff simulates each kit cell of it from the kit's own layout, extracted with its junctions and internal wiring. Those cells are listed in signoff/pipit_tag.toml, and a test holds the list to the built netlist.

SAE feeds only the core's clock driver, so it comes from buf_2, and PREB from a flip-flop that resets low through clkinv_4, with POL, ROW_EN and STEP_OUT on buf_2 and the address and mask gate on buf_1. STEP_OUT needs buf_2 to reach the bias taps in time at ss behind the capture clock's tree. The sequencer draws 0.443 pJ a bit at tt on its own (energy_seq), nearly three times the plan's 0.16 pJ, because its five control flip-flops are clocked on every edge and its 32 latches open once a word ("Read energy by block", doc/energy.md).

## The screen model

The model treats a die's cells as a population, with both thresholds of each pair drawn apart, and integrates the two reads of each bit at enrollment (tt, step 3) and in the field (the corner, step 1). Each column's offset at the gate and the noise are referred through the gain at the pair's mean, which a gain bench measures from 160 mV strong to 280 mV weak. The model bench (benches/model.py) makes every input from block runs at the corner and at tt with the same seed, the offset search, the gain, the string's splits, .noise on the settled column and the strong pair, and prints the ID failure with its parts. The flip bench (benches/flip.py) compares the model's flip points with single cells swept in dVT on the bias, decoder and columns at tt, for steps 1 to 4, both reads, three mean shifts and two columns. The planted fault load_diode_narrow, one load diode drawn 0.9 um wide where its twin is 1 um, moves the model's column offsets, which the gain refers wrongly for an offset of the loads, and must fail that comparison. doc/datasheet.md has the equations and the curves.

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

The figures below come from the CI run of commit 33772b7 on a clean clone (signoff, two mismatch samples where the row has them). The macro's rows simulate pt_core from its layout (extracted by Magic, wiring capacitance only) with the decoder, bias and power switch from their schematics, and pt_seq as the stock flow's block after global routing, with its kit cells extracted from their layouts and the global routes' wiring. signoff labels those rows "on the schematic" because part of the netlist is. The column, strong, offset, gain, clock and flip benches simulate the column's schematic with the extracted core's wiring, core_read runs on the extracted core alone, and id_fail is the model's.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| read_tt, wrong bits and rows at tt | 0 | 0 | tt, both samples | extracted core | met |
| read, at every corner | 0 | 0 | every corner and sample | extracted core | met |
| stable_flips, bits stable at tt that change at a corner, enrolled at step 3 at tt, read at step 1 | 0 | 0 | every corner and sample | extracted core | met |
| stable_fraction at step 2 | at least 0.5 | 0.668 | tt, sample 2 | extracted core | met |
| sa_offset, column offset sigma over cell sigma | at most 0.2 | 0.058 | fs, sample 2 | column schematic, extracted wiring | met |
| access, address to code and mask | at most 25 ns | 22.53 ns | ss, sample 2 | extracted core | met |
| energy, both reads of a bit | at most 1 pJ | 1.171 pJ | tt, sample 1 | extracted core | missed (pending) |
| leakage in power-down, reference connected | at most 100 nA | 10.2 nA | ff, 85 C, 1.98 V | extracted core | met |
| id_fail, a 64-bit ID enrolled at tt | at most 1e-6 | 6.2e-6 | fs, sample 1 | model | missed (pending) |
| flip_agreement, model against a transistor sweep | at most 15 % | 9.2 % | tt, step 1 | model, column schematic | met |
| seq_bench, seq_reset | 0 | 0, 0 | Icarus | synthesised netlist and RTL | met |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0, 0 ns, 0.122 ns | stock flow, slow and fast Liberty, 5 % derate | routed pt_seq | met |
| core_read, the core alone (pt_core) | 0 | 0 | every corner and sample | extracted | met |
| strong_cell (project row) | 0 | 0 | every corner | schematic, extracted wiring | met |
| strong_cell_time (project row) | at most 1.9 ns | 1.08 ns | ss | schematic, extracted wiring | met |
| sa_offset_weak, driven cells 80 mV weak (project row) | at most 0.2 | 0.226 | ss, sample 2 | column schematic, extracted wiring | missed (pending) |
| sa_offset_strong, driven cells 80 mV strong (project row) | at most 0.2 | 0.051 | ff, sample 1 | column schematic, extracted wiring | met |
| column_gain, 80 mV weak (project row) | at least 1.4 | 2.72 | sf | schematic, extracted wiring | met |
| column_kick (project row) | at most 5 mV | 9.89 mV | ff | schematic, extracted wiring | missed (pending) |
| column_decisions (project row) | 0 | 0 | every corner | schematic, extracted wiring | met |
| clock_slew, the spine's firing edge at the farthest column (project row) | at most 100 ps | 86.6 ps | ss | schematic, extracted line loads | met |
| clock_skew over the sixteen columns (project row) | at most 30 ps | 7.6 ps | ff | schematic, extracted line loads | met |
| row_polarity, two words of row gates (project row) | 0 | 0 | tt | schematic, drawn row loads | met |
| access_stretch | at most 10 ns | 22.53 ns | ss, sample 2 | extracted core | unmet, gates nothing |
| energy_stretch | at most 0.4 pJ | 1.171 pJ | tt, sample 1 | extracted core | unmet, gates nothing |

The read draws 1.171 and 1.166 pJ a bit at tt against the specification's 1 pJ, so the energy row is missed and pending. It draws up to 1.53 pJ at ff, 1.41 at fs, 0.95 at sf and 0.90 at ss, where the row does not apply. The sequencer alone takes 0.443 pJ of it, of which its five control flip-flops, clocked on every edge, take about 0.16 pJ. The energy per block is in "Read energy by block" (doc/energy.md), and the four attempts at the row are in the design failures log. The read judge takes each decision's split and common mode as the core's spine crosses half the supply, excludes decisions within three sigmas of the amplifier's own offset (11.7 mV at the bitlines, the pooled RMS of the offset bench's sense_sigma_mv at the five corners), takes each decision just before the sequencer's latch closes on it, at E5 for the code and E8 for the mask, and holds Q and M to those decisions just before E9, where the system takes them. The read excluded 35 to 92 decisions a run. At ss the sequencer puts the last mask output 1.2 ns after E8, which the access figure of 22.53 ns includes.

The model puts the ID failure at 2.1e-7 and 7.4e-8 at tt, 3.8e-7 and 3.3e-7 at ff, 3.7e-7 and 4.2e-7 at sf, 2.3e-6 and 1.0e-6 at ss, and 6.2e-6 and 5.1e-6 at fs (samples 1 and 2). The core before gave 8.7e-6 at ss, 4.8e-5 at sf and 1.1e-4 at fs, so the compact column's front end closed sf and took ss and fs by a factor of 4 and 18. What is left comes from pairs 3 to 5 sigma weak, whose gain at SAE still falls under one (design failures log, "ID failure of weak pairs at the skewed and cold corners"). sa_offset_weak is 0.086 to 0.226, over 0.2 only in sample 2 at ss (0.226) and fs (0.210), where one column's driven pair lies 2.9 sigma of a pair's mean above the others. The shortfall of stable bits is under 1e-14 at every corner. The five planted faults are caught: mask_xor through seq_bench (5,106 failed checks), pol_stuck_plus through row_polarity (2 errors), load_diode_narrow, one load diode 0.9 um wide, through flip_agreement (17.3 %), input_pair_crossed through column_decisions, where the inverted column never decides a one and the bench's decision times find nothing, and the swapped cell gates of the layout through LVS. pt_core signs off on its own (SIGNOFF PASS in that CI run, area 19,780 um²).

The stability row rests on one seed drawing the same cell thresholds at every corner. The record "One seed, one die" in doc/ shows it, and every stability run checks it again. The offset deck, run once under plain ngspice, drew other thresholds than under signoff, whose start-up file sets ngspice's HSPICE compatibility mode.

The crossings of the ranges (`make crossings`, `make stability-seeds`) are recorded in "pipit-tag at the crossings of its ranges" (doc/crossings.md). Every block holds at every crossing but for the kick, and twenty seeds at ss and at ff flip no bit.

Time of one run on one thread, as the CI run of commit 3852bd0 took it with eight runs at a time on eight cores, and for the model, flip, flow and seq benches as `signoff sim` took them here with two to six runs at a time. The read's and the flow's lines are from the CI run of commit 33772b7 (wall time from the deck to its log), whose whole CI took 2,001 s:

| Bench | Time per run | Budget |
|---|---|---|
| read | 10.8 to 12.0 min | 10 min |
| stability | 7 to 8 min (two passes) | 4 min |
| offset | 2 min (three searches) | 2 min |
| core (extracted core, pt_core) | 1.1 to 1.4 min | |
| polarity | 1 min | |
| leakage | under 1 min | 2 min |
| column | under 1 min | |
| model, tt | 1 to 1.5 min (one corner's block runs) | 3 min |
| model, other corners | 3 to 4 min (block runs at the corner and at tt) | 3 min |
| flip | 2.2 min (sweep 1.5 min) | 2 min |
| flow | 3.2 min | |
| seq | 3 s | |

The read misses its 10-minute budget at every corner. It took 7.9 to 10.6 minutes with the sequencer in the kit's plain SPICE cells and without its clock tree's and wiring's nodes (CI run of commit 213fb6d), and 17 to 18 minutes on the core before. The compact core drops the 64 devices of the local clocks for the ten of the driver (pt_clock), and its extraction holds 1,350 devices and 3,841 capacitors. One run at tt on the schematic core (seed 1, Gear, commit b4c62a4, signoff's deck run under ngspice with `rusage all`, six to seven other runs on the eight cores) took 967 s of CPU. Loading took about 37 s, the 168 ns wake-up 73 s (757 time points, 10 rejected, 2,553 iterations) and the sixteen words about 860 s (6,868 points, 941 rejected, 36,743 iterations). Device evaluation took 77 % of the analysis, factoring 11 % and solving 3 %, and writing the vectors took no measurable time. Every rejected point was rejected for its truncation error, and 25 Newton iterations a point in place of 10 changed nothing. Since commit 37dc4b5 the step ceiling is 1 ns, which takes the wake-up from 745 to 263 accepted points and the run from 39,296 to 38,689 iterations with the same decisions (1,011 and 984 s for samples 1 and 2 on a loaded machine). Device bypass saved about a tenth of the time but moved the energy by 2 % and splits at SAE by up to 5 mV, so it is not used. The core as first drawn, extracted with about 4,300 capacitors, took 1,140 s in the same conditions. Cutting further needs fewer devices in the sequencer or fewer cycles a word.

## Running it

The main job reads all sixteen words at the typical corner as CI signs them off, and prints each word's code and mask with the read judge's figures:

    make demo

It builds the sequencer netlist and the core's layout, then runs `signoff sim signoff/pipit_tag.toml read --corner tt -j 2` into build/demo/tt. The core is therefore simulated from its extracted layout with the configuration's simulator options, and the die is the one of CI's tt sample 1 (mismatch seed 1). signoff sim runs no single sample (its `--samples` takes 0, or 2 and more), so both samples of the read row run side by side on two cores and the first is printed. The command first prints the signoff command, the run folder and the file that takes signoff's own output. When the read is done it prints how long it took, signoff's verdict on each row of the read, and then the words and the judge's figures, bit 15 first:

    the read took 12.8 minutes, and signoff exited 1
    signoff: row read_tt, met on the schematic: 0 bits (at most 0) at tt sample 1; 2 values from 0 to 0
    ...
    signoff: row energy, missed on the schematic: 1.44722 pJ (at most 1) at tt sample 1; 2 values from 1.43 to 1.4472, 2 outside
    ...
    word  0  Q 0110110001110101  M 1011011110101011
    word  1  Q 1010011110101010  M 1111100011011111
    ...
    word 15  Q 1001111111001101  M 1110011110110011
    errors = 0
    ...
    excluded_decisions = 68
    ...
    stable_fraction = 0.66797
    access_ns = 19.5220
    ...
    energy_pj_per_bit = 1.44722

A 1 in M marks a stable bit, whose Q bit is the die's value. A 0 marks a bit whose two reads differed. signoff sim exits non-zero whenever a row of the read is missed, so the main job goes on whenever the run left its waveforms, and fails when it left none or when the judge's figures are missing. `make demo CORNER=ss` reads another corner, `SAMPLE=2` prints the second sample and `SEED=7` runs another draw of samples (signoff sim's `--seed`). On a clean clone of commit 2b384d3, with nothing else running on the 8 cores, `make demo` took 12.9 minutes, 12.8 of them in the read, and 25 CPU minutes for the two samples. The example above is that run's output, from the core before the compact column, which missed the energy row. `make demo` has not been run on the compact column. Its read is CI's tt sample 1, which the CI run of commit 213fb6d read without error at 0.939 pJ a bit.

The read at a 10 MHz clock at ss, outside CI (two mismatch samples, several CPU hours each):

    make slow-read

The tests of the project's own measurement code:

    make test

which runs `$(PYTHON) -m pytest -q tests` (python3 by default). The tests, the model and the read's post-processing need pytest, numpy, scipy and matplotlib. `make venv` puts them in build/venv, and `make test PYTHON=build/venv/bin/python` uses it.

The sequencer through the stock OpenROAD flow, outside signoff (into build/flow), and the datasheet's curves from the last whole signoff run:

    make flow
    make datasheet-plots PYTHON=build/venv/bin/python

The second reads build/signoff/pipit_tag/spec (SPEC_RUN picks another run) and writes doc/datasheet_*.png, which are committed with their generator, scripts/datasheet_plots.py.

CI (`.ci/run`) makes that environment with the system's python3 (installing Debian's python3-venv where it is missing) and puts its bin first on PATH, so that signoff's post-processing and the model run in it too. It installs make, patch and GNU time from Debian where they are missing, and stops when ngspice, Yosys, Magic, Icarus, OpenROAD, OpenSTA, signoff or the stock flow at $FLOW_HOME is missing, since the builds it needs (Yosys with read_slang, OpenROAD and its flow) are not Debian's. It then builds the sequencer netlist (synthesis, and the stock flow to global routing) and the core's layout from source, runs `make test`, runs `signoff run` on every configuration in signoff/, draws the datasheet's curves from that run into build/datasheet, and prints the pending list. It passes with an empty HOME. Its last run (commit 33772b7) was made on a clean clone with an empty HOME and the system's python3 (3.13, externally managed) and Icarus 12 first on PATH. It exited 0 in 2,001 s (33 minutes) on 8 cores, against an aim of 30 minutes. pipit_tag ended SIGNOFF OPEN with every failure on the pending list, and pt_core SIGNOFF PASS. It signs off eight runs at a time, since a read holds 2.4 GB.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs the benches in signoff/pipit_tag.toml at the specification's corners with fixed mismatch seeds, and holds each figure to the specification's rows in signoff/pipit_tag.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. While designing, one bench at one corner runs with

    signoff sim signoff/pipit_tag.toml read --corner tt

Rows that are not met, and parts that are not built yet, stand in signoff/pending:

| Key | Reason |
|---|---|
| pipit_tag:spec:energy | 1.171 and 1.166 pJ a bit at tt against 1 pJ (read, CI run of commit 33772b7, two samples), with pt_seq simulated as the stock flow's block after global routing, its kit cells extracted from their layouts and its nets carrying the global routes' wiring. The sequencer alone takes 0.443 pJ (energy_seq, signoff sim at tt), its five control flip-flops 0.163 of it on every edge. Four recorded attempts; the clock tree on capture_clock alone took the read from 1.82 pJ; design failures log, sections on the read energy |
| pipit_tag:spec:id_fail | the model puts a 64-bit ID's failure at up to 6.2e-6 (fs, sample 1) against 1e-6, over it at ss (2.3e-6 and 1.0e-6) and fs (6.2e-6 and 5.1e-6), met at tt, ff and sf (CI run of commit 213fb6d, two samples). Pairs 3 to 5 sigma weak still have a gain under one at SAE, so the column's offset and its drift between typical and the corner reach the two steps of guard band. The compact column's front end took sf under the limit and ss and fs down by a factor of 4 and 18 from the core before; design failures log, section on the ID failure of weak pairs |
| pipit_tag:spec:column_kick | 5.65 to 9.89 mV over the corners, worst at ff for the strong pairs (column bench, schematic with the extracted core's wiring, CI run of commit 213fb6d) against 5 mV. Three attempts on the core before left it over (a tail biased from the replicas, an input pair of half the width, and dummies that cancel the input pair's drain coupling, 6.1 mV at best), and the compact column's lighter bitlines turn the same charge into a larger voltage. The kick changes sign with the pair's shift and with temperature, so a fixed cancellation only moves it; design failures log, section on the bitline kick |
| pipit_tag:spec:sa_offset_weak | 0.086 to 0.226 against 0.2, missed only in sample 2 at ss (0.226) and fs (0.210) (offset bench with each column's wiring summed from the extracted core, CI run of commit 213fb6d, two samples at every corner). In that sample one column's driven pair lies 2.9 sigma of a pair's mean above the others, so with the 80 mV shift its gain at SAE is about 0.2 and its amplifier offset of about 16 mV becomes some 85 mV at its gates. The compact column's front end raised the gain of a pair 80 mV weak at ss from 1.5 to 2.7; design failures log, sections on the column offset of weak pairs |
| slow_clock_read | the sixteen-word read at a 10 MHz clock at ss (make slow-read) was stopped unfinished after 134 minutes of CPU on its first sample. Two words run by hand on the extracted core decided every strong pair within 2.3 ns of SAE, but they hold 32 of the 256 cells; "pipit-tag read at a 10 MHz clock" |
| read_cpu | one read took 10.8 to 12.0 minutes in the CI run of commit 33772b7 (extracted core, placed sequencer with its kit cells extracted, eight runs at a time on eight cores, wall time from deck to log), over the 10 minutes at every corner. It took 7.9 to 10.6 minutes with the sequencer in the kit's plain cells and 17 to 18 minutes on the core before. Device evaluation takes about three quarters of a read, and a 1 ns step ceiling (kept), itl4=25 and device bypass did not cut it enough; README, section on results |

## Other tools and packages

ngspice 45, Yosys with read_slang, Magic, Icarus Verilog, the stock OpenROAD flow with OpenROAD and OpenSTA, and the SKY130 kit under $PDK_ROOT are used where they lie on this machine, and the drawn core's figure is made with KLayout's Python module ($PYTHON_EXE). pytest, numpy, scipy and matplotlib come from PyPI, installed into build/venv.
