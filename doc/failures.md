# Design failures

Each entry names the run that showed the failure, its cause and the fix. Runs are schematic unless they say otherwise.

## Bitline clamp too weak for strong cells
A column trial at ss, -40 C, 1.62 V with both cell devices 3.5 sigma strong pulled both bitlines to 0.61 V. That is under the StrongARM's input threshold, so the amplifier did not decide within the cycle and the latch kept its old value. The first clamp was an lvt follower 0.42 um wide. It is now 2 um wide, and the same trial leaves the bitlines at 0.79 V with a decision in 1.75 ns (benches/strong.sp, ss, plain models).

## Row settling slower than its budget
The decoder block bench at ss, -40 C, 1.62 V settles a selected row to 1 % in 1.31 ns at a 0.8 V common mode and 1.53 ns at 0.95 V, against a 1 ns budget. With 1 um switches it took 2.2 and 3.0 ns, because an lvt switch passing a mid-rail voltage at ss and -40 C is about 20 kOhm um. The switches are now 3 um NMOS and 4 um PMOS, the flat optimum between on-resistance and the junction capacitance that sixteen switch pairs put on VGP and VGN. The PMOS switches were later widened to 8 um (see "Row gates pulled by the bitlines at ss"). Each row line carries about 29 fF, not the 20 fF of the budget, so a select draws 45 to 58 fC where the budget allowed 24 fC.

The bias block bench shows the same at its output. At ss with high resistors, VGP - VGN reaches 1 % of 2ku 4.4 ns after a select and 6.0 ns after a polarity change, against the 5 ns between those events and the sense edge. At the sense edge the split is 2.1 % (step 1) to 3.4 % (step 4) short of nominal after a polarity change. The read bench allows 5 %, and this stays open against the 1 % budget.

## String collapsed at row select
The first string had no decoupling, and a row select pulled its common mode down by 190 mV for 4 ns. Decoupling on T4 then distorted the lower tap spacing while the replicas recovered. All 5.2 pF now sits on T0, the replica node, which keeps the select dip near 10 mV and lets the string charge within 150 ns at wake-up.

## Reference switch starved at ss
A standard-threshold transmission gate of 2/0.5 um could not pass 40 uA at ss, -40 C, 1.62 V, and the IREF pin rose to 1.6 V. The switch is an lvt PMOS of 8/2 um with a 1/1 um lvt NMOS beside it. The long channel keeps its power-down leakage to 2.6 nA at ff, 85 C.

## Standalone runs drew mismatch by accident
The first strong-cell runs outside signoff passed a seed to every deck, so the plain strong-cell bench ran with mismatch and its results were one sample's. The runner now draws mismatch only when a seed is given.

## A warning split a printed number
ngspice wrote a model warning on stderr in the middle of a printed dVT (-2.3113 of -2.3113e-02), which raised the offset bench's cell sigma at ss from 75 to 163 mV. The bench now reads stdout and stderr apart.

## Sequencer netlist and bench
- read_slang reorders a module's ports, so the SPICE netlister writes the fixed port order itself and checks that it covers the module's ports exactly.
- Icarus 13's $isunknown returns 1 for a fully known vector wider than 32 bits. The smoke bench tests the reduction XOR of each vector against x instead.
- The system's Icarus 12, which CI finds first with /usr/bin at the head of PATH, has no break statement, so the sequencer bench did not compile in the CI run of commit d1aadf6, and seq_bench and seq_reset failed there. The bench's read loop is a while loop now.

## Bench reference current three times too high
The first whole-macro read ran with IREF at 126 uA, so one string unit was 30 mV and only 21 % of the bits came out stable. The bench made IREF as 1 V over a res_high_po resistor sized for 2 kOhm a square, but the kit's res_high_po is about 320 Ohm a square. The resistor is now a res_high_po_0p69 of 52 um, 25.0 kOhm at tt, and the same read (standalone, tt, seed 1) flags 67.6 % of the bits stable.

## Operating point of the powered-down macro
Started from its operating point, the read bench spent five minutes in gmin stepping before the transient began. The read and leakage benches now start every node at 0 V and ramp the supplies in 1 ns with PD high, which is where power-down leaves the macro anyway.

## Sense amplifier decides against clear bitline splits
The read bench (standalone, schematic, tt, seed 1) found 5 decisions against bitline splits of 54 to 133 mV, beyond three sigmas of the amplifier's own offset (17.4 mV at the bitlines, from the offset bench). Every one sat at a bitline common mode of 1.57 to 1.75 V, that is on a weak cell. The same column decides differently on splits of the same size from one read to the next. The amplifier's kick pulls both bitlines down by up to 450 mV through its input pair when SAE rises. A single column with no mismatch and a planted 25 mV input offset decides correctly at the same splits and common mode, so the cause needs mismatch and the whole array, and it has not been isolated yet. Three attempts are recorded:

1. Input pair 2/0.5 um, latch 1/0.15 um (the design as it stands): 5 such decisions at seed 1.
2. Input pair 4/0.5 um, latch 1/0.3 um: 10 at seed 1 and 0 at seed 2 in signoff's runs at tt, 25 and 28 at ss, and 6 % more read energy. Reverted.
3. Always-on transmission gates between each bitline and its amplifier input, 0.42/0.5 um and then 1/0.15 um: the amplifier kicks its own inputs instead, and the strong pair at ss no longer decides in time. Reverted.

The CI run of this design (signoff, schematic) counts 6 and 23 such decisions at tt, 32 and 36 at ff and 12 at ss, with splits up to 130 mV, spread over the columns and in both directions. In one read of one column both decisions came out as the one before them, which is the signature of a decision that lands after the sequencer has sampled it. At a high input common mode the input pair is so strong that both StrongARM outputs fall before the latch regenerates, and the PMOS pair then decides from the bottom. The offset bench with the gate common mode lowered by 108 mV, so that every driven cell is weak and its bitlines sit near VDDV, shows it: the gate-referred offset ratio is 0.54 and 0.61 at tt and the amplifier's own offset is 19 and 26 mV at the bitlines. A 0.42/1 um tail that limits the current brings those to 0.37 and 0.43 and to 12 and 17 mV, but then the strong pair at ss does not decide within the cycle. The next attempt has to limit the input pair's current at a high common mode without starving it at a low one.

Three more trials used that lowered-bias offset bench at tt (two samples) and the strong-pair bench at ss and tt, all against the design as it stands (ratio 0.54 and 0.61, 19 and 26 mV at the bitlines, strong pair decided in 1.72 ns at ss):

| Change | Ratio at a high common mode | Own offset at the bitlines | Strong pair at ss |
|---|---|---|---|
| Latch NMOS 0.5 um instead of 1 um | one column found no flip point within 250 mV | | 1.60 ns |
| Latch PMOS 2 um instead of 1 um | 0.57 and 0.63 | 21 and 28 mV | 1.95 ns, over the 1.9 ns row |
| Tail 1/0.3 um instead of 2/0.15 um | 0.42 and 0.49 | 14 and 19 mV | 1.97 ns, over the 1.9 ns row |

None is kept. The static offset at a high common mode (19 to 26 mV at the bitlines) does not explain splits of 130 mV decided the wrong way in the read, so the read has a further, history- or pattern-dependent cause that these benches do not reproduce. The next step is a read with the StrongARM's internal nodes saved on the columns that fail.

### What the internal nodes showed
The read was repeated at tt on mismatch sample 2 (signoff sim of the read bench, schematic, first-cut column) with X1, X2, OUT1, OUT2, SET, RESET, TAIL and SAE saved on columns 6 and 11, and then once more by hand with the same deck saving them on all sixteen columns. That run counted 19 decisions against the split. Its splits differ from the ones noted from the CI run, and in it word 15, column 11 and word 11, column 6 both read correctly:

| Word, column, read | Split at the clock edge | Split as SAE crossed 50 %, read between samples 0.1 ns apart | Internal nodes | Decision |
|---|---|---|---|---|
| 15, 11, + | +203 mV | +216 mV | X1 leads X2, OUT1 falls, SET rises | 1, right |
| 15, 11, - | -84 mV | -84 mV | X2 leads, OUT2 falls, RESET rises | 0, right |
| 11, 6, + | +267 mV | +263 mV | X1 leads, OUT1 falls | 1, right |
| 11, 6, - | +60 mV | +63 mV | X1 leads, OUT1 falls | 1, right |

SAE crossed 50 % at the columns 0.47 ns after the clock edge and took about 0.2 ns from 10 to 90 %. Eighteen of the nineteen wrong decisions sat at a common mode of 1.23 to 1.67 V with splits of 54 to 127 mV, and the same split was seen at the clock edge and at SAE. The nodes of word 9, column 13 (+127 mV at 1.58 V) show how they went wrong. The input pair did its job, since X1 fell ahead of X2 and was 450 mV below it 0.5 ns after the edge. But SAE was still only at 1.1 V then, so the reset devices held OUT1 and OUT2 up while X1 and X2 fell. OUT2, the gate of the latch NMOS whose source X1 fell faster, slipped first by 29 mV as that device's channel formed, and the latch regenerated from that and reset the bit. At a high common mode the input pair empties X1 and X2 before the slow SAE edge has released the outputs, so the decision falls to the reset and latch devices instead of the bitlines. Only one wrong decision (word 6, column 0, -96 mV at the edge and -37 mV at SAE, 1.10 V) was the clamp effect of the design review's R12.

### Fix
The column was rebuilt as the README's section "The column" describes. The StrongARM now has a local two-inverter clock whose edge takes 55 ps at tt whatever the SAE line's slope, so its resets release as its tail fires, and its latch NMOS are 2/0.3 um, which cuts the mismatch that sets the offset once the input pair leaves saturation. At ss the edge is about 0.1 ns and the same pull still wins on a few weak cells (see the section on the cold and skewed corners). In the first read of the new column without the local clock (signoff sim, tt, two samples, judged at the clock edge) 18 and 2 decisions still went against splits of 52 to 146 mV at 1.43 to 1.64 V. With the local clock the same read counted none, and the largest split that any decision went against was 11 mV in sample 1 and 8.5 mV in sample 2, taken where SAE crosses 50 %.

## Column rework: offset at a high common mode
With precharge to VDDV a weak cell's bitlines sit within 50 to 200 mV of VDDV as SAE fires, so the StrongARM must hold its offset up to the rail. A bench of the amplifier alone (24 mismatch samples, each input driven through 40 kOhm and 30 fF, a bisection for each flip point, not kept in the project) showed where its offset comes from. With a 2/0.5 um lvt input pair and 1/0.15 um latch devices the offset sigma at tt was 9.6 mV at a 0.8 V common mode and 25 mV at 1.53 V, because above about VDD - 0.4 V the input pair leaves saturation before the latch NMOS turn on, and their mismatch decides. Three changes were tried:

1. A current-limited tail, its gate switched to a diode biased at 40 to 150 uA: 27 to 28 mV at a common mode of VDD, no better. At 20 uA the amplifier did not decide within 2.3 ns.
2. Latch devices of 2/0.3 um and 2/0.5 um on both sides: 19 mV at VDD, and 2/0.5 um did not decide below 0.9 V at ss.
3. A 4/0.5 um lvt input pair with 2/0.3 um latch NMOS and 1/0.15 um latch PMOS: 10.3 mV at 1.53 V (tt), 12.8 mV at 1.80 V (ff) and 15 to 16 mV at VDD at every corner, deciding a 0.75 V common mode at ss in 1.25 ns. This is the design.

## Column rework: precharge to one diode drop
The first reworked column precharged each bitline through a switched lvt diode to about VDDV - VSG, to keep the common mode lower. The column bench (signoff sim, schematic) put the top of the window at 1.53 V at tt and 1.81 V at ff. With the larger input pair that rose to 1.60 and 1.94 V: the amplifier's reset pulls both bitlines up when SAE falls, and a diode precharge cannot pull them back down, so the level depended on the last decision. The column now precharges to VDDV through switches, which set the level from either side.

## Column rework: biased tail
A tail of 6.72/0.15 um whose gate was switched to the cell replicas' node (about 40 uA) was tried to cut the bitline kick. In the column bench (signoff sim, schematic) the decision took 1.32 ns at tt and 2.13 ns at sf, no case decided at ss, and the differential kick stayed at 10 to 12 mV. The tail is a plain 2/0.15 um switch again.

## Column rework: local clock made smaller
To save read energy the local clock's inverters were cut to 0.42 um at the input and 1/0.5 um at the output. The local clock's rising edge then took 80 ps from 10 to 90 % instead of 59 ps, and the read at tt (signoff sim, two samples, the present judge) had decisions against splits of 57 mV in sample 1 and of 48, 48 and 30 mV in sample 2, all at common modes of 1.43 to 1.71 V, where the design with the faster edge stayed under 11 mV. Only the rising edge matters, so the output PMOS is 2 um again and the rest of the clock stays small: the edge is 55 ps, the largest split decided against is again 11 mV, and the read energy is 0.98 to 0.99 pJ a bit.

## Decisions against the split at the cold and skewed corners
The full sign-off run of the reworked column (schematic, two samples a corner) read tt and ff with no error, but counted 22 and 13 decisions against the split at ss, 0 and 2 at sf and 1 and 5 at fs, each against a split of 30 to 166 mV at a common mode within 0.1 to 0.25 V of VDD. The read at ss, sample 1, was repeated with the StrongARM's nodes saved on columns 5 and 8. On word 12, column 8 (+162 mV at 1.52 V, first read) OUT2 fell 60 mV while OUT1 rose, as X1 fell ahead of X2, and the latch went on from there. We first read this as the channel charge of the latch NMOS on the faster side pulling its gate, the other output, down before it conducts.

That reading was wrong. A cut-out of the amplifier, driven with the saved SAE, VDDV and bitline waveforms of the failing reads and with the thresholds of column 8's own devices (taken from the full netlist with `print @m...[delvto]` and applied as gate offsets), decided every one of those reads correctly. Its local clock rose in about 60 ps, where the saved waveforms of the full read showed 170 to 250 ps, with overshoot above VDDV on CLK and OUT1. The read bench runs the trapezoidal rule with a 250 ps ceiling on the step, and the whole macro's step control let it take steps of about 50 ps through the regeneration. The first 196 ns of the same read (ss, sample 1, word 0) were run four ways, one thread each:

| Integration | Steps | Iterations | Decisions against the split | Worst split error against the 25 ps run |
|---|---|---|---|---|
| trapezoidal, as in the bench | 1106 | 5431 | 2 (column 5, +142 mV, and column 7, -34 mV) | 5.7 mV |
| trapezoidal, step at most 25 ps | 8006 | 24681 | 0 | |
| trapezoidal, trtol = 1 | 1719 | 7258 | 0 | 0.24 mV |
| Gear | 1310 | 5967 | 0 | 3.0 mV |

Gear integration damps the ringing of the fast latch nodes instead of carrying it from step to step, and costs 10 % more iterations, against 34 % for the tighter truncation limit. Every bench now runs with method=gear (signoff's spice options). The earlier sections on the local clock and on the first cut's wrong decisions rest on runs with the trapezoidal rule, so part of what they show may be the same artefact.

## Bitline kick above its budget (open)
When the input pair turns on its channels take charge from the bitlines, which float for a weak cell. The column bench (signoff sim, schematic, 10 mV at the gates) finds the split at the moment the latch decides 8 to 12 mV away from that of a twin column whose amplifier never fires, against a budget of 5 mV. In the read (tt, sample 2) both bitlines drop by about 0.4 V within 0.2 ns of SAE and the split shrinks to about half. The kick is counted in the amplifier's own offset referred to the split at SAE, which the offset bench measures, so the read judge's exclusion band includes it.

Two attempts have not brought it under 5 mV. A tail biased from the replicas is described above. An input pair of half the width (2/0.5 um, column bench with Gear integration, not kept) cut the worst kick only from 11.0 to 9.3 mV at tt and from 8.3 to 6.5 mV at ss, so most of it is not the input pair's channel charge. The kick is largest for strong cells (the pair shifted 120 to 160 mV strong, common mode 1.0 V at tt), where the loads conduct. Two other twins were tried to separate the amplifier from the loads. Measured against the same column's own split at SAE it is 7 to 14 mV, and against a twin whose cells stop by their gates as SAE rises it is 12 to 17 mV, at the five corners. Both include the loads' own pull on the split, so none of the three figures isolates the amplifier's part.

A third attempt cancelled the input pair's drain coupling with two dummies, an lvt NMOS on each bitline whose drain and source sit on the far side's X node (XCP on BLN to X2, XCN on BLP to X1). The column bench was run at the five corners with the bitlines and source line loaded as the drawn core loads them (36, 36 and 28 fF instead of 10 fF each), signed kicks in mV over the pair's shifts from -160 to +160 mV:

| Dummies | tt | ss | ff | sf | fs | Worst |
|---|---|---|---|---|---|---|
| none | -0.4 to +5.2 | -4.1 to +4.4 | +3.4 to +7.6 | +0.8 to +5.0 | -3.3 to +4.3 | 7.7 |
| 0.5/0.5 um | -3.4 to +3.3 | -6.1 to +1.7 | 0.3 to 3.4 (abs) | 0.1 to 3.5 (abs) | -6.1 to +3.0 | 6.1 |
| 1/0.5 um | 6.6 (abs) | 8.4 (abs) | 3.5 (abs) | 5.2 (abs) | 9.2 (abs) | 9.2 |

The kick changes sign with the pair's shift, and its shape moves with temperature: at 85 C every case kicks positive, while at -40 C the slightly strong pairs (-80 to -40 mV) kick negative by up to 4 mV and the strong ones positive. A fixed cancellation moves every case by nearly the same amount, so it cannot bring both the hot strong case and the cold middle case within 5 mV. The dummies were not kept, since their gate charge also lowers the gain at SAE by 1 to 2 %. The quiet twin of the same runs (a copy of the column whose tail stays off, fed the same SAE, so that its footer cuts the cells at the same time) gave 10.9 mV at tt against 10.3 mV for the bench's own twin (both with the earlier 10 fF estimates), so the footer's cut is not part of the kick.

With the column bench's loads taken from the redrawn core (see "Column bench loaded with 10 fF" below) the kick is 4.95 to 8.36 mV over the corners, worst at ff for the strong pairs. Three attempts have left the row missed. The compact column's bitlines carry about a third less capacitance, so the same charge makes a larger voltage, and the CI run of commit 213fb6d puts the kick at 5.65 to 9.89 mV, worst again at ff for the strong pairs. In the compact column's first cut the 0.7 um latch PMOS and 0.84 um SET and RESET inverters kicked 2 to 3 mV more at tt (column bench on copies of the tree), and their minimum sizes took that back. The row stays pending with the figure of that run.

## Read energy over its limit
The read bench (standalone, schematic, tt, seed 1) draws 134.5 pC from VDD and 12.5 pC through IREF over one pass, 1.03 pJ a bit against the limit of 1 pJ. The sequencer alone draws 3.70 pC a word at 400 MHz (its own ngspice bench at tt), 0.42 pJ a bit against its 0.25 budget, and a column draws 0.29 pC a word (column bench at tt). An equaliser without precharge pull-ups saved 3 %, but the offset bench's ratio at tt rose from 0.07 to 0.12 to 0.15 to 0.16, so it was reverted.

The reworked column first drew 1.02 to 1.03 pJ a bit (signoff sim, tt, two samples): its larger StrongARM and local clock cost more than the footer saved. Gating the footer off while SAE is high, precharge devices of 0.5 um and a local clock whose input and falling side are minimum size brought it to 0.98 to 0.99 pJ a bit. A column now draws 0.29 pC a word at tt for a nominal cell (the same column bench deck with a supply of its own, not kept).

## Read judge's nominal bitline drop
The read judge counts a read whose mean bitline drop is under half of NOMINAL_DROP, 0.4 V, to catch a missing reference current. That figure was taken from the column at tt, and at the cold corners the drop is smaller. In the CI run 3 to 6 reads a pass at ss and fs fell to 0.16 to 0.20 V and were counted, with GP - GN within 3.5 % of nominal on each. The nominal has to follow the corner, for example from the string's own tap voltages and the replica current, before the read row can be judged at every corner. The judge now drops the nominal and holds each column's common mode at SAE, and each read's mean, to the windows that the column bench gives at the run's corner.

## Vias missing from the core's GDS
The first core layout drew via1 and via2 at their cut sizes, 0.15 and 0.2 um. Magic writes a via's cut only inside a contact area of at least 0.26 um (via1) and 0.28 um (via2), so the GDS held no via at all. DRC passed, and LVS on the GDS (`signoff run signoff/pt_core.toml --only drc,lvs`) found 3740 nets against the schematic's 341, with almost every device terminal on a net of its own. The script now draws each via at its contact size, with the metal enclosure around it.

## Sense pairs with unequal neighbours in the core layout
The first core layout to pass LVS read four decisions against the split in each of two samples at tt (core bench on the extracted core, `signoff sim signoff/pt_core.toml core --corner tt`). All four went against splits of 32 to 39 mV at common modes of 1.59 to 1.73 V, each with OUT1 falling while BLP was the higher bitline. The extracted netlist showed the pairs loaded unequally. X2 carried 1.5 fF more than X1 because its metal3 spine sat on the far side of the tile, OUT2 ran beside SET while OUT1 had no such neighbour, and PREB ran beside BLP only. The spines of OUT1 and OUT2, X1 and X2, SET and RESET and the bitlines now sit at mirrored offsets from the column's axis, and each channel's track order gives both members of a pair the same neighbours. The same bench now reads both samples at tt without error.

## Core bench rows driven at the typical levels
The core bench first drove every corner with the row levels that pt_bias gives at tt. The bias block bench run at each corner puts them 115 to 155 mV higher at ss and fs (-40 C) and 90 to 140 mV lower at ff and sf (85 C), because the replicas follow the cells' threshold. With the typical levels the cells hardly conducted at -40 C, and the bench counted 64 to 87 common modes out of their windows at ss and 58 to 68 at fs (extracted core, two samples each). The bench now drives each corner's own levels, and fs reads without error.

## StrongARM reset and SA output late at ss in the extracted core
In the layout SAEB and CLK carry 13 to 15 fF of wiring and SET, RESET, HOLD and HOLDB 10 to 13 fF, where the schematic has only device loads. The local clock's 0.42 um inverters and the 0.84 um NOR latch are sized for the schematic. In the core bench at ss (extracted, no mismatch) CLK fell about 1.5 ns after SAE, so the StrongARM's reset ran into the next read's precharge and kicked the bitlines of the -dVR read to 1.72 to 1.75 V, above VDDV, where the 0.5 um precharge switches could not bring them back before PREB rose. SA followed OUT1 about 1.6 ns after a decision that itself took 1.35 ns, so it settled about 3.0 ns after SAE against the 2.25 ns at which it is sampled. A PMOS row of the latch's own over its NMOS, the local clock beside its spines and quiet tracks between the clock nets cut that wiring by 13 to 37 %, but the core bench at ss still counts 27 to 32 late outputs a sample. The fix belongs in pt_column: a stronger falling edge for SAEB and CLK, and a faster set-reset latch and buffer.

Three attempts so far, each in the core bench on the extracted core (`signoff sim signoff/pt_core.toml core`, two samples, Gear integration):

| Attempt | ss errors | sf errors |
|---|---|---|
| As first drawn | 29 and 34 | 0 and 1 |
| Local clock's reset side at 1 um (XSBP, XSLN) and 0.84 um on its firing side (XSBN), NOR latch and first buffer at twice the minimum | 1 and 3 | not run |
| The same with the SET and RESET inverters also doubled | 1 and 3 | 0 and 0 |

The third step gained nothing and loads OUT1 and OUT2, so the column keeps the second. What is left at ss are decisions on splits of 8 to 27 mV whose SA crosses half the supply 2.23 and 2.41 ns after SAE, where the bench samples it at 2.18 ns, and one read whose outputs sat between the rails. The regeneration itself is slow there, with the wiring on X1, X2, OUT1 and OUT2 of the drawn column.

The redrawn core of commit b422a1f closed it. Its column is a stack of seven mirror-symmetric device rows, 16.56 um wide instead of 23.46 um, whose tracks run only as far as their stubs and spines. The column's own nets carry 109 fF of wiring instead of 150 fF (OUT1 and OUT2 8.4 fF each instead of 18.2), and the core bench on the extracted core (`signoff sim signoff/pt_core.toml core`, two samples) counts no error at any of the five corners.

One step of that redraw left a lone VSS spine between X2's spine and a CLK spine, so X1 took 1.72 fF from CLK against 0.09 fF for X2. The core bench at tt (commit 30f6250) then read 3 decisions against splits of 31 to 57 mV in each sample, all of one sign. Every row is now mirror-symmetric, the supplies and clocks have a spine on each side of the axis, and the input pair is interdigitated, so every switching net couples to both members of each pair within 0.05 fF.

## Macro read on the extracted core
With pt_core simulated from its layout, the read at tt (`signoff sim signoff/pipit_tag.toml read --corner tt`, two samples) counts 46 and 66 errors. Of these 31 to 46 are code or mask outputs and 14 to 20 are reads whose SA sat between the rails when sampled, with 0 and 1 decisions against the split and no common-mode or row error. The extracted core carries 5.5 pF of wiring. SAE loads the sequencer's driver with 146 fF and rises from 10 to 90 % in 0.37 to 0.38 ns, and the slowest columns' SA crosses half the supply up to 2.46 ns after the sense edge, where the sequencer samples it at 2.25 ns. The same wiring raises the read energy to 1.69 to 1.71 pJ a bit against the limit of 1 pJ, with each row line at 69 fF and PREB at 217 fF. The fixes lie in the column's local clock and set-reset latch, in the drive of SAE, and in a denser core.


With the redrawn core (commit b422a1f, 4.48 pF of wiring) the read at tt counted 0 and 2 errors, both a weak pair's common mode 3 to 9 mV above the window's top of 1.785 V, which came from the column bench with 10 fF bitlines (see "Column bench loaded with 10 fF"). Energy was 1.43 to 1.44 pJ a bit and access 19.52 ns (signoff sim, tt, two samples, pt_core from its layout).

At ss the same read (commit 9521ce1 with pt_core from its layout, signoff sim, two samples) counted 398 and 454 errors, 103 to 108 of them decisions against the split and 36 to 57 undecided. A first word run again with VDDV, SAE and column 0's clock saved showed why. At ss SAE reaches half the supply 0.8 ns after the clock edge and takes 0.55 ns from 10 to 90 %, as buf_8 drives 104 fF of wiring and sixteen local clocks, so a column's own clock rises 1.2 ns after the edge. The read judge took each decision 0.25 ns before the next edge (E4 and E7), where the sequencer's code and mask latches no longer close. Since the sequencer rework the code latches close as the minus read's precharge ends (E5) and the mask latches stay open while DONE is high, until E8. Read at those times, every decision of both samples followed its split and none was undecided, and every code output matched its split. The judge now reads each decision just before its latch closes, and the output check still counts any code or mask that a late decision left wrong. What remains at ss are 10 and 16 row-gate splits of the minus read 5.3 to 8.3 % short of the string's, on row lines that now carry 50 fF each (26 fF of it between GP and GN), against 5 %.

## Leakage averaged before the powered-down macro settles
The leakage bench ramped the supplies from 0 V with PD high and averaged the current 200 to 300 ns later. The crossings run (make crossings) found 138.7 and 143.7 nA at ss, -40 C and 1.62 V with typical and with low passives, and the same deck run on to 2 us fell to 11.5 nA and was still falling, so the window measured floating nodes charging, not leakage. The bench now runs to 4 us and averages from 3.5 to 4 us. At ff (signoff sim, schematic) it reads 11.9 nA there and 13.7 nA from 2.5 to 3 us, so the current still falls by about 13 % a microsecond and the figure is an upper bound; at ss, -40 C and 1.62 V it reads 7.5 nA.

## Sequencer mapped to a cell the stock flow refuses
The first synthesis of the sequencer with latches for Q and M (make netlist) built the mask enable, an AND with one inverted input, from sky130_fd_sc_hd__lpflow_isobufsrc_1. The stock flow's sky130hd platform lists every lpflow cell as don't-use, since they are meant for designs with several power domains, and rtl/synth.tcl maps with the whole Liberty file. The rework then instantiated its two latch enables as kit cells (and2_1 and and2b_1). The sequencer as it stands has no lpflow cell, but any change to it can bring one back until synthesis is given the flow's don't-use list.

## Sequencer rework turned decisions at tt
The read at tt of the first energy rework (signoff sim, commit 1308533, schematic) counted 18 and 30 decisions against splits of 33 to 140 mV, at common modes of 1.28 to 1.62 V, where the design before it counted none. Its code and mask latches opened in the sense cycles, so sixteen latches switched and drew from VDDV just as the amplifiers decided, and SAE had moved to a buf_4 (0.21 ns from 10 to 90 % instead of 0.15 ns). The first six words of sample 1 were run again by hand from the same deck: 6 such decisions as committed, 2 with SAE on buf_8, and 3 with SAE and PREB both on buf_8. SAE's edge seemed to account for part of them, and the latches switching in the sense cycles for the rest. The second rework (commit 37fad49) opened the Q latches in the minus read's precharge cycle and the M latches while DONE is high, with SAE on buf_8 again. Its read at tt (signoff sim, both samples) still counted 13 and 2 such decisions, of either sign, at common modes of 1.48 to 1.70 V, though it drew only 0.871 and 0.866 pJ a bit.

The first six words of sample 1 were then run by hand on four more netlists. The sequencer and bias as before counted none, and so did the old sequencer with the new bias, and the old sequencer with PREB on buf_6. The new sequencer counted 6 with the old bias, and 4 when its sense register was a dfrtp_4, which brought SAE back to its old timing (50 % at 0.424 ns, 0.146 ns from 10 to 90 %) but turned the decisions the other way. So the reworked sequencer moves something in the columns' environment that these runs do not isolate, and at tt the columns have no margin for it. The sequencer is back to the design before the rework, and the rework waits for a column that decides a high common mode with margin (see "Decisions against the split at the cold and skewed corners").

Every one of these reads ran with the trapezoidal rule. With Gear integration (design failures log, "Decisions against the split at the cold and skewed corners") the read at tt of the rework of commit 37fad49, on the column sized for the drawn core's wiring, counted no error in either sample at 0.894 and 0.889 pJ a bit (signoff sim, schematic). The sequencer is the rework again.
## Tap decode inverters made minimum size
To save read energy the eight inverters that drive the bias string's NMOS tap switches were cut to minimum size, which energy_rows put at 0.003 pJ a bit. The CI run of commit 332b92b then counted one error at ss, sample 1: the minus read of word 11 took its gate split 5.2 % off the string's own 2k·u, against the 5 % that the read judge allows. The same read had 4.8 % in the CI run before with the larger inverters, so the polarity flip at ss has little margin in any case. The inverters are three times minimum again, but the CI run of commit 5d2a79c with them still read 5.2 % there, so the inverters were not the cause. The rest of what changed between the two CI runs (Gear integration, the sequencer rework and the column's larger local clock) was not separated. The cause was the bitlines' pull on the row lines (next section), and the inverters are back at minimum.


## Row gates pulled by the bitlines at ss
The same read of word 11 at ss, sample 1 (signoff's own deck of commit 5007ae1, schematic, Gear, run again with VGP, VGN and the taps saved) showed that the polarity flip had settled to 4 % by the time PREB rose. The error built up while the cells conducted. In word 11 the BLN lines fell at about 0.27 V/ns and the BLP lines at about 0.1 V/ns, and each row line is pulled through its sixteen cells' gate overlap, so GN11 sat 2.2 mV below VGN and GP11 1.0 mV below VGP, and VGP - VGN was itself 0.7 mV short through the tap switches. At ss and -40 C, with the rows near 0.9 V, the NMOS switches are off, a 4 um row PMOS is 6.5 kOhm and an 8 um tap PMOS 3.2 kOhm. Mismatch enters only through the word's bit pattern, and the polarity bench, which has no bitlines, reads within 0.5 %. The row PMOS switches are now 8 um and the tap PMOS switches 16 um, and the tap decode inverters went back to minimum to pay for the wider gates. The read at ss (`signoff sim signoff/pipit_tag.toml read --corner ss`, commit 06085de, schematic, two samples) counts no error, with the worst row 2.32 % off, and energy_rows at tt rose by 0.0043 pJ a bit.

## Polarity flip on drawn row lines
The drawn core puts 69 fF on each row line as first drawn, 40 fF of it between GP and GN, and the flip swings that coupling by twice the split. The polarity bench with these loads read a row at ss 10.3 % off 2ku at SAE with the old switches, and 1.6 % with the new ones (2.0 % on the plus read). The bench now carries these loads (commit fb6c8af). The redrawn core has 50 fF on each line, 26 fF of it between GP and GN.

## Column bench loaded with 10 fF
The column and strong benches loaded each bitline and the source line with 10 fF of estimated wiring. The drawn core carries about 30 fF on each bitline, of which 1 fF runs beside PREB, and 23 fF on the source line (pt_core extracted by `signoff run signoff/pt_core.toml --only pex`, summing each net's capacitors). The macro's read at tt on the extracted core then counted 6 common modes above the window in sample 2, up to 1.801 V against a top of 1.785 V, with every decision and output right. PREB's rising edge lifts bitlines that the cells hardly pull above VDDV, and the heavier bitlines drop less by SAE. With the drawn core's loads the column bench (signoff sim, schematic, five corners) puts the top of the window 42 to 72 mV higher, and the gain of a pair 80 mV weak falls from 2.37 to 1.50 at ss, still above 1.4. Both benches now carry the drawn core's wiring, and the read judge's windows come from that run. The mean window's top now lies above VDD at ss (1.623 V at 1.62 V), so its unit test checks it against the top of the column window instead, which a read without reference current reaches.

## Read energy on the extracted core
On the schematic, which carries no wiring, the read draws 0.89 pJ a bit at tt. On the drawn core it draws 1.69 to 1.71 pJ a bit as first drawn (5.49 pF of wiring) and 1.43 to 1.44 pJ a bit as redrawn (commit b422a1f, 4.48 pF), both by `signoff sim signoff/pipit_tag.toml read --corner tt` with pt_core from its layout, two samples. Every column net switches rail to rail in both reads of a word, so each femtofarad of a column's switching wiring costs about 0.007 pJ a bit, and the redrawn column still carries 109 fF (SAEB 14.5 fF, CLK 11.2 fF, OUT1, OUT2, X1 and X2 about 8 fF each). PREB and SAE add 120 and 104 fF. To stay under 1 pJ the whole read may add only 0.11 pJ a bit to the schematic's figure, about 17 fF of switched wiring a column, which no drawn column of this size reaches. The energy row is missed on the extracted core until the column's switched capacitance comes down, for example with a smaller StrongARM and latch or a local clock shared by two columns. The third attempt did all of that together (see "Read energy on the drawn core, third attempt" below).

## Column offset of weak pairs on the drawn core's bitlines (open)
With each column's bitline and source-line wiring summed from the extracted core (offset bench, `signoff sim signoff/pipit_tag.toml offset --corner ss`, commit dbf04d3 with pt_core from its layout, two samples, 26 fF a bitline), ratio_weak at ss is 0.242 and 0.260 against 0.2, where the bench's 10 fF estimates had given 0.135. The CI run of commit 3852bd0 puts it at 0.17 to 0.26 over the corners, over 0.2 at tt, ss, sf and fs. The amplifier's own offset at the top of the window is 12.6 to 14.3 mV at the bitlines, and a pair 80 mV weak now makes only 1.5 times its gate difference at SAE (column bench at ss), so the offset referred to its gates is 17 to 21 mV. The bitline's devices carry about 35 fF of their own (the 2/1 um load diode and the cross pair's gate, the input pair's gate), so the wiring cuts the gain by about 40 %. Raising the gate common mode of the offset deck by 10 and 20 mV in a run by hand (plain ngspice, another mismatch draw) cut the weak pairs' offset at the gate by about 16 % for each 10 mV. A first attempt raised the rows' common mode in the offset deck itself, with 53.3 uA instead of 40 uA through its sixteen replicas, which is what twelve replicas on the string's 40 uA would give (about 8 mV more at ss). Run by hand under ngspice with signoff's start-up file in a copy of sample 1's folder at ss, so that the cells drew the same thresholds (cell sigma 80.88 mV in both runs), it gave:

| Offset deck at ss, sample 1 | ratio | ratio_weak | Weak pairs' offset at the gate | ratio_strong |
|---|---|---|---|---|
| 40 uA, as in pt_bias | 0.073 | 0.260 | 21.1 mV | 0.041 |
| 53.3 uA | 0.057 | 0.188 | 15.2 mV | 0.039 |

That is just under the 0.2 in one sample at one corner. The design is not changed yet, because pt_bias would need twelve replicas and the column, strong and offset benches, which copy its replicas, the windows and the strong pairs' floor would all have to be run again at every corner. The other candidates are smaller load devices and lighter array bitlines.
 The compact column (CI run of commit 213fb6d) carries 19 fF a bitline and loads of 1/0.5 um, and a pair 80 mV weak gains 2.7 at ss where it gained 1.5. ratio_weak is 0.086 to 0.166 in sample 1 at every corner and in sample 2 at tt, ff and sf, and 0.226 at ss and 0.210 at fs in sample 2, where one column's driven pair lies 2.9 sigma of a pair's mean above the others (see "Weak-pair offset with a smaller latch NMOS"). The row stays open with those two figures.
## Main job read a netlist that nobody signs off
`make demo` on a clean clone of commit a468b85 ran 13.7 minutes and printed sixteen words with errors = 35 (26 decisions against the bitline split, 9 reads whose common mode sat at 0.93 V under the window's floor of 1.08 V, 28 excluded decisions), while CI read tt without error. The main job built its own deck header with KLU alone, so it integrated with the trapezoidal rule that rings through the StrongARM's regeneration, it included the core's schematic, which lost its wire loads when the core was drawn, and its seed drew another die than signoff's sample 1. The main job now runs the read row's own bench through `signoff sim` at tt and prints sample 1 from that run, and the header builder is gone, so the configuration is the only place that holds the simulator's options and netlists. On a clean clone of commit 2b384d3 it printed errors = 0, with every error count at zero (68 decisions excluded as within three sense sigmas), 171 stable bits, and the same sixteen words and judge's figures as the CI run of commit 94bbcc5 at tt, sample 1 (both read back with the main job's word printer).

## ID failure of weak pairs at the skewed and cold corners (open)
The model bench in the CI run of commit d1aadf6 (columns from their schematic with the drawn core's wiring, two samples at each corner) puts the chance that a 64-bit ID fails at 1.8e-7 and 1.1e-8 at tt, 5.3e-7 and 3.0e-8 at ff, 8.7e-6 and 3.2e-7 at ss, 4.8e-5 and 1.3e-6 at sf, and 1.1e-4 and 4.9e-6 at fs, against 1e-6. The shortfall of stable bits is under 1e-9 everywhere and the strong bench reads its pair right, so the whole figure is drift. Almost all of it comes from pairs 120 to 200 mV weak (3 to 5 sigma of a pair's mean at sf, sample 1), where the gain at SAE falls from 0.84 to 0.2 and the column's offset and noise at the gate grow by the same factor. The column offsets also move between corners. At tt they reach 11 mV at the gate for a pair of zero shift, and at ss and fs they are about half that and a quarter, so a weak pair's flip point moves by more than the two steps of guard band. The offset of the amplifier at the top of the window, where tt puts the bitlines, is what changes.

Recomputing sample 1 at sf with one input changed at a time (the model alone on the block runs of `signoff sim signoff/pipit_tag.toml model --corner sf` before commit 1cd3561, with the gain table then ending at 160 mV) shows which lever matters:

| Change, sf sample 1 | id_fail |
|---|---|
| As drawn | 4.8e-5 |
| Step unit 10 % longer | 2.1e-5 |
| No noise | 1.7e-5 |
| Gain 30 % higher at every shift | 8.1e-6 |
| Column offsets halved at both corners | 7.9e-7 |
| Field offsets equal to the typical ones | 1.2e-7 |

Three changes to the StrongARM were then run through the model bench at sf (both samples, a copy of the tree with pt_column changed, not adopted):

| Attempt | id_fail, samples 1 and 2 | Column offset sigma at the gate | Gain of a pair 80 mV weak |
|---|---|---|---|
| As drawn | 4.8e-5, 1.3e-6 | 8.6, 6.6 mV | 1.56 |
| Input pair 4/1 um in place of 4/0.5 um | 9.0e-6, 3.4e-7 | 7.1, 5.4 mV | 1.39 |
| Latch NMOS 2/0.6 um in place of 2/0.3 um | 3.6e-4, 3.3e-5 | 11.9, 8.8 mV | 1.56 |
| Input pair 8/0.5 um | 5.8e-5, 1.0e-6 | 8.1, 6.0 mV | 1.38 |

The longer input pair takes a factor of five off but stays over the limit, and both wider or longer pairs load the bitlines, so a weak pair's gain falls under the column_gain line of 1.4. The longer latch NMOS raises the offset. None is adopted. The row stays open until the front end gives weak pairs more gain and the amplifier's offset at the top of the window comes down, which is the column rework of the next energy attempt (lighter bitlines, shorter loads, and a gate common mode a few millivolts higher, see "Column offset of weak pairs on the drawn core's bitlines").


The compact column of the third energy attempt is that rework. Its model bench in the CI run of commit 213fb6d gives 2.1e-7 and 7.4e-8 at tt, 3.8e-7 and 3.3e-7 at ff, 3.7e-7 and 4.2e-7 at sf, 2.3e-6 and 1.0e-6 at ss, and 6.2e-6 and 5.1e-6 at fs. sf is now met, and ss and fs came down by a factor of 4 and 18, but both stay over 1e-6. The gain of a pair 80 mV weak is 2.7 to 3.2, and that of a pair 120 mV weak 1.6 to 2.0, so what is left comes from pairs further out, whose gain still falls under one.
## Read energy on the drawn core, third attempt
The core was reworked as a whole: one sense clock driver (pt_clock) and spine for the sixteen columns, a compact column layout with 19 fF bitlines and a 15 fF source line, loads of 1/0.5 and 0.7/0.5 um instead of 2/1 and 1.4/1 um, a 2/0.5 um input pair, minimum latch PMOS, SET and RESET inverters, NOR latch and output buffer, and a 1 um footer switch on PREB. The split bench (benches/energy_split.sp at tt) puts one column at 0.709 pJ a bit where the column of commit c00fcdd drew 1.280, and the read on the extracted core at tt draws 0.963 and 0.958 pJ a bit with the old sequencer (`signoff sim signoff/pipit_tag.toml read --corner tt`, commit b39c6b9, two samples, no error of any kind). The CI run of commit 213fb6d, with the leaner sequencer, reads 0.939 and 0.933 pJ a bit at tt and no error at any corner, so the row is met. The figures by block are in "Read energy by block" (doc/energy.md).

## Weak-pair offset with a smaller latch NMOS
The first cut of the smaller StrongARM took the latch NMOS to 1.4/0.3 um with the input pair at 2.8/0.5 um. The offset bench at ss (schematic with the compact column's wiring targets, two samples, a copy of the tree) gave ratio_weak 0.124 and 0.348, and with the latch NMOS back at 2/0.3 um 0.125 and 0.300, and at 2/0.4 um 0.123 and 0.317. The latch NMOS stays 2/0.3 um. In sample 2 one column's driven pair sits 117 mV above the average pair (2.9 sigma of a pair's mean), so with the 80 mV shift its gain at SAE is about 0.2 and its amplifier offset of 16 mV becomes 85 mV at the gate. That one column sets most of the ratio.

## Sense clock slow on the drawn spine
pt_clock was first sized on estimates of 60 fF and 40 Ohm for the spine, with a 26 um PMOS in four fingers (92 ps from 10 to 90 % at the farthest column at ss, clock bench). The drawn spine carries 88 to 91 fF on a metal2 track of about 103 Ohm, and the edge became 114 ps against 100 ps. A 39 um PMOS in four 9.75 um fingers and a 4 um predriver NMOS give 86 ps. Six and five narrower fingers left the driver's straps outside the slot under the end column (layout/pt_core.tcl stops with "the driver's straps leave the slot").

## Core windows after the front-end change
With the new loads and lighter bitlines the strong pairs' bitlines fall further by SAE. The core bench on the new extracted core counted 1 to 3 errors a sample at ss and sf (signoff run of signoff/pt_core.toml on a private copy), eight of them common modes of 0.79 to 0.92 V under the old windows' floors of 0.835 and 0.937 V, and the schematic core showed the same. The read judge's windows were refreshed from the column bench on the new column with the extracted wiring, taken as the spine fires (0.741 V at ss, 0.846 V at sf), and core_read is then 0 in every sample.

## Cross-coupled loads wired as diodes
The circuit fault first planned for the short column bench wired the cross-coupled load pair as two more diodes. The column bench at tt (schematic, a copy of the tree) then counted no wrong decision and a gain of 2.85 for a pair 80 mV weak, because weak pairs never turn the loads on. Only the strong pairs' gain fell, from 4.7 to 1.7, and no row bounds it. The planted fault is the crossed input pair instead, which the column bench's decisions catch.

## StrongARM nets over their wiring budget
The compact column brings X1, X2, OUT1, OUT2 and TAIL to 3.4 to 4.7 fF of wiring each against the plan's 3 fF, and the nets that switch in every read to 27.5 fF against 25 fF (scripts/column_wiring.py on the extracted core). Each OUT net holds four gates and drains in two device rows, with stubs through a shared channel, and CLK runs between OUT1 and OUT2 so that both see it alike. Moving CLK away unbalanced OUT1 and OUT2 by 0.24 fF, so it was put back. The 2/0.3 um latch NMOS sets the height that X1's spine and TAIL's stubs cross. A cell that mixes the wells of the cross-coupled pair would be the next step. The energy row is met without it.

## Read energy with the sequencer's cells extracted
The read counted 0.939 pJ a bit at tt (CI run of commit 213fb6d) with pt_seq simulated as its synthesised netlist in the kit's SPICE cells, whose transistors carry no junction areas, and with no wiring between the cells. Simulated as the stock flow's block after global routing (`make netlist`), with every kit cell extracted from the kit's own layout and every net carrying the wiring of its global route, the read takes 1.823 and 1.822 pJ a bit at tt and energy_seq 1.108 pJ where it gave 0.225 (`signoff sim` at tt, two samples for the read). The flow had built its clock tree on CLK from six clkbuf_16, which switch on every edge, and the simulated netlist had none of them. The cells' own capacitance adds the rest: the synthesised netlist with its kit cells extracted and about 1 fF of wiring for each load pin gave energy_seq 0.408 pJ (a copy of the tree, not kept).

## Read energy with the sequencer's cells extracted, fourth attempt
The flow now builds its clock tree on capture_clock alone, of clkbuf_1, and CLK drives the five control registers and the clock gate straight from the pin (25 fF with its wiring). A tree of clkbuf_1 on CLK as well, tried first, still took energy_seq to 0.547 pJ (an earlier netlist with part of its wiring, not kept), of which its six buffers and dummy load drew about 0.12. With the capture tree alone, STEP_OUT on buf_1 missed the stock flow's slow slack by 0.29 ns (flow bench), since the control registers no longer wait behind a tree, so STEP_OUT is back on buf_2. The flow bench then gives no violation, 0 ns slow slack (the mask latches borrow) and 0.12 ns fast. The read takes 1.171 and 1.166 pJ a bit at tt with no error, access 20.62 ns, and energy_seq 0.443 pJ (`signoff sim` at tt on the working tree after commit e131c1c). The sequencer's parts are in "Read energy by block". Its five control registers alone take 0.163 pJ, because each is clocked on all eight edges of a read, and the row would need the whole sequencer under about 0.27 pJ. The row stays missed with this figure.

## Outputs judged before E8 at ss and sf
With the sequencer's cells extracted the whole read path is slower at the slow corners. In the CI run of commit 47ae6d4 the last column decisions at ss settled up to 4.0 ns after the sense edge E6, and the mask outputs up to 1.23 ns after E8, so the read judge, which compared Q and M with the latched decisions 0.125 ns before E8, counted 100 and 124 output errors at ss and 26 and 22 at sf, with every decision right. The datasheet and the SDC take Q and M at E9, an edge after DONE is seen high. The judge now compares them 0.125 ns before E9, and the same runs judged again by benches/read_post.py count no error at any corner. The access figure, which follows the outputs to E9, is 22.53 ns at ss.
