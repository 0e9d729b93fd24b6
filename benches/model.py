#!/usr/bin/env python3
"""Screen model bench: block runs at this corner and at typical with the same seed, then the ID failure."""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pipit_tag import blocks, model, offset, spice, stability  # noqa: E402

BENCHES = blocks.BENCHES


def block_runs(name, header, vdd, netlist, loads, folder):
    """Offset search, gain table, step splits and noise of one corner, from one header."""
    mismatch = folder / f"{name}_header.spice"
    mismatch.write_text(header)
    nominal = folder / f"{name}_nominal.spice"
    nominal.write_text(blocks.nominal_header(header))
    quiet = folder / f"{name}_noise_header.spice"
    quiet.write_text(blocks.without_klu(blocks.nominal_header(header)))

    found, gain, splits = blocks.column_runs(name, folder, mismatch, nominal, netlist, loads, vdd)

    # one column's wiring, the average of the drawn core's
    wiring = [("wire_positive", f"{np.mean([load.positive for load in loads]) * 1e15:.3f}f"),
              ("wire_negative", f"{np.mean([load.negative for load in loads]) * 1e15:.3f}f"),
              ("wire_source", f"{np.mean([load.source for load in loads]) * 1e15:.3f}f")]
    (folder / "noise.data").unlink(missing_ok=True)
    spice.run(blocks.top_deck(f"{name} column noise", [quiet, BENCHES / "noise.sp"], wiring), folder, f"{name}_noise")
    noise_data = folder / f"{name}_noise.data"
    (folder / "noise.data").replace(noise_data)
    noise = model.read_noise(*blocks.noise_spectrum(noise_data), blocks.DEVELOP)

    cells = blocks.cells(found)
    corner = model.Corner(name, blocks.pair_sigma(cells[0]), splits, blocks.column_offsets(found, gain), gain, noise)
    return corner, cells


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    try:
        loads = offset.wire_loads(netlist.read_text()) or [offset.ESTIMATED] * offset.COLUMNS
        field, (thresholds, _) = block_runs("field", header, vdd, netlist, loads, folder)
        if os.environ["SIGNOFF_CORNER"] == "tt":
            enroll = field
        else:
            enroll, (typical_thresholds, _) = block_runs("enroll", stability.typical_header(header), 1.8, netlist, loads, folder)
            moved = np.max(np.abs(thresholds - typical_thresholds))
            if moved > 1e-5:
                raise ValueError(f"the seed drew another mismatch at typical: a cell's dVT moved by {moved * 1000:.3f} mV")
            enroll = model.Corner("enroll", field.pair_sigma, enroll.splits, enroll.offsets, enroll.gain, enroll.noise)

        nominal = folder / "field_nominal.spice"
        strong = spice.values(spice.run(blocks.top_deck("strong pair", [nominal, BENCHES / "strong.sp"]), folder, "strong"))
        strong_errors, strong_decide = spice.require(strong, ["errors", "decide_ns"])

        failure = model.id_failure(enroll, field, strong_errors)
        drifting = model.id_failure(enroll, field, strong_errors, model.EXTRA_DRIFT)
        errors = {step: model.bit_error(enroll, field, step)[0] for step in model.STEPS}
        stable = {step: model.stable_fraction(field, step) for step in model.STEPS}
        _, strong_share = model.strong_term(field.pair_sigma, strong_errors)
    except (ValueError, spice.SimulationError) as error:
        sys.exit(f"model: {error}")

    # the model's inputs, for the datasheet's curves
    inputs = {"enroll": enroll.as_dict(), "field": field.as_dict(), "strong_errors": strong_errors}
    (folder / "model.json").write_text(json.dumps(inputs, indent=1) + "\n")

    drift = np.asarray(field.offsets) - np.asarray(enroll.offsets)
    print(f"id_fail = {failure.total:.4e}")
    print(f"id_fail_drift = {failure.drift:.4e}")
    print(f"id_fail_shortfall = {failure.shortfall:.4e}")
    print(f"id_fail_strong = {failure.strong:.4e}")
    print(f"id_fail_extra_drift = {drifting.total:.4e}")
    print(f"extra_drift_mv = {model.EXTRA_DRIFT * 1000:.1f}")
    for step in model.STEPS:
        print(f"bit_error_step{step} = {errors[step]:.4e}")
    for step in model.STEPS:
        print(f"masked_step{step} = {1 - stable[step]:.5f}")
    print(f"stable_fraction = {stable[2]:.5f}")
    print(f"enrolled_share = {failure.enrolled:.5f}")
    print(f"cell_sigma_mv = {field.pair_sigma * 1000:.3f}")
    print(f"column_sigma_mv = {np.sqrt(np.mean(np.square(field.offsets))) * 1000:.3f}")
    print(f"column_drift_mv = {np.sqrt(np.mean(np.square(drift))) * 1000:.3f}")
    print(f"noise_mv = {field.noise * 1000:.4f}")
    print(f"noise_enroll_mv = {enroll.noise * 1000:.4f}")
    for step in model.STEPS:
        plus, minus = field.splits[step]
        print(f"step{step}_mv = {(plus - minus) / 2 * 1000:.3f}")
    for step in model.STEPS:
        plus, minus = enroll.splits[step]
        print(f"step{step}_enroll_mv = {(plus - minus) / 2 * 1000:.3f}")
    print(f"gain_nominal = {float(field.gain.at(0.0)):.4f}")
    print(f"gain_weak = {float(field.gain.at(0.08)):.4f}")
    print(f"strong_share = {strong_share:.4e}")
    print(f"strong_errors = {int(strong_errors)}")
    print(f"strong_decide_ns = {strong_decide:.4f}")


if __name__ == "__main__":
    main()
