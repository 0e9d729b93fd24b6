# pipit-tag datasheet

pipit-tag is a 256-bit device-ID ROM for SKY130 at 1.8 V. Each bit is a pair of identical nfet_01v8 devices (W 0.42 um, L 0.15 um), and its value is the sign of their threshold difference, which the process draws at random. Nothing is programmed. The 256 bits are read as sixteen words of sixteen, and every address is read twice, once with the pair's gate difference pushed by +dVR and once by -dVR. A bit whose two reads agree is stable and returns its value, and a bit whose reads differ is masked. Each read therefore returns a code word Q and a mask word M, and firmware builds the die's ID from the stable bits.

We use it to tell dies apart at boot without fuses. A die is enrolled once at the tester at typical conditions, and in the field firmware reads the same bits again and compares.

## How a read works

The decoder connects the addressed row's gate lines GP and GN to the bias string's taps VGP and VGN and holds every other row at VSS, so the cells need no select device. The string sits on sixteen replicas of the cell device, so the cells' common-mode current follows IREF at every corner. Its taps give VGP - VGN = ±2k·u at step k with the common mode unchanged. One string unit u is 9.5 mV at tt, so 2u is about a quarter of the cell pair's threshold sigma.

Each column precharges its two bitlines to VDDV, lets the addressed pair pull them apart for one clock cycle, and fires a StrongARM latch on SAE. The loads are diode-connected lvt PMOS devices with a cross-coupled pair between the bitlines. A set-reset latch holds each decision for the sequencer, which takes the plus read into the code latches and Q xnor the minus read into the mask latches.

| Q | M | Meaning |
|---|---|---|
| 1 | 1 | stable one, dVT > +dVR |
| 0 | 1 | stable zero, dVT < -dVR |
| either | 0 | masked, the two reads differed |

A word almost always has some masked bits. If M is all ones and Q is the same in every word, IREF is missing and every column decided on its own offset.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | High turns the macro off. The header opens VDDV, the reference switch opens, and VGP and VGN are pulled to VSS |
| RSTN | in | Asynchronous reset of the sequencer, low active. Hold it low until VDDV is up after PD falls |
| CLK | in | Up to 400 MHz, held low while the macro wakes up |
| REQ | in | Starts a read of A at the next rising edge, accepted again from the eighth edge after |
| A[3:0] | in | Word address, set up half a cycle before the edge |
| STEP[1:0] | in | dVR step 1 to 4 (00 is step 1) |
| IREF | in | 40 uA sourced into the macro, made as 1 V over a res_high_po resistor so that the step follows the sheet resistance. It may stay connected in power-down |
| Q[15:0] | out | Code word, the value of the read with +dVR |
| M[15:0] | out | Mask word, 1 where the two reads agree |
| DONE | out | High while Q and M hold the last address read |

## Timing

A read takes eight cycles on rising edges. REQ, A and STEP are sampled at E0, and a new request is accepted at E8 at the earliest, so with REQ held high the macro reads one word every 20 ns at 400 MHz.

| Edge | Action |
|---|---|
| E0 | Sample REQ, A and STEP. POL = +, DONE low, mask latches close |
| E1 | Row on, precharge |
| E2 | Precharge ends, the bitlines develop |
| E3 | SAE high, the plus read decides |
| E4 | SAE low, POL = -, precharge, code latches open |
| E5 | Precharge ends, code latches close on the plus read |
| E6 | SAE high, the minus read decides |
| E7 | SAE low, row off, DONE high, mask latches open on Q xnor SA |
| E8 | The next E0 |

Take Q and M at the clock edge after DONE is seen high, which is E9, or the next read's E1 when REQ stays high. Q then holds until the next read's E4 and M until its E7. In the transistor read, Q and M settle within 22.53 ns of the address change at every corner, and at ss a mask output can still move just after E8, so take Q and M at E9. A trial of the stock flow's timing of the routed sequencer with M taken at E8 missed by about 1.4 ns at ss, with the slow Liberty and a 5 % derate, which is why we ask for the edge after. While DONE stays high the mask latches stay open, but the columns hold their decisions, so M does not move.

![One read at tt](datasheet_read.png)

*One read of word 1 at tt (CI run of commit 33772b7, read bench, sample 1, extracted core). Column 5 reads 0 in both reads, so its bit is stable, and its SA output changes only at E3, from the last word's decision. Both bitlines dip together as the StrongARM fires, and the precharge restores them in each read.*

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | up to 400 MHz. The develop time of the bitlines is one clock cycle |
| IREF | 40 uA |
| Wake-up | PD low to RSTN high in at least 200 ns with CLK held low (the read bench allows 155 ns) |

The rows are held at five corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistors and capacitors), ff (1.98 V, 85 C, low resistors and capacitors), sf (1.62 V, 85 C) and fs (1.98 V, -40 C). In the kit's files sf is fast NMOS with slow PMOS. A clock well below 400 MHz lets strong pairs settle further down, and the sixteen-word read at 10 MHz has not been completed yet.

## Enrolling and reading an ID

An ID is 64 bits taken from the bits that are stable at enrollment.

1. At the tester, at typical conditions, read all sixteen words at step 3 (STEP = 10). Keep Q and M.
2. Take the first 64 bits whose M bit is 1, in a fixed order (word 0, bit 0 upward), and keep their places and values off-chip, or derive the ID from them.
3. In the field, read the same words at step 1 (STEP = 00). The ID is good if every chosen bit has M = 1 and its enrolled Q.

Enrolling at step 3 and reading at step 1 leaves two steps (four string units, about 38 mV at the gates) of guard band for drift and noise. About 48 to 51 % of the bits are stable at step 3 (model bench at tt, both samples, CI run of commit 213fb6d), so a die almost never has fewer than 64.

`make demo` reads the die of CI's sample 1 at tt, at step 2 as the read row does. Its first two words are

    word  0  Q 1110101111111011  M 1001111001101110
    word  1  Q 0011111111011101  M 1111111010101011

In word 0, bit 15 (printed first) has M = 1 and Q = 1, a stable one, and bit 14 has M = 0, a masked bit. At step 2 that die has 181 of its 256 bits stable. These are the words of the CI run of commit 33772b7, tt sample 1, which `make demo` reads (it was not run on this commit).

## Results

Every figure below is from the CI run of commit 33772b7 on a clean clone, with two mismatch samples where the row has them. "Extracted" is the macro with pt_core from its layout (Magic, wiring capacitance only), the decoder, bias and power switch from their schematics, and the sequencer as the stock flow places it, with its kit cells extracted from their layouts and the global routes' wiring. "Schematic" is a column bench on the column's schematic with the extracted core's wiring.

| Row | Specification's limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Read of all sixteen words, wrong bits and rows (read, read_tt) | 0 | 0 | every corner and sample | extracted | met |
| Stable bits at tt that change at a corner, enrolled at step 3 at tt, read at step 1 (stable_flips) | 0 | 0 | every corner and sample | extracted | met |
| Stable share at step 2, tt (stable_fraction) | at least 0.5 | 0.668 | tt, sample 2 | extracted | met |
| Column offset over cell sigma (sa_offset) | at most 0.2 | 0.058 | fs, sample 2 | schematic | met |
| Access, address to Q and M (access) | at most 25 ns | 22.53 ns | ss, sample 2 | extracted | met |
| Read energy, both reads, tt (energy) | at most 1 pJ | 1.171 pJ | tt, sample 1 | extracted | missed |
| Power-down current, ff, 85 C (leakage) | at most 100 nA | 10.2 nA | ff | extracted | met |
| ID failure (id_fail) | at most 1e-6 | 6.2e-6 | fs, sample 1 | model | missed |
| Model against transistors, flip point (flip_agreement) | at most 15 % | 9.2 % | tt, step 1 | model and schematic | met |
| Sequencer bench and reset test (seq_bench, seq_reset) | 0 | 0, 0 | Icarus | netlist and RTL | met |
| Stock flow, violations and slack (flow_violations, flow_slack_slow, flow_slack_fast) | 0, at least 0 ns | 0, 0 ns, 0.122 ns | slow and fast Liberty, 5 % derate | routed pt_seq | met |
| Access, stretch | at most 10 ns | 22.53 ns | ss, sample 2 | extracted | not met, gates nothing |
| Energy, stretch | at most 0.4 pJ | 1.171 pJ | tt, sample 1 | extracted | not met, gates nothing |

The project's own rows on the column, in the same run: a 3.5 and 2.5 sigma strong pair reads right at every corner in 1.08 ns at most (ss), a pair 80 mV weak keeps a gain of 2.72 at sf against 1.4, and 10 mV at the gates decides right from 160 mV strong to 160 mV weak at every corner. The column offset over the cell sigma with the driven pair 80 mV weak is 0.226 at ss against 0.2, and 0.051 with it 80 mV strong. The bitline kick at the decision is 9.9 mV at ff against 5 mV. The core's sense clock fires within 87 ps from 10 to 90 % at the farthest column (ss) and within 8 ps across the columns. The drawn core signs off on its own (DRC, LVS, and four words read on its extracted netlist at every corner).

## The screen model

The model (pipit_tag/model.py) gives the chance that an ID fails, which no transistor run can reach. It treats the cells of a die as a population. Both thresholds of a pair are drawn apart, so a pair has a threshold difference dVT with sigma σ and a mean shift m with sigma σ/2, independent of each other. A read at gate split s returns 1 where

    dVT + s - o_j(m) + n > 0,    o_j(m) = o_j(0)·g(0)/g(m),    σ_n(m) = σ_n(0)·g(0)/g(m)

where o_j is column j's offset at the gate, g(m) the gain from the gates to the bitline split at SAE, and n the noise of one read. A weak pair gives its column less signal, so the same amplifier offset and noise weigh more at its gates. A bit enrolled at tt at step 3 fails at a corner if either read at step 1 there returns the other value. The model integrates that over dVT, m and the sixteen columns, for the chance p that an enrolled bit fails, and adds the pairs at least as strong as the strong bench's, should that bench read them wrong. The ID fails with

    P = P_short + (1 - P_short)·(1 - (1 - p - p_strong)^64)

where P_short is the binomial chance that fewer than 64 of the 256 bits are stable at enrollment.

Its inputs come from block runs at the corner and at tt with the same seed, in the model bench (`signoff sim signoff/pipit_tag.toml model --corner C`):

| Input | Block run |
|---|---|
| σ | the 256 cells of the offset deck, read back from the devices |
| o_j(0) | the offset search as drawn, one driven cell a column, brought to m = 0 through the gain at that cell's own mean |
| g(m) | benches/gain.sp, one column with its sixteen cells at 400 MHz, m from -160 to +280 mV |
| ±2k·u | benches/steps.sp, pt_bias settled at each step and polarity |
| σ_n(0) | benches/noise.sp, .noise on the settled column, weighted by the develop window |
| p_strong | benches/strong.sp, the 3.5 and 2.5 sigma strong pair |

The noise is an estimate, since ngspice has no periodic noise analysis and its devices are silent in a transient. It takes the column with the cells on and the amplifier in reset, refers the noise to the gates, and integrates it from 1 Hz with the sinc squared of the 2.5 ns develop window. It does not hold the StrongARM's own noise while it regenerates. The kit's mismatch does not move with temperature, so silicon will drift more than the model's corners. The model therefore also gives the ID failure with an extra random drift of each bit, and the curve below shows it.

The model bench at the five corners, two samples each, gives the following (CI run of commit 213fb6d, columns from their schematic with the extracted core's wiring). The cell pair sigma is 84.5 mV in sample 1 and 81.1 mV in sample 2.

| Corner | ID failure, samples 1 and 2 | With 5 mV extra drift | Enrolled bit's error at step 1, worse sample | Column offset sigma at the gate | Column drift from tt | Noise of one read | Gain, pair 80 mV weak |
|---|---|---|---|---|---|---|---|
| tt | 2.1e-7, 7.4e-8 | 2.9e-7 | 3.3e-9 | 3.4, 3.5 mV | 0 | 1.08 mV | 2.91 |
| ss | 2.3e-6, 1.0e-6 | 3.1e-6 | 3.6e-8 | 1.8, 1.7 mV | 1.8, 1.9 mV | 1.05 mV | 2.74 |
| ff | 3.8e-7, 3.3e-7 | 5.3e-7 | 5.9e-9 | 4.4, 4.8 mV | 1.6, 2.0 mV | 1.03 mV | 3.05 |
| sf | 3.7e-7, 4.2e-7 | 7.7e-7 | 6.6e-9 | 3.8, 4.7 mV | 1.0, 1.8 mV | 1.09 mV | 2.72 |
| fs | 6.2e-6, 5.1e-6 | 8.3e-6 | 9.6e-8 | 1.3, 1.3 mV | 2.2, 2.4 mV | 1.08 mV | 3.19 |

The specification asks for at most 1e-6 at every corner, so the row is missed at ss and fs. The chance of fewer than 64 stable bits is under 1e-14, and the strong bench reads its pair right at every corner, so the whole figure is drift. Almost all of it comes from pairs 3 to 5 sigma weak, whose gain at SAE still falls under one. The column's offset and the noise at their gates grow by the same factor, and the offsets themselves move between tt and the other corners, because the amplifier's offset at the top of the window changes. The compact column's front end, with lighter bitlines and shorter loads, gave weak pairs about 1.8 times the gain of the core before and took the figure from 1.1e-4 to 6.2e-6 at fs and under the limit at sf (design failures log, "ID failure of weak pairs at the skewed and cold corners").

The model is compared with transistors on the flip point, the dVT at which one read of a cell flips. The flip bench sweeps single cells on the real bias string, decoder and columns with the extracted core's wiring at tt, for steps 1 to 4, both reads, cells 80 mV strong, nominal and 80 mV weak, and two columns. The model takes the string's settled splits, the columns' own offsets and the gain from its block runs. It places every flip point within 9.2 % of the sweep (flip_agreement, at most 15 %), worst at step 1. The sweep's flips sit up to 8 % closer to zero than the row's split at the sense edge, because that split is still rising through the develop cycle, and the model, which takes the settled split, sits about 1.5 % further out.

At step 2, the read's own step, the model predicts a stable share of 0.644 for sample 1's cell sigma and 0.600 for sample 2's, against 0.668 and 0.688 read on the extracted core. The binomial spread of a share of 256 bits is 0.03, so sample 1 lies within one sigma and sample 2 within three. Note that the model's cells are those of its offset deck, which draws another set of 256 cells than the drawn core with the same seed, so only the population is compared.

The model holds these simplifications:
- Every offset of a column is referred through the gain, as if it sat at the bitlines. An offset of the loads instead shrinks for weak pairs, whose bitlines never turn the loads on. The planted fault load_diode_narrow shows it. With one load diode 0.9 um wide where its twin is 1 um, the flip bench of the fault check put the model 17.3 % off the sweep (CI run of commit 213fb6d).
- The noise is referred the same way, which overstates the noise of the cells themselves for weak pairs.
- The gain comes from a bench with ideal clock edges and 2.4 ns of develop time. The sequencer's static timing at ss, a Liberty estimate, leaves about 1.7 ns, which would lower the gain there.

![Stable share against the step](datasheet_stable.png)

*Stable share of the 256 bits against the step at tt. The model's curves come from each sample's cell sigma (model bench), and the points at step 2 are the read on the extracted core with two binomial sigmas of 256 bits (CI run of commit 213fb6d).*

![Flip points, model and transistors](datasheet_flip.png)

*Flip points in dVT against the step, the model's and the transistor sweep's, for both reads, three mean shifts and two columns, and the model's distance from the sweep (flip bench at tt, no mismatch, column schematic with the extracted core's wiring, CI run of commit 213fb6d).*

![ID failure against extra drift](datasheet_drift.png)

*Chance that a 64-bit ID fails against the sigma of an extra random drift of each bit, the worse of the two samples at each corner (the model, recomputed by make datasheet-plots from the model bench's inputs of the CI run of commit 213fb6d).*

## Area and energy

Only the core and the sequencer are drawn. The core takes 19,780 um², 240.1 by 82.2 um, or 77 um² a bit (pt_core.area_um2, extracted layout, CI run of commit 33772b7). The sequencer takes 1,210 um² of cells on a 3,304 um² block after the stock flow (flow bench, same run). The decoder, the bias string and the power switch are not drawn yet, so the macro's whole area is not known. The largest of them is the string's decoupling, four MIM capacitors of 25 by 25 um.

A read of both polarities costs 1.171 and 1.166 pJ a bit at tt, over the specification's 1 pJ (energy row, CI run of commit 33772b7, with the sequencer as the stock flow places it). The block benches, each block on a supply of its own and driven and loaded as in the read, split it as follows (signoff sim at tt, nominal devices, pt_core from its layout; "Read energy by block" gives the runs).

| Block | pJ a bit |
|---|---|
| Sixteen columns with their cells and the sense clock, the read less the other blocks | 0.597 |
| pt_seq, with its PREB and SAE drivers | 0.443 |
| pt_decoder | 0.020 |
| pt_bias logic | 0.021 |
| IREF pin | 0.090 |

Every net of a column switches in both reads, so the columns take the largest part. One column with the extracted wiring, split by supply, puts 0.39 pJ of its 0.71 pJ into the StrongARM, its latch and buffer, 0.14 into the sense clock, 0.12 into the loads and cells and 0.06 into PREB, when its decision changes in both reads. The sequencer takes most of the rest, because its five control flip-flops are clocked on every edge of a read. The read's energy is higher at ff (1.53 pJ) and fs (1.41 pJ) and lower at sf (0.95 pJ) and ss (0.90 pJ), as the curve below shows.

![Read energy and access at each corner](datasheet_corners.png)

*Read access and read energy at each corner and sample (read bench on the extracted core with the placed sequencer, CI run of commit 33772b7). The energy row applies at tt only.*

![Drawn pt_core](pt_core_layout.png)

*The drawn core, the cell array with its dummy ring above the sixteen columns and the sense clock driver under the left end column (make layout-png, from build/layout/pt_core.gds of commit 213fb6d).*

## Open items

These rows of the specification are missed on the present design, each with its analysis in the design failures log:
- Read energy, 1.171 pJ a bit at tt against 1 pJ, of which the sequencer takes 0.443 pJ.
- ID failure, up to 6.2e-6 at fs against 1e-6, from weak pairs (model), over the limit at ss and fs.
- The project's own rows on the weak pairs' column offset (0.226 at ss against 0.2) and the bitline kick (9.9 mV at ff against 5 mV).

Both stretch rows (access 10 ns, energy 0.4 pJ) are out of reach with eight cycles a read and two full StrongARM decisions a bit. The sixteen-word read at a 10 MHz clock has not been completed.
