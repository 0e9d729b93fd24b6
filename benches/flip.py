#!/usr/bin/env python3
"""Flip bench: the model's flip points from block runs against a sweep of single cells on the whole read path."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tag import blocks, flip, model, offset, spice  # noqa: E402


def model_corner(header, vdd, netlist, folder):
    """The model's view of this corner without mismatch: step splits, the columns' own offsets and the gain."""
    loads = offset.wire_loads(netlist.read_text())
    if loads is None:
        raise ValueError("the netlist holds no extracted wiring on the core's bitlines, so the core is not drawn")
    found, gain, splits = blocks.column_runs("model", folder, header, header, netlist, loads, vdd)
    return model.Corner("flip", None, splits, blocks.column_offsets(found, gain), gain, 0.0)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    try:
        records = flip.sweep(folder, header, netlist)
        corner = model_corner(header, vdd, netlist, folder)
        pairs = [(model.flip_point(corner, record.case.step, record.case.polarity, record.case.shift, record.case.column),
                  record.flip) for record in records]
        worst, place = model.worst_flip_error(pairs)
        by_step = {step: model.worst_flip_error([pair for pair, record in zip(pairs, records) if record.case.step == step])[0]
                   for step in model.STEPS}
    except (ValueError, spice.SimulationError) as error:
        sys.exit(f"flip: {error}")

    print(f"error_pct = {worst:.3f}")
    print(f"worst_case_step = {records[place].case.step}")
    print(f"worst_model_mv = {pairs[place][0] * 1000:.3f}")
    print(f"worst_sweep_mv = {pairs[place][1] * 1000:.3f}")
    for step in model.STEPS:
        print(f"error_pct_step{step} = {by_step[step]:.3f}")
    for (predicted, swept), record in zip(pairs, records):
        print(f"model_mv_{record.case.name} = {predicted * 1000:.3f}")
        print(f"sweep_mv_{record.case.name} = {swept * 1000:.3f}")
    for step in model.STEPS:
        plus, minus = corner.splits[step]
        print(f"split_mv_s{step}_plus = {plus * 1000:.3f}")
        print(f"split_mv_s{step}_minus = {minus * 1000:.3f}")
    print(f"gain_nominal = {float(corner.gain.at(0.0)):.4f}")


if __name__ == "__main__":
    main()
