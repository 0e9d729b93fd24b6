"""Judging a whole-macro read of all sixteen words from its sampled waveforms."""

from dataclasses import dataclass, field

import numpy

WORDS = 16
COLUMNS = 16
PERIOD = 2.5e-9
FIRST_EDGE = 170e-9
CYCLES_PER_WORD = 8
STEP = 2
# The sense amplifier's own offset at the bitlines: the pooled RMS of sense_sigma_mv from the
# offset bench, two samples at each of the five corners (signoff sim, columns from their schematic
# with the extracted core's wiring). It includes the split that the input pair's kick takes back
# while the latch decides.
SENSE_SIGMA = 11.7e-3
ROW_TOLERANCE = 0.05
# the core's spine, which fires every StrongARM, driven from SAE
SENSE_CLOCK = "v(xdut.xcore.clk)"
RAISED_ROW = 0.05


@dataclass(frozen=True)
class Window:
    """Bitline common mode as SAE fires, in volts: any one column, and the mean of a read's sixteen."""
    low: float
    high: float
    mean_low: float
    mean_high: float

    def __post_init__(self):
        if not 0 < self.low <= self.mean_low < self.mean_high <= self.high:
            raise ValueError(f"{self} is not a window: the mean's range must sit inside the column's")


# From the column bench (schematic, no mismatch, the extracted core's wiring, taken as the spine fires): a column over
# the driven pair's threshold shifts of -160 to +160 mV (window_low, window_high), and the mean over
# -120 to +120 mV (window3_low, window3_high). A missing reference current leaves every bitline at
# VDDV, which only the mean can tell from a column with a very weak cell. Refreshed whenever the
# column or its wiring changes.
WINDOWS = {
    "tt": Window(1.0497, 1.8012, 1.0983, 1.7463),
    "ss": Window(0.7408, 1.6347, 0.7905, 1.5897),
    "ff": Window(1.3269, 1.9544, 1.3767, 1.8901),
    "sf": Window(0.8458, 1.6052, 0.8996, 1.5501),
    "fs": Window(1.2406, 2.0023, 1.2868, 1.9489),
}


# The two reads of a word: the edge that fires SAE, the edge whose latch takes the decision, and the
# sign of dVR. The code latches close as the - read's precharge ends (E5), and the mask latches stay
# open while DONE is high, until the next word's first edge (E8).
READS = ((3, 5, 1), (6, 8, -1))


def edge(word, number, period=PERIOD):
    """Time of rising edge E<number> of a word's read."""
    return FIRST_EDGE + (word * CYCLES_PER_WORD + number) * period


def corner_window(corner):
    """The bitline common-mode window of a corner, by its name."""
    if corner not in WINDOWS:
        raise ValueError(f"there is no common-mode window for corner {corner!r}; there are {', '.join(WINDOWS)}")
    return WINDOWS[corner]


def address_change(word, period=PERIOD):
    return edge(word, 0, period) - period / 2


def output_time(word, period=PERIOD):
    """When a word's code and mask are sampled: late in the cycle before E9, the edge at which the
    system takes them, and long before the next read's latches open at its E4 and E7."""
    return edge(word, 8, period) + 0.95 * period


@dataclass
class Waveforms:
    time: numpy.ndarray
    signals: dict = field(default_factory=dict)

    def at(self, name, when):
        if name not in self.signals:
            raise KeyError(f"the waveforms hold no {name}")
        if not self.time[0] <= when <= self.time[-1]:
            raise ValueError(f"{name} is not sampled at {when * 1e9:.3f} ns")
        return float(numpy.interp(when, self.time, self.signals[name]))


def read_waveforms(path):
    """ngspice wrdata with one time column and vector names on the first line."""
    with open(path) as stream:
        names = stream.readline().split()
        if len(names) < 2 or names[0] != "time":
            raise ValueError(f"{path}: the first line must name time and the vectors")
        data = numpy.loadtxt(stream, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns against {len(names)} names")
    if numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return Waveforms(data[:, 0], {name.lower(): data[:, index] for index, name in enumerate(names) if index})


def level(value, vdd):
    """1 or 0, or None where the node sits between 30 and 70 % of the supply."""
    if value > 0.7 * vdd:
        return 1
    if value < 0.3 * vdd:
        return 0
    return None


def bit(value, vdd):
    """A logic level, or an error where the node sits between the rails."""
    found = level(value, vdd)
    if found is None:
        raise ValueError(f"a logic node sits at {value:.3f} V of {vdd:.3f} V")
    return found


def expected_outputs(plus, minus):
    """Code is the + read; mask is 1 where both reads agree. None where a read did not decide."""
    code = list(plus)
    mask = [None if None in (first, second) else int(first == second) for first, second in zip(plus, minus)]
    return code, mask


@dataclass
class Counts:
    outputs: int = 0
    decisions: int = 0
    undecided: int = 0
    excluded: int = 0
    bias: int = 0
    rows: int = 0
    stable: int = 0
    access: list = field(default_factory=list)
    modes: list = field(default_factory=list)

    @property
    def errors(self):
        return self.outputs + self.decisions + self.undecided + self.bias + self.rows


def judge(waves, vdd, window, words=WORDS, period=PERIOD):
    """Error counts of a read, each read judged at its own SAE edge, against the corner's common-mode window."""
    counts = Counts()
    for word in range(words):
        reads = []
        # each decision is read just before the edge that closes its latch
        for sense_edge, capture_edge, sign in READS:
            fire = sense_time(waves, word, sense_edge, vdd, period)
            modes = []
            decisions = [level(waves.at(f"v(xdut.sa{column})", edge(word, capture_edge, period) - 0.1 * period), vdd) for column in range(COLUMNS)]
            reads.append(decisions)
            for column, decision in enumerate(decisions):
                positive = waves.at(f"v(xdut.xcore.bl{column}p)", fire)
                negative = waves.at(f"v(xdut.xcore.bl{column}n)", fire)
                split = negative - positive
                mode = (positive + negative) / 2
                modes.append(mode)
                counts.bias += not window.low <= mode <= window.high
                if decision is None:
                    counts.undecided += 1
                elif abs(split) <= 3 * SENSE_SIGMA:
                    counts.excluded += 1
                elif decision != int(split > 0):
                    counts.decisions += 1
            counts.modes += modes
            counts.bias += not window.mean_low <= numpy.mean(modes) <= window.mean_high
            fault, raised = row_checks(waves, word, fire, sign)
            counts.bias += fault
            counts.rows += raised
        code, mask = expected_outputs(*reads)
        settled = output_time(word, period)
        for column in range(COLUMNS):
            # An output next to an undecided read, or itself between the rails, is never right.
            for name, expected in ((f"v(q{column})", code[column]), (f"v(m{column})", mask[column])):
                found = level(waves.at(name, settled), vdd)
                counts.outputs += found is None or expected is None or found != expected
        counts.stable += sum(value == 1 for value in mask)
        counts.access.append(access_time(waves, word, vdd, period))
    return counts


def figures(counts, window):
    """The counts and the common mode as the read bench prints them, by name."""
    return {
        "errors": f"{counts.errors}",
        "output_errors": f"{counts.outputs}",
        "decision_errors": f"{counts.decisions}",
        "undecided": f"{counts.undecided}",
        "excluded_decisions": f"{counts.excluded}",
        "bias_errors": f"{counts.bias}",
        "row_errors": f"{counts.rows}",
        "common_mode_low_v": f"{min(counts.modes):.4f}",
        "common_mode_high_v": f"{max(counts.modes):.4f}",
        "window_low_v": f"{window.low:.4f}",
        "window_high_v": f"{window.high:.4f}",
        "stable_fraction": f"{counts.stable / (WORDS * COLUMNS):.5f}",
        "access_ns": f"{max(counts.access) * 1e9:.4f}",
    }


def sense_time(waves, word, sense_edge, vdd, period=PERIOD, clock=SENSE_CLOCK):
    """When the core's sense clock rises through half the supply in the cycle that starts at a word's sense edge."""
    start = edge(word, sense_edge, period)
    crossing = first_rise(waves, clock, vdd / 2, start, start + period)
    if crossing is None:
        raise ValueError(f"the sense clock does not rise through {vdd / 2:.3f} V within a period of E{sense_edge} of word {word}")
    return crossing


def row_fault(waves, word, fire, sign):
    """One where the addressed row's gate split misses the string's own 2k*u."""
    nominal = sign * (waves.at("v(xdut.xbias.t6)", fire) - waves.at("v(xdut.xbias.t2)", fire))
    split = waves.at(f"v(xdut.gp{word})", fire) - waves.at(f"v(xdut.gn{word})", fire)
    return int(abs(split - nominal) > ROW_TOLERANCE * abs(nominal))


def row_checks(waves, word, fire, sign):
    """The addressed row's gate-split fault, and how many other rows are raised, at one sense edge."""
    raised = sum(max(waves.at(f"v(xdut.gp{row})", fire), waves.at(f"v(xdut.gn{row})", fire)) > RAISED_ROW
                 for row in range(WORDS) if row != word)
    return row_fault(waves, word, fire, sign), raised


def polarity(waves, vdd, words, clock=SENSE_CLOCK):
    """Row errors over the first words' two reads, and the mean gate split in volts with its sign as read."""
    errors, splits = 0, []
    for word in range(words):
        for sense_edge, _, sign in READS:
            fire = sense_time(waves, word, sense_edge, vdd, clock=clock)
            fault, raised = row_checks(waves, word, fire, sign)
            errors += fault + raised
            splits.append(sign * (waves.at(f"v(xdut.gp{word})", fire) - waves.at(f"v(xdut.gn{word})", fire)))
    return errors, float(numpy.mean(splits))


def first_rise(waves, name, threshold, start, stop):
    """Time of the first rising crossing of a level inside a window, or None."""
    first, last = waves.at(name, start), waves.at(name, stop)
    inside = (waves.time > start) & (waves.time < stop)
    times = numpy.concatenate(([start], waves.time[inside], [stop]))
    samples = numpy.concatenate(([first], waves.signals[name][inside], [last])) - threshold
    rises = numpy.nonzero((samples[:-1] < 0) & (samples[1:] >= 0))[0]
    if not len(rises):
        return None
    index = rises[0]
    share = samples[index] / (samples[index] - samples[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]))


def crossings(time, values, threshold, start, stop):
    """Times at which a level is crossed, either way, inside a window, interpolated between samples."""
    inside = (time >= start) & (time <= stop)
    times, samples = time[inside], values[inside] - threshold
    changes = numpy.nonzero(numpy.sign(samples[:-1]) * numpy.sign(samples[1:]) < 0)[0]
    shares = samples[changes] / (samples[changes] - samples[changes + 1])
    return [float(value) for value in times[changes] + shares * (times[changes + 1] - times[changes])]


def first_crossing(time, values, threshold, start, stop):
    """Time of the first crossing of a level inside a window, or None."""
    found = crossings(time, values, threshold, start, stop)
    return found[0] if found else None


def last_crossing(time, values, threshold, start, stop):
    """Time of the last crossing of a level inside a window, or None."""
    found = crossings(time, values, threshold, start, stop)
    return found[-1] if found else None


def access_time(waves, word, vdd, period=PERIOD):
    """From the address change to the later of DONE rising and the last code or mask output settling.

    Outputs are followed up to E9, the edge at which the datasheet takes Q and M, because at ss a
    mask output can still move just after E8. DONE falls again at E8 when the next read starts."""
    start, stop = edge(word, 4, period), edge(word, 9, period)
    done = last_crossing(waves.time, waves.signals["v(done)"], vdd / 2, edge(word, 7, period), edge(word, 8, period))
    if done is None:
        raise ValueError(f"DONE never rose after word {word}")
    latest = done
    for name in [f"v(q{column})" for column in range(COLUMNS)] + [f"v(m{column})" for column in range(COLUMNS)]:
        crossing = last_crossing(waves.time, waves.signals[name], vdd / 2, start, stop)
        if crossing is not None:
            latest = max(latest, crossing)
    return latest - address_change(word, period)


def energy_per_bit(supply_charge, reference_charge, vdd, bits=WORDS * COLUMNS):
    """pJ per bit from the charge delivered into VDD and into the reference pin over one pass (both reads)."""
    if vdd <= 0:
        raise ValueError("the supply must be positive")
    if supply_charge <= 0 or reference_charge < 0:
        raise ValueError("a supply took charge back, or delivered none")
    return (supply_charge + reference_charge) * vdd / bits * 1e12
