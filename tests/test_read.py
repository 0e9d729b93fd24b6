import numpy
import pytest

from pipit_tag import read

VDD = 1.8
TIME = numpy.arange(0, 500e-9, 0.05e-9)
PATTERN = [[(word * 7 + column * 3) % 4 for column in range(16)] for word in range(16)]


def synthetic(pattern=PATTERN, split=0.1, done_delay=0.3e-9, mask_delay=0.3e-9):
    """Waveforms of a healthy read: pattern values 0 and 3 are stable, 1 and 2 flip between the reads."""
    signals = {}

    def steps(changes, start=0.0):
        values = numpy.full(TIME.shape, start)
        for when, level in changes:
            values[TIME >= when] = level
        return values

    decisions = {column: [] for column in range(16)}
    lines = {f"{column}{side}": [] for column in range(16) for side in "pn"}
    rows = {f"gp{row}": [] for row in range(16)} | {f"gn{row}": [] for row in range(16)}
    outputs = {f"q{column}": [] for column in range(16)} | {f"m{column}": [] for column in range(16)}
    done = []
    for word in range(16):
        for index, (sense, sign) in enumerate(((3, 1), (6, -1))):
            fire = read.edge(word, sense)
            for column in range(16):
                value = pattern[word][column]
                decision = (value >> (1 - index)) & 1 if value in (1, 2) else value >> 1
                decisions[column].append((fire + 0.2e-9, VDD * decision))
                lines[f"{column}p"].append((fire - 1e-9, 1.4 - (split if decision else 0)))
                lines[f"{column}n"].append((fire - 1e-9, 1.4 - (0 if decision else split)))
            rows[f"gp{word}"].append((fire - 2e-9, 0.80 + sign * 0.019))
            rows[f"gn{word}"].append((fire - 2e-9, 0.80 - sign * 0.019))
        rows[f"gp{word}"].append((read.edge(word, 7) + 0.1e-9, 0.0))
        rows[f"gn{word}"].append((read.edge(word, 7) + 0.1e-9, 0.0))
        for column in range(16):
            value = pattern[word][column]
            plus = (value >> 1) if value in (0, 3) else (0 if value == 1 else 1)
            outputs[f"q{column}"].append((read.edge(word, 4) + 0.3e-9, VDD * plus))
            outputs[f"m{column}"].append((read.edge(word, 7) + mask_delay, VDD * int(value in (0, 3))))
        done += [(read.edge(word, 7) + done_delay, VDD), (read.edge(word, 8) + 0.3e-9, 0.0)]
    for column in range(16):
        signals[f"v(xdut.sa{column})"] = steps(decisions[column])
        for side in "pn":
            signals[f"v(xdut.xcore.bl{column}{side})"] = steps(lines[f"{column}{side}"], 1.8)
    for name, changes in rows.items():
        signals[f"v(xdut.{name})"] = steps(sorted(changes))
    for name, changes in outputs.items():
        signals[f"v({name})"] = steps(changes)
    signals["v(done)"] = steps(done)
    signals["v(xdut.xbias.t6)"] = numpy.full(TIME.shape, 0.819)
    signals["v(xdut.xbias.t2)"] = numpy.full(TIME.shape, 0.781)
    signals["v(xdut.vddv)"] = numpy.full(TIME.shape, 1.8)
    return read.Waveforms(TIME, signals)


def test_healthy_read_has_no_errors():
    counts = read.judge(synthetic(), VDD)
    assert (counts.outputs, counts.decisions, counts.bias, counts.rows) == (0, 0, 0, 0)
    assert counts.stable == sum(value in (0, 3) for word in PATTERN for value in word)
    assert counts.excluded == 0


def test_a_wrong_code_bit_counts_once():
    waves = synthetic()
    name = "v(q5)"
    after = TIME > read.edge(2, 4) + 0.5e-9
    before = TIME < read.edge(3, 4)
    waves.signals[name] = numpy.where(after & before, VDD - waves.signals[name], waves.signals[name])
    assert read.judge(waves, VDD).outputs == 1


def test_decision_against_the_bitlines():
    waves = synthetic()
    window = (TIME > read.edge(4, 3)) & (TIME < read.edge(4, 5))
    waves.signals["v(xdut.sa9)"] = numpy.where(window, VDD - waves.signals["v(xdut.sa9)"], waves.signals["v(xdut.sa9)"])
    counts = read.judge(waves, VDD)
    # The flipped + decision disagrees with its 100 mV split, and the mask of that bit changes with it.
    assert counts.decisions == 1 and counts.outputs == 2


def test_small_splits_are_excluded_not_judged():
    counts = read.judge(synthetic(split=0.03), VDD)
    assert counts.decisions == 0 and counts.excluded == 16 * 16 * 2


def test_polarity_stuck_counts_every_minus_read():
    waves = synthetic()
    for row in range(16):
        waves.signals[f"v(xdut.gp{row})"] = numpy.where(waves.signals[f"v(xdut.gp{row})"] > 0, 0.819, 0.0)
        waves.signals[f"v(xdut.gn{row})"] = numpy.where(waves.signals[f"v(xdut.gn{row})"] > 0, 0.781, 0.0)
    assert read.judge(waves, VDD).bias == 16


def test_missing_reference_current_counts():
    waves = synthetic()
    for column in range(16):
        for side in "pn":
            waves.signals[f"v(xdut.xcore.bl{column}{side})"][:] = 1.79
    assert read.judge(waves, VDD).bias == 32


def test_another_row_raised():
    waves = synthetic()
    waves.signals["v(xdut.gn11)"] = waves.signals["v(xdut.gn11)"] + 0.3 * ((TIME > read.edge(2, 0)) & (TIME < read.edge(3, 0)))
    assert read.judge(waves, VDD).rows == 2


def test_access_takes_the_later_of_done_and_mask():
    early = read.judge(synthetic(done_delay=0.3e-9, mask_delay=0.1e-9), VDD).access
    late = read.judge(synthetic(done_delay=0.1e-9, mask_delay=0.6e-9), VDD).access
    lead = read.edge(0, 7) - read.address_change(0)
    assert max(early) == pytest.approx(lead + 0.3e-9, abs=0.06e-9)
    assert max(late) == pytest.approx(lead + 0.6e-9, abs=0.06e-9)


def test_access_fails_without_done():
    waves = synthetic()
    waves.signals["v(done)"][:] = 0
    with pytest.raises(ValueError, match="DONE"):
        read.judge(waves, VDD)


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


def test_deck_timing_matches():
    # The read deck's clock and address sources must put the edges where the judge looks.
    from pathlib import Path
    deck = (Path(__file__).resolve().parent.parent / "benches/read.sp").read_text()
    assert f"pulse(0 {{vdd}} {read.FIRST_EDGE * 1e9:g}n 80p 80p 1.17n {read.PERIOD * 1e9:g}n)" in deck
    assert f"pulse(0 {{vdd}} {(read.address_change(1)) * 1e9:g}n" in deck


def test_undecided_read_counts_and_spoils_its_outputs():
    waves = synthetic()
    window = (TIME > read.edge(6, 3) + 0.5e-9) & (TIME < read.edge(6, 5))
    waves.signals["v(xdut.sa4)"] = numpy.where(window, 0.9, waves.signals["v(xdut.sa4)"])
    counts = read.judge(waves, VDD)
    # One undecided + read; its code and mask bits cannot be right, whatever they show.
    assert counts.undecided == 1 and counts.outputs == 2 and counts.decisions == 0


def test_output_between_the_rails_counts():
    waves = synthetic()
    window = (TIME > read.edge(9, 7) + 0.5e-9) & (TIME < read.edge(10, 7))
    waves.signals["v(m12)"] = numpy.where(window, 0.8, waves.signals["v(m12)"])
    assert read.judge(waves, VDD).outputs == 1


def test_level_bands():
    assert read.level(1.3, 1.8) == 1 and read.level(0.5, 1.8) == 0 and read.level(0.9, 1.8) is None
