import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import crossings_report as report  # noqa: E402

SIM_OUTPUT = """\
column ss_cold_low: cm1=0.71, gain_weak=2.2, kick_mv=8.1, errors=0
bias ss_cold_low: the measure tsel found nothing, and other figures rest on it; see build/crossings/x/run.log
row column_gain, met on the schematic: 2.2 (at least 1.4) at ss_cold_low
row column_kick, missed on the schematic: 8.1 mV (at most 5) at ss_cold_low
row decoder_settle, met on the schematic: 1.53 ns (at most 2.5) at ss_cold_low vcm=1.0; 2 values from 1.31 to 1.53
row bias_sense_step, not measured: 1 of 1 runs gave no value: at ss_cold_low, the measure found nothing
Not a sign-off. Schematic of pt_core; runs in build/crossings/x/spec
"""


def test_rows_keep_status_value_and_text():
    rows = report.read_rows(SIM_OUTPUT)
    assert rows["column_gain"][0] == "met on the schematic" and rows["column_gain"][2] == 2.2
    assert rows["column_kick"][0].startswith("missed") and rows["column_kick"][2] == 8.1
    assert rows["decoder_settle"][2] == 1.53
    assert rows["bias_sense_step"][2] is None and "gave no value" in rows["bias_sense_step"][1]


def test_a_garbled_value_fails():
    with pytest.raises(report.ReportError, match="column_gain"):
        report.read_rows("row column_gain, met: about two (at least 1.4) at ss_cold_low\n")


def test_faults_are_the_failed_runs_only():
    faults = report.read_faults(SIM_OUTPUT)
    assert list(faults) == ["bias ss_cold_low"]


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


def test_samples_by_corner_and_seed(tmp_path):
    path = write_values(tmp_path / "values.csv", ["stable_flips,ss sample 1,0,bits,schematic", "stable_flips,ss sample 2,3,bits,schematic",
                                                  "stable_flips,ff sample 1,1,bits,schematic", "other,ss,9,,schematic"])
    assert report.read_samples(path, "stable_flips") == {"ss": {1: 0.0, 2: 3.0}, "ff": {1: 1.0}}


def test_samples_refuse_a_missing_column_or_a_word(tmp_path):
    with pytest.raises(report.ReportError):
        report.read_samples(write_values(tmp_path / "a.csv", ["stable_flips,ss sample 1,two,bits,schematic"]), "stable_flips")
    (tmp_path / "b.csv").write_text("row,value\nstable_flips,1\n")
    with pytest.raises(report.ReportError):
        report.read_samples(tmp_path / "b.csv", "stable_flips")
    with pytest.raises(report.ReportError):
        report.read_samples(write_values(tmp_path / "c.csv", ["stable_flips,ss,1,bits,schematic"]), "stable_flips")


def test_worst_seed_in_both_orders():
    assert report.worst_sample({1: 0.0, 2: 4.0, 3: 1.0}) == (2, 4.0)
    assert report.worst_sample({3: 1.0, 2: 4.0, 1: 0.0}) == (2, 4.0)
    assert report.worst_sample({5: 2.0, 4: 2.0}) == (4, 2.0)
    with pytest.raises(report.ReportError):
        report.worst_sample({})


def test_a_miss_is_open_only_under_its_own_key():
    keys = report.pending_keys("# comment\ncrossing_ss_low_rc   reason\npipit_tag:spec:column_kick  reason\n")
    assert report.covered("column_kick", "ff_hot_low", keys)
    assert report.covered("bias_sense_step", "ss_low_rc", keys)
    assert not report.covered("bias_sense_step", "ss_cold_low", keys)


def test_limits_read_the_right_way_round():
    assert report.limit_text({"max": 5, "unit": "mV"}) == "at most 5 mV"
    assert report.limit_text({"min": 1.4}) == "at least 1.4"
    assert report.limit_text({"stretch": True}) == "printed"


def test_report_marks_a_miss_and_fails_what_no_pending_row_covers(tmp_path, monkeypatch):
    root = Path(__file__).resolve().parent.parent
    runs = tmp_path / "runs"
    runs.mkdir()
    (runs / "ss_cold_low.out").write_text("row column_gain, missed on the schematic: 1.2 (at least 1.4) at ss_cold_low\n"
                                          "row column_kick, missed on the schematic: 8.1 mV (at most 5) at ss_cold_low\n")
    monkeypatch.setattr(report, "PENDING", "pending")
    (tmp_path / "pending").write_text("pipit_tag:spec:column_kick  reason\n")
    for name in (report.CONFIG, report.PROJECT, report.LIMITS):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text((root / name).read_text())
    text, failed = report.write(tmp_path, runs)
    assert "**1.2 missed**" in text and "**8.1 missed**" in text
    assert any("column_gain" in item and "ss_cold_low" in item for item in failed)
    assert not any("column_kick" in item for item in failed)
    assert "ff_hot_low: not run" in failed and "stability: not run" in failed


def test_rows_hold_at_every_crossing_and_at_their_own_corners():
    leakage = {"name": "leakage", "corners": ["ff"]}
    assert report.judged_at(leakage, "ss_cold_low")
    assert report.judged_at(leakage, "ff")
    assert not report.judged_at(leakage, "ss")
    assert report.judged_at({"name": "bias_wake"}, "ss")


def test_summary_counts_the_misses():
    assert report.summary(10, {}) == ["At the four crossings 10 of 10 binding figures are met."]
    text = report.summary(10, {"leakage": ["ss_cold_low", "ss_low_rc"], "column_kick": ["ff_hot_low"]})[0]
    assert text.startswith("At the four crossings 7 of 10")
    assert "leakage at ss_cold_low, ss_low_rc" in text and "column_kick at ff_hot_low" in text
