import copy
import importlib.util
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "seq_logs"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


seq = load("seq_runner", ROOT / "benches" / "seq.py")
thresholds = load("seq_thresholds", ROOT / "benches" / "seq" / "thresholds.py")
netlist_seq = load("netlist_seq", ROOT / "scripts" / "netlist_seq.py")


def case(name):
    return (CASES / name).read_text()


# Output of one run

def test_passing_bench():
    result = seq.parse(case("bench_pass.log"), seq.BENCH)
    assert result.counts == {"checks": 1234, "failures": 0}
    assert result.records == []


def test_failures_are_counted():
    result = seq.parse(case("bench_failures.log"), seq.BENCH)
    assert result.counts == {"checks": 900, "failures": 3}
    assert len(result.records) == 3 and result.records[2].startswith("FAIL 49.5 ns")


def test_unknown_outputs_are_counted():
    result = seq.parse(case("reset_unknown.log"), seq.RESET)
    assert result.counts == {"samples": 102, "unknown_outputs": 2}
    assert seq.parse(case("reset_pass.log"), seq.RESET).counts["unknown_outputs"] == 0


@pytest.mark.parametrize("name, message", [
    ("bench_no_end.log", "no end marker"),
    ("bench_timeout.log", "unexpected line 2"),
    ("bench_garbled.log", "unexpected line 2"),
    ("bench_miscount.log", "2 FAIL lines, but failures = 1"),
    ("bench_after_end.log", "after the end marker"),
    ("bench_warning.log", "unexpected line 1"),
    ("bench_no_checks.log", "nothing was tested"),
])
def test_bad_bench_output_fails(name, message):
    with pytest.raises(seq.BenchError, match=message):
        seq.parse(case(name), seq.BENCH)


@pytest.mark.parametrize("line", ["failures = ", "failures = -1", "failures = 1.5", "failures=0",
                                  "failures = 01", "failure = 0", "failures = 0 "])
def test_garbled_count_lines_fail(line):
    with pytest.raises(seq.BenchError):
        seq.parse(f"checks = 10\n{line}\nEND seq_bench\n", seq.BENCH)


def test_missing_or_repeated_counts_fail():
    with pytest.raises(seq.BenchError, match="no failures line"):
        seq.parse("checks = 10\nEND seq_bench\n", seq.BENCH)
    with pytest.raises(seq.BenchError, match="printed twice"):
        seq.parse("checks = 10\nfailures = 0\nfailures = 0\nEND seq_bench\n", seq.BENCH)


def test_outputs_of_the_other_run_fail():
    with pytest.raises(seq.BenchError):
        seq.parse(case("reset_unknown.log"), seq.BENCH)
    with pytest.raises(seq.BenchError):
        seq.parse(case("bench_failures.log"), seq.RESET)


def test_empty_output_fails():
    with pytest.raises(seq.BenchError, match="no end marker"):
        seq.parse("", seq.BENCH)


# Figures over the netlist and RTL runs

def bench_result(checks, failures):
    return seq.Result({"checks": checks, "failures": failures}, ["FAIL"] * failures)


def reset_result(unknown):
    return seq.Result({"samples": 102, "unknown_outputs": unknown}, ["UNKNOWN"] * unknown)


def test_figures_add_both_designs_in_either_order():
    for first, second in ((2, 5), (5, 2)):
        values = seq.figures([bench_result(100, first), bench_result(90, second)],
                             [reset_result(second), reset_result(first)])
        assert values == {"checks": 190, "failures": 7, "unknown_outputs": 7}


def test_one_failing_design_is_enough():
    values = seq.figures([bench_result(100, 0), bench_result(100, 1)], [reset_result(0), reset_result(0)])
    assert values["failures"] == 1 and values["unknown_outputs"] == 0


# Inputs and tools

def test_stale_or_missing_netlist_fails(tmp_path):
    netlist = tmp_path / "pt_seq.v"
    source = tmp_path / "pt_seq.sv"
    source.write_text("module pt_seq; endmodule\n")
    with pytest.raises(seq.BenchError, match="missing"):
        seq.check_netlist(netlist, [source])
    netlist.write_text("module pt_seq; endmodule\n")
    os.utime(source, (2000, 2000))
    os.utime(netlist, (1000, 1000))
    with pytest.raises(seq.BenchError, match="older than"):
        seq.check_netlist(netlist, [source])
    os.utime(netlist, (3000, 3000))
    seq.check_netlist(netlist, [source])


def test_failing_tool_fails(tmp_path):
    log = tmp_path / "step.log"
    with pytest.raises(seq.BenchError, match="exited with 3"):
        seq.run_step([sys.executable, "-c", "print('syntax error'); raise SystemExit(3)"], log)
    assert "syntax error" in log.read_text()


def test_missing_simulator_exits_non_zero(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        seq.main()
    assert stop.value.code not in (0, None)
    assert "iverilog" in str(stop.value.code)


def test_missing_kit_models_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(seq.BenchError, match="kit model"):
        seq.kit_models()


# Cell pattern

def test_pattern_is_its_generator_output():
    assert (ROOT / "benches" / "seq" / "thresholds.hex").read_text() == thresholds.text(thresholds.thresholds())


def test_pattern_reaches_every_outcome_in_every_column():
    values = thresholds.thresholds()
    assert len(values) == 256
    for step in range(1, 5):
        split = thresholds.STEP_MV * step
        for column in range(16):
            cells = values[column::16]
            assert any(value > split for value in cells)
            assert any(value <= -split for value in cells)
            assert any(-split < value <= split for value in cells)
    # on each read threshold and just above it, both signs
    for edge in thresholds.EDGES:
        assert edge in values and edge + 1 in values


# SPICE netlist of the synthesised design

@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    """rtl/synth.tcl on the project's RTL into a folder of the test's own, as its JSON netlist."""
    out = tmp_path_factory.mktemp("rtl")
    environment = dict(os.environ, SEQ_OUT=str(out), TMPDIR="/tmp", TERM="xterm")
    result = subprocess.run(["yosys", "-q", "-c", "rtl/synth.tcl"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return out / "pt_seq.json"


def module_of(path):
    return json.loads(path.read_text())["modules"]["pt_seq"]


def output_bit(module, cell_name, pin):
    return module["cells"][cell_name]["connections"][pin][0]


def test_netlist_of_the_rtl_is_written(synthesised, tmp_path):
    spice = tmp_path / "pt_seq.spice"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "netlist_seq.py"), str(synthesised), str(spice)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    text = spice.read_text()
    assert ".subckt pt_seq CLK RSTN REQ" in text and text.rstrip().endswith(".ends pt_seq")
    preb = [line for line in text.splitlines() if line.startswith("Xpreb_driver ")]
    assert len(preb) == 1 and preb[0].split()[-1] == "sky130_fd_sc_hd__clkinv_4"


def test_analog_lines_come_from_flip_flops_through_buffers_or_inverters(synthesised):
    module = module_of(synthesised)
    netlist_seq.check_drivers(module, netlist_seq.name_nets(module))


def test_an_analog_line_behind_a_gate_fails(synthesised):
    module = copy.deepcopy(module_of(synthesised))
    module["cells"]["pol_driver"]["connections"]["A"] = [output_bit(module, "code_gate", "X")]
    with pytest.raises(SystemExit, match="POL is not driven straight from a flip-flop"):
        netlist_seq.check_drivers(module, netlist_seq.name_nets(module))


def test_a_line_fed_back_through_its_driver_fails(synthesised):
    module = copy.deepcopy(module_of(synthesised))
    module["cells"]["sae_driver"]["connections"]["A"] = [output_bit(module, "sae_driver", "X")]
    with pytest.raises(SystemExit, match="SAE passes through too many drivers"):
        netlist_seq.check_drivers(module, netlist_seq.name_nets(module))


def test_an_undriven_input_fails(synthesised):
    module = copy.deepcopy(module_of(synthesised))
    del module["cells"]["capture_gate"]
    with pytest.raises(SystemExit, match="undriven"):
        netlist_seq.check_drivers(module, netlist_seq.name_nets(module))


# The placed block's netlist and wiring

def small_module():
    """Two registers behind a clock buffer whose spare output is open, on a two-bit port."""
    return {
        "ports": {"CLK": {"direction": "input", "bits": [2]}, "D": {"direction": "input", "bits": [3, 4]}},
        "netnames": {"CLK": {"bits": [2]}, "D": {"bits": [3, 4]}, "clknet": {"bits": [5]},
                     "agree[15]": {"bits": [6]}},
        "cells": {
            "clkbuf_0": {"type": "sky130_fd_sc_hd__clkbuf_1", "port_directions": {"A": "input", "X": "output"},
                         "connections": {"A": [2], "X": [5]}},
            "clkload0": {"type": "sky130_fd_sc_hd__clkbuf_1", "port_directions": {"A": "input"},
                         "connections": {"A": [5]}},
            "reg": {"type": "sky130_fd_sc_hd__dfxtp_1",
                    "port_directions": {"CLK": "input", "D": "input", "Q": "output"},
                    "connections": {"CLK": [5], "D": [3], "Q": [6]}},
        },
    }


KIT_PORTS = {"sky130_fd_sc_hd__clkbuf_1": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
             "sky130_fd_sc_hd__dfxtp_1": ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]}
DIRECTIONS = {"sky130_fd_sc_hd__clkbuf_1": {"A": "input", "X": "output"},
              "sky130_fd_sc_hd__dfxtp_1": {"CLK": "input", "D": "input", "Q": "output"}}


def small_netlist():
    module = small_module()
    names = {2: "CLK", 3: "D0", 4: "D1", 5: "clknet", 6: "agree_15_"}
    return module, names


def test_open_output_keeps_a_node_of_its_own():
    module, names = small_netlist()
    lines, open_nodes = netlist_seq.cell_lines(module, names, KIT_PORTS, DIRECTIONS)
    load = [line for line in lines if line.startswith("Xclkload0 ")]
    assert load == ["Xclkload0 clknet VSS VSS VDD VDDV clkload0_X_open sky130_fd_sc_hd__clkbuf_1"]
    assert open_nodes == {"clkload0_X_open"}


def test_open_input_fails():
    module, names = small_netlist()
    del module["cells"]["reg"]["connections"]["D"]
    with pytest.raises(SystemExit, match="pin D of reg"):
        netlist_seq.cell_lines(module, names, KIT_PORTS, DIRECTIONS)


def test_timer_names_reach_their_nodes():
    module, names = small_netlist()
    keys = netlist_seq.net_keys(module, names)
    assert keys == {"CLK": "CLK", "D[0]": "D0", "D[1]": "D1", "clknet": "clknet", "agree[15]": "agree_15_"}


def test_wiring_lands_on_its_own_net_in_femtofarads():
    module, names = small_netlist()
    keys = netlist_seq.net_keys(module, names)
    wiring = netlist_seq.read_wiring("CLK 13.1446\nD[0] 0.5\nD[1] 2.25\nclknet 4.0\nagree\\[15\\] 1.0\n", keys)
    assert wiring == {"CLK": 13.1446, "D0": 0.5, "D1": 2.25, "clknet": 4.0, "agree_15_": 1.0}
    lines, open_nodes = netlist_seq.cell_lines(module, names, KIT_PORTS, DIRECTIONS)
    capacitors = netlist_seq.wiring_lines(lines, open_nodes, wiring)
    assert "Cwire_CLK CLK VSS 13.1446f" in capacitors
    assert "Cwire_D0 D0 VSS 0.5000f" in capacitors
    assert "Cwire_agree_15_ agree_15_ VSS 1.0000f" in capacitors
    # D1 reaches no cell, and the open output has no wiring to carry
    assert len(capacitors) == 4 and not any("D1" in line or "_open" in line for line in capacitors)


@pytest.mark.parametrize("text, message", [
    ("CLK 13.1\nCLK 2.0\n", "given twice"),
    ("CLK 13.1\nSA[3] 2.0\n", "not in the netlist"),
    ("CLK thirteen\n", "not a number"),
    ("CLK -1.0\n", "fF"),
    ("CLK nan\n", "fF"),
    ("CLK 13.1 fF\n", "not a net and a capacitance"),
    ("\n\n", "lists no nets"),
])
def test_garbled_wiring_fails(text, message):
    module, names = small_netlist()
    with pytest.raises(SystemExit, match=message):
        netlist_seq.read_wiring(text, netlist_seq.net_keys(module, names))


def test_a_net_without_wiring_fails():
    module, names = small_netlist()
    lines, open_nodes = netlist_seq.cell_lines(module, names, KIT_PORTS, DIRECTIONS)
    with pytest.raises(SystemExit, match="no wiring for 1 nets, agree_15_"):
        netlist_seq.wiring_lines(lines, open_nodes, {"CLK": 1.0, "D0": 1.0, "clknet": 1.0})


def test_every_kit_cell_of_the_block_is_simulated_from_its_layout():
    """Each kit cell that the macro's pt_seq instantiates is listed with its extracted layout."""
    netlist = ROOT / "build" / "rtl" / "pt_seq.spice"
    assert netlist.is_file(), "build/rtl/pt_seq.spice is missing (make netlist)"
    used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", netlist.read_text()))
    assert len(used) > 5
    configuration = tomllib.loads((ROOT / "signoff" / "pipit_tag.toml").read_text())
    extracted = {cell["name"] for cell in configuration["cell"] if cell.get("parasitics") == "c"}
    assert used <= extracted, f"simulated from the kit's plain netlists: {sorted(used - extracted)}"
