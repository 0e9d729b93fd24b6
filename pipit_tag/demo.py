"""The main job: the signed-off read of all sixteen words through signoff, and the code and mask words it returned."""

import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import read, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pipit_tag.toml"
LIMITS = ROOT / "signoff/pipit_tag.limits.toml"
# signoff sim runs no single sample, so the read row's two samples run side by side
SAMPLES = 2


def corner_supply(name):
    """VDD of one of the specification's corners, by name."""
    with open(LIMITS, "rb") as stream:
        corners = {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}
    if name not in corners:
        raise ValueError(f"there is no corner {name!r}; there are {', '.join(corners)}")
    return float(corners[name]["vdd"])


def command(corner, out, seed=None, signoff="signoff"):
    words = [signoff, "sim", CONFIG, "read", "--corner", corner, "-j", str(SAMPLES), "--out", str(out)]
    return words + (["--seed", str(seed)] if seed is not None else [])


def sample_folder(out, corner, sample):
    """Where signoff leaves one sample's deck, log, waveforms and post-processing output."""
    return Path(out) / "spec" / "read" / f"{corner}_sample_{sample}"


def words(waves, vdd, period=read.PERIOD):
    """Code and mask of each word as latched, bit 15 first, x where an output sits between the rails."""
    rows = []
    for word in range(read.WORDS):
        settled = read.output_time(word, period)
        text = []
        for name in ("q", "m"):
            levels = [read.level(waves.at(f"v({name}{column})", settled), vdd) for column in reversed(range(read.COLUMNS))]
            text.append("".join("x" if value is None else str(value) for value in levels))
        rows.append((word, *text))
    return rows


def judged(folder):
    """The judge's figures as the read's post-processing printed them in that run, in their order."""
    log = Path(folder) / "post.log"
    if not log.is_file():
        raise FileNotFoundError(f"{log} is missing, so the read was not judged")
    figures = {}
    for line in log.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        name, equals, value = line.partition(" = ")
        try:
            float(value)
        except ValueError:
            raise ValueError(f"{log}: {line!r} is no figure") from None
        figures[name.strip()] = value.strip()
    spice.require(figures, ["errors", "stable_fraction", "access_ns", "energy_pj_per_bit"])
    return figures


def report(folder, vdd):
    """The lines that the main job prints for one sample's folder."""
    folder = Path(folder)
    found = spice.values((folder / "run.log").read_text())
    period = spice.require(found, ["period_ns"])[0] * 1e-9
    waves = read.read_waveforms(folder / "read.data")
    lines = [f"word {word:2d}  Q {code}  M {mask}" for word, code, mask in words(waves, vdd, period)]
    return lines + [f"{name} = {value}" for name, value in judged(folder).items()]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read all sixteen words as signoff reads them, and print code, mask and the judge's figures.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sample", type=int, default=1, choices=range(1, SAMPLES + 1))
    parser.add_argument("--seed", type=int, default=None, help="another draw of samples (signoff sim --seed)")
    parser.add_argument("--out", default=None, help="run folder, emptied first (default build/demo/CORNER)")
    parser.add_argument("--signoff", default="signoff")
    arguments = parser.parse_args(argv)
    vdd = corner_supply(arguments.corner)
    # signoff runs from the project's root, so a relative folder is made absolute here
    out = Path(arguments.out).resolve() if arguments.out else ROOT / "build/demo" / arguments.corner
    out.parent.mkdir(parents=True, exist_ok=True)
    folder = sample_folder(out, arguments.corner, arguments.sample)
    log = out.parent / f"{out.name}.log"
    words_given = command(arguments.corner, out, arguments.seed, arguments.signoff)

    print(" ".join(words_given), flush=True)
    print(f"run folder {folder}", flush=True)
    print(f"signoff's output goes to {log}; the read takes about 13 minutes on two cores", flush=True)
    started = time.monotonic()
    with open(log, "w") as stream:
        done = subprocess.run(words_given, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - started) / 60
    print(f"the read took {minutes:.1f} minutes, and signoff exited {done.returncode}", flush=True)
    for line in log.read_text().splitlines():
        if line.startswith("row "):
            print(f"signoff: {line}")
    # signoff exits non-zero on a missed row too, so the run's own files decide whether there is a read to show
    if not (folder / "read.data").is_file():
        print(f"signoff left no waveforms in {folder}; see {log}", file=sys.stderr)
        return 1
    for line in report(folder, vdd):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
