#!/usr/bin/env python3
"""Write pt_seq as a SPICE subcircuit of sky130_fd_sc_hd cells, with each net's wiring where it is given."""

import argparse
import json
import math
import os
import re
import sys

SUBCKT_PORTS = (
    ["CLK", "RSTN", "REQ"]
    + [f"A{i}" for i in range(4)]
    + [f"STEP{i}" for i in range(2)]
    + [f"SA{i}" for i in range(16)]
    + [f"ADDR{i}" for i in range(4)]
    + [f"STEP_OUT{i}" for i in range(2)]
    + ["POL", "ROW_EN", "PREB", "SAE"]
    + [f"Q{i}" for i in range(16)]
    + [f"M{i}" for i in range(16)]
    + ["DONE", "VDDV", "VDD", "VSS"]
)

# Logic runs on VDDV, n-wells stay on VDD
SUPPLY_PINS = {"VPWR": "VDDV", "VGND": "VSS", "VNB": "VSS", "VPB": "VDD"}

# Outputs that must come straight from a flip-flop, through buffers or inverters at most
REGISTERED_OUTPUTS = ["ADDR0", "ADDR1", "ADDR2", "ADDR3", "STEP_OUT0", "STEP_OUT1",
                      "POL", "ROW_EN", "PREB", "SAE", "DONE"]

CELL_PREFIX = "sky130_fd_sc_hd__"
FLIP_FLOP = re.compile(r"sky130_fd_sc_hd__df[a-z]*_\d+$")
DRIVER = re.compile(r"sky130_fd_sc_hd__(clk)?(buf|inv)_\d+$")


def fail(message):
    sys.exit(f"netlist_seq: {message}")


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def read_kit_ports(path):
    ports = {}
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].startswith(CELL_PREFIX):
            ports[words[1]] = words[2:]
    if not ports:
        fail(f"no {CELL_PREFIX} subcircuits in {path}")
    return ports


def name_nets(module):
    names = {}

    # Port bits first, so every pin keeps its own name
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                fail(f"port {port} bit {index} is tied to constant {bit!r}")
            names[bit] = port if len(bits) == 1 else f"{port}{index}"

    # Internal nets, named ones before generated ones
    ordered = sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
    for netname, info in ordered:
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                base = spice_name(netname)
                names[bit] = base if len(bits) == 1 else f"{base}_{index}"

    used = {}
    for bit, name in names.items():
        key = name.upper()
        if key in used or key in SUPPLY_PINS.values():
            fail(f"net name {name} is not unique")
        used[key] = bit
    return names


def check_ports(module, names):
    pins = sorted(names[bit] for info in module["ports"].values() for bit in info["bits"])
    expected = sorted(port for port in SUBCKT_PORTS if port not in ("VDDV", "VDD", "VSS"))
    if pins != expected:
        missing = set(expected) - set(pins)
        extra = set(pins) - set(expected)
        fail(f"module ports differ from the subcircuit (missing {sorted(missing)}, extra {sorted(extra)})")


def check_drivers(module, names):
    drivers = {}
    for cell_name, cell in module["cells"].items():
        for pin, direction in cell["port_directions"].items():
            if direction != "input":
                for bit in cell["connections"][pin]:
                    if bit in drivers:
                        fail(f"net {names.get(bit, bit)} has two drivers")
                    drivers[bit] = (cell_name, cell, pin)

    inputs = {bit for info in module["ports"].values() if info["direction"] == "input"
              for bit in info["bits"]}
    for cell_name, cell in module["cells"].items():
        for pin, direction in cell["port_directions"].items():
            if direction == "input":
                for bit in cell["connections"][pin]:
                    if not isinstance(bit, int):
                        fail(f"input {pin} of {cell_name} is tied to constant {bit!r}")
                    if bit not in drivers and bit not in inputs:
                        fail(f"input {pin} of {cell_name} is undriven")

    bit_of = {name: bit for bit, name in names.items()}
    for output in REGISTERED_OUTPUTS:
        bit = bit_of[output]
        path = [output]
        for _ in range(8):
            if bit not in drivers:
                fail(f"{output} has no driver")
            cell_name, cell, pin = drivers[bit]
            path.append(f"{cell_name}.{pin}")
            if FLIP_FLOP.match(cell["type"]) and pin == "Q":
                break
            if not DRIVER.match(cell["type"]):
                fail(f"{output} is not driven straight from a flip-flop: {' <- '.join(path)} ({cell['type']})")
            bit = cell["connections"]["A"][0]
        else:
            fail(f"{output} passes through too many drivers")


def natural_key(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def cell_lines(module, names, kit_ports, directions=None):
    """Instance lines of the logic cells, and the nodes of outputs left open.

    The pins' directions come from the cells' own modules where the netlist carries them, since
    an instance lists only the pins it connects."""
    lines = []
    open_nodes = set()
    for cell_name, cell in sorted(module["cells"].items(), key=lambda item: natural_key(item[0])):
        kind = cell["type"]
        if kind not in kit_ports:
            fail(f"cell {cell_name} has type {kind}, which is not a kit subcircuit")

        connections = cell["connections"]
        unknown = set(connections) - set(kit_ports[kind])
        if unknown:
            fail(f"cell {cell_name} ({kind}) has pins {sorted(unknown)} the kit subcircuit lacks")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                # An output left open keeps a node of its own, an input may not float.
                if (directions or {}).get(kind, {}).get(pin) == "output":
                    nodes.append(f"{spice_name(cell_name)}_{pin}_open")
                    open_nodes.add(nodes[-1])
                    continue
                fail(f"pin {pin} of {cell_name} ({kind}) is unconnected")
            bits = connections[pin]
            if len(bits) != 1 or not isinstance(bits[0], int):
                fail(f"pin {pin} of {cell_name} ({kind}) is connected to {bits}")
            nodes.append(names[bits[0]])
        lines.append(wrap(f"X{spice_name(cell_name)} " + " ".join(nodes) + f" {kind}"))
    if not lines:
        fail("the module has no logic cells")
    return lines, open_nodes


def net_keys(module, names):
    """Each net's name as a timer gives it (a port bit as A[2]), to its SPICE node."""
    keys = {}
    for netname, info in module["netnames"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit in names:
                keys[netname if len(bits) == 1 else f"{netname}[{index}]"] = names[bit]
    return keys


def read_wiring(text, keys):
    """Lines of a net name and its wire capacitance in fF, as SPICE node to fF."""
    wiring = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            fail(f"wiring line {number} is not a net and a capacitance: {line!r}")
        name = words[0].replace("\\", "")
        try:
            femtofarads = float(words[1])
        except ValueError:
            fail(f"wiring line {number}: {words[1]!r} is not a number")
        if not math.isfinite(femtofarads) or femtofarads < 0:
            fail(f"wiring line {number}: {words[1]} fF")
        if name not in keys:
            fail(f"wiring line {number}: net {name} is not in the netlist")
        node = keys[name]
        if node in wiring:
            fail(f"wiring line {number}: net {name} is given twice")
        wiring[node] = femtofarads
    if not wiring:
        fail("the wiring file lists no nets")
    return wiring


def wiring_lines(body, open_nodes, wiring):
    """A capacitor to VSS on every net of the cells, which must all be in the wiring."""
    used = []
    for line in body:
        for node in line.replace("\n+", " ").split()[1:-1]:
            if node not in SUPPLY_PINS.values() and node not in open_nodes and node not in used:
                used.append(node)
    missing = [node for node in used if node not in wiring]
    if missing:
        fail(f"no wiring for {len(missing)} nets, {', '.join(missing[:5])} among them")
    return [f"Cwire_{node} {node} VSS {wiring[node]:.4f}f" for node in used]


def wrap(line, width=100):
    words = line.split()
    out = [words[0]]
    for word in words[1:]:
        if len(out[-1]) + len(word) + 1 > width:
            out.append("+ " + word)
        else:
            out[-1] += " " + word
    return "\n".join(out)


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="Yosys JSON netlist of pt_seq")
    parser.add_argument("spice", help="SPICE file to write")
    parser.add_argument("--wiring", help="each net's wire capacitance in fF, one net a line")
    parser.add_argument("--kit-spice", default=os.path.join(
        pdk_root, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    args = parser.parse_args()

    with open(args.json) as handle:
        design = json.load(handle)
    modules = design.get("modules", {})
    cells = {name for name, info in modules.items() if info.get("attributes", {}).get("blackbox")}
    if sorted(set(modules) - cells) != ["pt_seq"]:
        fail(f"expected the module pt_seq and kit cells, found {sorted(set(modules) - cells)}")
    module = modules["pt_seq"]
    directions = {name: {pin: port["direction"] for pin, port in modules[name]["ports"].items()}
                  for name in cells}

    kit_ports = read_kit_ports(args.kit_spice)
    names = name_nets(module)
    check_ports(module, names)
    check_drivers(module, names)
    body, open_nodes = cell_lines(module, names, kit_ports, directions)

    title = "* pt_seq in sky130_fd_sc_hd cells, written by scripts/netlist_seq.py"
    wires = []
    if args.wiring:
        try:
            with open(args.wiring) as handle:
                wiring = read_wiring(handle.read(), net_keys(module, names))
        except OSError as error:
            fail(f"cannot read the wiring: {error}")
        wires = ["", "* wiring, lumped to VSS", *wiring_lines(body, open_nodes, wiring)]
        title += f" with the wiring of {os.path.basename(args.wiring)}"

    text = [title, "", wrap(".subckt pt_seq " + " ".join(SUBCKT_PORTS)), *body, *wires, ".ends pt_seq", ""]
    with open(args.spice, "w") as handle:
        handle.write("\n".join(text))
    print(f"netlist_seq: {len(body)} cells and {len(wires) - 2 if wires else 0} wiring capacitors "
          f"written to {args.spice}")


if __name__ == "__main__":
    main()
