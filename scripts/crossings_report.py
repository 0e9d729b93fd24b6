#!/usr/bin/env python3
"""Write doc/crossings.md from the signoff sim runs that `make crossings` and `make stability-seeds` leave in build/crossings."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

CONFIG = "benches/crossings.toml"
PROJECT = "signoff/pipit_tag.toml"
LIMITS = "signoff/pipit_tag.limits.toml"
PENDING = "signoff/pending"
BENCHES = ("column", "strong", "bias", "decoder", "power", "leakage")
STABILITY_CORNERS = ("ss", "ff")
REFERENCE = ("ss", "ff")
SEEDS = 20

_ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_SPREAD = re.compile(r"; \d+ values from (\S+) to (\S+)")
_PRINTED = re.compile(r"^(\w+) = (\S+)$")
_SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")


class ReportError(RuntimeError):
    pass


# signoff's output
def read_rows(text):
    """{row: (status, text, value)} from the 'row NAME, STATUS: TEXT' lines of signoff sim."""
    rows = {}
    for line in text.splitlines():
        match = _ROW.match(line.strip())
        if not match:
            continue
        name, status, rest = match[1], match[2].strip(), match[3].strip()
        first = rest.split(" ", 1)[0]
        measured = not status.startswith("not measured")
        if measured and not _NUMBER.match(first):
            raise ReportError(f"row {name} is {status}, but its text does not start with a number: {rest!r}")
        rows[name] = (status, rest, float(first) if measured else None)
    return rows


def read_faults(text):
    """{label: fault} for every bench run that signoff sim says failed."""
    faults = {}
    for line in text.splitlines():
        label, _, rest = line.partition(": ")
        if label and not label.startswith(("row ", "Not a sign-off")) and re.search(r"runs failed|; see |ngspice:", rest):
            faults[label.strip()] = rest.strip()
    return faults


def worst_sample(samples):
    """(seed, value) with the most flips, the lowest seed among equals."""
    if not samples:
        raise ReportError("no sample to take the worst of")
    return max(sorted(samples.items()), key=lambda pair: (pair[1], -pair[0]))


def pending_rows(text):
    """{key: reason} of the pending list."""
    rows = {}
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    return rows


def pending_keys(text):
    return set(pending_rows(text))


def covered(row, corner, keys):
    """A miss is open, not failed, when its crossing or its row stands in the pending list."""
    return f"crossing_{corner}" in keys or f"pipit_tag:spec:{row}" in keys


# configuration
def load_rows(root):
    rows = {}
    for name in (LIMITS, PROJECT, CONFIG):
        for row in tomllib.loads((root / name).read_text()).get("spec", []):
            if row.get("figure", "").split(".")[0] in BENCHES + ("stability",):
                rows[row["name"]] = row
    return rows


def load_corners(root):
    """The project's ss and ff corners for comparison, then the crossings."""
    known = {corner["name"]: dict(corner) for corner in tomllib.loads((root / LIMITS).read_text())["corner"]}
    missing = [name for name in REFERENCE if name not in known]
    if missing:
        raise ReportError(f"{LIMITS} has no corner {', '.join(missing)}")
    return [known[name] for name in REFERENCE] + [dict(corner) for corner in tomllib.loads((root / CONFIG).read_text())["corner"]]


def spread(text):
    """'low to high' where a row printed several values, else ''."""
    match = _SPREAD.search(text)
    return f"{float(match[1]):.4g} to {float(match[2]):.4g}" if match else ""


def judged_at(row, corner):
    """Every row holds at a crossing. At the project's own corners a row holds only where it says."""
    return corner not in REFERENCE or corner in row.get("corners", [corner])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "max" in row and "min" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "printed"


def commit_of(folder, name):
    path = folder / f"{name}.commit"
    return path.read_text().strip() if path.exists() else "unknown"


# document
def crossing_tables(root, folder, corners, rows, keys):
    """Markdown lines of the results, and the list of what failed outright."""
    lines, failed, open_items = [], [], []
    results, misses, judged = {}, {}, 0
    for corner in corners:
        name = corner["name"]
        log = folder / f"{name}.out"
        if not log.exists():
            results[name] = None
            (open_items if "crossings" in keys else failed).append(f"{name}: not run")
            continue
        text = log.read_text()
        results[name] = (read_rows(text), read_faults(text))
    header = "| Row | Pass | " + " | ".join(corner["name"] for corner in corners) + " |"
    for bench in BENCHES:
        chosen = [row for row in rows.values() if row["figure"].split(".")[0] == bench]
        if not chosen:
            continue
        lines += [f"### {bench}", "", header, "|---" * (len(corners) + 2) + "|"]
        for row in chosen:
            cells = []
            for corner in corners:
                found = results[corner["name"]]
                if found is None:
                    cells.append("not run")
                    continue
                status, text, value = found[0].get(row["name"], ("not run", "", None))
                binding = not row.get("stretch") and judged_at(row, corner["name"])
                if value is None:
                    cells.append(status)
                    if binding:
                        note = f"{corner['name']}: {row['name']} {status}" + (f" ({text})" if text else "")
                        (open_items if covered(row["name"], corner["name"], keys) else failed).append(note)
                    continue
                cell = f"{value:.4g}" if binding or not spread(text) else spread(text)
                judged += binding and corner["name"] not in REFERENCE
                if binding and status.startswith("missed") and corner["name"] not in REFERENCE:
                    misses.setdefault(row["name"], []).append(corner["name"])
                if binding and status.startswith("missed"):
                    cell = f"**{cell} missed**"
                    note = f"{corner['name']}: {row['name']} {text}"
                    (open_items if covered(row["name"], corner["name"], keys) else failed).append(note)
                cells.append(cell)
            label = f"{row['name']} ({row['unit']})" if row.get("unit") else row["name"]
            lines.append(f"| {label} | {limit_text(row)} | " + " | ".join(cells) + " |")
        lines.append("")
    for corner in corners:
        found = results[corner["name"]]
        for label, fault in (found[1].items() if found else []):
            note = f"{label}: {fault}"
            (open_items if f"crossing_{corner['name']}" in keys else failed).append(note)
    return summary(judged, misses) + [""] + lines, failed, open_items


def summary(judged, misses):
    """One sentence on the binding figures at the crossings."""
    count = sum(map(len, misses.values()))
    text = f"At the four crossings {judged - count} of {judged} binding figures are met."
    if misses:
        parts = [f"{row} at {', '.join(corners)}" for row, corners in misses.items()]
        text += " The misses are " + "; ".join(parts) + "."
    return [text]


def read_sample_log(path):
    """(flips, enrolled bits) from one stability run's log, or None while the run has not finished."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = _PRINTED.match(line.strip())
        if match:
            found[match[1]] = match[2]
    if "seed_dvt_drift_mv" not in found:
        return None
    try:
        return int(found["flips"]), int(found["enrolled_bits"])
    except (KeyError, ValueError):
        raise ReportError(f"{path} has no whole flips and enrolled_bits") from None


def stability_samples(folder):
    """{corner: {seed: (flips, enrolled)}} over every stability run in the folder."""
    found = {}
    for path in sorted(folder.glob("stability_*/spec/stability/*_sample_*/command.log")):
        match = _SAMPLE_FOLDER.match(path.parent.name)
        if not match:
            continue
        result = read_sample_log(path)
        if result is None:
            continue
        corner, seed = match[1], int(match[2])
        if found.get(corner, {}).get(seed, result) != result:
            raise ReportError(f"seed {seed} at {corner} gave {found[corner][seed]} in one run and {result} in another")
        found.setdefault(corner, {})[seed] = result
    return found


def stability_table(folder, keys):
    lines, failed, open_items = [], [], []
    samples = stability_samples(folder)
    if not samples:
        note = "stability: not run"
        return ["The stability bench over the seeds has not been run (`make stability-seeds`)."], [] if "crossings" in keys else [note], [note] if "crossings" in keys else []
    lines += ["| Seed | " + " | ".join(f"{corner} flips | {corner} enrolled" for corner in STABILITY_CORNERS) + " |",
              "|---" * (2 * len(STABILITY_CORNERS) + 1) + "|"]
    for seed in range(1, SEEDS + 1):
        cells = []
        for corner in STABILITY_CORNERS:
            value = samples.get(corner, {}).get(seed)
            cells += ["not run", ""] if value is None else [str(value[0]), str(value[1])]
        lines.append(f"| {seed} | " + " | ".join(cells) + " |")
    lines.append("")
    for corner in STABILITY_CORNERS:
        found = {seed: flips for seed, (flips, _) in samples.get(corner, {}).items()}
        missing = [seed for seed in range(1, SEEDS + 1) if seed not in found]
        if missing:
            note = f"stability at {corner}: seed {', '.join(map(str, missing))} not run"
            (open_items if "crossings" in keys else failed).append(note)
        if not found:
            continue
        seed, worst = worst_sample(found)
        flipped = sum(value > 0 for value in found.values())
        if worst > 0:
            lines.append(f"At {corner}, {flipped} of {len(found)} seeds flip a bit, and the most is {worst:g} (seed {seed}).")
        else:
            lines.append(f"At {corner}, none of the {len(found)} seeds flips a bit.")
        if worst > 0:
            note = f"stability at {corner}: {flipped} of {len(found)} seeds flip, up to {worst:g} bits (seed {seed})"
            (open_items if f"crossing_stability_{corner}" in keys or "pipit_tag:spec:stable_flips" in keys else failed).append(note)
    enrolled = [{seed: bits for seed, (_, bits) in samples.get(corner, {}).items()} for corner in STABILITY_CORNERS]
    common = set.intersection(*(set(counts) for counts in enrolled))
    if common and all(counts[seed] == enrolled[0][seed] for counts in enrolled for seed in common):
        lines += ["", f"Both corners enroll the same die at typical, and the enrolled counts agree on all {len(common)} seeds that ran at both."]
    elif common:
        failed.append("stability: the typical enrollment of one seed gave different counts at the two corners")
    for log in sorted(folder.glob("stability_*.out")):
        for label, fault in read_faults(log.read_text()).items():
            failed.append(f"{label}: {fault}")
    return lines, failed, open_items


INTRO = """\
# pipit-tag at the crossings of its ranges

The specification's corners pair slow transistors with the cold end and the low supply, and fast ones with the hot end and the high supply, each with its own passives. A block can still fail where the ranges cross, so we also run each block's shortest testbench once at the four crossings below, outside CI. The configuration `{config}` includes the project's own and adds these corners, and every run goes through signoff on the schematic of every block. The project's ss and ff corners are run beside them for comparison.

{corners}

The first two crossings take the kit's plain ss and ff sections with typical passives. So ss_cold_low differs from the project's ss only in its passives, and ff_hot_low from the project's ff in its supply and its passives. The two passive crossings take the supply and temperature of the transistor corner that they sit on. Note that only pt_bias (its res_high_po string and MIM decoupling) and the leakage bench's reference resistor use the kit's passives, so the column, strong, decoder and power figures at ss_cold_low and ss_low_rc equal those at ss.

## What a pass means

The column and the macro's leakage are held to the rows that they serve, with the limits of the project's configuration. The block benches have no row in the specification, so the crossing configuration gives them rows that say whether the block still does its job in a read:

| Block | Bench | Passes when |
|---|---|---|
| pt_core, pt_column | column, strong | column_gain, column_kick, column_decisions, strong_cell and strong_cell_time hold |
| pt_bias | bias | GP - GN lies within 5 % of k times the step 1 tap difference at every step at the sense edge (the read judge's allowance), the string takes at least 38 uA of the 40 uA reference, and VGP and VGN settle within the 200 ns wake-up budget |
| pt_decoder | decoder | no other row rises over 50 mV, and the selected row settles to 1 % before PREB rises one cycle after ROW_EN, at 0.8 V and 1.0 V of tap common mode |
| pt_power | power | VDDV reaches 99 % of VDD within the 200 ns wake-up budget |
| whole macro | leakage | the leakage row holds (100 nA) |

The sense edge comes two cycles (5 ns) after a row select and after a polarity flip. The decoder bench's own tap common mode is 0.8 V, and the string sits near 0.92 V at the cold corners, so the decoder also runs at 1.0 V. At ss and ff a row is judged only where the project's configuration sets it, so the leakage there is judged at ff alone. Rows marked printed gate nothing. Among them are the string's 1 % settling, whose 1 ns budget is already open at ss (design failures log, "Row settling slower than its budget"), and the gate common mode at the sense edge, which a row select pulls down by about 10 mV by design.

{rows}

## Results

Each figure is the worst of the runs of that row at the corner. The decoder has two runs, one at each common mode, and its printed rows give both. Missed rows are in bold.

{results}

## Stability over twenty seeds

The stability bench enrolls a die at typical (step 3), reads it at the corner (step 1) with the same mismatch seed, and counts the enrolled bits that flip or are masked. signoff writes each sample's seed into the header that it hands the command ($SIGNOFF_HEADER, as `.option seed=n` over the kit's _mm section), and benches/stability.py copies that option into its typical enrollment header. Sample n gets seed n, so `--samples 20` runs seeds 1 to 20 at each corner. Every run also checks that three cells drew the same threshold difference in both passes (seed_dvt_drift_mv). These are the project's ss and ff corners with their own passives.

{stability}

## Read at a 10 MHz clock

The read at a slow clock is run apart, by `make slow-read`, and recorded by hand in "pipit-tag read at a 10 MHz clock" (doc/slow_read.md).

## Open and failed

{problems}

## How these figures were made

{provenance}

signoff ran at most three simulations at a time, one thread each. Every figure comes from the schematic with junction areas and estimated wire loads, and none from an extracted layout or the model. This file is generated by `scripts/crossings_report.py` from the runs in build/crossings (`make crossings`, `make stability-seeds`, or `make crossings-report` to rewrite it alone).
"""


def write(root, folder):
    corners = load_corners(root)
    rows = load_rows(root)
    keys = pending_keys((root / PENDING).read_text())

    corner_lines = ["| Corner | Transistors | VDD | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in corners:
        corner_lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner.get('res', 'typical')} |")
    row_lines = ["| Row | Bench | Pass | Meaning |", "|---|---|---|---|"]
    for row in rows.values():
        if row["figure"].startswith("stability."):
            continue
        row_lines.append(f"| {row['name']} | {row['figure'].split('.')[0]} | {limit_text(row)} | {row.get('about', '')} |")
    results, failed, open_items = crossing_tables(root, folder, corners, rows, keys)
    stability, stability_failed, stability_open = stability_table(folder, keys)
    failed += stability_failed
    open_items += stability_open
    problems = []
    if open_items:
        problems += ["These misses stand in signoff/pending:", ""] + [f"- {item}" for item in open_items] + [""]
        reasons = pending_rows((root / PENDING).read_text())
        crossing_keys = [key for key in reasons if key.startswith("crossing")]
        if crossing_keys:
            problems += ["Their pending rows give the cause where it is known:", "", "| Key | Reason |", "|---|---|"]
            problems += [f"| {key} | {reasons[key]} |" for key in crossing_keys] + [""]
    if failed:
        problems += ["These failed or were not run, and no pending row covers them:", ""] + [f"- {item}" for item in failed]
    if not problems:
        problems = ["Every row was met at every crossing, and no seed flipped a bit."]
    provenance = ["| Runs | Command | Commit |", "|---|---|---|"]
    for corner in corners:
        provenance.append(f"| {corner['name']} | `signoff sim {CONFIG} {' '.join(BENCHES)} --corner {corner['name']}` (`make crossings`) | {commit_of(folder, corner['name'])} |")
    for told in sorted(folder.glob("stability_*.command")):
        name = told.name.removesuffix(".command")
        provenance.append(f"| {name.replace('_', ' ', 1)} | {told.read_text().strip()} | {commit_of(folder, name)} |")
    text = INTRO.format(config=CONFIG, corners="\n".join(corner_lines), rows="\n".join(row_lines), results="\n".join(results).rstrip(),
                        stability="\n".join(stability).rstrip(), problems="\n".join(problems).rstrip(), provenance="\n".join(provenance))
    return text, failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/crossings", help="folder of the runs")
    parser.add_argument("--out", default="doc/crossings.md")
    args = parser.parse_args()
    root = Path.cwd()
    text, failed = write(root, Path(args.runs))
    Path(args.out).write_text(text)
    for item in failed:
        print(f"crossings: {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
