import json
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import datasheet_plots as plots  # noqa: E402
from pipit_tag import flip, model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SPEC = CASES / "plots_spec"
LIMITS = CASES / "plots_limits.toml"


def png_size(path):
    header = Path(path).read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_figures_read_back_from_both_logs():
    folder = SPEC / "read" / "tt_sample_1"
    found = plots.figures([folder / "run.log", folder / "post.log"], ["period_ns", "access_ns", "energy_pj_per_bit"])
    assert found == {"period_ns": 2.5, "access_ns": 19.522, "energy_pj_per_bit": 1.44722}


def test_a_missing_figure_fails():
    with pytest.raises(ValueError, match="no sa_decide_ns"):
        plots.figures([SPEC / "read" / "tt_sample_1" / "post.log"], ["access_ns", "sa_decide_ns"])


def test_a_missing_log_fails():
    with pytest.raises(ValueError, match="post.log is missing"):
        plots.figures([SPEC / "model" / "tt_sample_1" / "post.log"], ["access_ns"])


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError, match="access_ns = '19.5x22'"):
        plots.figures([CASES / "plots_garbled.log"], ["access_ns"])



def test_a_missing_run_folder_fails():
    assert plots.run_folder(SPEC, "read", "ss", 2) == SPEC / "read" / "ss_sample_2"
    with pytest.raises(ValueError, match="no run of the read bench at ff sample 1"):
        plots.run_folder(SPEC, "read", "ff", 1)
    with pytest.raises(ValueError, match="no run of the flip bench at tt"):
        plots.run_folder(SPEC, "flip", "tt")


def test_spec_rows():
    rows = plots.spec_rows(LIMITS, ["access", "energy", "id_fail"])
    assert rows["access"] == plots.Row(25.0, ("tt", "ss"), (1, 2))
    assert rows["energy"].limit == 1.0 and rows["energy"].corners == ("tt",)
    assert rows["id_fail"].limit == 1e-6
    with pytest.raises(ValueError, match="no row leakage"):
        plots.spec_rows(LIMITS, ["leakage"])


def test_read_window_is_one_word_from_its_e0():
    # word 1 starts at 190 ns, and the window runs from a period before its E0 to half one after its E8
    time, signals = plots.read_window(SPEC / "read" / "tt_sample_1" / "read.data", 2.5e-9)
    assert time == pytest.approx([-2.0, 0.5, 10.0])
    assert signals["v(xdut.xcore.bl5p)"] == pytest.approx([1.79, 1.78, 1.41])
    assert signals["v(xdut.xcore.bl5n)"] == pytest.approx([1.79, 1.78, 1.26])
    assert signals["v(xdut.pol)"] == pytest.approx([0.0, 1.8, 0.0])


def test_read_window_needs_every_node_and_the_whole_word():
    with pytest.raises(ValueError, match=r"holds no v\(xdut.pol\)"):
        plots.read_window(CASES / "plots_read_nopol.data", 2.5e-9)
    with pytest.raises(ValueError, match="word 3 is read from"):
        plots.read_window(SPEC / "read" / "tt_sample_1" / "read.data", 2.5e-9, word=3)


def test_stable_data_at_typical():
    (first, curve, measured), (second, _, _) = plots.stable_data(SPEC, (1, 2))
    assert (first, second) == (1, 2)
    assert curve == pytest.approx([0.81773, 0.64374, 0.48811, 0.35531])
    assert measured == 0.66797


def test_binomial_spread():
    assert plots.binomial_spread(0.5) == pytest.approx(0.0625)
    assert plots.binomial_spread(0.5, bits=64) == pytest.approx(0.125)
    assert plots.binomial_spread(1.0) == 0
    with pytest.raises(ValueError):
        plots.binomial_spread(1.2)


def test_worst_of_two_samples_in_either_order():
    first, second = [1e-7, 5e-7, 2e-6], [3e-7, 2e-7, 4e-6]
    assert plots.worst_of([first, second]) == pytest.approx([3e-7, 5e-7, 4e-6])
    assert plots.worst_of([second, first]) == pytest.approx([3e-7, 5e-7, 4e-6])
    with pytest.raises(ValueError):
        plots.worst_of([first, second[:2]])


def model_run(folder, scale=1.0):
    """A model run's folder with the hand-written model.json and a command.log of its own figures, times scale."""
    folder.mkdir()
    shutil.copy(SPEC / "model" / "tt_sample_1" / "model.json", folder)
    data = json.loads((folder / "model.json").read_text())
    enroll, field = model.Corner.from_dict(data["enroll"]), model.Corner.from_dict(data["field"])
    plain = model.id_failure(enroll, field, 0).total
    drifting = model.id_failure(enroll, field, 0, model.EXTRA_DRIFT).total
    (folder / "command.log").write_text(f"id_fail = {plain * scale:.4e}\nid_fail_extra_drift = {drifting * scale:.4e}\n")
    return plain, drifting


def test_drift_curve_agrees_with_the_printed_figures(tmp_path):
    plain, drifting = model_run(tmp_path / "run")
    drifts = np.array([0.0, model.EXTRA_DRIFT, 10e-3])
    curve = plots.drift_curve(tmp_path / "run", drifts)
    assert curve[0] == pytest.approx(plain) and curve[1] == pytest.approx(drifting)
    # the chance of a failure rises with the drift
    assert curve[0] < curve[1] < curve[2]


def test_a_model_json_of_another_run_fails(tmp_path):
    model_run(tmp_path / "run", scale=1.01)
    with pytest.raises(ValueError, match="command.log printed id_fail"):
        plots.drift_curve(tmp_path / "run", np.array([0.0]))


def test_a_garbled_or_missing_model_json_fails(tmp_path):
    (tmp_path / "garbled").mkdir()
    shutil.copy(CASES / "plots_model_garbled.json", tmp_path / "garbled" / "model.json")
    with pytest.raises(ValueError, match="is not JSON"):
        plots.model_inputs(tmp_path / "garbled")
    (tmp_path / "short").mkdir()
    (tmp_path / "short" / "model.json").write_text('{"enroll": {}, "field": {}}')
    with pytest.raises(ValueError, match="holds no"):
        plots.model_inputs(tmp_path / "short")
    with pytest.raises(ValueError, match="model.json is missing"):
        plots.model_inputs(SPEC / "model" / "tt_sample_2")


def flip_log(skip=None):
    lines = ["error_pct = 8.0"]
    for number, case in enumerate(flip.CASES):
        if case.name == skip:
            continue
        lines.append(f"model_mv_{case.name} = {number + 0.5:.3f}")
        lines.append(f"sweep_mv_{case.name} = {-number - 0.25:.3f}")
    return "\n".join(lines) + "\n"


def test_flip_points_keep_model_and_sweep_apart(tmp_path):
    (tmp_path / "command.log").write_text(flip_log())
    points = plots.flip_points(tmp_path / "command.log")
    assert len(points) == len(flip.CASES)
    assert points[flip.CASES[3]] == (3.5, -3.25)
    (tmp_path / "command.log").write_text(flip_log(skip=flip.CASES[5].name))
    with pytest.raises(ValueError, match=f"no model_mv_{flip.CASES[5].name}"):
        plots.flip_points(tmp_path / "command.log")


def test_corner_plot_is_written(tmp_path):
    rows = plots.spec_rows(LIMITS, ["access", "energy"])
    found = plots.corner_data(SPEC, rows["access"])
    assert set(found) == {("tt", 1), ("tt", 2), ("ss", 1), ("ss", 2)}
    assert found["ss", 1] == {"access_ns": 20.6035, "energy_pj_per_bit": 1.1204}
    path = tmp_path / "datasheet_corners.png"
    plots.draw_corners(found, rows["access"].limit, rows["energy"].limit, rows["energy"].corners, path)
    assert png_size(path) == (640, 400)
    assert b"Generated by scripts/datasheet_plots.py" in path.read_bytes()
