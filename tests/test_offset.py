import math

import pytest

from pipit_tag import offset


def printed(flips, driven, low=0.0, high=1.8):
    found = {}
    for column in range(offset.COLUMNS):
        found[f"low{column}"], found[f"high{column}"] = low, high
        found[f"flip{column}"] = flips[column]
        for row in range(offset.ROWS):
            found[f"dvt_{column}_{row}"] = driven[column] if row == 0 else 0.01 * (row - 8)
    return found


def test_offset_is_flip_plus_threshold():
    # A cell with dVT = +30 mV flips at -30 mV on an ideal column; this one flips at -25 mV.
    assert offset.column_offsets([-0.025], [0.030]) == pytest.approx([0.005])
    # The sign matters: flipping at -35 mV is an offset of -5 mV.
    assert offset.column_offsets([-0.035], [0.030]) == pytest.approx([-0.005])


def test_ratio_counts_a_shared_offset():
    # Every column 8 mV off: the spread alone is zero, but the ratio must not be.
    cells = [0.078, -0.078]
    value, offset_sigma, cell_sigma = offset.ratio([0.008] * 16, cells)
    assert offset_sigma == pytest.approx(0.008)
    assert cell_sigma == pytest.approx(0.078 * math.sqrt(2))
    assert value == pytest.approx(0.008 / (0.078 * math.sqrt(2)))


def test_ratio_doubles_with_the_offset():
    cells = [0.05, -0.05, 0.1, -0.1]
    small = offset.ratio([0.004, -0.004], cells)[0]
    large = offset.ratio([0.008, -0.008], cells)[0]
    assert large == pytest.approx(2 * small)


def test_reads_flips_and_every_cell():
    flips = [-0.01 * column for column in range(16)]
    driven = [0.01 * column + 0.002 for column in range(16)]
    got_flips, got_driven, every = offset.flips_and_thresholds(printed(flips, driven), 1.8)
    assert got_flips == flips and got_driven == driven and len(every) == 256
    assert offset.column_offsets(got_flips, got_driven) == pytest.approx([0.002] * 16)


def test_lost_bracket_fails():
    # The column read 1 at the bottom of its window, so its flip point lies outside it.
    with pytest.raises(ValueError, match="outside"):
        offset.flips_and_thresholds(printed([0] * 16, [0] * 16, low=1.8, high=1.8), 1.8)


def test_missing_values_fail():
    found = printed([0] * 16, [0] * 16)
    del found["flip7"]
    with pytest.raises(ValueError, match="column 7"):
        offset.flips_and_thresholds(found, 1.8)
    found = printed([0] * 16, [0] * 16)
    del found["dvt_3_5"]
    with pytest.raises(ValueError, match="dvt_3_5"):
        offset.flips_and_thresholds(found, 1.8)


def test_ratio_needs_mismatch():
    with pytest.raises(ValueError):
        offset.ratio([0.001, 0.002], [0.05, 0.05])
    with pytest.raises(ValueError):
        offset.ratio([0.001], [0.05])


def test_deck_searches_every_column():
    text = offset.deck("header.spice", "cells.spice", 1.8)
    assert text.count("pt_column") == offset.COLUMNS
    assert text.count("pt_cell") == offset.COLUMNS * offset.ROWS
    assert f"repeat {offset.SEARCH_STEPS}" in text
    assert "if out15 > 0.9" in text
