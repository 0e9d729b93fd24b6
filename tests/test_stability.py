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
