# Read energy by block

The energy row of the specification is the charge that a read takes from VDD and through the IREF pin, times VDD, per bit. The figures here are the schematic's, without wiring. On the drawn core the read draws 1.430 and 1.447 pJ a bit at tt (CI run of commit 3852bd0), over the limit, because every column net switches in both reads (design failures log, "Read energy on the extracted core"). The read bench integrates both over one pass, from the first address change (168.75 ns) to the clock edge after the last word (490 ns), which covers both reads of all sixteen words, and divides by 256 bits. The specification allows 1 pJ a bit at tt, and we aim for 0.9 pJ.

## How the split is measured

Each block bench puts one block on a supply source of its own, with both its VDDV and VDD pins on it, and integrates that source over the read's window. It divides by the same 256 bits, so the figures add up to the read's. The block's inputs come from sources through 200 Ohm with 80 ps edges at the times and levels of the read: the read's own pin sources for the sequencer, and the sequencer's outputs 0.35 ns after each clock edge for the other blocks (the energy_seq bench finds 0.33 to 0.54 ns at tt). Each block drives its real next stage, which runs from a separate supply that is not counted. All devices are nominal, with no mismatch.

| Bench | Counted | Driven by | Loaded with |
|---|---|---|---|
| energy_seq | pt_seq | the read's CLK, RSTN, REQ, A and STEP, and SA0 to SA15 from sources | the PREB and SAE gates of sixteen columns with the core's two 20 fF clock lines, pt_decoder, pt_bias, 5 fF on each output |
| energy_rows | pt_decoder, and pt_bias with the IREF pin | ADDR, ROW_EN, STEP_OUT and POL from sources, PD as in the read, IREF from the read's mirror | the decoder loads the bias, and sixteen of the core's rows (pt_row) load the decoder |
| energy_columns | pt_core: sixteen columns with their cells | PREB and SAE from sources, rows from pt_bias and pt_decoder run as in the read | pt_seq, whose SA inputs are the columns' load |

The SA sources of energy_seq change 1 ns after each sense edge. Five columns flip between the two reads of a word and eleven are stable, close to the read's stable fraction, which makes 13 output changes a word, what random cells give on average. Each bench is run with

    signoff sim signoff/pipit_tag.toml energy_seq --corner tt

(and likewise energy_rows and energy_columns). energy_rows prints the decoder and the bias on their own lines, and splits the bias into its logic and its IREF pin.

## The split

Every figure below is from the schematic at tt (1.8 V, 27 C), in pJ a bit, from signoff sim of the bench named. The first two columns are the design before the sequencer rework (its columns and sequencer run at f210fa4, its bias at b97c91d). The last two are the sequencer rework of commit 37fad49, which the project now uses (commit 3b542fc), with its block figures from 1308533.

| Block | Bench | Before the rework | Run at | Sequencer rework | Run at |
|---|---|---|---|---|---|
| Sixteen columns with their cells | energy_columns | 0.531 | f210fa4 | 0.532 | 1308533 |
| pt_seq | energy_seq | 0.376 | f210fa4 | 0.278 | 1308533 |
| pt_decoder | energy_rows | 0.017 | b97c91d | 0.018 | 1308533 |
| pt_bias logic | energy_rows | 0.018 | b97c91d | 0.019 | 1308533 |
| IREF pin | energy_rows | 0.090 | b97c91d | 0.090 | 1308533 |
| Sum of the blocks | | 1.033 | | 0.937 | |
| Read, energy_pj_per_bit, trapezoidal rule | read | 0.991 | b97c91d | 0.871 | 37fad49 |
| Read, energy_pj_per_bit, Gear | read | | | 0.894 | 3b542fc |

The reads marked trapezoidal are `signoff sim signoff/pipit_tag.toml read --corner tt -j 2`, sample 1, at b97c91d (sample 2 drew 0.975) and at 37fad49 (sample 2 drew 0.866). The Gear read is the same command on the design of 3b542fc, whose columns have the larger local clock and set-reset latch that the drawn core's wiring asks for (sample 2 drew 0.889). Its block figures are from 1308533, whose bias and decoder are those of 37fad49, and whose sequencer 37fad49 changed again (see below). energy_rows at 1308533 and energy_columns at 1308533 drive POL from E0, as that sequencer does. The block benches were not run again on the larger column.

## Changes

### The sequencer rework

The sequencer is the block where most energy can go, and a rework (commits 1308533 and 37fad49) took it from 0.376 to 0.278 pJ a bit. The five control registers (POL, ROW_EN, PREB, SAE and DONE) became the state, and the three state flip-flops went. POL rose on the edge that accepts a request, a cycle before the row, so the pair ROW_EN, POL told idle from the accepted cycle. Q and M became reset latches (sky130_fd_sc_hd__dlrtp_1) that open once a word, and two clock gates that ran on every edge went with the registers. PREB moved to buf_6 and ADDR and STEP_OUT to buf_2.

| Step | Commit | energy_seq at tt |
|---|---|---|
| Before | f210fa4 | 0.376 pJ |
| Control registers as the state, Q and M latched in the sense cycles | not committed | 0.293 pJ |
| and smaller drivers, SAE on buf_4 | 1308533 | 0.278 pJ |

Plain Icarus runs of the old and the new RTL side by side (kit cells as small behavioural models, 444 cycles, 49 reads with REQ held and then random REQ, A, STEP and SA) found Q and M equal wherever DONE is high, and every other output equal except POL, which rose a cycle earlier. A further trial put ROW_EN, POL and DONE behind a clock gate of their own. It saved only 0.0015 pJ a bit and made ROW_EN and POL 0.13 ns later at tt.

The reworked macro read at 0.889 and 0.882 pJ a bit (1308533) and 0.871 and 0.866 pJ a bit (37fad49, where the latches open outside the sense cycles and SAE is on buf_8 again), but with the trapezoidal rule both counted decisions against the bitline split at tt, where the design before counted none. The same rule had turned the column's decisions at ss, sf and fs, and with Gear integration the rework of 37fad49 reads at tt without error (design failures log, "Sequencer rework turned decisions at tt"). The project uses it, with its planted fault rewritten to feed the POL driver from ROW_EN's register.

### pt_bias

The eight inverters that drive the NMOS tap switches are minimum size again, and each drives only two 1 um NMOS gates. The tap PMOS switches are 16 um and the row PMOS switches 8 um, since the bitlines pull the row lines through the cells' gate overlap (design failures log, "Row gates pulled by the bitlines at ss"). energy_rows at tt put the decoder at 0.0204 pJ a bit and the bias logic at 0.0214 with them, 0.0043 pJ a bit more than before (commit 06085de). The minimum inverters alone had put the bias logic at 0.018 pJ a bit instead of 0.021 (b97c91d against f210fa4). The Gear reads of 3b542fc in the tables above ran with them and with the narrower switches.

### pt_decoder and pt_power

The decoder is unchanged, and its figure moved from 0.018 to 0.017 pJ a bit only because the taps switch differently. Its energy is mostly the row-select chain of the addressed row and the gates of its 3 um NMOS and 8/0.35 um PMOS switches (4/0.35 um in these runs), which are the size that settles a row within the cycle at ss. pt_power is unchanged because it draws no energy of its own in a read.

## The column

pt_column is not changed here. Measured on the split-supply copy of one column (tt, nominal cells), these would save read energy:

| Change | Saving | Caution |
|---|---|---|
| Output buffer XB2 at 0.84/0.42 um instead of 1.68/0.84 um | 0.008 pJ a bit for a bit that flips | It drives only a flip-flop and an XNOR input in the sequencer |
| No reset devices on X1 and X2 (XRX1, XRX2) | 0.032 pJ a bit | X then starts each decision from the last one, and the common mode at SAE moved by 15 mV, so the offset and strong benches must be run again |

Together these are about 0.04 pJ a bit, less on a die where most bits are stable. Larger savings need a StrongARM with less capacitance on X and OUT, which trades against the offset at a high common mode that set its sizes (design failures log, "Column rework: offset at a high common mode").

## Read after the changes

| Run | errors | decision errors | stable_fraction | access_ns | energy_pj_per_bit |
|---|---|---|---|---|---|
| 1308533, sample 1 | 18 | 18 | 0.676 | 19.04 | 0.889 |
| 1308533, sample 2 | 30 | 30 | 0.684 | 19.04 | 0.882 |
| 37fad49, sample 1 | 13 | 13 | 0.684 | 19.54 | 0.871 |
| 37fad49, sample 2 | 2 | 2 | 0.680 | 19.54 | 0.866 |
| b97c91d, sample 1 | 0 | 0 | 0.684 | 19.26 | 0.991 |
| b97c91d, sample 2 | 0 | 0 | 0.676 | 19.27 | 0.975 |
| 3b542fc with Gear, sample 1 | 0 | 0 | 0.684 | 19.54 | 0.894 |
| 3b542fc with Gear, sample 2 | 0 | 0 | 0.680 | 19.55 | 0.889 |

Each is `signoff sim signoff/pipit_tag.toml read --corner tt` (with -j 1 at 1308533 and -j 2 or 3 after) on the schematic, and none counted an output, bias, row or undecided error. All but the last two ran with the trapezoidal rule. The design of 3b542fc reads without error at 0.894 pJ a bit, within the aim of 0.9 pJ by a small margin.

## What was not run

The block benches ran at tt only, on the schematic, with nominal devices. The design as it stands was read at tt only. The reads of the rework ran at tt only, and no other bench (strong, offset, column, stability, leakage) ran on any of the changes. The column changes above are proposals measured on a private copy, not in pt_column.
