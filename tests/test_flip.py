import re
from pathlib import Path

import pytest

from pipit_tag import flip

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

# the two cases of the hand-written outputs
TWO = (flip.Case(2, 1, 5, 0.0), flip.Case(3, -1, 0, 0.08))

INCLUDE = """\
* drawn wiring from the extracted core, and the cases' mean shifts
.param c0_ground_p = 20.0000f
.param c0_ground_n = 21.0000f
.param c0_preb_p = 1.0000f
.param c0_preb_n = 1.5000f
.param c0_pair = 4.0000f
.param c0_source = 28.0000f
.param c15_ground_p = 22.5000f
.param c15_ground_n = 23.0000f
.param c15_preb_p = 0.0000f
.param c15_preb_n = 2.0000f
.param c15_pair = 0.0000f
.param c15_source = 30.0000f
.param row0_ground_p = 20.0000f
.param row0_ground_n = 19.0000f
.param row0_pair = 26.0000f
.param row5_ground_p = 24.0000f
.param row5_ground_n = 18.0000f
.param row5_pair = 27.0000f
.param row10_ground_p = 22.0000f
.param row10_ground_n = 17.0000f
.param row10_pair = 28.0000f
.param row15_ground_p = 23.0000f
.param row15_ground_n = 16.0000f
.param row15_pair = 29.0000f
.param shift_mn80 = -0.08
.param shift_m0 = 0
.param shift_mp80 = 0.08
"""


def output(name="flip_sweep.log"):
    return (CASES / name).read_text()


def test_case_names_encode_the_case():
    assert [case.name for case in TWO] == ["s2_plus_c5_m0", "s3_minus_c0_mp80"]
    assert flip.Case(1, 1, 0, -0.08).name == "s1_plus_c0_mn80"
    assert len(flip.CASES) == 32 and len({case.name for case in flip.CASES}) == 32


def test_reads_known_values():
    plus, minus = flip.records(output(), TWO)
    assert plus.case == TWO[0] and minus.case == TWO[1]
    assert plus.flip == pytest.approx(-0.03545) and plus.split == pytest.approx(0.03701)
    assert plus.common_mode == pytest.approx(1.579) and plus.width == pytest.approx(0.3e-3)
    assert (plus.ones, plus.zeros) == (4, 2)
    # the minus read flips on the other side of zero, with the row split reversed
    assert minus.flip == pytest.approx(0.05235) and minus.split == pytest.approx(-0.05572)
    assert minus.common_mode == pytest.approx(1.749)
    assert (minus.ones, minus.zeros) == (5, 1)


def test_missing_case_fails():
    with pytest.raises(ValueError, match="s3_minus_c0_mp80: no cm"):
        flip.records(output("flip_missing.log"), TWO)
    with pytest.raises(ValueError, match="s1_plus_c0_mn80"):
        flip.records(output())


def test_garbled_number_fails():
    with pytest.raises(ValueError, match="flip_s3_minus_c0_mp80 = '5.23-5000e-02' is not a number"):
        flip.records(output("flip_garbled.log"), TWO)
    with pytest.raises(ValueError, match="not a finite number"):
        flip.records(output().replace("cm_s2_plus_c5_m0 = 1.579000e+00", "cm_s2_plus_c5_m0 = nan"), TWO)


def test_lost_bracket_fails():
    with pytest.raises(ValueError, match="s2_plus_c5_m0: every decision was 0.*lost its bracket"):
        flip.records(output("flip_bracket.log"), TWO)


def test_unfinished_search_fails():
    text = output().replace("zeros_s3_minus_c0_mp80 = 1.000000e+00", "zeros_s3_minus_c0_mp80 = 0.000000e+00")
    text = text.replace("ones_s3_minus_c0_mp80 = 5.000000e+00", "ones_s3_minus_c0_mp80 = 4.000000e+00")
    with pytest.raises(ValueError, match="4 of 6 decisions"):
        flip.records(text, TWO)
    with pytest.raises(ValueError, match="step count"):
        flip.records(output().replace("steps = 6.000000e+00", ""), TWO)


def test_another_definition_fails():
    # a swapped polarity, another step and another mean shift are each refused
    for printed, wrong in (("polarity_s2_plus_c5_m0 = 1.000000e+00", "polarity_s2_plus_c5_m0 = -1.00000e+00"),
                           ("step_s3_minus_c0_mp80 = 3.000000e+00", "step_s3_minus_c0_mp80 = 4.000000e+00"),
                           ("mean_s3_minus_c0_mp80 = 8.000000e-02", "mean_s3_minus_c0_mp80 = -8.00000e-02")):
        with pytest.raises(ValueError, match="not the table's"):
            flip.records(output().replace(printed, wrong), TWO)


def test_coarse_or_stray_search_fails():
    with pytest.raises(ValueError, match="0.6 mV wide"):
        flip.records(output().replace("width_s2_plus_c5_m0 = 3.000000e-04", "width_s2_plus_c5_m0 = 6.000000e-04"), TWO)
    with pytest.raises(ValueError, match="dVT reads"):
        flip.records(output().replace("dvt_s2_plus_c5_m0 = -3.53000e-02", "dvt_s2_plus_c5_m0 = -3.50000e-02"), TWO)
    with pytest.raises(ValueError, match="m = 1, not 12"):
        flip.records(output().replace("idle_s2_plus_c5_m0 = 1.200000e+01", "idle_s2_plus_c5_m0 = 1.000000e+00"), TWO)


def test_include_for_a_known_wiring():
    assert flip.parameters((CASES / "flip_core.spice").read_text()) == INCLUDE


def test_include_needs_the_drawn_wiring():
    netlist = (CASES / "flip_core.spice").read_text()
    schematic = "\n".join(line for line in netlist.splitlines() if not line.startswith("C"))
    with pytest.raises(ValueError, match="no extracted wiring"):
        flip.parameters(schematic)
    without_row = "\n".join(line for line in netlist.splitlines() if "GP10" not in line and "GN10" not in line)
    with pytest.raises(ValueError, match="row 10"):
        flip.parameters(without_row)


def test_header_with_mismatch_fails():
    flip.check_header(".param MC_MM_SWITCH=0\n.include models.spice\n")
    with pytest.raises(ValueError, match="mismatch"):
        flip.check_header(".param MC_MM_SWITCH=1\n.include models.spice\n")


def test_top_deck_includes_in_order():
    text = flip.deck("/run/header.spice", "/run/cells.spice", "/run/flip_parameters.inc")
    assert text.splitlines() == ["* pipit-tag flip sweep", '.include "/run/header.spice"', '.include "/run/cells.spice"',
                                 '.include "/run/flip_parameters.inc"', f'.include "{flip.BENCH}"']


def test_table_matches_the_deck():
    deck = (ROOT / "benches" / "flip.sp").read_text()
    listed = re.search(r"(?m)^set columns = \( (.*) \)$", deck)[1].split()
    expected = [f"{read}_c{column}_{flip.shift_tag(shift)}" for read, column, shift in flip.COLUMNS]
    assert listed == expected
    for read, column, shift in flip.COLUMNS:
        name = f"{read}_c{column}_{flip.shift_tag(shift)}"
        assert f"let polarity_{name} = {flip.POLARITIES[read]}\n" in deck
        assert f"let drawn_{name} = {column}\n" in deck
        assert f"let shift_{name} = shift_{flip.shift_tag(shift)}\n" in deck
    steps = dict(re.findall(r"(?m)^XSTEP(\d) BLP BLN GP(\d+) GN\2 CS 0 pt_cell$", deck))
    assert {int(step): int(row) for step, row in steps.items()} == flip.ROWS
