# Read energy by block

The energy row of the specification is the charge that a read takes from VDD and through the IREF pin, times VDD, per bit. The read bench integrates both over one pass, from the first address change (168.75 ns) to the clock edge after the last word (490 ns), which covers both reads of all sixteen words, and divides by 256 bits. The specification allows 1 pJ a bit at tt, and we aim for 0.9 pJ.

Most of the energy goes into the columns. Every column net switches in both reads of a word, so a femtofarad that swings rail to rail in both reads costs 6.5 fJ a bit at 1.8 V, or 0.4 fJ on a line that the sixteen columns share. The core was therefore reworked as a whole (design review R17 to R19): one sense clock for the core in place of sixteen local ones, a compact column with lighter bitlines, shorter loads and a smaller StrongARM, and a leaner sequencer.

## One column by supply group

benches/energy_split.sp runs one column with its sixteen cells and splits its energy by supply. The bitline side (pt_bitline: loads, precharge and footer, and through them the cells) and the amplifier side (pt_sense: StrongARM, set-reset latch and output buffer) each run from a source of their own. The core's sense clock pt_clock runs from a third, with one column on its spine and the other fifteen lumped as their gates, and its energy and that of the SAE line count a sixteenth to the column. PREB comes from an inverter on a fourth source with the column's sixteenth of the line, and the PMOS bodies sit on a fifth. Every column net carries the wiring that the extracted core gives it (benches/column_wiring.inc, from scripts/column_wiring.py). The bench reads a nominal pair at the second step, -dVR and then +dVR after a read that settles the column, so the decision changes in both counted reads. That is the worst case for the latch and the buffer, and a real word changes about 13 of its 32 decisions.

    signoff sim signoff/pipit_tag.toml energy_split --corner tt

| Group, pJ a bit at tt | Before | After |
|---|---|---|
| Loads, precharge and cells | 0.151 | 0.120 |
| StrongARM, latch and buffer | 0.708 | 0.391 |
| Sense clock with the SAE line | 0.321 | 0.136 |
| PREB line and gates | 0.100 | 0.063 |
| Wells | 0.000 | -0.002 |
| Column | 1.280 | 0.709 |

"Before" is a copy of the bench (not kept) with the column of commit c00fcdd split into the same groups, its local clock counted whole in the clock group with a sixteenth of the 104 fF SAE line, and the wiring of that core's extraction (bitlines 31 fF, the StrongARM's nets 7.5 to 8.4 fF each, PREB 120 fF). "After" is the bench itself on the working tree after commit b39c6b9, with the extracted figures of the redrawn core. Both are schematic runs with nominal devices.

The amplifier side is still the largest part. Without its wiring it drew 0.297 pJ a bit (a run of the bench with the amplifier's wiring set to zero), so its 3 to 5 fF a net still costs about 0.1 pJ. The sense clock now costs less than half of the sixteen local clocks, and most of what is left is the spine's 91 fF and the columns' tail and reset gates.

## The macro's blocks on the extracted core

The block benches put one block of the macro on a supply source of its own, driven as in the read and loaded with its next stage, and divide by the same 256 bits, so their figures add up to the read's. They are described in the section below on the block benches.

| Block, pJ a bit at tt | Bench | First drawn core (a468b85) | Now |
|---|---|---|---|
| Sixteen columns with their cells and the sense clock | energy_columns | 1.10 | 0.60 by difference |
| pt_seq, the flow's placed block with its cells extracted | energy_seq | 0.24 | 0.443 |
| pt_decoder | energy_rows | 0.020 | 0.020 |
| pt_bias logic | energy_rows | 0.021 | 0.021 |
| IREF pin | energy_rows | 0.090 | 0.090 |
| Sum of the other blocks | | 0.37 | 0.574 |
| Read, energy_pj_per_bit | read | 1.43 and 1.45 | 1.171 and 1.166 |

The first drawn core's figures are the design review's runs of the same benches (architecture, "Read energy on the drawn core"), with pt_seq simulated as its synthesised netlist in the kit's plain SPICE cells, and its read is the CI run of commit 985a07a. Today's read is the CI run of commit 33772b7 (samples 1 and 2), energy_seq comes from `signoff sim signoff/pipit_tag.toml energy_seq --corner tt` on the working tree after commit e131c1c, with the same sequencer, and energy_rows from the same command at commit b39c6b9, since the decoder and the bias have not changed. energy_columns did not finish on the compact core. It was stopped by signoff after 40 minutes and, run again with 90, stopped by hand after 52 minutes of CPU, so the columns' figure is the read's less the other blocks. It is less than the split bench's 0.709 pJ a column, because a real word changes about 13 of its 32 decisions where the split bench changes all of them.

The read is 1.53 and 1.52 pJ a bit at ff, 1.41 at fs, 0.95 and 0.94 at sf, and 0.90 and 0.89 at ss (same CI run), and the row applies at tt only. The energy row is missed by 0.17 pJ a bit, and the sequencer is the block over its plan (0.16 pJ, architecture, "Read energy on the drawn core"). The section below gives its parts.

## The block benches

Each block bench puts one block on a supply source of its own, with both its VDDV and VDD pins on it, and integrates that source over the read's window. The block's inputs come from sources through 200 Ohm with 80 ps edges at the times and levels of the read: the read's own pin sources for the sequencer, and the sequencer's outputs 0.35 ns after each clock edge for the other blocks (the energy_seq bench finds 0.35 to 0.50 ns at tt). Each block drives its real next stage, which runs from a separate supply that is not counted. All devices are nominal, with no mismatch.

| Bench | Counted | Driven by | Loaded with |
|---|---|---|---|
| energy_seq | pt_seq | the read's CLK, RSTN, REQ, A and STEP, and SA0 to SA15 from sources | the PREB gates of sixteen columns and pt_clock on SAE, with the drawn lines' wiring, pt_decoder, pt_bias, 5 fF on each output |
| energy_rows | pt_decoder, and pt_bias with the IREF pin | ADDR, ROW_EN, STEP_OUT and POL from sources, PD as in the read, IREF from the read's mirror | the decoder loads the bias, and sixteen of the core's rows (pt_row) load the decoder |
| energy_columns | pt_core: sixteen columns with their cells and the sense clock | PREB and SAE from sources, rows from pt_bias and pt_decoder run as in the read | pt_seq, whose SA inputs are the columns' load |
| energy_split | one column by supply group, as above | its own sources | its own wiring and lumped spine |

## Changes

| Change | Saving, pJ a bit at tt | Run |
|---|---|---|
| One sense clock for the core in place of sixteen local ones | about 0.19 | energy_split, before and after |
| Compact column: each of X1, X2, OUT1, OUT2, TAIL, SET and RESET at 2.9 to 4.7 fF instead of 7.5 to 8.4 fF | about 0.2 | energy_split |
| Input pair 2/0.5 um instead of 4/0.5 um, tail 1.4 um, latch PMOS and output inverters at minimum | 0.04 | energy_split on copies of the tree |
| NOR latch and output buffer at minimum | 0.05 | energy_split on a copy of the tree |
| Footer switch on PREB 1 um instead of 2 um | 0.019 | energy_split on a copy of the tree |
| PREB line 72 fF instead of 120 fF, SAE 2.5 fF instead of 104 fF | about 0.04 | energy_split |
| Leaner sequencer, before its cells were extracted | 0.023 | energy_seq |

The savings of the single changes were measured one at a time on the schematic with the wiring targets of the compact column, so they overlap and do not add up exactly.

## The sequencer

The macro simulates pt_seq as the stock flow places it. `make netlist` runs the flow to global routing and writes build/rtl/pt_seq.spice from the placed netlist, with its clock tree, hold buffers and resized cells, and with each net's wire capacitance from the global routes (470 fF on 118 nets). signoff simulates every kit cell of that netlist from the kit's own layout, extracted with its junctions and internal wiring. The kit's plain SPICE cells carry no junction areas, and a dfrtp_1 drew 16.8 fJ from its clock in every cycle in plain ngspice, where the tt Liberty, which is characterised from the layout, gives it 41 fJ.

energy_seq hangs the sequencer's real loads on it, the PREB gates of sixteen pt_bitline and pt_clock on SAE, with the redrawn core's extracted wiring (PREB 72 fF, SAE 2.5 fF, from benches/column_wiring.inc). CLK drives the five control registers and the clock gate straight from the pin, and the flow builds its tree of clkbuf_1 on capture_clock alone, which moves once a word. The flow's own choice, a tree of six clkbuf_16 on CLK, took energy_seq to 1.108 pJ a bit and the read to 1.82 pJ (design failures log, "Read energy with the sequencer's cells extracted").

energy_seq gives 0.443 pJ a bit at tt. A copy of that run with every cell of the placed block on a supply of its own (`signoff sim` of a copy of the bench on the working tree after commit e131c1c, not kept) shows where it goes, and its parts add up to the same 0.443 pJ.

| Part | pJ a bit |
|---|---|
| Five control flip-flops, clocked on every edge | 0.163 |
| 32 code and mask latches | 0.077 |
| PREB driver, with its line | 0.051 |
| Next-state logic | 0.032 |
| The two latch enable gates, with their lines | 0.028 |
| Capture clock gate and its tree | 0.026 |
| Six address and step flip-flops | 0.021 |
| SAE, POL, ROW_EN, ADDR and STEP_OUT drivers | 0.019 |
| XNOR gates of the mask | 0.019 |
| Hold buffers on A and STEP, and the reset buffer | 0.009 |

The five control registers are the sequencer's state, and each must leave a flip-flop for the analog lines it drives, so they are clocked on all eight edges of a read although each changes on two to four of them. A second clock gate for POL, ROW_EN and DONE, tried on the plain cells, drew about as much as the three flip-flops it stopped. For the read to meet 1 pJ the sequencer would have to come under about 0.27 pJ a bit, which needs fewer clocked registers or fewer latch openings a word than the edge table and the latches of design review R20 allow.

## What was not run

The block benches and the split bench ran at tt only, with nominal devices. energy_columns did not finish on the new core, as said above, and its slowness was not looked into.
