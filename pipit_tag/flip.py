"""Flip points of single cells on the bias, decoder and columns, found in dVT at each step."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import offset, spice

BENCH = Path(__file__).resolve().parent.parent / "benches" / "flip.sp"

# the deck's columns: the read searched, the drawn column whose wiring it carries, the swept cells' mean shift
COLUMNS = (("plus", 0, -0.08), ("plus", 0, 0.0), ("plus", 0, 0.08), ("plus", 15, 0.0),
           ("minus", 0, -0.08), ("minus", 0, 0.0), ("minus", 0, 0.08), ("minus", 15, 0.0))
POLARITIES = {"plus": 1, "minus": -1}

# row read at each step
ROWS = {1: 0, 2: 5, 3: 10, 4: 15}

# the twelve cells of a column that are never read are one instance with m=12
IDLE_CELLS = 12
RESOLUTION = 0.3e-3
FIELDS = ("flip", "split", "cm", "width", "ones", "zeros", "dvt", "mean", "step", "polarity", "column", "idle")


def shift_tag(shift):
    """m0, mn80 or mp80: a mean shift in mV, n below zero and p above."""
    millivolts = round(shift * 1000)
    if millivolts == 0:
        return "m0"
    return f"m{'n' if millivolts < 0 else 'p'}{abs(millivolts)}"


@dataclass(frozen=True)
class Case:
    """One search: the step, the read (+1 with POL high), the drawn column and the pair's mean shift in volts."""
    step: int
    polarity: int
    column: int
    shift: float

    @property
    def name(self):
        read = "plus" if self.polarity > 0 else "minus"
        return f"s{self.step}_{read}_c{self.column}_{shift_tag(self.shift)}"


CASES = tuple(Case(step, POLARITIES[read], column, shift) for read, column, shift in COLUMNS for step in ROWS)


@dataclass(frozen=True)
class Record:
    """A case's flip point in dVT, and the read row's GP - GN and the bitline common mode at the sense edge, in volts."""
    case: Case
    flip: float
    split: float
    common_mode: float
    width: float
    ones: int
    zeros: int


_ROW = re.compile(r"g([pn])(\d+)$", re.I)


def row_loads(netlist):
    """Each row line's wiring in an extracted pt_core: {row: (GP to ground, GN to ground, GP to GN)}.

    A capacitor between the two lines of a row is kept apart, and every other one counts to ground.
    """
    sums = {}
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] not in "Cc" or len(fields) < 4:
            continue
        first, second, value = fields[1], fields[2], offset._farads(fields[3])
        for net, other in ((first, second), (second, first)):
            match = _ROW.match(net)
            if not match:
                continue
            row, side = int(match[2]), match[1].lower()
            partner = _ROW.match(other)
            if partner and int(partner[2]) == row and partner[1].lower() != side:
                # counted once, from GP
                key = (row, "pair") if side == "p" else None
            else:
                key = (row, side)
            if key:
                sums[key] = sums.get(key, 0.0) + value
    return {row: (sums[(row, "p")], sums[(row, "n")], sums.get((row, "pair"), 0.0))
            for row in sorted({key[0] for key in sums}) if (row, "p") in sums and (row, "n") in sums}


def parameters(netlist):
    """The .param lines of benches/flip.sp: each case column's and each read row's drawn wiring, and the mean shifts."""
    loads = offset.wire_loads(netlist)
    if loads is None:
        raise ValueError("the netlist holds no extracted wiring on the core's bitlines, so the core is not drawn")
    rows = row_loads(netlist)
    lines = ["* drawn wiring from the extracted core, and the cases' mean shifts"]
    for column in sorted({column for _, column, _ in COLUMNS}):
        load = loads[column]
        for name, value in (("ground_p", load.positive), ("ground_n", load.negative), ("preb_p", load.positive_preb),
                            ("preb_n", load.negative_preb), ("pair", load.pair), ("source", load.source)):
            lines.append(f".param c{column}_{name} = {value * 1e15:.4f}f")
    for row in ROWS.values():
        if row not in rows:
            raise ValueError(f"the netlist holds no wiring on row {row}'s GP and GN lines")
        for name, value in zip(("ground_p", "ground_n", "pair"), rows[row]):
            lines.append(f".param row{row}_{name} = {value * 1e15:.4f}f")
    for shift in sorted({shift for _, _, shift in COLUMNS}):
        lines.append(f".param shift_{shift_tag(shift)} = {shift:g}")
    return "\n".join(lines) + "\n"


def check_header(header):
    """The sweep runs on nominal devices: the idle cells share one instance, and the swept pair's delvto is set outright."""
    if re.search(r"(?im)^\.(lib\s.*_mm\s*$|param\s+mc_mm_switch\s*=\s*1\b)", header):
        raise ValueError("the header turns mismatch on, and the flip sweep runs without it")


def deck(header_path, netlist_path, parameters_path):
    """The top deck around benches/flip.sp."""
    lines = ["* pipit-tag flip sweep", f'.include "{header_path}"', f'.include "{netlist_path}"',
             f'.include "{parameters_path}"', f'.include "{BENCH}"']
    return "\n".join(lines) + "\n"


_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def printed(text, cases=CASES):
    """The search's own figures by name. Raises on one that is not a finite number."""
    wanted = {f"{field}_{case.name}" for case in cases for field in FIELDS} | {"window", "steps"}
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line)
        if not match or match[1].lower() not in wanted:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"{match[1]} = {match[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{match[1]} = {match[2]} is not a finite number")
        found[match[1].lower()] = value
    return found


def records(text, cases=CASES):
    """Every case's record from ngspice's output. Raises where a case is missing, ran another definition than the
    table's, lost its bracket, did not finish its search or did not reach the resolution."""
    found = printed(text, cases)
    if "steps" not in found or "window" not in found:
        raise ValueError("the search printed neither its step count nor its window")
    steps = found["steps"]
    result = []
    for case in cases:
        missing = [field for field in FIELDS if f"{field}_{case.name}" not in found]
        if missing:
            raise ValueError(f"case {case.name}: no {missing[0]} was printed")
        value = {field: found[f"{field}_{case.name}"] for field in FIELDS}

        ran = (value["step"], value["polarity"], value["column"])
        if ran != (case.step, case.polarity, case.column) or abs(value["mean"] - case.shift) > 1e-6:
            raise ValueError(f"case {case.name}: the deck ran step {ran[0]:g}, polarity {ran[1]:+g}, column {ran[2]:g} and "
                             f"a mean shift of {value['mean'] * 1000:g} mV, not the table's")
        if value["idle"] != IDLE_CELLS:
            raise ValueError(f"case {case.name}: its idle cells ran with m = {value['idle']:g}, not {IDLE_CELLS}")

        if value["ones"] + value["zeros"] != steps:
            raise ValueError(f"case {case.name}: {value['ones'] + value['zeros']:g} of {steps:g} decisions were taken, "
                             "so the search did not finish")
        if value["ones"] == 0 or value["zeros"] == 0:
            raise ValueError(f"case {case.name}: every decision was {0 if value['ones'] == 0 else 1}, so the flip lies "
                             f"outside +/- {found['window'] * 1000:g} mV of the ideal one and the search lost its bracket")
        if value["width"] > RESOLUTION * (1 + 1e-6):
            raise ValueError(f"case {case.name}: the search ended {value['width'] * 1000:g} mV wide, "
                             f"coarser than {RESOLUTION * 1000:g} mV")
        # the last run's pair sits at one end of the final bracket
        if abs(value["dvt"] - value["flip"]) > value["width"] / 2 * (1 + 1e-6):
            raise ValueError(f"case {case.name}: the swept pair's dVT reads {value['dvt'] * 1000:g} mV, "
                             f"off the search's {value['flip'] * 1000:g} mV")

        result.append(Record(case, value["flip"], value["split"], value["cm"], value["width"],
                             int(value["ones"]), int(value["zeros"])))
    return result


def sweep(folder, header_path, netlist_path):
    """Write the include and the top deck in folder, run them, and return every case's record."""
    # ngspice runs in folder, so every path it reads is absolute
    folder, header_path, netlist_path = (Path(path).resolve() for path in (folder, header_path, netlist_path))
    check_header(header_path.read_text())
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "flip_parameters.inc"
    include.write_text(parameters(netlist_path.read_text()))
    return records(spice.run(deck(header_path, netlist_path, include), folder, "flip"))
