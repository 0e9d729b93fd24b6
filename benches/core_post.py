#!/usr/bin/env python3
"""Post-processing of the core bench: prints errors, its counts, the mean judged split and the common mode."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tag import core, read  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    window = read.corner_window(os.environ.get("SIGNOFF_CORNER"))
    counts = core.judge(read.read_waveforms(folder / "core.data"), vdd, window)
    for name, value in core.figures(counts).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
