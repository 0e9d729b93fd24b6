import re
import tomllib
from pathlib import Path

import numpy
import pytest

from pipit_tag import read

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
TIME = numpy.arange(0, 500e-9, 0.05e-9)
PATTERN = [[(word * 7 + column * 3) % 4 for column in range(16)] for word in range(16)]
WINDOW = read.Window(1.0, 1.75, 1.2, 1.6)
SAE_DELAY = 0.47e-9


def synthetic(pattern=PATTERN, split=0.1, done_delay=0.3e-9, mask_delay=0.3e-9, late=None, period=read.PERIOD):
    """Waveforms of a healthy read: pattern values 0 and 3 are stable, 1 and 2 flip between the reads.

    SAE crosses half the supply SAE_DELAY after each sense edge, or after the delay that late gives
    for a (word, read) pair, read 0 being the + read.
    """
    late = late or {}
    signals = {}
    time = TIME if period == read.PERIOD else numpy.arange(0, read.edge(16, 2, period), 0.05e-9)

    def steps(changes, start=0.0):
        values = numpy.full(time.shape, start)
        for when, level in changes:
            values[time >= when] = level
        return values

    decisions = {column: [] for column in range(16)}
    lines = {f"{column}{side}": [] for column in range(16) for side in "pn"}
    rows = {f"gp{row}": [] for row in range(16)} | {f"gn{row}": [] for row in range(16)}
    outputs = {f"q{column}": [] for column in range(16)} | {f"m{column}": [] for column in range(16)}
    done = []
    sae = [(0.0, 0.0)]
    for word in range(16):
        for index, (sense, sign) in enumerate(((3, 1), (6, -1))):
            fire = read.edge(word, sense, period)
            crossing = fire + late.get((word, index), SAE_DELAY)
            sae += [(crossing - 40e-12, 0.0), (crossing + 40e-12, VDD), (fire + 1.5 * period, VDD), (fire + 1.5 * period + 80e-12, 0.0)]
            for column in range(16):
                value = pattern[word][column]
                decision = (value >> (1 - index)) & 1 if value in (1, 2) else value >> 1
                decisions[column].append((crossing + 0.3e-9, VDD * decision))
                lines[f"{column}p"].append((fire - 1e-9, 1.4 - (split if decision else 0)))
                lines[f"{column}n"].append((fire - 1e-9, 1.4 - (0 if decision else split)))
            rows[f"gp{word}"].append((fire - 2e-9, 0.80 + sign * 0.019))
            rows[f"gn{word}"].append((fire - 2e-9, 0.80 - sign * 0.019))
        rows[f"gp{word}"].append((read.edge(word, 7, period) + 0.1e-9, 0.0))
        rows[f"gn{word}"].append((read.edge(word, 7, period) + 0.1e-9, 0.0))
        for column in range(16):
            value = pattern[word][column]
            plus = (value >> 1) if value in (0, 3) else (0 if value == 1 else 1)
            outputs[f"q{column}"].append((read.edge(word, 4, period) + 0.3e-9, VDD * plus))
            outputs[f"m{column}"].append((read.edge(word, 7, period) + mask_delay, VDD * int(value in (0, 3))))
        done += [(read.edge(word, 7, period) + done_delay, VDD), (read.edge(word, 8, period) + 0.3e-9, 0.0)]
    for column in range(16):
        signals[f"v(xdut.sa{column})"] = steps(decisions[column])
        for side in "pn":
            signals[f"v(xdut.xcore.bl{column}{side})"] = steps(lines[f"{column}{side}"], 1.8)
    for name, changes in rows.items():
        signals[f"v(xdut.{name})"] = steps(sorted(changes))
    for name, changes in outputs.items():
        signals[f"v({name})"] = steps(changes)
    signals["v(done)"] = steps(done)
    times, levels = zip(*sae)
    signals["v(xdut.xcore.clk)"] = numpy.interp(time, times, levels)
    signals["v(xdut.xbias.t6)"] = numpy.full(time.shape, 0.819)
    signals["v(xdut.xbias.t2)"] = numpy.full(time.shape, 0.781)
    return read.Waveforms(time, signals)


def during(start, stop):
    return (TIME >= start) & (TIME < stop)


def swap_bitlines(waves, column, start, stop):
    """Exchange a column's BLP and BLN over a span, which turns its split around."""
    span = during(start, stop)
    positive, negative = (waves.signals[f"v(xdut.xcore.bl{column}{side})"] for side in "pn")
    positive[span], negative[span] = negative[span].copy(), positive[span].copy()


def shift_bitlines(waves, column, start, stop, volts):
    for side in "pn":
        waves.signals[f"v(xdut.xcore.bl{column}{side})"][during(start, stop)] += volts


def test_healthy_read_has_no_errors():
    counts = read.judge(synthetic(), VDD, WINDOW)
    assert (counts.outputs, counts.decisions, counts.undecided, counts.bias, counts.rows) == (0, 0, 0, 0, 0)
    assert counts.stable == sum(value in (0, 3) for word in PATTERN for value in word)
    assert counts.excluded == 0
    # 1.4 and 1.3 V on every column
    assert len(counts.modes) == 16 * 2 * 16
    assert min(counts.modes) == pytest.approx(1.35) and max(counts.modes) == pytest.approx(1.35)


def test_a_wrong_code_bit_counts_once():
    waves = synthetic()
    name = "v(q5)"
    after = TIME > read.edge(2, 4) + 0.5e-9
    before = TIME < read.edge(3, 4)
    waves.signals[name] = numpy.where(after & before, VDD - waves.signals[name], waves.signals[name])
    assert read.judge(waves, VDD, WINDOW).outputs == 1


def test_decision_against_the_bitlines():
    waves = synthetic()
    window = (TIME > read.edge(4, 3)) & (TIME < read.edge(4, 5))
    waves.signals["v(xdut.sa9)"] = numpy.where(window, VDD - waves.signals["v(xdut.sa9)"], waves.signals["v(xdut.sa9)"])
    counts = read.judge(waves, VDD, WINDOW)
    # The flipped + decision disagrees with its 100 mV split, and the mask of that bit changes with it.
    assert counts.decisions == 1 and counts.outputs == 2


def test_small_splits_are_excluded_not_judged():
    counts = read.judge(synthetic(split=0.03), VDD, WINDOW)
    assert counts.decisions == 0 and counts.excluded == 16 * 16 * 2


def test_polarity_stuck_counts_every_minus_read():
    waves = synthetic()
    for row in range(16):
        waves.signals[f"v(xdut.gp{row})"] = numpy.where(waves.signals[f"v(xdut.gp{row})"] > 0, 0.819, 0.0)
        waves.signals[f"v(xdut.gn{row})"] = numpy.where(waves.signals[f"v(xdut.gn{row})"] > 0, 0.781, 0.0)
    assert read.judge(waves, VDD, WINDOW).bias == 16


def test_missing_reference_current_counts_every_column():
    waves = synthetic()
    for column in range(16):
        for side in "pn":
            waves.signals[f"v(xdut.xcore.bl{column}{side})"][:] = 1.79
    counts = read.judge(waves, VDD, WINDOW)
    # every column of every read, and every read's mean
    assert counts.bias == 17 * 2 * 16 and counts.excluded == 16 * 2 * 16


def test_another_row_raised():
    waves = synthetic()
    waves.signals["v(xdut.gn11)"] = waves.signals["v(xdut.gn11)"] + 0.3 * ((TIME > read.edge(2, 0)) & (TIME < read.edge(3, 0)))
    assert read.judge(waves, VDD, WINDOW).rows == 2


def test_access_takes_the_later_of_done_and_mask():
    early = read.judge(synthetic(done_delay=0.3e-9, mask_delay=0.1e-9), VDD, WINDOW).access
    late = read.judge(synthetic(done_delay=0.1e-9, mask_delay=0.6e-9), VDD, WINDOW).access
    lead = read.edge(0, 7) - read.address_change(0)
    assert max(early) == pytest.approx(lead + 0.3e-9, abs=0.06e-9)
    assert max(late) == pytest.approx(lead + 0.6e-9, abs=0.06e-9)


def test_access_sees_a_mask_output_after_e8():
    # M settling 0.6 ns after E8: the access runs past E8, and DONE's fall at E8 is not taken for it.
    late = read.judge(synthetic(mask_delay=read.PERIOD + 0.6e-9), VDD, WINDOW).access
    lead = read.edge(0, 7) - read.address_change(0)
    assert max(late) == pytest.approx(lead + read.PERIOD + 0.6e-9, abs=0.06e-9)


def test_outputs_are_taken_before_e9():
    # M settling 0.6 ns after E8 is in time for E9; settling after E9 is wrong in every bit that moves
    assert read.judge(synthetic(mask_delay=read.PERIOD + 0.6e-9), VDD, WINDOW).outputs == 0
    late = read.judge(synthetic(mask_delay=2 * read.PERIOD + 0.3e-9), VDD, WINDOW)
    assert late.outputs > 0 and late.decisions == 0


def test_access_fails_without_done():
    waves = synthetic()
    waves.signals["v(done)"][:] = 0
    with pytest.raises(ValueError, match="DONE"):
        read.judge(waves, VDD, WINDOW)


def test_energy_per_bit():
    # 256 pC at 1.8 V over 256 bits is 1.8 pJ a bit; twice the charge is twice the energy.
    assert read.energy_per_bit(200e-12, 56e-12, 1.8) == pytest.approx(1.8)
    assert read.energy_per_bit(512e-12, 0, 1.8) == pytest.approx(3.6)
    # A sign slip, such as a supply's charge passed as ngspice prints it, must fail.
    with pytest.raises(ValueError):
        read.energy_per_bit(-256e-12, 0, 1.8)
    with pytest.raises(ValueError):
        read.energy_per_bit(256e-12, -1e-12, 1.8)


def test_logic_level_between_rails_fails():
    with pytest.raises(ValueError):
        read.bit(0.9, 1.8)
    assert read.bit(1.7, 1.8) == 1 and read.bit(0.1, 1.8) == 0


def test_waveform_file(tmp_path):
    good = tmp_path / "good.data"
    good.write_text("time v(a) v(b)\n0 0 1\n1e-9 1 2\n2e-9 2 3\n")
    waves = read.read_waveforms(good)
    assert waves.at("v(a)", 0.5e-9) == pytest.approx(0.5)
    with pytest.raises(KeyError):
        waves.at("v(c)", 0)
    with pytest.raises(ValueError):
        waves.at("v(a)", 3e-9)
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time v(a) v(b)\n0 0\n1e-9 1\n")
    with pytest.raises(ValueError):
        read.read_waveforms(garbled)
    headless = tmp_path / "headless.data"
    headless.write_text("0 0 1\n1e-9 1 2\n")
    with pytest.raises(ValueError):
        read.read_waveforms(headless)


SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6"}


def seconds(text, period=None):
    """A number or a {...} expression of a deck, with SPICE suffixes and the period."""
    text = re.sub(r"(\d+(?:\.\d+)?)([fpnu])\b", lambda match: match[1] + SUFFIX[match[2]], text.strip("{}"))
    return eval(text, {"__builtins__": {}}, {"period": period})


def pulse(body, source, period):
    """Delay, width and period of a pulse source, with the 80 ps edges each counted half."""
    line = re.search(rf"^{source} \S+ 0 pulse\(0 {{vdd}} (\S+) 80p 80p (\S+) (\S+)\)$", body, re.M)
    delay, width, repeat = (seconds(value, period) for value in line.groups())
    return delay, width + 80e-12, repeat


def deck_period(deck):
    (value,) = re.findall(r"^\.param period=(\S+)$", deck, re.M)
    return seconds(value)


@pytest.mark.parametrize("name, period", [("read", read.PERIOD), ("read_slow", 100e-9)])
def test_deck_timing_matches(name, period):
    # Both decks' clock and address sources must put the edges where the judge looks.
    deck = (ROOT / f"benches/{name}.sp").read_text()
    body = (ROOT / "benches/read_body.inc").read_text()
    assert ".include read_body.inc" in deck
    assert deck_period(deck) == pytest.approx(period)
    assert pulse(body, "VCLK", period) == pytest.approx((read.FIRST_EDGE, period / 2, period))
    for bit in range(4):
        words = 2 ** bit
        expected = (read.address_change(words, period), words * read.CYCLES_PER_WORD * period, 2 * words * read.CYCLES_PER_WORD * period)
        assert pulse(body, f"VA{bit}", period) == pytest.approx(expected)
    stop = re.search(r"^tran \S+ (\S+) 0 \S+ uic$", deck, re.M)[1]
    assert seconds(stop) > read.edge(read.WORDS - 1, read.CYCLES_PER_WORD, period)
    windows = set(re.findall(r"^meas tran \w+ integ i\(\w+\) from=(\S+) to=(\S+)$", deck, re.M))
    assert len(windows) == 1
    (start, end) = windows.pop()
    assert (seconds(start), seconds(end)) == pytest.approx((read.address_change(0, period), read.edge(read.WORDS - 1, read.CYCLES_PER_WORD, period)))


def test_deck_timing_sees_a_wrong_period():
    body = (ROOT / "benches/read_body.inc").read_text()
    assert pulse(body, "VA1", 5e-9)[0] != pytest.approx(read.address_change(2))
    assert seconds("{170n+7.5*period}", 2.5e-9) == pytest.approx(188.75e-9)


def test_timing_follows_the_period():
    assert read.edge(1, 0, 100e-9) == pytest.approx(970e-9)
    assert read.address_change(1, 100e-9) == pytest.approx(920e-9)
    assert read.output_time(0, 100e-9) == pytest.approx(1065e-9)
    assert read.edge(1, 0) == pytest.approx(190e-9)


def test_a_slower_clock_is_judged_at_its_own_edges():
    period = 5e-9
    waves = synthetic(period=period)
    counts = read.judge(waves, VDD, WINDOW, period=period)
    assert counts.errors == 0 and counts.excluded == 0
    lead = read.edge(0, 7, period) - read.address_change(0, period)
    assert max(counts.access) == pytest.approx(lead + 0.3e-9, abs=0.06e-9)
    with pytest.raises(ValueError):
        read.judge(waves, VDD, WINDOW)


def test_undecided_read_counts_and_spoils_its_outputs():
    waves = synthetic()
    window = (TIME > read.edge(6, 3) + 0.5e-9) & (TIME < read.edge(6, 5))
    waves.signals["v(xdut.sa4)"] = numpy.where(window, 0.9, waves.signals["v(xdut.sa4)"])
    counts = read.judge(waves, VDD, WINDOW)
    # One undecided + read; its code and mask bits cannot be right, whatever they show.
    assert counts.undecided == 1 and counts.outputs == 2 and counts.decisions == 0


def test_output_between_the_rails_counts():
    waves = synthetic()
    window = (TIME > read.edge(9, 7) + 0.5e-9) & (TIME < read.edge(10, 7))
    waves.signals["v(m12)"] = numpy.where(window, 0.8, waves.signals["v(m12)"])
    assert read.judge(waves, VDD, WINDOW).outputs == 1


def test_level_bands():
    assert read.level(1.3, 1.8) == 1 and read.level(0.5, 1.8) == 0 and read.level(0.9, 1.8) is None


@pytest.mark.parametrize("index, sense", [(0, 3), (1, 6)])
def test_split_is_judged_where_sae_rises(index, sense):
    # SAE of this read crosses 1.5 ns after its clock edge, and column 2's split turns around 1 ns after it.
    fire = read.edge(5, sense)
    waves = synthetic(late={(5, index): 1.5e-9})
    swap_bitlines(waves, 2, fire - 2e-9, fire + 1e-9)
    before = waves.at("v(xdut.xcore.bl2n)", fire) - waves.at("v(xdut.xcore.bl2p)", fire)
    decision = read.level(waves.at("v(xdut.sa2)", read.edge(5, sense + 1) - 0.1 * read.PERIOD), VDD)
    assert decision != int(before > 0)
    counts = read.judge(waves, VDD, WINDOW)
    assert (counts.decisions, counts.excluded, counts.outputs) == (0, 0, 0)

    # The reverse: right at the clock edge, wrong when SAE rises
    waves = synthetic(late={(5, index): 1.5e-9})
    swap_bitlines(waves, 2, fire + 1e-9, fire + 2e-9)
    counts = read.judge(waves, VDD, WINDOW)
    assert (counts.decisions, counts.excluded, counts.outputs) == (1, 0, 0)


def test_sense_time_is_the_rising_crossing_of_the_sense_clock():
    waves = synthetic(late={(3, 1): 0.9e-9})
    assert read.sense_time(waves, 3, 3, VDD) == pytest.approx(read.edge(3, 3) + SAE_DELAY, abs=5e-12)
    assert read.sense_time(waves, 3, 6, VDD) == pytest.approx(read.edge(3, 6) + 0.9e-9, abs=5e-12)


def test_missing_sense_clock_crossing_fails():
    waves = synthetic()
    waves.signals["v(xdut.xcore.clk)"][during(read.edge(3, 6), read.edge(3, 8))] = 0
    with pytest.raises(ValueError, match="sense clock"):
        read.judge(waves, VDD, WINDOW)
    # one that comes only after the read's cycle
    with pytest.raises(ValueError, match="sense clock"):
        read.judge(synthetic(late={(7, 0): 2.6e-9}), VDD, WINDOW)
    # one that is already high at the clock edge
    waves = synthetic()
    waves.signals["v(xdut.xcore.clk)"][:] = VDD
    with pytest.raises(ValueError, match="sense clock"):
        read.judge(waves, VDD, WINDOW)
    waves = synthetic()
    del waves.signals["v(xdut.xcore.clk)"]
    with pytest.raises(KeyError):
        read.judge(waves, VDD, WINDOW)


@pytest.mark.parametrize("volts, low, high", [(0.45, 1.35, 1.80), (-0.45, 0.90, 1.35)])
def test_one_column_outside_the_window(volts, low, high):
    waves = synthetic()
    shift_bitlines(waves, 7, read.edge(4, 3), read.edge(4, 4), volts)
    counts = read.judge(waves, VDD, WINDOW)
    assert counts.bias == 1 and counts.decisions == 0
    assert min(counts.modes) == pytest.approx(low) and max(counts.modes) == pytest.approx(high)


@pytest.mark.parametrize("high_word, low_word", [(2, 9), (9, 2)])
def test_figures_take_the_extremes_of_the_common_mode(high_word, low_word):
    waves = synthetic()
    shift_bitlines(waves, 3, read.edge(high_word, 6), read.edge(high_word, 7), 0.3)
    shift_bitlines(waves, 12, read.edge(low_word, 3), read.edge(low_word, 4), -0.2)
    figures = read.figures(read.judge(waves, VDD, WINDOW), WINDOW)
    assert figures["common_mode_low_v"] == "1.1500" and figures["common_mode_high_v"] == "1.6500"
    assert figures["bias_errors"] == "0" and figures["errors"] == "0"


def test_figures_name_every_count():
    figures = read.figures(read.judge(synthetic(), VDD, WINDOW), WINDOW)
    for name in ("errors", "output_errors", "decision_errors", "undecided", "excluded_decisions", "bias_errors",
                 "row_errors", "stable_fraction", "access_ns"):
        assert name in figures
    assert (figures["window_low_v"], figures["window_high_v"]) == ("1.0000", "1.7500")


def test_row_and_raised_rows_are_judged_where_sae_rises():
    fire = read.edge(8, 3)
    # GP - GN of the addressed row right only from 0.3 ns after the clock edge
    waves = synthetic()
    for name in ("v(xdut.gp8)", "v(xdut.gn8)"):
        waves.signals[name][during(fire - 1e-9, fire + 0.3e-9)] = 0.8
    assert read.judge(waves, VDD, WINDOW).bias == 0
    waves = synthetic()
    for name in ("v(xdut.gp8)", "v(xdut.gn8)"):
        waves.signals[name][during(fire + 0.3e-9, fire + 1e-9)] = 0.8
    assert read.judge(waves, VDD, WINDOW).bias == 1
    # another row raised before SAE and low again when it rises, or the other way round
    waves = synthetic()
    waves.signals["v(xdut.gn11)"][during(fire - 1e-9, fire + 0.3e-9)] = 0.3
    assert read.judge(waves, VDD, WINDOW).rows == 0
    waves = synthetic()
    waves.signals["v(xdut.gn11)"][during(fire + 0.3e-9, fire + 1e-9)] = 0.3
    assert read.judge(waves, VDD, WINDOW).rows == 1


def test_corner_windows():
    with open(ROOT / "signoff/pipit_tag.limits.toml", "rb") as stream:
        corners = {entry["name"]: entry["vdd"] for entry in tomllib.load(stream)["corner"]}
    assert set(read.WINDOWS) == set(corners)
    for name in corners:
        # Without the reference current every column sits where the weakest pair does, at the top of the
        # window, which PREB's rising edge lifts above VDDV. The mean must reject that.
        window = read.corner_window(name)
        assert window.mean_high < window.high - 0.02
    for name in ("typ", "TT", "", None):
        with pytest.raises(ValueError, match="corner"):
            read.corner_window(name)


def test_a_window_turned_around_fails():
    with pytest.raises(ValueError):
        read.Window(1.75, 1.0, 1.2, 1.6)
    with pytest.raises(ValueError):
        read.Window(1.0, 1.75, 1.6, 1.2)
    # the mean's range must lie inside the column's
    with pytest.raises(ValueError):
        read.Window(1.0, 1.75, 0.9, 1.6)
    with pytest.raises(ValueError):
        read.Window(1.0, 1.75, 1.2, 1.8)


@pytest.mark.parametrize("volts, counted", [(0.3, 1), (-0.3, 1), (0.1, 0), (-0.1, 0)])
def test_a_read_whose_mean_leaves_the_window(volts, counted):
    waves = synthetic()
    for column in range(16):
        shift_bitlines(waves, column, read.edge(5, 6), read.edge(5, 7), volts)
    counts = read.judge(waves, VDD, WINDOW)
    assert counts.bias == counted and counts.decisions == 0


def test_polarity_of_a_healthy_pair_of_words():
    errors, split = read.polarity(synthetic(), VDD, 2)
    # 2 x 19 mV each way, read with the polarity's own sign
    assert errors == 0 and split == pytest.approx(0.038)


def test_polarity_stuck_counts_each_minus_read_of_the_words_asked():
    waves = synthetic()
    for row in range(16):
        waves.signals[f"v(xdut.gp{row})"] = numpy.where(waves.signals[f"v(xdut.gp{row})"] > 0, 0.819, 0.0)
        waves.signals[f"v(xdut.gn{row})"] = numpy.where(waves.signals[f"v(xdut.gn{row})"] > 0, 0.781, 0.0)
    errors, split = read.polarity(waves, VDD, 2)
    # the two minus reads see +38 mV where -38 mV is due, so the mean of the four signed splits is zero
    assert errors == 2 and split == pytest.approx(0.0, abs=1e-9)


def test_polarity_half_split_fails_and_a_raised_row_counts():
    waves = synthetic()
    waves.signals["v(xdut.gp1)"] = numpy.where(waves.signals["v(xdut.gp1)"] > 0, 0.80 + 0.5 * (waves.signals["v(xdut.gp1)"] - 0.80), 0.0)
    waves.signals["v(xdut.gn9)"] = waves.signals["v(xdut.gn9)"] + 0.3 * (TIME < read.edge(1, 0))
    errors, _ = read.polarity(waves, VDD, 2)
    # word 1: both reads lose half of GP's part; word 0: row 9 raised at both reads
    assert errors == 4


def test_polarity_needs_sae():
    waves = synthetic()
    waves.signals["v(xdut.xcore.clk)"][:] = 0.0
    with pytest.raises(ValueError):
        read.polarity(waves, VDD, 1)


def test_polarity_is_judged_at_the_clock_it_is_given():
    # the polarity bench has no core and times its rows from the sequencer's SAE
    waves = synthetic()
    waves.signals["v(xdut.sae)"] = waves.signals.pop("v(xdut.xcore.clk)")
    errors, split = read.polarity(waves, VDD, 2, clock="v(xdut.sae)")
    assert errors == 0 and split == pytest.approx(0.038)
    with pytest.raises(KeyError):
        read.polarity(waves, VDD, 2)


def test_polarity_deck_timing_matches():
    deck = (ROOT / "benches/polarity.sp").read_text()
    assert f"pulse(0 {{vdd}} {read.FIRST_EDGE * 1e9:g}n 80p 80p 1.17n {read.PERIOD * 1e9:g}n)" in deck
    assert f"pulse(0 {{vdd}} {(read.address_change(1)) * 1e9:g}n" in deck


@pytest.mark.parametrize("index, capture", [(0, 5), (1, 8)])
def test_decision_is_read_where_the_latch_closes(index, capture):
    # column 4 of word 6 settles one period late: still right if it settles before the latch closes
    fire = read.edge(6, 3 + 3 * index)
    waves = synthetic()
    name = "v(xdut.sa4)"
    value = waves.at(name, fire + 2e-9)
    waves.signals[name][during(fire + 0.5e-9, read.edge(6, capture) - 0.5e-9)] = VDD / 2
    counts = read.judge(waves, VDD, WINDOW)
    assert (counts.undecided, counts.decisions) == (0, 0)
    # and counted once it is still between the rails when the latch closes
    waves.signals[name][during(fire + 0.5e-9, read.edge(6, capture) + 0.1e-9)] = VDD / 2
    assert read.judge(waves, VDD, WINDOW).undecided == 1
    assert value in (0.0, VDD)


def read_post():
    import importlib.util
    spec = importlib.util.spec_from_file_location("read_post", ROOT / "benches/read_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def one_word(period, first, second, column=5):
    """One word's two reads: SAE 0.47 ns after E3 and E6, and one SA output that flips after each."""
    time = numpy.arange(0, read.edge(1, 0, period), 0.01e-9)
    fires = [read.edge(0, 3, period) + SAE_DELAY, read.edge(0, 6, period) + SAE_DELAY]
    sae = numpy.zeros(time.shape)
    for fire in fires:
        sae = numpy.maximum(sae, numpy.interp(time, [fire - 40e-12, fire + 40e-12, fire + period, fire + period + 80e-12], [0, VDD, VDD, 0]))
    signals = {f"v(xdut.sa{index})": numpy.zeros(time.shape) for index in range(16)}
    signals["v(xdut.sa3)"][:] = VDD
    flip = signals[f"v(xdut.sa{column})"]
    flip[time >= fires[0] + first] = VDD
    flip[time >= fires[1] + second] = 0
    signals["v(xdut.xcore.clk)"] = sae
    return read.Waveforms(time, signals)


@pytest.mark.parametrize("first, second", [(0.3e-9, 0.8e-9), (0.8e-9, 0.3e-9)])
def test_slowest_decision_takes_the_later_of_two_flips(first, second):
    slowest, changes = read_post().slowest_decision(one_word(read.PERIOD, first, second), VDD, read.PERIOD, words=1)
    assert slowest == pytest.approx(0.8e-9, abs=0.01e-9)
    assert changes == 2


def test_slowest_decision_at_a_slow_clock():
    slowest, changes = read_post().slowest_decision(one_word(100e-9, 1.6e-9, 0.4e-9), VDD, 100e-9, words=1)
    assert slowest == pytest.approx(1.6e-9, abs=0.01e-9) and changes == 2


def test_a_flip_after_the_latch_edge_is_not_a_decision():
    late = read.PERIOD + 0.2e-9
    slowest, changes = read_post().slowest_decision(one_word(read.PERIOD, 0.3e-9, late), VDD, read.PERIOD, words=1)
    assert changes == 1 and slowest == pytest.approx(0.3e-9, abs=0.01e-9)


def test_slowest_decision_needs_a_flip_and_every_column():
    post = read_post()
    waves = one_word(read.PERIOD, 0.3e-9, 0.5e-9)
    waves.signals["v(xdut.sa5)"][:] = 0
    with pytest.raises(ValueError):
        post.slowest_decision(waves, VDD, read.PERIOD, words=1)
    waves = one_word(read.PERIOD, 0.3e-9, 0.5e-9)
    del waves.signals["v(xdut.sa9)"]
    with pytest.raises(KeyError):
        post.slowest_decision(waves, VDD, read.PERIOD, words=1)


def test_post_needs_the_period_in_the_log(monkeypatch, tmp_path):
    from pipit_tag import spice
    (tmp_path / "run.log").write_text("charge_vdd = -1e-10\ncharge_iref = 1e-12\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    with pytest.raises(spice.SimulationError):
        read_post().main()


def test_crossings_both_ways_and_none():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = numpy.array([0.0, 1.0, 0.0, 1.0, 1.0])
    assert read.crossings(time, values, 0.25, 0.0, 4.0) == pytest.approx([0.25, 1.75, 2.25])
    assert read.first_crossing(time, values, 0.25, 1.0, 4.0) == pytest.approx(1.75)
    assert read.last_crossing(time, values, 0.25, 0.0, 2.0) == pytest.approx(1.75)
    assert read.first_crossing(time, values, 2.0, 0.0, 4.0) is None
