#!/usr/bin/env python3
"""Post-processing of the read bench: prints errors and its counts, the bitline common mode, stable_fraction, access_ns and energy."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tag import read, spice  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    found = spice.values((folder / "run.log").read_text())
    charge_vdd, charge_iref = spice.require(found, ["charge_vdd", "charge_iref"])
    window = read.corner_window(os.environ.get("SIGNOFF_CORNER"))
    counts = read.judge(read.read_waveforms(folder / "read.data"), vdd, window)
    for name, value in read.figures(counts, window).items():
        print(f"{name} = {value}")
    # ngspice's source currents flow into the + node: VVDD's is negative, the ammeter in series with IREF positive
    print(f"energy_pj_per_bit = {read.energy_per_bit(-charge_vdd, charge_iref, vdd):.5f}")


if __name__ == "__main__":
    main()
