import math

import numpy as np
import pytest
from scipy.special import ndtr

from pipit_tag import model

SIGMA = 0.078
FLAT = model.Gain((-0.1, 0.0, 0.1), (3.0, 3.0, 3.0))
RISING = model.Gain((-0.16, 0.0, 0.08, 0.16), (4.0, 3.0, 1.5, 0.5))


def splits(unit=0.019):
    return {step: (step * unit, -step * unit) for step in model.STEPS}


def corner(offsets=(0.0,) * 4, noise=0.0, gain=FLAT, unit=0.019, name="tt"):
    return model.Corner(name, SIGMA, splits(unit), tuple(offsets), gain, noise)


def tail(value):
    return float(ndtr(-value))


# stable share: the Gaussian tail of the step over the cell sigma

@pytest.mark.parametrize("step", model.STEPS)
def test_quiet_columns_give_the_gaussian_tail_exactly(step):
    assert model.stable_fraction(corner(), step) == pytest.approx(2 * tail(0.019 * step / SIGMA), rel=1e-9)


def test_noise_adds_to_the_cell_sigma_of_a_single_read():
    # With noise, a bit is stable where both reads agree. Check one read against the known convolution.
    noise = 0.01
    cells = np.linspace(-8 * SIGMA, 8 * SIGMA, 200001)
    density = np.exp(-0.5 * (cells / SIGMA) ** 2) / (SIGMA * math.sqrt(2 * math.pi))
    one, _ = model.read_one(cells + 0.038, noise)
    assert np.trapezoid(density * one, cells) == pytest.approx(tail(-0.038 / math.hypot(SIGMA, noise)), rel=1e-6)


def test_offsets_move_the_flip_points_not_the_share_for_a_shared_offset():
    shifted = corner(offsets=(0.02,) * 4)
    expected = tail((0.038 - 0.02) / SIGMA) + tail((0.038 + 0.02) / SIGMA)
    assert model.stable_fraction(shifted, 2) == pytest.approx(expected, rel=1e-9)


def test_noisy_reads_against_a_dense_grid():
    # Noise flips a read near each flip point, which both masks and unmasks bits there.
    noise = 0.005
    cells = np.linspace(-8 * SIGMA, 8 * SIGMA, 400001)
    density = np.exp(-0.5 * (cells / SIGMA) ** 2) / (SIGMA * math.sqrt(2 * math.pi))
    one_plus, zero_plus = model.read_one(cells + 0.038, noise)
    one_minus, zero_minus = model.read_one(cells - 0.038, noise)
    expected = np.trapezoid(density * (one_plus * one_minus + zero_plus * zero_minus), cells)
    assert model.stable_fraction(corner(noise=noise), 2) == pytest.approx(expected, rel=1e-7)
    assert model.stable_fraction(corner(noise=noise), 2) != pytest.approx(model.stable_fraction(corner(), 2), rel=1e-4)


# flip points: the sign of the split and the gain at the pair's mean

def test_flip_point_of_each_read():
    quiet = corner(offsets=(0.0, 0.004, 0.0, 0.0))
    assert model.flip_point(quiet, 2, +1, 0.0, 0) == pytest.approx(-0.038)
    assert model.flip_point(quiet, 2, -1, 0.0, 0) == pytest.approx(0.038)
    assert model.flip_point(quiet, 1, +1, 0.0, 1) == pytest.approx(-0.019 + 0.004)


def test_offset_grows_as_the_gain_falls():
    weak = corner(offsets=(0.006,), gain=RISING)
    # at 80 mV weak the gain halves, so the offset at the gate doubles
    assert model.flip_point(weak, 1, +1, 0.08, 0) == pytest.approx(-0.019 + 0.012)
    assert model.flip_point(weak, 1, +1, -0.16, 0) == pytest.approx(-0.019 + 0.006 * 3 / 4)


def test_gain_table_extrapolates_weak_pairs_exponentially_and_holds_strong_ones():
    assert RISING.at(-0.3) == pytest.approx(4.0)
    assert RISING.at(0.04) == pytest.approx(2.25)
    ratio = 0.5 / 1.5
    assert RISING.at(0.24) == pytest.approx(0.5 * ratio)


@pytest.mark.parametrize("shifts, values", [((0.0,), (1.0,)), ((0.1, 0.0), (1.0, 2.0)), ((0.0, 0.1), (1.0, -1.0)),
                                            ((0.0, 0.1), (1.0,))])
def test_a_bad_gain_table_fails(shifts, values):
    with pytest.raises(ValueError):
        model.Gain(shifts, values)


def test_a_step_without_its_split_or_with_the_wrong_sign_fails():
    missing = splits()
    del missing[4]
    with pytest.raises(ValueError, match="step 4"):
        model.Corner("tt", SIGMA, missing, (0.0,), FLAT, 0.0)
    swapped = splits()
    swapped[2] = (-0.038, 0.038)
    with pytest.raises(ValueError, match="step 2"):
        model.Corner("tt", SIGMA, swapped, (0.0,), FLAT, 0.0)


# enrolled bits in the field

def test_quiet_die_enrolls_the_tail_of_step_3_and_never_fails():
    error, enrolled = model.bit_error(corner(), corner(name="ss"))
    assert enrolled == pytest.approx(2 * tail(0.057 / SIGMA), rel=1e-9)
    assert error == 0


def test_a_drift_under_the_guard_band_fails_no_quiet_bit():
    # two steps of guard band (38 mV) against a 30 mV drift of every column
    error, _ = model.bit_error(corner(), corner(offsets=(0.03,) * 4, name="ss"))
    assert error == 0


def test_a_drift_past_the_guard_band_fails_the_bits_inside_it():
    # Columns drift 50 mV up: enrolled ones between 57 and 50 + 19 = 69 mV read 0 in the minus read.
    drift = 0.05
    error, enrolled = model.bit_error(corner(), corner(offsets=(drift,) * 4, name="ss"))
    lost = tail(0.057 / SIGMA) - tail((drift + 0.019) / SIGMA)
    assert error == pytest.approx(lost / enrolled, rel=1e-9)


def test_drift_of_either_sign_fails_the_same_share():
    up, _ = model.bit_error(corner(), corner(offsets=(0.05,) * 4, name="ss"))
    down, _ = model.bit_error(corner(), corner(offsets=(-0.05,) * 4, name="ss"))
    assert up == pytest.approx(down, rel=1e-9)
    assert up > 0


def test_the_worst_column_sets_the_error_whatever_its_place():
    columns = [0.0, 0.0, 0.0, 0.05]
    first, _ = model.bit_error(corner(), corner(offsets=columns, name="ss"))
    last, _ = model.bit_error(corner(), corner(offsets=columns[::-1], name="ss"))
    whole, _ = model.bit_error(corner(), corner(offsets=(0.05,) * 4, name="ss"))
    assert first == pytest.approx(last, rel=1e-9)
    assert first == pytest.approx(whole / 4, rel=1e-9)


def test_field_step_past_enrollment_masks_enrolled_bits():
    error, _ = model.bit_error(corner(), corner(name="ss"), field_step=4)
    assert error == pytest.approx(1 - tail(0.076 / SIGMA) / tail(0.057 / SIGMA), rel=1e-9)


def test_extra_drift_raises_the_error():
    quiet, _ = model.bit_error(corner(noise=0.001), corner(noise=0.001, name="ss"))
    drifting, _ = model.bit_error(corner(noise=0.001), corner(noise=0.001, name="ss"), extra_drift=0.01)
    assert drifting > 10 * quiet


def test_enrollment_and_field_from_other_dies_fail():
    other = model.Corner("ss", 0.07, splits(), (0.0,) * 4, FLAT, 0.0)
    with pytest.raises(ValueError, match="same cells"):
        model.bit_error(corner(), other)
    with pytest.raises(ValueError, match="same columns"):
        model.bit_error(corner(), corner(offsets=(0.0,) * 3))


# ID parts

def test_shortfall_is_the_binomial_tail():
    share = 0.3
    expected = sum(math.comb(256, count) * share ** count * (1 - share) ** (256 - count) for count in range(64))
    assert model.shortfall(share) == pytest.approx(expected, rel=1e-9)
    assert model.shortfall(0.1) > 0.999
    with pytest.raises(ValueError):
        model.shortfall(1.5)


def test_strong_term_counts_only_when_the_strong_bench_misreads():
    counted, share = model.strong_term(SIGMA, 1)
    assert share == pytest.approx(tail(0.165 / (SIGMA / 2)), rel=1e-9)
    assert counted == share
    assert model.strong_term(SIGMA, 0) == (0.0, share)
    with pytest.raises(ValueError):
        model.strong_term(SIGMA, -1)


def test_id_failure_adds_its_parts():
    drifted = corner(offsets=(0.05,) * 4, name="ss")
    parts = model.id_failure(corner(), drifted, strong_errors=1)
    error, enrolled = model.bit_error(corner(), drifted)
    strong, _ = model.strong_term(SIGMA, 1)
    drift = 1 - (1 - error - strong) ** 64
    short = model.shortfall(enrolled)
    assert parts.drift == pytest.approx(drift, rel=1e-9)
    assert parts.total == pytest.approx(short + (1 - short) * drift, rel=1e-9)
    assert parts.strong == pytest.approx(1 - (1 - strong) ** 64, rel=1e-9)


def test_a_step_twice_too_long_fails_the_id_through_the_shortfall():
    parts = model.id_failure(corner(unit=0.038), corner(unit=0.038, name="ss"), strong_errors=0)
    assert parts.shortfall > 0.5
    assert parts.total > 0.5


# read noise over the develop window

def test_white_noise_over_the_develop_window():
    frequency = np.logspace(0, 13, 4001)
    density = np.full_like(frequency, 40e-9)
    develop = 2.5e-9
    assert model.read_noise(frequency, density, develop) == pytest.approx(40e-9 / math.sqrt(2 * develop), rel=0.01)
    # twice the develop time takes a root of two off
    assert model.read_noise(frequency, density, 2 * develop) == pytest.approx(40e-9 / math.sqrt(4 * develop), rel=0.01)


@pytest.mark.parametrize("frequency, density", [([1.0], [1e-9]), ([2.0, 1.0], [1e-9, 1e-9]),
                                                ([1.0, 2.0], [1e-9, float("nan")]), ([1.0, 2.0], [1e-9])])
def test_a_garbled_spectrum_fails(frequency, density):
    with pytest.raises(ValueError):
        model.read_noise(frequency, density, 2.5e-9)


def test_corner_round_trip():
    original = corner(offsets=(0.001, -0.002), noise=0.0011, gain=RISING)
    again = model.Corner.from_dict(original.as_dict())
    assert again == original


def test_flip_error_in_percent_of_the_sweep():
    assert model.flip_error_pct(-0.020, -0.019) == pytest.approx(100 / 19)
    assert model.flip_error_pct(0.019, -0.019) == pytest.approx(200)
    with pytest.raises(ValueError):
        model.flip_error_pct(0.01, 0.0)


def test_worst_flip_error_in_either_order():
    pairs = [(-0.019, -0.018), (0.040, 0.038), (-0.060, -0.057)]
    assert model.worst_flip_error(pairs) == (pytest.approx(100 / 18), 0)
    assert model.worst_flip_error(pairs[::-1]) == (pytest.approx(100 / 18), 2)
    with pytest.raises(ValueError):
        model.worst_flip_error([])
