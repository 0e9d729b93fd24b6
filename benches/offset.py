#!/usr/bin/env python3
"""Column offset bench: ratio and its sigmas as drawn and with the driven cells 80 mV weaker and stronger."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tag import offset, spice  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = spice.run(offset.deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd), folder, "offset")
    try:
        figures = offset.figures(spice.values(text))
    except ValueError as error:
        sys.exit(f"offset: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}" if name.startswith("ratio") else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
