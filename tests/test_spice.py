import pytest

from pipit_tag import spice


def test_values_take_numbers_only():
    text = "ratio = 0.125\nname = failed\nstep_mv = 1.9e+01\nnoise line\nratio = 0.25\n"
    assert spice.values(text) == {"ratio": 0.25, "step_mv": 19.0}


def test_values_drop_nan():
    assert spice.values("x = nan\ny = 2") == {"y": 2.0}


def test_require_names_the_missing_value():
    with pytest.raises(spice.SimulationError, match="charge_iref"):
        spice.require({"charge_vdd": -1e-12}, ["charge_vdd", "charge_iref"])
    assert spice.require({"a": 1.0, "b": 2.0}, ["b", "A"]) == [2.0, 1.0]


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nR1 a 0 1k\n.include /nonexistent/file.spice\n.op\n.end\n", tmp_path, "broken")
