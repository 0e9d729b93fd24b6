import re
import tomllib
from pathlib import Path

import pytest

from pipit_tag import read

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ["energy_seq", "energy_rows", "energy_columns"]
INTEGRAL = re.compile(r"^meas tran (\w+) integ i\((\w+)\) from=([\d.]+)n to=([\d.]+)n", re.M)
PER_BIT = re.compile(r"^let (\w+_pj_per_bit) = -?(\w+) \* supply / (\d+) \* 1e12", re.M)


def windows(text):
    """(start, stop) in ns of every supply integral in a deck."""
    found = {(float(start), float(stop)) for _, _, start, stop in INTEGRAL.findall(text)}
    if not found:
        raise ValueError("the deck integrates no supply current")
    return found


def divisors(text):
    found = {int(bits) for _, _, bits in PER_BIT.findall(text)}
    if not found:
        raise ValueError("the deck prints no energy per bit")
    return found


def read_window():
    (window,) = windows((ROOT / "benches/read.sp").read_text())
    return window


def test_read_window_is_the_first_address_change_to_the_edge_after_the_last_word():
    start, stop = read_window()
    assert start * 1e-9 == pytest.approx(read.address_change(0))
    assert stop * 1e-9 == pytest.approx(read.edge(read.WORDS - 1, read.CYCLES_PER_WORD))


@pytest.mark.parametrize("bench", BENCHES)
def test_block_bench_integrates_over_the_read_window(bench):
    assert windows((ROOT / f"benches/{bench}.sp").read_text()) == {read_window()}


@pytest.mark.parametrize("bench", BENCHES)
def test_block_bench_divides_by_the_read_bits(bench):
    assert divisors((ROOT / f"benches/{bench}.sp").read_text()) == {read.WORDS * read.COLUMNS}


def test_block_benches_are_configured():
    configuration = tomllib.loads((ROOT / "signoff/pipit_tag.toml").read_text())
    decks = {entry["name"]: entry.get("deck") for entry in configuration["bench"]}
    for bench in BENCHES:
        assert decks.get(bench) == f"benches/{bench}.sp"


def test_a_shifted_window_is_seen():
    text = "meas tran charge integ i(vseq) from=168.75n to=490n\nmeas tran other integ i(vdec) from=170n to=490n\n"
    assert windows(text) != {read_window()}


def test_a_deck_without_an_integral_or_an_energy_fails():
    with pytest.raises(ValueError):
        windows("tran 25p 495n\n")
    with pytest.raises(ValueError):
        divisors("meas tran charge integ i(vseq) from=168.75n to=490n\n")
