import numpy as np
import pytest

from pipit_tag import blocks, offset, spice

SIGNOFF_HEADER = """* ss sample 1
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.include /kit/parameters_fet_ss.spice
.option seed=1 klu method=gear
.temp -40
.param vdd=1.62
"""


def test_nominal_header_turns_mismatch_off_and_keeps_the_rest():
    nominal = blocks.nominal_header(SIGNOFF_HEADER)
    assert ".param MC_MM_SWITCH=0" in nominal
    assert nominal.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1") == SIGNOFF_HEADER


def test_nominal_header_of_a_library_section():
    typical = ".lib /kit/sky130.lib.spice tt_mm\n.option seed=3\n"
    assert blocks.nominal_header(typical).splitlines()[0] == ".lib /kit/sky130.lib.spice tt"


def test_a_header_without_mismatch_has_no_nominal_variant():
    with pytest.raises(ValueError):
        blocks.nominal_header(SIGNOFF_HEADER.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))


def test_klu_leaves_the_option_line_and_nothing_else():
    quiet = blocks.without_klu(SIGNOFF_HEADER)
    assert ".option seed=1 method=gear" in quiet
    assert quiet.count("\n") == SIGNOFF_HEADER.count("\n")


def test_gain_table_by_case():
    found = {f"gain{index}": 6.5 - index * 0.5 for index in range(1, 13)}
    gain = blocks.gains(found)
    assert gain.at(-0.16) == pytest.approx(6.0)
    assert gain.at(0.16) == pytest.approx(2.0)
    assert gain.at(0.28) == pytest.approx(0.5)
    del found["gain12"]
    with pytest.raises(spice.SimulationError):
        blocks.gains(found)


def test_splits_keep_plus_and_minus_apart():
    found = {}
    for step in range(1, 5):
        found[f"split_s{step}_plus"] = 0.019 * step
        found[f"split_s{step}_minus"] = -0.018 * step
    assert blocks.splits(found)[3] == (pytest.approx(0.057), pytest.approx(-0.054))
    del found["split_s4_minus"]
    with pytest.raises(spice.SimulationError):
        blocks.splits(found)


def _offset_run(flip_of, mean_of):
    found = {}
    for column in range(offset.COLUMNS):
        for row in range(offset.ROWS):
            found[f"dvt_{column}_{row}"] = 0.01 * ((column + row) % 7 - 3)
            found[f"mean_{column}_{row}"] = 0.0
        found[f"mean_{column}_0"] = mean_of(column)
        found[f"flip{column}"] = flip_of(column) - found[f"dvt_{column}_0"]
    return found


def test_column_offsets_come_back_to_a_pair_of_zero_shift():
    gain = blocks.model.Gain((-0.1, 0.0, 0.1), (4.0, 3.0, 1.5))
    # column 0's driven cell is 100 mV weak, where the gain halves, so its offset at the gate is twice its own
    found = _offset_run(lambda column: 0.004 if column == 0 else -0.002, lambda column: 0.1 if column == 0 else 0.0)
    offsets = blocks.column_offsets(found, gain)
    assert offsets[0] == pytest.approx(0.002)
    assert offsets[1] == pytest.approx(-0.002)
    # a strong driven cell, where the gain is higher, the other way
    found = _offset_run(lambda column: 0.003, lambda column: -0.1)
    assert blocks.column_offsets(found, gain)[5] == pytest.approx(0.004)


def test_cells_need_both_thresholds():
    found = _offset_run(lambda column: 0.0, lambda column: 0.0)
    thresholds, means = blocks.cells(found)
    assert thresholds.shape == means.shape == (16, 16)
    del found["mean_3_7"]
    with pytest.raises(spice.SimulationError):
        blocks.cells(found)


def test_pair_sigma_needs_mismatch():
    assert blocks.pair_sigma([[0.01, -0.01], [0.01, -0.01]]) == pytest.approx(np.std([0.01, -0.01] * 2, ddof=1))
    with pytest.raises(ValueError):
        blocks.pair_sigma([[0.0, 0.0]])


def test_noise_spectrum_reads_two_columns(tmp_path):
    path = tmp_path / "noise.data"
    path.write_text(" 1.0e+00  8.0e-05 \n 1.0e+01  3.0e-05 \n")
    frequency, density = blocks.noise_spectrum(path)
    assert list(frequency) == [1.0, 10.0]
    assert density[1] == pytest.approx(3e-5)


@pytest.mark.parametrize("text", ["", " 1.0 2.0 3.0\n 2.0 3.0 4.0\n", " 1.0 2.0\n", " 1.0 x\n 2.0 3.0\n"])
def test_a_garbled_noise_file_fails(tmp_path, text):
    path = tmp_path / "noise.data"
    path.write_text(text)
    with pytest.raises(ValueError):
        blocks.noise_spectrum(path)


def test_a_missing_noise_file_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.noise_spectrum(tmp_path / "none.data")
