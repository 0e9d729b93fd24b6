"""Run a bench deck outside signoff, at one of the specification's corners: python3 -m pipit_tag.run DECK [--corner tt] [--seed N]."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from . import read, spice

ROOT = Path(__file__).resolve().parent.parent


def corner(name):
    """The named [[corner]] of the specification's limits."""
    with open(ROOT / "signoff/pipit_tag.limits.toml", "rb") as stream:
        corners = {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}
    if name not in corners:
        raise SystemExit(f"there is no corner {name}; there are {', '.join(corners)}")
    return corners[name]


def standalone(deck_path, settings, seed):
    """The deck with the kit's models and standard cells in front, and its own includes made absolute."""
    lines = Path(deck_path).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"(?i)\.include\s+(\S+)", line)
        if match and not match[1].startswith("/"):
            line = f".include {(Path(deck_path).resolve().parent / match[1]).resolve()}"
        body.append(line)
    model = spice.header(settings["process"], settings["temp"], settings["vdd"], seed)
    if settings.get("res", "typ") != "typ":
        model += f"* note: the {settings['res']} resistor corner is applied by signoff only\n"
    return "\n".join([lines[0], model, f".include {spice.CELL_LIBRARY}", *body]) + "\n"


def words(waves, vdd):
    """Code and mask of each word as read, bit 15 first, x where an output sits between the rails."""
    rows = []
    for word in range(read.WORDS):
        settled = read.output_time(word)
        text = []
        for name in ("q", "m"):
            levels = [read.level(waves.at(f"v({name}{column})", settled), vdd) for column in reversed(range(read.COLUMNS))]
            text.append("".join("x" if value is None else str(value) for value in levels))
        rows.append((word, *text))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, default=None, help="mismatch sample; none runs the plain models")
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args(argv)
    settings = corner(arguments.corner)
    name = Path(arguments.deck).stem
    label = f"{name}_{arguments.corner}" + (f"_seed{arguments.seed}" if arguments.seed else "")
    folder = Path(arguments.folder or ROOT / "build/run" / label)
    text = spice.run(standalone(arguments.deck, settings, arguments.seed), folder, name)
    sys.stdout.write("".join(line + "\n" for line in text.splitlines() if re.match(r"^\w+\s+=\s", line)))
    if name == "read":
        waves = read.read_waveforms(folder / "read.data")
        for word, code, mask in words(waves, settings["vdd"]):
            print(f"word {word:2d}  Q {code}  M {mask}")
        window = read.corner_window(arguments.corner)
        counts = read.judge(waves, settings["vdd"], window)
        for name, value in read.figures(counts, window).items():
            print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
