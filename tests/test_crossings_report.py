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


def write_sample(folder, corner, seed, flips, enrolled=120, finished=True):
    path = folder / f"stability_{corner}" / "spec" / "stability" / f"{corner}_sample_{seed}" / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    text = f"probe0 = -0.25\nflips = {flips}\nenrolled_bits = {enrolled}\nfield_split_mv = 180.5\n"
    path.write_text(text + "seed_dvt_drift_mv = 0.000000\n" * finished)
    return path


def test_sample_log_gives_flips_and_enrolled_bits(tmp_path):
    assert report.read_sample_log(write_sample(tmp_path, "ss", 1, 3, 127)) == (3, 127)
    assert report.read_sample_log(write_sample(tmp_path, "ss", 2, 0, finished=False)) is None
    garbled = write_sample(tmp_path, "ss", 3, 0)
    garbled.write_text(garbled.read_text().replace("flips = 0", "flips = 0.5"))
    with pytest.raises(report.ReportError):
        report.read_sample_log(garbled)


def test_samples_of_two_runs_must_agree(tmp_path):
    write_sample(tmp_path, "ss", 4, 1)
    twin = tmp_path / "stability_again" / "spec" / "stability" / "ss_sample_4"
    twin.mkdir(parents=True)
    (twin / "command.log").write_text("flips = 2\nenrolled_bits = 120\nseed_dvt_drift_mv = 0\n")
    with pytest.raises(report.ReportError, match="seed 4"):
        report.stability_samples(tmp_path)


def test_stability_table_names_the_worst_seed_and_a_missing_one(tmp_path):
    for seed in range(1, 21):
        write_sample(tmp_path, "ss", seed, 2 if seed == 7 else 0)
        write_sample(tmp_path, "ff", seed, 0, finished=seed != 20)
    text, failed, open_items = report.stability_table(tmp_path, {"pipit_tag:spec:stable_flips"})
    assert "| 7 | 2 | 120 | 0 | 120 |" in text and "| 20 | 0 | 120 | not run |  |" in text
    assert "At ss, 1 of 20 seeds flip a bit, and the most is 2 (seed 7)." in text
    assert "At ff, none of the 19 seeds flips a bit." in text
    assert any("seed 20 not run" in item for item in failed)
    assert any("seed 7" in item for item in open_items)
    text, failed, open_items = report.stability_table(tmp_path, {"crossings"})
    assert any("seed 20 not run" in item for item in open_items)
    assert any("seed 7" in item for item in failed)


def test_enrollment_must_agree_between_corners(tmp_path):
    write_sample(tmp_path, "ss", 1, 0, enrolled=120)
    write_sample(tmp_path, "ff", 1, 0, enrolled=120)
    text, failed, _ = report.stability_table(tmp_path, {"crossings"})
    assert any("agree on all 1 seeds" in line for line in text) and not failed
    write_sample(tmp_path, "ff", 1, 0, enrolled=121)
    _, failed, _ = report.stability_table(tmp_path, {"crossings"})
    assert any("different counts" in item for item in failed)
