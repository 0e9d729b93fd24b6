#!/usr/bin/env python3
"""pt_seq through the stock OpenROAD flow at 400 MHz, then the routed block's slack at the slow and fast corners."""

import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "rtl" / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "rtl" / "flow" / "slack.tcl"
SDC = ROOT / "rtl" / "flow" / "pt_seq.sdc"
CORNERS = ("slow", "fast")
THREADS = 2
FLOW_TIMEOUT_S = 20 * 60
SLACK_TIMEOUT_S = 5 * 60
TOOLS = ("make", "yosys", "openroad", "sta")

# Flow variables read back from make, so the slack runs take the flow's own files
FLOW_VARIABLES = ("CORNERS", "SLOW_LIB_FILES", "FAST_LIB_FILES", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")


class FlowError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def make_variables(text):
    """NAME: value lines from the flow's print- targets."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in FLOW_VARIABLES:
            found[name.strip()] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not found.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    if found["CORNERS"].split() != list(CORNERS):
        raise FlowError(f"the flow's CORNERS are {found['CORNERS']!r}, not {' '.join(CORNERS)!r}")
    return found


def drc_violations(report, log):
    """Violations in the detailed router's report, which must agree with the last count in its log."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.M)
    if not counts:
        raise FlowError("the detailed router's log holds no violation count")
    if not re.fullmatch(r"\d+", counts[-1]):
        raise FlowError(f"the detailed router's last violation count {counts[-1]!r} is garbled")
    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if listed != int(counts[-1]):
        raise FlowError(f"the DRC report lists {listed} violations and the router's log counts {counts[-1]}")
    return listed


def antenna_violations(log):
    """Nets and pins over the antenna rule in the last check of the routed block."""
    found = {}
    for kind, code in (("net", "0002"), ("pin", "0001")):
        counts = re.findall(rf"\[INFO ANT-{code}\] Found (\S+) {kind} violations\.", log)
        if not counts:
            raise FlowError(f"the routing log holds no antenna check ({kind} violations)")
        if not re.fullmatch(r"\d+", counts[-1]):
            raise FlowError(f"the antenna check's {kind} count {counts[-1]!r} is garbled")
        found[kind] = int(counts[-1])
    if found["pin"] < found["net"]:
        raise FlowError(f"the antenna check counts {found['net']} nets but only {found['pin']} pins")
    return found["net"], found["pin"]


def metric(metrics, name):
    if name not in metrics:
        raise FlowError(f"the flow's metrics hold no {name}")
    return _number(str(metrics[name]), name)


def netlist_cells(verilog):
    """Standard cells in the final netlist, which leaves out taps and fill."""
    cells = re.findall(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(", verilog, re.M)
    if not cells:
        raise FlowError("the final netlist holds no sky130_fd_sc_hd cell")
    return len(cells)


def slack_figures(text, corner):
    """Setup and hold slack and the limit violations that slack.tcl printed for one corner."""
    if not re.search(rf"^slack: corner {corner}$", text, re.M):
        raise FlowError(f"the slack run does not name the {corner} corner")
    if not re.search(r"^slack: done$", text, re.M):
        raise FlowError(f"the {corner} slack run stopped early")

    section = re.search(r"^slack: check_setup begin$(.*?)^slack: check_setup end$", text, re.M | re.S)
    if not section:
        raise FlowError(f"the {corner} slack run has no check_setup section")
    if section[1].strip():
        raise FlowError(f"check_setup at {corner}: {section[1].strip().splitlines()[0]}")

    # CTS dummy loads drive nothing, so they alone may lack parasitics
    unannotated = re.search(r"^Found (\d+) unannotated drivers\.$\n((?:^ \S+$\n?)*)", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.$", text, re.M)
    if not unannotated or not partial:
        raise FlowError(f"the {corner} slack run has no parasitics annotation report")
    pins = unannotated[2].split()
    if len(pins) != int(unannotated[1]):
        raise FlowError(f"the {corner} annotation report counts {unannotated[1]} drivers and lists {len(pins)}")
    bare = [pin for pin in pins if not pin.startswith("clkload")]
    if bare or int(partial[1]):
        raise FlowError(f"drivers without parasitics at {corner}: {bare or partial[1]}")

    figures = {}
    for name, pattern in (("setup", r"^worst slack max (\S+)$"), ("hold", r"^worst slack min (\S+)$"),
                          ("slew", r"^slack: max_slew_violations (\S+)$"),
                          ("capacitance", r"^slack: max_capacitance_violations (\S+)$")):
        values = re.findall(pattern, text, re.M)
        if len(values) != 1:
            raise FlowError(f"the {corner} slack run printed {len(values)} {name} lines")
        figures[name] = _number(values[0], f"{corner} {name}")
    return figures


def worst(*slacks):
    return min(slacks)


def _run(command, log, timeout, **options):
    """One tool run in its own process group, so that a time-out stops its children too."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True, **options)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} ran over {timeout} s (log {log})") from None
    if status:
        raise FlowError(f"{command[0]} failed with status {status} (log {log})")
    return Path(log).read_text()


def _file(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no {what} at {path}")
    return path


def _read(path, what):
    return _file(path, what).read_text()


def _written_into(folder, since):
    found = []
    for directory, _, names in os.walk(folder):
        found += [os.path.join(directory, name) for name in names
                  if os.lstat(os.path.join(directory, name)).st_mtime > since]
    return found


def run(out):
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise FlowError(f"{', '.join(missing)} not found on PATH")
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no stock flow at {flow_home}")

    # A stale run would let make skip its steps
    work = out / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    environment = dict(os.environ, FLOW_HOME=str(flow_home), WORK_HOME=str(work), NUM_CORES=str(THREADS),
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                       OPENROAD_EXE=shutil.which("openroad"), YOSYS_EXE=shutil.which("yosys"))
    make = ["make", "--no-print-directory", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_CONFIG}"]
    started = time.time()
    found = make_variables(_run(make + ["-s"] + [f"print-{name}" for name in FLOW_VARIABLES],
                                out / "flow_variables.log", 60, cwd=work, env=environment))
    _run(make + [f"{found['LOG_DIR']}/6_report.log"], out / "flow.log", FLOW_TIMEOUT_S, cwd=work, env=environment)
    stray = _written_into(flow_home, started - 1)
    if stray:
        raise FlowError(f"the flow wrote into {flow_home}: {stray[0]}")

    # Routing and antenna counts
    # The flow stops by itself on unrouted nets and on a placement it cannot legalise.
    results, reports, logs = Path(found["RESULTS_DIR"]), Path(found["REPORTS_DIR"]), Path(found["LOG_DIR"])
    route_log = _read(logs / "5_2_route.log", "detailed routing log")
    drc = drc_violations(_read(reports / "5_route_drc.rpt", "DRC report of the detailed router"), route_log)
    _read(reports / "drt_antennas.log", "antenna report")
    antenna_nets, antenna_pins = antenna_violations(route_log)
    try:
        route_metrics = json.loads(_read(logs / "5_2_route.json", "routing metrics"))
        final_metrics = json.loads(_read(logs / "6_report.json", "final metrics"))
    except json.JSONDecodeError as error:
        raise FlowError(f"the flow's metrics are garbled: {error}") from None
    if metric(route_metrics, "detailedroute__route__drc_errors") != drc:
        raise FlowError("the routing metrics disagree with the DRC report")
    if metric(route_metrics, "detailedroute__antenna__violating__nets") != antenna_nets:
        raise FlowError("the routing metrics disagree with the antenna check")

    slacks = {}
    for corner in CORNERS:
        environment_sta = dict(os.environ, SLACK_CORNER=corner, SLACK_LIB=found[f"{corner.upper()}_LIB_FILES"],
                               SLACK_NETLIST=str(_file(results / "6_final.v", "final netlist")),
                               SLACK_SPEF=str(_file(results / "6_final.spef", "parasitics of the routed block")),
                               SLACK_SDC=str(SDC),
                               SLACK_REPORT=str(out / f"paths_{corner}.rpt"))
        text = _run(["sta", "-no_init", "-no_splash", "-exit", str(SLACK_SCRIPT)], out / f"slack_{corner}.log",
                    SLACK_TIMEOUT_S, cwd=out, env=environment_sta)
        slacks[corner] = slack_figures(text, corner)

    figures = {"violations": drc + antenna_nets}
    for corner in CORNERS:
        figures[f"{corner}_slack_ns"] = worst(slacks[corner]["setup"], slacks[corner]["hold"])
    figures["drc_violations"] = drc
    figures["antenna_violations"] = antenna_nets
    figures["antenna_pins"] = antenna_pins
    for corner in CORNERS:
        figures[f"{corner}_setup_slack_ns"] = slacks[corner]["setup"]
        figures[f"{corner}_hold_slack_ns"] = slacks[corner]["hold"]
        figures[f"{corner}_max_slew_violations"] = slacks[corner]["slew"]
        figures[f"{corner}_max_capacitance_violations"] = slacks[corner]["capacitance"]
    figures["cells"] = netlist_cells(_read(results / "6_final.v", "final netlist"))
    figures["area_um2"] = metric(final_metrics, "finish__design__instance__area__stdcell")
    figures["die_area_um2"] = metric(final_metrics, "finish__design__die__area")
    return figures


def main():
    out = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        figures = run(out.resolve())
    except FlowError as error:
        sys.exit(f"flow: {error}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)

    print("flow: both slack runs read the flow's one RCX extraction (6_final.spef) at nominal wiring")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) and "slack" in name else f"{name} = {value:g}")
    print(f"wall_s = {time.time() - started:.0f}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime:.0f}")


if __name__ == "__main__":
    main()
