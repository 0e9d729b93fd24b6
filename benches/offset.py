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
    # the columns are simulated from their schematics, with the wiring that the drawn core gives them
    try:
        loads = offset.wire_loads(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    except ValueError as error:
        sys.exit(f"offset: {error}")
    extracted = loads is not None
    loads = loads or [offset.ESTIMATED] * offset.COLUMNS
    text = spice.run(offset.deck(os.environ["SIGNOFF_HEADER"], loads, vdd), folder, "offset")
    try:
        figures = offset.figures(spice.values(text))
    except ValueError as error:
        sys.exit(f"offset: {error}")
    print(f"bitline_wiring_ff = {sum(load.positive + load.negative for load in loads) / (2 * len(loads)) * 1e15:.2f}")
    print(f"wiring_extracted = {int(extracted)}")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}" if name.startswith("ratio") else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
