# pipit-tag read at a 10 MHz clock

At 400 MHz the bitlines are still moving when SAE fires. At a slow clock they settle fully, so a cell with both devices strong pulls its pair furthest apart and furthest down, and the StrongARM must still decide before the sequencer takes its output. The slow_read bench (benches/read_slow.sp) runs the read bench's own body (benches/read_body.inc, the same stimulus and saved vectors) with a 100 ns clock in place of 2.5 ns, so all sixteen words are read at the second step after the same 168 ns wake-up. Its step ceiling is 10 ns, and its vectors are written at the simulator's own time points, because a 25 ps grid over 13 us would be half a million rows. The judge is the read bench's, with its edges taken from the period that the deck prints, and it also times the slowest change of an SA output after SAE (sa_decide_ns). No row uses the bench, so `signoff run` leaves it out, and `make slow-read` runs it at ss with two mismatch samples, one after the other.

## Runs

The first run at ss (`make slow-read`, from the tree of commit b4c62a4, schematic of every block) was stopped unfinished. Sample 2, which signoff started first, had run for 134 minutes of CPU (the 400 MHz read at tt takes about 16 minutes on the same loaded machine), and sample 1 had not started. The sixteen-word read at the slow clock has no figure yet, and slow_clock_read stays open in signoff/pending.
