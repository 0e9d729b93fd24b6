#!/usr/bin/env python3
"""Column offset bench: prints ratio, offset_sigma_mv and cell_sigma_mv for one corner and seed."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tag import offset, spice  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = spice.run(offset.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd), folder, "offset")
    found = spice.values(text)
    flips, driven, every = offset.flips_and_thresholds(found, vdd)
    sense = offset.sense_offsets(found)
    ratio, offset_sigma, cell_sigma = offset.ratio(offset.column_offsets(flips, driven), every)
    print(f"ratio = {ratio:.5f}")
    print(f"offset_sigma_mv = {offset_sigma * 1000:.4f}")
    print(f"cell_sigma_mv = {cell_sigma * 1000:.4f}")
    print(f"sense_sigma_mv = {(sum(value * value for value in sense) / len(sense)) ** 0.5 * 1000:.4f}")


if __name__ == "__main__":
    main()
