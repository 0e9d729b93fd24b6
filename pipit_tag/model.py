"""Screen model: per-bit error, masked share and the chance that a 64-bit ID fails, from block runs at a corner."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.special import ndtr
from scipy.stats import binom

BITS = 256
ID_BITS = 64
STEPS = (1, 2, 3, 4)
ENROLL_STEP = 3
FIELD_STEP = 1

# silicon drifts more than the kit, whose mismatch does not move with temperature
EXTRA_DRIFT = 5e-3

# The strong bench's pair: gates raised 193 and 137 mV, so its mean threshold lies 165 mV strong
STRONG_PAIR_SHIFT = -0.165

# integration grid, in sigmas of each variable
_SPAN = 8.5
_ORDER = 8
_EDGE_STEPS = (-8, -4, -2, -1, -0.5, 0, 0.5, 1, 2, 4, 8)
_BODY_EDGES = 17
_SHIFT_SEGMENTS = 12
_DRIFT_NODES = 9


@dataclass(frozen=True)
class Gain:
    """Gain from the cell gates to the bitline split at SAE against the driven pair's mean threshold shift.

    Shifts are in volts, positive weaker. Between the points the gain is linear. Beyond the weakest point
    it falls exponentially with the slope of the last two points, since a weak pair's current does, and
    beyond the strongest it holds.
    """
    shifts: tuple
    values: tuple

    def __post_init__(self):
        if len(self.shifts) < 2 or len(self.shifts) != len(self.values):
            raise ValueError("a gain table needs two points or more, a value for each shift")
        if any(later <= earlier for earlier, later in zip(self.shifts, self.shifts[1:])):
            raise ValueError("the gain table's shifts must rise")
        if any(not value > 0 for value in self.values):
            raise ValueError("every gain must be positive")

    def at(self, shift):
        shifts, values = np.asarray(self.shifts), np.asarray(self.values)
        shift = np.asarray(shift, dtype=float)
        inside = np.interp(shift, shifts, values)
        slope = math.log(values[-1] / values[-2]) / (shifts[-1] - shifts[-2])
        weaker = values[-1] * np.exp(slope * (shift - shifts[-1]))
        return np.where(shift > shifts[-1], np.minimum(weaker, values[-1]), inside)


@dataclass(frozen=True)
class Corner:
    """What the block runs at one corner give the model, in volts.

    splits: each step's gate split (VGP - VGN) in the plus and the minus read.
    offsets: each column's offset at the gate for a pair of zero mean shift. A read returns 1 where
    dVT + split - offset + noise > 0.
    noise: the gate-referred noise sigma of one read for a pair of zero mean shift.
    """
    name: str
    pair_sigma: float
    splits: dict
    offsets: tuple
    gain: Gain
    noise: float

    def __post_init__(self):
        # a run without mismatch has no pair sigma, and gives flip points only
        if self.pair_sigma is not None and not self.pair_sigma > 0:
            raise ValueError(f"{self.name}: the cell pair sigma must be positive")
        if not self.noise >= 0:
            raise ValueError(f"{self.name}: the noise sigma must not be negative")
        if not self.offsets:
            raise ValueError(f"{self.name}: no column offsets")
        for step in STEPS:
            if step not in self.splits:
                raise ValueError(f"{self.name}: no gate split at step {step}")
            plus, minus = self.splits[step]
            if not plus > 0 > minus:
                raise ValueError(f"{self.name}: step {step} must split the gates up in the plus read and down in the minus read")

    def as_dict(self):
        return {"name": self.name, "pair_sigma": self.pair_sigma,
                "splits": {str(step): list(pair) for step, pair in self.splits.items()},
                "offsets": list(self.offsets), "gain": {"shifts": list(self.gain.shifts), "values": list(self.gain.values)},
                "noise": self.noise}

    @classmethod
    def from_dict(cls, data):
        return cls(data["name"], data["pair_sigma"], {int(step): tuple(pair) for step, pair in data["splits"].items()},
                   tuple(data["offsets"]), Gain(tuple(data["gain"]["shifts"]), tuple(data["gain"]["values"])), data["noise"])

    def offset_at(self, shift, column):
        """A column's offset at the gate scales with the gain, because the amplifier's own offset sits at the bitlines."""
        return self.offsets[column] * self.gain.at(0.0) / self.gain.at(shift)

    def noise_at(self, shift):
        return self.noise * self.gain.at(0.0) / self.gain.at(shift)


def read_one(margin, noise):
    """Chance that a read returns 1 and that it returns 0, for a margin dVT + split - offset."""
    margin = np.asarray(margin, dtype=float)
    noise = np.broadcast_to(np.asarray(noise, dtype=float), margin.shape)
    quiet = noise <= 0
    scaled = np.divide(margin, noise, out=np.zeros_like(margin), where=~quiet)
    one = np.where(quiet, margin > 0, ndtr(scaled))
    zero = np.where(quiet, margin <= 0, ndtr(-scaled))
    return one, zero


def _legendre(edges):
    """Nodes and weights of Gauss-Legendre on every segment between sorted edges (last axis)."""
    unit, unit_weights = np.polynomial.legendre.leggauss(_ORDER)
    low, high = edges[..., :-1, None], edges[..., 1:, None]
    nodes = (low + high) / 2 + (high - low) / 2 * unit
    weights = (high - low) / 2 * unit_weights
    shape = edges.shape[:-1] + (-1,)
    return nodes.reshape(shape), weights.reshape(shape)


def _gaussian(sigma, edges):
    """Nodes and probability weights of a zero-mean Gaussian, integrated on the given segments."""
    nodes, weights = _legendre(edges)
    density = np.exp(-0.5 * (nodes / sigma) ** 2) / (sigma * math.sqrt(2 * math.pi))
    return nodes, weights * density


class _Die:
    """A die's cells as a population. Both thresholds of a pair are drawn apart, so the pair's mean
    threshold shift and its dVT are independent, with sigmas of half and all of the pair sigma.
    Each column is equally likely to hold a bit."""

    def __init__(self, sigma):
        if sigma is None:
            raise ValueError("a run without mismatch draws no cells")
        self.sigma = sigma
        span = _SPAN * sigma / 2
        self.shifts, self.shift_weights = _gaussian(sigma / 2, np.linspace(-span, span, _SHIFT_SEGMENTS + 1))

    def thresholds(self, breakpoints, widths):
        """dVT nodes and weights, with segment edges around every point where a read changes its mind."""
        span = _SPAN * self.sigma
        near = (breakpoints[..., None] + widths[..., None] * np.asarray(_EDGE_STEPS)).reshape(breakpoints.shape[:-1] + (-1,))
        body = np.broadcast_to(np.linspace(-span, span, _BODY_EDGES), near.shape[:-1] + (_BODY_EDGES,))
        edges = np.sort(np.clip(np.concatenate([near, body], axis=-1), -span, span), axis=-1)
        return _gaussian(self.sigma, edges)

    def average(self, per_column):
        """Mean over the columns and the mean threshold shift of (shift,) arrays, one for each column."""
        return float(np.mean([np.sum(self.shift_weights * values) for values in per_column]))


def _drift_nodes(sigma):
    if sigma <= 0:
        return np.zeros(1), np.ones(1)
    nodes, weights = np.polynomial.hermite_e.hermegauss(_DRIFT_NODES)
    return sigma * nodes, weights / math.sqrt(2 * math.pi)


def stable_fraction(corner, step):
    """Share of bits whose two reads agree at one step and corner."""
    die = _Die(corner.pair_sigma)
    plus, minus = corner.splits[step]
    noise = corner.noise_at(die.shifts)
    agree = []
    for column in range(len(corner.offsets)):
        offset = corner.offset_at(die.shifts, column)
        cells, weights = die.thresholds(np.stack([offset - plus, offset - minus], axis=-1),
                                        np.stack([noise, noise], axis=-1))
        one_plus, zero_plus = read_one(cells + plus - offset[:, None], noise[:, None])
        one_minus, zero_minus = read_one(cells + minus - offset[:, None], noise[:, None])
        agree.append(np.sum(weights * (one_plus * one_minus + zero_plus * zero_minus), axis=-1))
    return die.average(agree)


def bit_error(enroll, field, field_step=FIELD_STEP, extra_drift=0.0, enroll_step=ENROLL_STEP):
    """Chance that a bit flagged stable at enrollment reads another value or is masked in the field,
    and the share of bits flagged stable at enrollment.

    Both corners must come from the same die (the same seed), so column j is the same column in both.
    extra_drift is the sigma of a random shift of each bit's margin in the field, shared by its two field reads.
    """
    if enroll.pair_sigma != field.pair_sigma:
        raise ValueError("enrollment and field must hold the same cells")
    if len(enroll.offsets) != len(field.offsets):
        raise ValueError("enrollment and field must hold the same columns")
    die = _Die(enroll.pair_sigma)
    drift, drift_weights = _drift_nodes(extra_drift)
    plus_e, minus_e = enroll.splits[enroll_step]
    plus_f, minus_f = field.splits[field_step]
    noise_e = np.broadcast_to(enroll.noise_at(die.shifts)[:, None], (len(die.shifts), len(drift)))
    noise_f = np.broadcast_to(field.noise_at(die.shifts)[:, None], noise_e.shape)

    enrolled, failed = [], []
    for column in range(len(enroll.offsets)):
        offset_e = np.broadcast_to(enroll.offset_at(die.shifts, column)[:, None], noise_e.shape)
        offset_f = field.offset_at(die.shifts, column)[:, None] + drift
        breakpoints = np.stack([offset_e - plus_e, offset_e - minus_e, offset_f - plus_f, offset_f - minus_f], axis=-1)
        widths = np.stack([noise_e, noise_e, noise_f, noise_f], axis=-1)
        cells, weights = die.thresholds(breakpoints, widths)

        def read(offset, noise, split):
            return read_one(cells + split - offset[..., None], noise[..., None])

        one_plus_e, zero_plus_e = read(offset_e, noise_e, plus_e)
        one_minus_e, zero_minus_e = read(offset_e, noise_e, minus_e)
        one_plus_f, zero_plus_f = read(offset_f, noise_f, plus_f)
        one_minus_f, zero_minus_f = read(offset_f, noise_f, minus_f)

        # enrolled one or zero, then any field read of the other value
        enrolled_one = one_plus_e * one_minus_e
        enrolled_zero = zero_plus_e * zero_minus_e
        lost_one = zero_plus_f + zero_minus_f - zero_plus_f * zero_minus_f
        lost_zero = one_plus_f + one_minus_f - one_plus_f * one_minus_f

        def over_cells_and_drift(values):
            return np.sum(np.sum(weights * values, axis=-1) * drift_weights, axis=-1)

        enrolled.append(over_cells_and_drift(enrolled_one + enrolled_zero))
        failed.append(over_cells_and_drift(enrolled_one * lost_one + enrolled_zero * lost_zero))
    share = die.average(enrolled)
    if not share > 0:
        raise ValueError("no bit is flagged stable at enrollment")
    return die.average(failed) / share, share


def strong_term(pair_sigma, strong_errors, strong_shift=STRONG_PAIR_SHIFT):
    """Chance that a bit sits in a pair at least as strong as the strong bench's, where that bench
    read wrong. It is zero while the bench reads its pair right."""
    if strong_errors < 0:
        raise ValueError("a count of errors cannot be negative")
    share = float(ndtr(strong_shift / (pair_sigma / 2)))
    return share if strong_errors > 0 else 0.0, share


def shortfall(enrolled_share, bits=BITS, id_bits=ID_BITS):
    """Chance that a die has fewer stable bits at enrollment than an ID takes. Each bit is taken
    as stable with the population's share, which spreads the count at least as wide as a real die's."""
    if not 0 <= enrolled_share <= 1:
        raise ValueError("a share lies between 0 and 1")
    return float(binom.cdf(id_bits - 1, bits, enrolled_share))


@dataclass(frozen=True)
class IdFailure:
    total: float
    drift: float
    shortfall: float
    strong: float
    bit_error: float
    enrolled: float


def id_failure(enroll, field, strong_errors, extra_drift=0.0):
    """Chance that a 64-bit ID enrolled at typical at step 3 fails when read at the field corner at step 1."""
    error, enrolled = bit_error(enroll, field, FIELD_STEP, extra_drift)
    strong, _ = strong_term(field.pair_sigma, strong_errors)
    drift = 1 - (1 - min(1.0, error + strong)) ** ID_BITS
    short = shortfall(enrolled)
    return IdFailure(short + (1 - short) * drift, drift, short, 1 - (1 - strong) ** ID_BITS, error, enrolled)


def flip_point(corner, step, polarity, shift, column):
    """dVT at which a read of one cell flips: the read's split is met by the cell and its column's offset."""
    plus, minus = corner.splits[step]
    split = plus if polarity > 0 else minus
    return float(corner.offset_at(shift, column) - split)


def read_noise(frequency, density, develop):
    """Gate-referred noise sigma of one read, from a .noise density (V/sqrt(Hz)) over frequency.

    The bitlines integrate the cell current for the develop time, so the density is weighted by that
    window's sinc squared. Below the sweep's first point the noise counts as drift, not as noise.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("a noise spectrum needs two points or more, a density for each frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the noise spectrum's frequencies must be positive and rise")
    if np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the noise density must be finite and not negative")
    if not develop > 0:
        raise ValueError("the develop time must be positive")
    window = np.sinc(frequency * develop) ** 2
    return float(math.sqrt(np.trapezoid(density ** 2 * window, frequency)))


def flip_error_pct(predicted, swept):
    """A model flip point against a transistor sweep's, in percent of the sweep's."""
    if swept == 0:
        raise ValueError("a flip point at zero has no relative error")
    return abs(predicted - swept) / abs(swept) * 100


def worst_flip_error(pairs):
    """The largest error over (model, sweep) flip points, and its place in the list."""
    if not pairs:
        raise ValueError("no flip points to compare")
    errors = [flip_error_pct(predicted, swept) for predicted, swept in pairs]
    place = max(range(len(errors)), key=errors.__getitem__)
    return errors[place], place
