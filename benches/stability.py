#!/usr/bin/env python3
"""Stability bench: typical enrollment at step 3 and a field read at this corner at step 1, same seed."""

import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tag import read, spice, stability  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    typical = folder / "typical_header.spice"
    typical.write_text(stability.typical_header(header.read_text()))
    passes = {}
    for name, header_path, step, supply in (("enroll", typical, stability.ENROLL_STEP, 1.8),
                                             ("field", header, stability.FIELD_STEP, vdd)):
        text = spice.run(stability.deck(header_path, netlist, step, f"{name}.data"), folder, name)
        probes = spice.require(spice.values(text), [f"probe{index}" for index in range(len(stability.PROBE_CELLS))])
        waves = read.read_waveforms(folder / f"{name}.data")
        passes[name] = (stability.decisions(waves, supply), stability.splits(waves), probes)
    drift = max(abs(first - second) for first, second in zip(passes["enroll"][2], passes["field"][2]))
    if drift > 1e-5:
        raise SystemExit(f"the seed drew another mismatch at this corner: cell dVT moved by {drift * 1000:.3f} mV")
    count, stable = stability.flips(passes["enroll"][0], passes["field"][0])
    print(f"flips = {count}")
    print(f"enrolled_bits = {stable}")
    print(f"field_split_mv = {statistics.fmean(passes['field'][1]) * 1000:.4f}")
    print(f"seed_dvt_drift_mv = {drift * 1000:.6f}")


if __name__ == "__main__":
    main()
