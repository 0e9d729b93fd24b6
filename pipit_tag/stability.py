"""Typical enrollment against a field read at another corner, with the same mismatch seed."""

import re
from pathlib import Path

from . import spice
from .read import level

WORDS = 16
COLUMNS = 16
PERIOD = 2.5e-9
CYCLES_PER_WORD = 7
START = 20e-9
EDGE = 80e-12
ENROLL_STEP = 3
FIELD_STEP = 1
PROBE_CELLS = ((0, 0), (5, 9), (15, 15))


def typical_header(corner_header):
    """The same seed and options over the kit's typical mismatch section, at 27 C and 1.8 V."""
    option = re.search(r"(?im)^\.option\s+.*\bseed\s*=\s*(\d+).*$", corner_header)
    if not option:
        raise ValueError("the corner's header sets no mismatch seed, so there is nothing to enroll")
    if not re.search(r"(?im)^\.(lib\s.*_mm\s*$|param\s+mc_mm_switch\s*=\s*1\b)", corner_header):
        raise ValueError("the corner's header does not turn mismatch on")
    return "\n".join([f".lib {spice.KIT_LIBRARY} tt_mm", option[0], ".temp 27", ".param vdd=1.8"]) + "\n"


def _pwl(changes):
    """A piecewise-linear source from (time, level) pairs, levels as parameter expressions."""
    points, level = ["0", changes[0][1]], changes[0][1]
    for time, value in changes[1:]:
        if value != level:
            points += [f"{time:.5g}", level, f"{time + EDGE:.5g}", value]
            level = value
    return "pwl(" + " ".join(points) + ")"


def word_start(word):
    return START + word * CYCLES_PER_WORD * PERIOD


def decision_time(word, read_index):
    """Just before the edge that takes the + (0) or - (1) decision."""
    return word_start(word) + (4 + 3 * read_index - 0.1) * PERIOD


def fire_time(word, read_index):
    return word_start(word) + (3 + 3 * read_index) * PERIOD


def schedule(step):
    """Levels of every control input of the array, bias and decoder over one pass of the sixteen words."""
    high, low = "{vdd}", "0"
    signals = {name: [(0.0, low)] for name in ("a0", "a1", "a2", "a3", "row_en", "pol", "sae")}
    signals["preb"] = [(0.0, high)]
    code = step - 1
    signals["step0"] = [(0.0, high if code & 1 else low)]
    signals["step1"] = [(0.0, high if code & 2 else low)]
    for word in range(WORDS):
        begin = word_start(word)
        for bit in range(4):
            signals[f"a{bit}"].append((begin, high if word >> bit & 1 else low))
        for cycle, name, level in ((1, "row_en", high), (1, "pol", high), (1, "preb", low), (2, "preb", high), (3, "sae", high),
                                   (4, "sae", low), (4, "pol", low), (4, "preb", low), (5, "preb", high), (6, "sae", high),
                                   (7, "sae", low), (7, "row_en", low)):
            signals[name].append((begin + cycle * PERIOD, level))
    return signals


def stop_time():
    return word_start(WORDS) + PERIOD


def probe_devices(netlist):
    """Each probe cell's N and P device as ngspice names them: by hierarchy in the schematic, by their nets in the
    flat extracted core, whose devices carry the extractor's numbers."""
    if re.search(r"(?im)^\.subckt\s+pt_row\b", netlist):
        return [(f"xr{row}.xc{column}.xmn", f"xr{row}.xc{column}.xmp") for row, column in PROBE_CELLS]
    devices = [line.split() for line in netlist.splitlines() if line[:1] in "Xx" and len(line.split()) >= 6]
    found = []
    for row, column in PROBE_CELLS:
        pair = []
        for side in "np":
            bitline, gate = f"bl{column}{side}", f"g{side}{row}"
            named = [fields[0].lower() for fields in devices
                     if fields[2].lower() == gate and bitline in (fields[1].lower(), fields[3].lower())]
            if len(named) != 1:
                raise ValueError(f"the netlist holds {len(named)} devices on {bitline} gated by {gate.upper()}, not one")
            pair.append(named[0])
        found.append(tuple(pair))
    return found


def deck(header_path, netlist_path, step, data_name):
    lines = [f"* pipit-tag stability pass at step {step}", f'.include "{header_path}"', f'.include "{netlist_path}"', "",
             "VVDD vdd 0 {vdd}", "VPD pd 0 0", "",
             "* reference current: 1 V over a res_high_po resistor, mirrored from VDD",
             "VBANDGAP bandgap 0 1.0",
             "XRREF bandgap refsense 0 sky130_fd_pr__res_high_po_0p69 l=52",
             "VREFSENSE refsense 0 0",
             "FREF mirrorgate 0 VREFSENSE 1",
             "XMIRROR1 mirrorgate mirrorgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58",
             "XMIRROR2 iref mirrorgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58", "",
             "* control inputs through 200 Ohm"]
    for name, changes in schedule(step).items():
        lines += [f"V{name.upper()} {name}_source 0 {_pwl(changes)}", f"R{name.upper()} {name}_source {name} 200"]
    rows = range(WORDS)
    gp, gn = " ".join(f"gp{row}" for row in rows), " ".join(f"gn{row}" for row in rows)
    sense = " ".join(f"sa{column}" for column in range(COLUMNS))
    lines += ["", "XBIAS iref step0 step1 pol pd vgp vgn vdd vdd 0 pt_bias",
              f"XDEC a0 a1 a2 a3 row_en vgp vgn {gp} {gn} vdd vdd 0 pt_decoder",
              f"XCORE {gp} {gn} preb sae {sense} vdd vdd 0 pt_core"]
    lines += [f"CL{column} sa{column} 0 5f" for column in range(COLUMNS)]
    saved = [f"v(sa{column})" for column in range(COLUMNS)]
    saved += [f"v(xcore.bl{column}{side})" for column in range(COLUMNS) for side in "pn"]
    probes = []
    for devices in probe_devices(Path(netlist_path).read_text()):
        probes += [f"@m.xcore.{device}.msky130_fd_pr__nfet_01v8[delvto]" for device in devices]
    control = [".control", "set num_threads=1", "op"]
    for index, (row, column) in enumerate(PROBE_CELLS):
        control += [f"let probe{index} = {probes[2 * index]} - {probes[2 * index + 1]}", f"print probe{index}"]
    control += ["save " + " ".join(saved), f"tran 25p {stop_time():.5g} 0 250p", "linearize " + " ".join(saved),
                "set wr_singlescale", "set wr_vecnames", f"wrdata {data_name} " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def decisions(waves, vdd):
    """[word][read][column] decisions of one pass, None where a read did not decide."""
    return [[[level(waves.at(f"v(sa{column})", decision_time(word, index)), vdd) for column in range(COLUMNS)]
             for index in (0, 1)] for word in range(WORDS)]


def splits(waves):
    """|V(BLN) - V(BLP)| at every firing of the pass."""
    return [abs(waves.at(f"v(xcore.bl{column}n)", fire_time(word, index)) - waves.at(f"v(xcore.bl{column}p)", fire_time(word, index)))
            for word in range(WORDS) for index in (0, 1) for column in range(COLUMNS)]


def flips(enrolled, field):
    """Bits stable at enrollment whose field read has another value, is masked or is undecided, and the number enrolled."""
    count, stable = 0, 0
    for word_enrolled, word_field in zip(enrolled, field, strict=True):
        for plus, minus, field_plus, field_minus in zip(*word_enrolled, *word_field, strict=True):
            if plus is None or plus != minus:
                continue
            stable += 1
            count += field_plus != field_minus or field_plus != plus
    return count, stable
