#!/usr/bin/env python3
"""Post-processing of the read benches: prints errors and its counts, the bitline common mode, stable_fraction, access_ns, the slowest SA decision and energy."""

import os
import sys
from pathlib import Path


sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tag import read, spice  # noqa: E402


def slowest_decision(waves, vdd, period, words=read.WORDS):
    """Latest SA output change after SAE over every read, in seconds, and how many changes it saw.

    An output that keeps the last read's value shows no edge, so only the changes are timed.
    """
    slowest, changes = None, 0
    for word in range(words):
        for sense_edge, latch_edge in ((3, 4), (6, 7)):
            fire = read.sense_time(waves, word, sense_edge, vdd, period)
            stop = read.edge(word, latch_edge, period)
            for column in range(read.COLUMNS):
                name = f"v(xdut.sa{column})"
                if name not in waves.signals:
                    raise KeyError(f"the waveforms hold no {name}")
                crossing = read.first_crossing(waves.time, waves.signals[name], vdd / 2, fire, stop)
                if crossing is not None:
                    changes += 1
                    slowest = max(slowest or 0.0, crossing - fire)
    if slowest is None:
        raise ValueError("no SA output changed after SAE in any read, so no decision could be timed")
    return slowest, changes


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = spice.values((folder / "run.log").read_text())
    charge_vdd, charge_iref, period_ns = spice.require(found, ["charge_vdd", "charge_iref", "period_ns"])
    period = period_ns * 1e-9
    window = read.corner_window(os.environ.get("SIGNOFF_CORNER"))
    waves = read.read_waveforms(folder / "read.data")
    counts = read.judge(waves, vdd, window, period=period)
    for name, value in read.figures(counts, window).items():
        print(f"{name} = {value}")
    slowest, changes = slowest_decision(waves, vdd, period)
    print(f"sa_decide_ns = {slowest * 1e9:.4f}")
    print(f"sa_changes = {changes}")
    # ngspice's source currents flow into the + node: VVDD's is negative, the ammeter in series with IREF positive
    print(f"energy_pj_per_bit = {read.energy_per_bit(-charge_vdd, charge_iref, vdd):.5f}")


if __name__ == "__main__":
    main()
