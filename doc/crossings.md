# pipit-tag at the crossings of its ranges

The specification's corners pair slow transistors with the cold end and the low supply, and fast ones with the hot end and the high supply, each with its own passives. A block can still fail where the ranges cross, so we also run each block's shortest testbench once at the four crossings below, outside CI. The configuration `benches/crossings.toml` includes the project's own and adds these corners, and every run goes through signoff on the schematic of every block. The project's ss and ff corners are run beside them for comparison.

| Corner | Transistors | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss | ss | 1.62 V | -40 C | high |
| ff | ff | 1.98 V | 85 C | low |
| ss_cold_low | ss | 1.62 V | -40 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | typical |
| ff_high_rc | ff | 1.98 V | 85 C | high |
| ss_low_rc | ss | 1.62 V | -40 C | low |

The first two crossings take the kit's plain ss and ff sections with typical passives. So ss_cold_low differs from the project's ss only in its passives, and ff_hot_low from the project's ff in its supply and its passives. The two passive crossings take the supply and temperature of the transistor corner that they sit on. Note that only pt_bias (its res_high_po string and MIM decoupling) and the leakage bench's reference resistor use the kit's passives, so the column, strong, decoder and power figures at ss_cold_low and ss_low_rc equal those at ss.

## What a pass means

The column and the macro's leakage are held to the rows that they serve, with the limits of the project's configuration. The block benches have no row in the specification, so the crossing configuration gives them rows that say whether the block still does its job in a read:

| Block | Bench | Passes when |
|---|---|---|
| pt_core, pt_column | column, strong | column_gain, column_kick, column_decisions, strong_cell and strong_cell_time hold |
| pt_bias | bias | GP - GN lies within 5 % of k times the step 1 tap difference at every step at the sense edge (the read judge's allowance), the string takes at least 38 uA of the 40 uA reference, and VGP and VGN settle within the 200 ns wake-up budget |
| pt_decoder | decoder | no other row rises over 50 mV, and the selected row settles to 1 % before PREB rises one cycle after ROW_EN, at 0.8 V and 1.0 V of tap common mode |
| pt_power | power | VDDV reaches 99 % of VDD within the 200 ns wake-up budget |
| whole macro | leakage | the leakage row holds (100 nA) |

The sense edge comes two cycles (5 ns) after a row select and after a polarity flip. The decoder bench's own tap common mode is 0.8 V, and the string sits near 0.92 V at the cold corners, so the decoder also runs at 1.0 V. At ss and ff a row is judged only where the project's configuration sets it, so the leakage there is judged at ff alone. Rows marked printed gate nothing. Among them are the string's 1 % settling, whose 1 ns budget is already open at ss (design failures log, "Row settling slower than its budget"), and the gate common mode at the sense edge, which a row select pulls down by about 10 mV by design.

| Row | Bench | Pass | Meaning |
|---|---|---|---|
| leakage | leakage | at most 100 nA | Power-down current of the whole macro, all supply and reference pins |
| strong_cell | strong | at most 0 bits | A 3.5 and 2.5 sigma strong pair read after a row of the opposite value: wrong decisions |
| strong_cell_time | strong | at most 1.9 ns | Sense edge to latched decision for that pair, against the 1.9 ns left before the sequencer samples it |
| column_gain | column | at least 1.4 | Gain from the cell gates to the bitline split at SAE, driven pair 80 mV (2 sigma) weak |
| column_kick | column | at most 5 mV | Change of the bitline split that the StrongARM causes by the time it decides, worst of the threshold shifts |
| column_decisions | column | at most 0 | Wrong decisions on 10 mV at the gates, driven pair shifted -160 to +160 mV |
| bias_sense_step | bias | at most 5 % | GP - GN 5 ns after a row select or a polarity flip, off k times the step 1 tap difference, worst of the four steps |
| bias_sense_level | bias | printed | Common mode of GP and GN 5 ns after a row select or a polarity flip, off its settled level, worst of the four steps |
| bias_reference | bias | at least 38 uA | Reference current that the string takes from a 40 uA mirror on VDD, within 5 % |
| bias_wake | bias | at most 200 ns | PD falling to VGP and VGN settled at step 1 |
| bias_unit | bias | printed | String unit u |
| bias_level | bias | printed | Gate common mode at step 1 |
| bias_settle | bias | printed | Slowest settling to 1 % of k times 2u (and 5 mV of common mode) after a select or flip, against the 1 ns budget |
| decoder_wrong_rows | decoder | at most 0 | Rows other than the addressed one raised over 50 mV |
| decoder_settle | decoder | at most 2.5 ns | ROW_EN rising to the selected GP and GN within 1 % of their taps, against the cycle before PREB rises |
| decoder_release | decoder | printed | ROW_EN falling to the row under 5 mV, in a 2.4 ns window |
| decoder_deselected | decoder | printed | Highest level on a row that is not addressed |
| power_wake | power | at most 200 ns | PD falling to VDDV at 99 % of VDD |
| power_droop | power | printed | Peak drop from VDD to VDDV under the 400 MHz read load |
| power_droop_mean | power | printed | Mean drop from VDD to VDDV under the 400 MHz read load |
| power_header_leakage | power | printed | Header leakage from VDD in power-down |
| column_window_low | column | printed | Lowest bitline common mode at SAE over the threshold shifts |
| column_window_high | column | printed | Highest bitline common mode at SAE over the threshold shifts |
| column_decide | column | printed | Slowest decision from the sense edge |

## Results

Each figure is the worst of the runs of that row at the corner. The decoder has two runs, one at each common mode, and its printed rows give both. Missed rows are in bold.

At the four crossings 44 of 48 binding figures are met. The misses are column_kick at ss_cold_low, ff_hot_low, ff_high_rc, ss_low_rc.

### column

| Row | Pass | ss | ff | ss_cold_low | ff_hot_low | ff_high_rc | ss_low_rc |
|---|---|---|---|---|---|---|---|
| column_gain | at least 1.4 | 2.367 | 2.963 | 2.367 | 2.525 | 2.963 | 2.367 |
| column_kick (mV) | at most 5 mV | **10.85 missed** | **12.16 missed** | **10.85 missed** | **10.92 missed** | **12.16 missed** | **10.85 missed** |
| column_decisions | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| column_window_low (V) | printed | 0.6605 | 1.258 | 0.6605 | 0.9419 | 1.258 | 0.6605 |
| column_window_high (V) | printed | 1.612 | 1.947 | 1.612 | 1.592 | 1.947 | 1.612 |
| column_decide (ns) | printed | 1.342 | 0.3915 | 1.342 | 0.5531 | 0.3915 | 1.342 |

### strong

| Row | Pass | ss | ff | ss_cold_low | ff_hot_low | ff_high_rc | ss_low_rc |
|---|---|---|---|---|---|---|---|
| strong_cell (bits) | at most 0 bits | 0 | 0 | 0 | 0 | 0 | 0 |
| strong_cell_time (ns) | at most 1.9 ns | 0.9189 | 0.3399 | 0.9189 | 0.4853 | 0.3399 | 0.9189 |

### bias

| Row | Pass | ss | ff | ss_cold_low | ff_hot_low | ff_high_rc | ss_low_rc |
|---|---|---|---|---|---|---|---|
| bias_sense_step (%) | at most 5 % | 2.672 | 0.5377 | 2.644 | 0.6607 | 0.5595 | 2.651 |
| bias_sense_level (mV) | printed | 9.104 | 5.293 | 9.391 | 5.326 | 5.049 | 9.718 |
| bias_reference (uA) | at least 38 uA | 39.29 | 39.95 | 39.3 | 39.66 | 39.94 | 39.31 |
| bias_wake (ns) | at most 200 ns | 150 | 90.35 | 134 | 106.5 | 114.7 | 118.8 |
| bias_unit (mV) | printed | 10.35 | 8.363 | 9.119 | 9.678 | 11.07 | 7.826 |
| bias_level (mV) | printed | 920.8 | 698.6 | 915.9 | 703.3 | 709.3 | 910.7 |
| bias_settle (ns) | printed | 8.217 | 5.485 | 8.329 | 5.577 | 5.094 | 8.391 |

### decoder

| Row | Pass | ss | ff | ss_cold_low | ff_hot_low | ff_high_rc | ss_low_rc |
|---|---|---|---|---|---|---|---|
| decoder_wrong_rows | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| decoder_settle (ns) | at most 2.5 ns | 1.485 | 0.9839 | 1.485 | 1.184 | 0.9839 | 1.485 |
| decoder_release (ns) | printed | 0.5267 to 0.5567 | 0.3443 to 0.3643 | 0.5267 to 0.5567 | 0.4447 to 0.4747 | 0.3443 to 0.3643 | 0.5267 to 0.5567 |
| decoder_deselected (mV) | printed | 0.5409 to 0.541 | 0.5027 to 0.5031 | 0.5409 to 0.541 | 0.4308 to 0.4314 | 0.5027 to 0.5031 | 0.5409 to 0.541 |

### power

| Row | Pass | ss | ff | ss_cold_low | ff_hot_low | ff_high_rc | ss_low_rc |
|---|---|---|---|---|---|---|---|
| power_wake (ns) | at most 200 ns | 3.229 | 3.541 | 3.229 | 4.908 | 3.541 | 3.229 |
| power_droop (mV) | printed | 44.15 | 47.49 | 44.15 | 52.34 | 47.49 | 44.15 |
| power_droop_mean (mV) | printed | 12.88 | 16.81 | 12.88 | 22.45 | 16.81 | 12.88 |
| power_header_leakage (nA) | printed | 0.04363 | 0.8689 | 0.04363 | 0.5047 | 0.8689 | 0.04363 |

### leakage

| Row | Pass | ss | ff | ss_cold_low | ff_hot_low | ff_high_rc | ss_low_rc |
|---|---|---|---|---|---|---|---|
| leakage (nA) | at most 100 nA | 7.482 | 11.87 | 7.499 | 12.63 | 12.15 | 7.515 |

## Stability over twenty seeds

The stability bench enrolls a die at typical (step 3), reads it at the corner (step 1) with the same mismatch seed, and counts the enrolled bits that flip or are masked. signoff writes each sample's seed into the header that it hands the command ($SIGNOFF_HEADER, as `.option seed=n` over the kit's _mm section), and benches/stability.py copies that option into its typical enrollment header. Sample n gets seed n, so `--samples 20` runs seeds 1 to 20 at each corner. Every run also checks that three cells drew the same threshold difference in both passes (seed_dvt_drift_mv). These are the project's ss and ff corners with their own passives.

| Seed | ss flips | ss enrolled | ff flips | ff enrolled |
|---|---|---|---|---|
| 1 | 0 | 122 | 0 | 122 |
| 2 | 0 | 140 | 0 | 140 |
| 3 | 0 | 115 | 0 | 115 |
| 4 | 0 | 129 | 0 | 129 |
| 5 | 0 | 128 | 0 | 128 |
| 6 | 0 | 139 | 0 | 139 |
| 7 | 0 | 133 | 0 | 133 |
| 8 | 0 | 119 | 0 | 119 |
| 9 | 0 | 120 | 0 | 120 |
| 10 | 0 | 125 | 0 | 125 |
| 11 | 0 | 151 | 0 | 151 |
| 12 | 0 | 123 | 0 | 123 |
| 13 | 0 | 131 | 0 | 131 |
| 14 | 0 | 141 | 0 | 141 |
| 15 | 0 | 115 | 0 | 115 |
| 16 | 0 | 127 | 0 | 127 |
| 17 | 0 | 123 | 0 | 123 |
| 18 | 0 | 121 | 0 | 121 |
| 19 | 0 | 111 | 0 | 111 |
| 20 | 0 | 122 | 0 | 122 |

At ss, none of the 20 seeds flips a bit.
At ff, none of the 20 seeds flips a bit.

Both corners enroll the same die at typical, and the enrolled counts agree on all 20 seeds that ran at both.

## Read at a 10 MHz clock

The read at a slow clock is run apart, by `make slow-read`, and recorded by hand in "pipit-tag read at a 10 MHz clock" (doc/slow_read.md).

## Open and failed

These misses stand in signoff/pending:

- ss: column_kick 10.8476 mV (at most 5) at ss
- ff: column_kick 12.162 mV (at most 5) at ff
- ss_cold_low: column_kick 10.8476 mV (at most 5) at ss_cold_low
- ff_hot_low: column_kick 10.9231 mV (at most 5) at ff_hot_low
- ff_high_rc: column_kick 12.162 mV (at most 5) at ff_high_rc
- ss_low_rc: column_kick 10.8476 mV (at most 5) at ss_low_rc

Their pending rows give the cause where it is known:

| Key | Reason |
|---|---|
| crossing_ss_cold_low | leakage 138.7 nA against 100 nA at ss, -40 C, 1.62 V with typical passives (leakage bench through benches/crossings.toml, schematic). The bench averages the supply current 200 to 300 ns after the supplies ramp up from 0 V, and the powered-down macro is still settling then: the same deck run on to 2 us under ngspice with signoff's start-up file (design and deck unchanged since commit bc12ce6, not kept) drew 23 nA from 0.9 to 1 us and 11.5 nA from 1.9 to 2 us, still falling. At ff (1.98 V, 85 C) the same extension took 62.6 nA to 7.2 nA, so the window overstates the leakage at every corner, and the row can be judged cold only once the bench waits for the settled current |
| crossing_ss_low_rc | leakage 143.7 nA against 100 nA at ss, -40 C, 1.62 V with low resistors and capacitors (leakage bench through benches/crossings.toml, schematic), for the same reason as crossing_ss_cold_low: the bench's window 200 to 300 ns after power-up catches the powered-down macro still settling |

## How these figures were made

| Runs | Command | Commit |
|---|---|---|
| ss | `signoff sim benches/crossings.toml column strong bias decoder power leakage --corner ss` (`make crossings`) | 5a8974f |
| ff | `signoff sim benches/crossings.toml column strong bias decoder power leakage --corner ff` (`make crossings`) | 5a8974f |
| ss_cold_low | `signoff sim benches/crossings.toml column strong bias decoder power leakage --corner ss_cold_low` (`make crossings`) | 5a8974f |
| ff_hot_low | `signoff sim benches/crossings.toml column strong bias decoder power leakage --corner ff_hot_low` (`make crossings`) | 5a8974f |
| ff_high_rc | `signoff sim benches/crossings.toml column strong bias decoder power leakage --corner ff_high_rc` (`make crossings`) | 5a8974f |
| ss_low_rc | `signoff sim benches/crossings.toml column strong bias decoder power leakage --corner ss_low_rc` (`make crossings`) | 5a8974f |
| stability ff | `signoff sim signoff/pipit_tag.toml stability --corner ff --samples 20` (`make stability-seeds`) | cde732e |
| stability ss | `signoff sim signoff/pipit_tag.toml stability --corner ss,ff --samples 20` (`make stability-seeds` as it stood then), stopped once the twenty ss seeds were done | 4e4312c |

signoff ran at most three simulations at a time, one thread each. Every figure comes from the schematic with junction areas and estimated wire loads, and none from an extracted layout or the model. This file is generated by `scripts/crossings_report.py` from the runs in build/crossings (`make crossings`, `make stability-seeds`, or `make crossings-report` to rewrite it alone).
