Design review
=============

The plan was reviewed twice by reading and hand calculation against the requirements, before any circuit existed. Each row below is a case that broke the plan, its severity, what was changed, and the run that shows the change holds. Cases R1 to R9 come from the first review, S1 to S4 from the second, R10 to R16 from the review of the first landed circuit, which read its waveforms and swept one cell pair at DC, R17 to R21 and R23 from the review of the drawn core and its energy plan, and R22 and R24 from running the README's two commands on a clean clone, and R25 from simulating the sequencer as the flow places it. A run named as later work has not been made yet, and its part is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - SAE rose at E2 and E5 but fell only at E3, so from the second word on Q took the previous word's second read, and DONE stayed high across words.
     - Blocks
     - The sequencer lowers SAE at E4 and E7 and DONE at E0.
     - read (count 1 on all sixteen words, REQ held high), and seq_bench, the sequencer's self-checking Icarus bench with REQ held high, dropped and reset mid-read.
   * - R2
     - Forty flip-flops clocked every cycle cost about 0.69 pJ a bit in logic alone, 1.0 pJ a bit in all.
     - Blocks
     - The 38 data flip-flops sit behind three sky130_fd_sc_hd__dlclkp gates and clock only on the edge that loads them.
     - read, energy_pj_per_bit at tt.
   * - R3
     - With 2u at a smaller share of the cell sigma, too few bits are stable at step 3 for a 64-bit ID, and the high resistor corner makes it worse.
     - Blocks
     - One string unit is 9.5 mV at tt, so 2u is 0.245 of the 78 mV pair sigma. The benches derive IREF from 1 V over a res_high_po resistor, so the step follows the sheet resistance.
     - stable_fraction at tt, and the model's shortfall term, printed apart by the model bench (model.id_fail_shortfall) and tested against the binomial tail and against a step twice too long (tests/test_model.py).
   * - R4
     - In power-down a stiff source on IREF forward-biased the tap switches into the VDD wells, and the rows floated.
     - Blocks
     - A switch in pt_bias, driven from the VDD domain, opens the reference path, and pull-downs gated by PD hold VGP and VGN at VSS (see S1).
     - leakage at ff with the reference still connected, and read starting from power-down.
   * - R5
     - With IREF missing or POL stuck at +, every decision fell inside the exclusion margin and the read passed.
     - Degrades
     - errors adds four counts: code and mask against the latched decisions, decisions against the bitline split outside three sense-amplifier sigmas, the row's GP - GN against the string's own 2ku and the bitline drop, and rows raised other than the addressed one.
     - read and its unit tests, and the planted fault pol_stuck_plus, which the CI run catches through read_tt.
   * - R6
     - Rows switched with the address, and a row could not charge in the time left after decode.
     - Degrades
     - Seven cycles a read with ROW_EN gated after the predecoders. The row still settles more slowly than the 1 ns budget (1.5 ns at ss in the decoder bench, and 4.4 ns to 1 % through the string), which the failures log records.
     - read, count 3 at every corner.
   * - R7
     - The benches and faults did not fit CI's 30 minutes on 8 cores.
     - Degrades
     - CLK is held low through wake-up, and the circuit fault aims at a row measured at tt only.
     - The CI wall time in the README.
   * - R8
     - At a slow clock and ss, a cell with both devices strong pulls both bitlines under the StrongARM's input threshold and the latch keeps its old value.
     - Degrades
     - lvt follower clamps hold the bitlines, and equal inverters buffer the StrongARM from the latch (see S3).
     - strong_cell and strong_cell_time at every corner, and two words read at 10 MHz at ss on the extracted core ("pipit-tag read at a 10 MHz clock"). The sixteen-word slow read (make slow-read) has not finished yet.
   * - R9
     - Seven cycles at 400 MHz are 17.5 ns against the 10 ns stretch, and the energy budget adds to 0.64 pJ against 0.4 pJ.
     - Minor
     - None in this architecture.
     - The stretch rows, printed.
   * - S1
     - The string kept drawing IREF in power-down, and the leakage bench hid it by removing the reference.
     - Blocks
     - The series switch of R4, and the leakage bench keeps its reference mirror on. IREF no longer has to be zero in power-down.
     - leakage at ff.
   * - S2
     - With REQ held high, DONE had to rise and fall on the same edge, and the address moved on the edge where ROW_EN fell.
     - Degrades
     - A new request is accepted from E8 at the earliest, so DONE is high for at least one cycle and ADDR moves a cycle after ROW_EN falls.
     - read, with REQ held high over all sixteen words.
   * - S3
     - A cell with both devices over 3.5 sigma strong, read after a row of the opposite value at ss, can return the old value flagged stable.
     - Degrades
     - The clamps of R8, sized for that cell at ss. The model's term for it is later work.
     - strong_cell: a 3.5 and 2.5 sigma strong pair after a row reading the other value, at every corner. The model carries every pair at least that strong as failed whenever that bench reads wrong (model.id_fail_strong, zero while it reads right).
   * - S4
     - A weak cell loses gain, so a single offset and noise figure in the model can pass an ID that fails.
     - Degrades
     - The model is to draw both thresholds of each cell and scale offset and noise by the gain at their mean. The offset bench already refers each column's offset through its own cell.
     - The model bench (id_fail at every corner, two samples), which refers each column's offset and the noise through the gain table of the gain bench, and the flip bench, whose cells 80 mV weak and strong check the referral against transistors (flip_agreement). Its unit tests check that the offset at the gate doubles where the gain halves.
   * - R10
     - Resistive loads with follower clamps gave a gain of 5.4 at the nominal cell but 0.45 to 0.66 with the pair's average threshold 150 mV off, and a common mode from 1.08 V to VDDV. Most wrong decisions sat above 1.55 V.
     - Blocks
     - Diode-connected lvt PMOS loads with a cross-coupled pair at 0.7 of their size, precharge to VDDV, and a footer that lets the cells conduct only from PREB rising to SAE rising.
     - The column bench (window, gain at SAE, kick, decision time at every corner over -160 to +160 mV), read_tt and read.
   * - R11
     - The StrongARM decided against splits of over 100 mV at a high common mode.
     - Blocks
     - The read with the amplifier's nodes saved showed the slow SAE edge leaving the outputs in reset while the input pair had already emptied X1 and X2. A local two-inverter clock in each column and 2/0.3 um latch NMOS. The wrong decisions that remained at ss, sf and fs came from the trapezoidal rule ringing through the regeneration at the read's step sizes, and every bench now integrates with Gear (see the failures log).
     - read_tt, read, the column bench's decision time, and strong_cell_time.
   * - R12
     - The judge took the split at the clock edge, used a fixed nominal bitline drop from tt, and checked only the mean common mode.
     - Degrades
     - The judge takes each split and common mode at SAE's own 50 % crossing and holds every column, and each read's mean, to the window that the column bench gives at that corner, with the drawn core's bitline wiring. It reads each decision just before the sequencer's latch closes on it.
     - The read judge's unit tests (a late SAE, one column out of the window, a read whose mean leaves it), and read.
   * - R13
     - Without clamps a strong cell's bitlines settle near 0.65 V at ss, under the first cut's amplifier floor.
     - Blocks
     - An lvt input pair of 4/0.5 um decides 0.70 V at ss. The column bench shows the floor of the window at every corner.
     - strong_cell and strong_cell_time at every corner, and the column bench at ss.
   * - R14
     - The energy budget did not close, because the cells conducted from E1 to E7.
     - Degrades
     - The footer cuts the cell current during both precharges and while the amplifier decides. The sequencer's control registers became its state, and code and mask moved to latches.
     - energy at tt, and the split by block in "Read energy by block", section "The split", from one block testbench each.
   * - R15
     - A weak cell's gain at SAE is set by its develop time, about gm·T/C, and the first cut's amplifier offset was too large for it.
     - Degrades
     - The gain at SAE is measured in a 400 MHz transient, and the amplifier's own offset at the top of the window was brought to about 15 mV.
     - The column bench's gain_weak, and the offset bench's ratios as drawn and with the driven cells 80 mV weak and strong.
   * - R16
     - The read took 17 to 18 CPU minutes and the CI run list did not fit its time.
     - Degrades
     - The read's saved vectors are listed once, and the planted sequencer fault reruns a two-word run of the row gates (row_polarity) instead of two whole reads. The read itself still takes more than 10 CPU minutes, and the README records where its time goes.
     - The CI wall time in the README.
   * - R17
     - The energy plan gave the sense clock, PREB and footer lines 0.12 pJ a bit, where PREB with the precharge and footer gates of sixteen columns, the spine's gates and wiring, its driver and a footer line add up to about 0.26 pJ. With every other part at its budget the read came to 1.04 pJ.
     - Blocks
     - The split was rebuilt from a split-supply column, with PREB and SAE counted once. One driver for the core replaces the sixteen local clocks, PREB is shorter and its footer gate 1 um, and SAE drives only the driver.
     - energy at tt on the extracted core, and the split bench (benches/energy_split.sp), whose clock group fell from 0.321 to 0.136 pJ a bit and PREB from 0.100 to 0.063 (doc/energy.md).
   * - R18
     - The StrongARM's budget needed its latch NMOS and input pair at 0.7 of their area, which raises its own offset at the top of the window from 12.6 to 14.3 mV to 15 to 17 mV and the weak-pair ratio at ss to about 0.30.
     - Blocks
     - The amplifier shrank only with the front end's gain. The input pair went to 2/0.5 um, while the latch NMOS stayed 2/0.3 um, because 1.4/0.3 um raised the weak-pair ratio at ss from 0.30 to 0.35.
     - energy at tt, sa_offset, sa_offset_weak and sa_offset_strong at every corner with two samples, and column_gain.
   * - R19
     - Lighter bitlines alone leave C_BL near 55 fF, because the bitline's own devices carry about 35 fF, and the weak-pair ratio at ss only moves from 0.26 to about 0.22. The kick in bitline volts also rises as C_BL falls.
     - Blocks
     - The loads went from 2/1 and 1.4/1 um to 1/0.5 and 0.7/0.5 um at the same W/L, with the bitlines at 19 fF of wiring. A pair 80 mV weak gains 2.7 at ss where it gained 1.5.
     - sa_offset_weak at every corner with two samples, the column bench (window, gain, kick, decision time), strong_cell and strong_cell_time.
   * - R20
     - The plan's edge table took code and mask in flip-flops at E4 and E7, where the sequencer's latches close at E5 and E8. At ss on the redrawn core, judged a quarter of a nanosecond before E4 and E7, the read counted 398 and 454 errors.
     - Blocks if followed
     - The edge table is the sequencer's, with code and mask latches that close at E5 and E8. pt_clock's delay pair holds the spine back, so that at ss it fires 25 ps later after the clock edge than the sixteen local clocks did (clock bench with estimated wiring), and the column bench takes its gain at the spine's edge.
     - read at every corner, and seq_bench, which disturbs SA in every cycle where both latches must be closed and checks the words against the edge table twice a cycle.
   * - R21
     - A line from the sequencer that is an AND with one inverted input can map to an lpflow cell, which the stock sky130hd platform refuses, since synthesis took the whole Liberty with no don't-use list.
     - Blocks
     - rtl/synth.tcl reads the platform's own DONT_USE_CELLS and stops if a listed cell is in the netlist. The analog drivers stay instantiated kit cells.
     - The stock flow's run of pt_seq (flow_violations, flow_slack_slow, flow_slack_fast), whose synthesis takes the same RTL with read_slang.
   * - R22
     - On a new machine the system's python3 refuses pip (PEP 668), so CI stopped at its first step before anything was built.
     - Degrades
     - CI makes build/venv with the system's python3, installing python3-venv when that python3 lacks it, installs pytest and numpy there from PyPI, and puts its bin first on PATH, so signoff's post-processing runs in it too. The tests run through the README's own `make test`.
     - .ci/run on a clean clone of commit 94bbcc5 with /usr/bin first on PATH and an empty HOME, which exited 0 in 2,260 s.
   * - R23
     - The POL fault patches the sequencer and the swapped cell gates are a layout fault, so only one circuit fault was planted where the specification asks for two.
     - Degrades
     - A second circuit fault, input_pair_crossed, wires the StrongARM's input pair to the other bitlines. The cross-coupled loads wired as diodes were tried first, and no row catches them (design failures log, "Cross-coupled loads wired as diodes").
     - The fault check of signoff/pipit_tag.toml, where input_pair_crossed must fail column_decisions.
   * - R24
     - `make demo` on a clean clone of commit a468b85 printed errors = 35 (26 decisions against the split, 9 common modes at 0.93 V under the window's floor) where CI read tt without error. It built its own header with KLU alone, so it integrated with the trapezoidal rule, included the core's schematic without wiring, and drew another die.
     - Degrades
     - `make demo` runs the read row's bench through `signoff sim` at tt and prints sample 1, so it reads the extracted core with the configuration's options and the die of CI's sample 1. The header builder is gone.
     - `make demo` on a clean clone of commit 2b384d3, whose words and figures match the CI run of commit 94bbcc5 at tt, sample 1, and the main job's tests on a short fixture (tests/cases/demo_read).
   * - R25
     - pt_seq was simulated without its cells' junctions, its wiring and the flow's clock tree, six clkbuf_16 on CLK.
     - Blocks
     - The placed block, kit cells extracted, global-route wiring, and a tree on capture_clock only.
     - read, energy_seq.
