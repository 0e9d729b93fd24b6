from pathlib import Path

import pytest

from pipit_tag import stability

CORNER_HEADER = """* ss sample 70001
.param MC_MM_SWITCH=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.option seed=70001 reltol=1e-4
.temp -40
.param vdd=1.62
"""


def test_typical_header_keeps_the_seed_only():
    header = stability.typical_header(CORNER_HEADER)
    assert " tt_mm\n" in header
    assert ".option seed=70001 reltol=1e-4" in header
    assert ".temp 27" in header and ".param vdd=1.8" in header
    assert "parameters_fet_ss" not in header and "-40" not in header and "1.62" not in header


def test_typical_header_needs_a_seed_and_mismatch():
    with pytest.raises(ValueError, match="seed"):
        stability.typical_header(CORNER_HEADER.replace("seed=70001 ", ""))
    with pytest.raises(ValueError, match="mismatch"):
        stability.typical_header(CORNER_HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))


def one_word(plus, minus):
    return [[plus, minus]] + [[[0] * 16, [0] * 16] for _ in range(15)]


def test_flips_count_value_and_mask():
    enrolled = one_word([1, 1, 0, 0] + [0] * 12, [1, 0, 0, 1] + [0] * 12)
    # Bit 0 stays a stable one, bit 2 becomes masked, and bits 4 and 5 read ones.
    field = one_word([1, 0, 0, 1, 1, 1] + [0] * 10, [1, 1, 1, 0, 1, 1] + [0] * 10)
    count, stable = stability.flips(enrolled, field)
    assert stable == 14 + 15 * 16
    assert count == 3


def test_flips_ignore_masked_enrollment_in_both_orders():
    masked = one_word([1] + [0] * 15, [0] + [0] * 15)
    stable_one = one_word([1] + [0] * 15, [1] + [0] * 15)
    assert stability.flips(masked, stable_one) == (0, 255)
    assert stability.flips(stable_one, masked) == (1, 256)


def test_flips_need_whole_passes():
    with pytest.raises(ValueError):
        stability.flips(one_word([0] * 16, [0] * 16)[:15], one_word([0] * 16, [0] * 16))


def test_schedule_reads_each_word_at_its_step():
    signals = stability.schedule(3)
    assert signals["step0"][0][1] == "0" and signals["step1"][0][1] == "{vdd}"
    assert [level for time, level in signals["a3"][1:]] == ["0"] * 8 + ["{vdd}"] * 8
    rises = [time for time, level in signals["sae"] if level == "{vdd}"]
    assert len(rises) == 32
    assert rises[0] == pytest.approx(stability.fire_time(0, 0)) and rises[1] == pytest.approx(stability.fire_time(0, 1))
    assert stability.decision_time(0, 1) < stability.word_start(1)


def test_undecided_reads_in_both_orders():
    undecided = one_word([None] + [0] * 15, [None] + [0] * 15)
    stable_zero = one_word([0] * 16, [0] * 16)
    # Undecided at enrollment is not enrolled; undecided in the field is a flip.
    assert stability.flips(undecided, stable_zero) == (0, 255)
    assert stability.flips(stable_zero, undecided) == (1, 256)


def flat_core(skip=None, extra=None, swapped=False):
    """A flat core in the extractor's style, with each probe cell's two devices under made-up numbers."""
    lines = [".subckt pt_core GP0 GN0 PREB SAE VSS"]
    for index, (row, column) in enumerate(stability.PROBE_CELLS):
        for side, number in (("n", 100 + index), ("p", 200 + index)):
            if (row, column, side) == skip:
                continue
            ends = [f"cs{column}", f"bl{column}{side}"] if swapped else [f"bl{column}{side}", f"cs{column}"]
            lines.append(f"X{number} {ends[0]} G{side.upper()}{row} {ends[1]} VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
            # the same column's cell one row down, and the row's cell one column over
            lines.append(f"X{number + 50} bl{column}{side} G{side.upper()}{row + 1} cs{column} VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
            lines.append(f"X{number + 70} bl{column + 1}{side} G{side.upper()}{row} cs{column + 1} VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15")
    if extra:
        lines.append(extra)
    return "\n".join(lines + ["Cw0 bl0p VSS 1e-15", ".ends"]) + "\n"


def test_probe_devices_by_hierarchy_in_the_schematic():
    text = (Path(__file__).resolve().parent.parent / "design/pt_core.spice").read_text()
    assert stability.probe_devices(text)[1] == ("xr5.xc9.xmn", "xr5.xc9.xmp")


def test_probe_devices_by_their_nets_in_the_extracted_core():
    assert stability.probe_devices(flat_core()) == [("x100", "x200"), ("x101", "x201"), ("x102", "x202")]
    assert stability.probe_devices(flat_core(swapped=True))[2] == ("x102", "x202")


def test_probe_devices_fail_when_missing_or_twice():
    with pytest.raises(ValueError, match="bl9p"):
        stability.probe_devices(flat_core(skip=(5, 9, "p")))
    with pytest.raises(ValueError, match="2 devices"):
        stability.probe_devices(flat_core(extra="X999 cs0 GN0 bl0n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"))
