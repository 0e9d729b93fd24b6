# Design failures

Each entry names the run that showed the failure, its cause and the fix. Runs are schematic unless they say otherwise.

## Bitline clamp too weak for strong cells
A column trial at ss, -40 C, 1.62 V with both cell devices 3.5 sigma strong pulled both bitlines to 0.61 V. That is under the StrongARM's input threshold, so the amplifier did not decide within the cycle and the latch kept its old value. The first clamp was an lvt follower 0.42 um wide. It is now 2 um wide, and the same trial leaves the bitlines at 0.79 V with a decision in 1.75 ns (benches/strong.sp, ss, plain models).

## Row settling slower than its budget
The decoder block bench at ss, -40 C, 1.62 V settles a selected row to 1 % in 1.31 ns at a 0.8 V common mode and 1.53 ns at 0.95 V, against a 1 ns budget. With 1 um switches it took 2.2 and 3.0 ns, because an lvt switch passing a mid-rail voltage at ss and -40 C is about 20 kOhm um. The switches are now 3 um NMOS and 4 um PMOS, the flat optimum between on-resistance and the junction capacitance that sixteen switch pairs put on VGP and VGN. Each row line carries about 29 fF, not the 20 fF of the budget, so a select draws 45 to 58 fC where the budget allowed 24 fC.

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

## Bench reference current three times too high
The first whole-macro read ran with IREF at 126 uA, so one string unit was 30 mV and only 21 % of the bits came out stable. The bench made IREF as 1 V over a res_high_po resistor sized for 2 kOhm a square, but the kit's res_high_po is about 320 Ohm a square. The resistor is now a res_high_po_0p69 of 52 um, 25.0 kOhm at tt, and the same read (standalone, tt, seed 1) flags 67.6 % of the bits stable.

## Operating point of the powered-down macro
Started from its operating point, the read bench spent five minutes in gmin stepping before the transient began. The read and leakage benches now start every node at 0 V and ramp the supplies in 1 ns with PD high, which is where power-down leaves the macro anyway.

## Sense amplifier decides against clear bitline splits (open)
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

## Read energy over its limit (open)
The read bench (standalone, schematic, tt, seed 1) draws 134.5 pC from VDD and 12.5 pC through IREF over one pass, 1.03 pJ a bit against the limit of 1 pJ. The sequencer alone draws 3.70 pC a word at 400 MHz (its own ngspice bench at tt), 0.42 pJ a bit against its 0.25 budget, and a column draws 0.29 pC a word (column bench at tt). An equaliser without precharge pull-ups saved 3 %, but the offset bench's ratio at tt rose from 0.07 to 0.12 to 0.15 to 0.16, so it was reverted.

## Read judge's nominal bitline drop (open)
The read judge counts a read whose mean bitline drop is under half of NOMINAL_DROP, 0.4 V, to catch a missing reference current. That figure was taken from the column at tt, and at the cold corners the drop is smaller. In the CI run 3 to 6 reads a pass at ss and fs fell to 0.16 to 0.20 V and were counted, with GP - GN within 3.5 % of nominal on each. The nominal has to follow the corner, for example from the string's own tap voltages and the replica current, before the read row can be judged at every corner.
