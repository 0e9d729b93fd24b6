"""Block runs that feed the screen model: decks, header variants and what they print."""

import re
import statistics
from pathlib import Path

import numpy as np

from . import model, offset, spice

BENCHES = Path(__file__).resolve().parent.parent / "benches"

# the gain bench's cases, gain1 to gain12
GAIN_SHIFTS = (-0.16, -0.12, -0.08, -0.04, 0.0, 0.04, 0.08, 0.12, 0.16, 0.2, 0.24, 0.28)

# PREB rising to SAE rising at 400 MHz
DEVELOP = 2.5e-9


def nominal_header(header):
    """The same corner without mismatch."""
    switched = re.sub(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\b", r"\g<1>0", header)
    switched = re.sub(r"(?im)^(\.lib\s+\S+\s+)(\w+)_mm\s*$", r"\g<1>\g<2>", switched)
    if switched == header:
        raise ValueError("the header turns no mismatch on, so it has no nominal variant")
    return switched


def without_klu(header):
    """The same header with the KLU solver left out, since it breaks .noise."""
    return re.sub(r"(?im)^(\.option\b.*?)\s+klu\b", r"\1", header)


def top_deck(title, includes, params=()):
    lines = [f"* {title}"] + [f".param {name}={value}" for name, value in params]
    lines += [f'.include "{path}"' for path in includes]
    return "\n".join(lines + [".end"]) + "\n"


def column_runs(name, folder, header, gain_header, netlist, loads, vdd):
    """The offset search as drawn, the gain table and the string's splits of one corner.

    The gain comes from its own header, because mismatch in its cells would swamp a 10 mV split.
    """
    found = spice.values(spice.run(offset.deck(header, loads, vdd, cases=("",)), folder, f"{name}_offset"))
    gain = gains(spice.values(spice.run(
        top_deck(f"{name} column gain", [gain_header, BENCHES / "gain.sp"]), folder, f"{name}_gain")))
    step_splits = splits(spice.values(spice.run(
        top_deck(f"{name} step splits", [header, netlist, BENCHES / "steps.sp"]), folder, f"{name}_steps")))
    return found, gain, step_splits


def gains(found):
    """The gain bench's table."""
    values = spice.require(found, [f"gain{index}" for index in range(1, len(GAIN_SHIFTS) + 1)])
    return model.Gain(GAIN_SHIFTS, tuple(values))


def splits(found):
    """Each step's gate split in the plus and the minus read."""
    result = {}
    for step in model.STEPS:
        plus, minus = spice.require(found, [f"split_s{step}_plus", f"split_s{step}_minus"])
        result[step] = (plus, minus)
    return result


def cells(found):
    """Every cell's dVT and mean threshold shift, by column and row."""
    rows = range(offset.ROWS)
    thresholds = [spice.require(found, [f"dvt_{column}_{row}" for row in rows]) for column in range(offset.COLUMNS)]
    means = [spice.require(found, [f"mean_{column}_{row}" for row in rows]) for column in range(offset.COLUMNS)]
    return np.array(thresholds), np.array(means)


def column_offsets(found, gain):
    """Each column's offset at the gate, brought to a pair of zero mean shift through the gain.

    The offset bench drives row 0, so a column's flip point carries that cell's own mean shift.
    """
    flips, driven, _ = offset.flips_and_thresholds(found)
    measured = offset.column_offsets(flips, driven)
    _, means = cells(found)
    scale = gain.at(means[:, 0]) / gain.at(0.0)
    return tuple(float(value) for value in np.asarray(measured) * scale)


def pair_sigma(thresholds):
    every = np.asarray(thresholds).ravel()
    if len(every) < 2:
        raise ValueError("a sigma needs two cells or more")
    sigma = statistics.stdev(every)
    if not sigma > 0:
        raise ValueError("the cells show no mismatch")
    return sigma


def noise_spectrum(path):
    """Frequency and gate-referred density written by the noise deck's wrdata."""
    try:
        text = Path(path).read_text()
        if not text.strip():
            raise ValueError("the file is empty")
        data = np.loadtxt(text.splitlines(), ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from error
    if data.shape[1] != 2 or len(data) < 2:
        raise ValueError(f"{path}: expected two columns of frequency and density")
    return data[:, 0], data[:, 1]
