# pipit-tag read at a 10 MHz clock

At 400 MHz the bitlines are still moving when SAE fires. At a slow clock they settle fully, so a cell with both devices strong pulls its pair furthest apart and furthest down, and the StrongARM must still decide before the sequencer takes its output. The slow_read bench (benches/read_slow.sp) runs the read bench's own body (benches/read_body.inc, the same stimulus and saved vectors) with a 100 ns clock in place of 2.5 ns, so all sixteen words are read at the second step after the same 168 ns wake-up. Its step ceiling is 10 ns, and its vectors are written at the simulator's own time points, because a 25 ps grid over 13 us would be half a million rows. The judge is the read bench's, with its edges taken from the period that the deck prints, and it also times the slowest change of an SA output after SAE (sa_decide_ns). No row uses the bench, so `signoff run` leaves it out, and `make slow-read` runs it at ss with two mismatch samples, one after the other.

## Runs

The first run at ss (`make slow-read`, from the tree of commit b4c62a4, schematic of every block) was stopped unfinished. Sample 2, which signoff started first, had run for 134 minutes of CPU (the 400 MHz read at tt takes about 16 minutes on the same loaded machine), and sample 1 had not started. The sixteen-word read at the slow clock has no figure yet, and slow_clock_read stays open in signoff/pending.

The same deck was then cut after its second word and run by hand (signoff's deck of sample 1 at ss, written by `signoff sim signoff/pipit_tag.toml slow_read --corner ss` at commit d14b922 with pt_core from its layout, its transient stopped at 1.8 us, run under ngspice in signoff's run folder and judged with the read judge over two words at a 100 ns period). Its figures:

| Figure | Two words at 10 MHz, ss, sample 1, extracted core |
|---|---|
| Decisions against the split | 0 |
| Undecided reads | 0 |
| Wrong code or mask bits | 0 |
| Rows off their gate split or raised | 0 |
| Bitline common mode at SAE | 0.759 to 1.232 V |
| Slowest SA change after SAE | 2.30 ns, over 29 changes |
| Access | 751.4 ns |

Every strong pair decided well inside the cycle, and the lowest common mode stays above the 0.70 V that the input pair decides at ss. The read judge also counted 19 common modes under the window's floor of 0.835 V, which the column bench gives for a 2.5 ns develop time; at 100 ns the bitlines settle lower, so that count does not apply to this clock. Two words hold 32 of the 256 cells, so the sixteen-word run is still owed.
