#!/usr/bin/env python3
"""Post-processing of the read bench: prints errors and its four counts, stable_fraction, access_ns and energy."""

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
    counts = read.judge(read.read_waveforms(folder / "read.data"), vdd)
    print(f"errors = {counts.errors}")
    print(f"output_errors = {counts.outputs}")
    print(f"decision_errors = {counts.decisions}")
    print(f"undecided = {counts.undecided}")
    print(f"excluded_decisions = {counts.excluded}")
    print(f"bias_errors = {counts.bias}")
    print(f"row_errors = {counts.rows}")
    print(f"stable_fraction = {counts.stable / (read.WORDS * read.COLUMNS):.5f}")
    print(f"access_ns = {max(counts.access) * 1e9:.4f}")
    # ngspice's source currents flow into the + node: VVDD's is negative, the ammeter in series with IREF positive
    print(f"energy_pj_per_bit = {read.energy_per_bit(-charge_vdd, charge_iref, vdd):.5f}")


if __name__ == "__main__":
    main()
