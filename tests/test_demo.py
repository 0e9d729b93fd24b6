import shutil
import stat
from pathlib import Path

import pytest

from pipit_tag import demo, read, spice

CASE = Path(__file__).resolve().parent / "cases" / "demo_read"
VDD = 1.8


def expected_word(word):
    """The case's known levels: Q has bit <word> alone set, M every bit but that one, bit 15 printed first."""
    code = ["0"] * 16
    code[15 - word] = "1"
    mask = ["1"] * 16
    mask[15 - word] = "0"
    return f"word {word:2d}  Q {''.join(code)}  M {''.join(mask)}"


def copy_case(tmp_path, edit=None):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    if edit:
        data = folder / "read.data"
        data.write_text(edit(data.read_text()))
    return folder


def test_words_of_the_case():
    lines = demo.report(CASE, VDD)
    assert lines[:16] == [expected_word(word) for word in range(16)]
    # bit 0 is the last character
    assert lines[0] == "word  0  Q 0000000000000001  M 1111111111111110"
    assert lines[15] == "word 15  Q 1000000000000000  M 0111111111111111"


def test_judge_figures_follow_the_words():
    lines = demo.report(CASE, VDD)
    assert lines[16:] == [line for line in (CASE / "post.log").read_text().splitlines() if " = " in line]
    assert "errors = 0" in lines and "energy_pj_per_bit = 1.00000" in lines


def test_q_and_m_are_read_by_name(tmp_path):
    def swap(text):
        header, rest = text.split("\n", 1)
        return header.replace("v(q", "v(tmp").replace("v(m", "v(q").replace("v(tmp", "v(m") + "\n" + rest

    lines = demo.report(copy_case(tmp_path, swap), VDD)
    assert lines[3] == "word  3  Q 1111111111110111  M 0000000000001000"


def test_bit_order_follows_the_column_names(tmp_path):
    def reverse(text):
        header, rest = text.split("\n", 1)
        names = header.split()
        names = names[:1] + names[1:17][::-1] + names[17:]
        return " ".join(names) + "\n" + rest

    lines = demo.report(copy_case(tmp_path, reverse), VDD)
    assert lines[1] == "word  1  Q 0100000000000000  M 1111111111111101"


def test_a_missing_vector_fails(tmp_path):
    def drop_m7(text):
        rows = [line.split() for line in text.splitlines()]
        index = rows[0].index("v(m7)")
        return "\n".join(" ".join(row[:index] + row[index + 1:]) if row[0] != "#" else " ".join(row) for row in rows) + "\n"

    with pytest.raises(KeyError, match="m7"):
        demo.report(copy_case(tmp_path, drop_m7), VDD)


def test_a_garbled_waveform_fails(tmp_path):
    with pytest.raises(ValueError):
        demo.report(copy_case(tmp_path, lambda text: text.replace("1.750000e+00", "1.75e+00x", 1)), VDD)
    with pytest.raises(ValueError):
        demo.report(copy_case(tmp_path / "short", lambda text: "\n".join(text.splitlines()[:3]) + " 1.0\n"), VDD)


def test_an_output_between_the_rails_prints_x(tmp_path):
    folder = copy_case(tmp_path)
    data = folder / "read.data"
    rows = data.read_text().splitlines()
    # word 2's two rows: q5 at half the supply
    for index in (6, 7):
        values = rows[index].split()
        values[1 + 5] = "9.0e-01"
        rows[index] = " ".join(values)
    data.write_text("\n".join(rows) + "\n")
    assert demo.report(folder, VDD)[2] == "word  2  Q 0000000000x00100  M 1111111111111011"


def test_the_period_comes_from_the_run(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "run.log").write_text("period_ns = 5\n")
    # at twice the period the first word is sampled after the case's last row
    with pytest.raises(ValueError, match="sampled"):
        demo.report(folder, VDD)
    (folder / "run.log").write_text("charge_vdd = -1e-10\n")
    with pytest.raises(spice.SimulationError, match="period_ns"):
        demo.report(folder, VDD)


def test_an_unjudged_run_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "post.log").unlink()
    with pytest.raises(FileNotFoundError):
        demo.report(folder, VDD)
    (folder / "post.log").write_text("errors = 0\nstable_fraction = 0.6\n")
    with pytest.raises(spice.SimulationError, match="access_ns"):
        demo.report(folder, VDD)
    (folder / "post.log").write_text((CASE / "post.log").read_text() + "Traceback (most recent call last):\n")
    with pytest.raises(ValueError, match="Traceback"):
        demo.report(folder, VDD)


def test_the_command_is_the_signed_off_read():
    words = demo.command("ss", Path("build/demo/ss"), seed=4)
    assert words[:4] == ["signoff", "sim", "signoff/pipit_tag.toml", "read"]
    assert words[words.index("--corner") + 1] == "ss" and words[words.index("--seed") + 1] == "4"
    assert "--schematic" not in words and "--samples" not in words
    assert "--seed" not in demo.command("tt", Path("out"))
    assert demo.sample_folder(Path("out"), "ff", 2) == Path("out/spec/read/ff_sample_2")


def test_corner_supplies():
    assert demo.corner_supply("tt") == 1.8
    assert demo.corner_supply("ss") == 1.62 and demo.corner_supply("fs") == 1.98
    with pytest.raises(ValueError, match="nokit"):
        demo.corner_supply("nokit")


def fake_signoff(tmp_path, body):
    script = tmp_path / "signoff"
    script.write_text("#!/bin/sh\n" + body)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


def test_main_prints_the_chosen_sample(tmp_path, capsys):
    out = tmp_path / "run"
    signoff = fake_signoff(tmp_path, f'mkdir -p "{out}/spec/read/tt_sample_2"\ncp {CASE}/* "{out}/spec/read/tt_sample_2"\n'
                                     'echo "row energy, missed on the schematic: 1.4 pJ (at most 1) at tt sample 2"\n'
                                     'echo "Not a sign-off."\nexit 1\n')
    assert demo.main(["--sample", "2", "--out", str(out), "--signoff", signoff]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"run folder {out}/spec/read/tt_sample_2" in lines
    assert sum(line.startswith("word ") for line in lines) == read.WORDS
    assert expected_word(9) in lines and "errors = 0" in lines
    assert "signoff: row energy, missed on the schematic: 1.4 pJ (at most 1) at tt sample 2" in lines
    assert any(line.endswith("signoff exited 1") for line in lines)


def test_main_fails_without_a_read(tmp_path, capsys):
    signoff = fake_signoff(tmp_path, 'echo "SIGNOFF ERROR: nothing"\nexit 2\n')
    assert demo.main(["--out", str(tmp_path / "run"), "--signoff", signoff]) == 1
    assert "left no waveforms" in capsys.readouterr().err
