"""Tests of flow/sim_time.py (CI's summed single-thread simulation time) on folders whose files
carry known write times."""
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import sim_time  # noqa: E402

T0 = 1_700_000_000


def touch(path, seconds):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x")
    os.utime(path, (T0 + seconds, T0 + seconds))


def test_deck_and_command_runs_add_up(tmp_path):
    top = tmp_path / "signoff"
    touch(top / "hiplet/spec/dc/tt/run.sp", 0)
    touch(top / "hiplet/spec/dc/tt/run.log", 300)
    touch(top / "hiplet/spec/dc/tt/post.log", 360)  # the post script ends the run
    touch(top / "hiplet/spec/dc/ss/run.sp", 10)
    touch(top / "hiplet/spec/dc/ss/run.log", 410)
    touch(top / "hiplet/spec/model/ss_1/header.spice", 0)
    touch(top / "hiplet/spec/model/ss_1/command.log", 45)
    runs = sim_time.summed(top)
    assert sorted(runs["hiplet/dc"]) == [360, 400]
    assert runs["hiplet/model"] == [45]


def test_longest_is_reported_whichever_order(tmp_path, capsys):
    for first, second in ((100, 700), (700, 100)):
        top = tmp_path / f"o{first}"
        touch(top / "hiplet/spec/wake/a/run.sp", 0)
        touch(top / "hiplet/spec/wake/a/run.log", first)
        touch(top / "hiplet/spec/wake/b/run.sp", 0)
        touch(top / "hiplet/spec/wake/b/run.log", second)
        assert sim_time.main(["sim_time.py", str(top)]) == 0
        out = capsys.readouterr().out
        assert "800 s (longest 700 s)" in out
        assert "summed single-thread simulation time: 800 s = 0.22 h" in out


def test_started_run_without_log_fails(tmp_path, capsys):
    top = tmp_path / "signoff"
    touch(top / "hiplet/spec/dc/tt/run.sp", 0)
    assert sim_time.main(["sim_time.py", str(top)]) == 1
    assert "no log" in capsys.readouterr().err


def test_no_run_at_all_fails(tmp_path, capsys):
    (tmp_path / "signoff").mkdir()
    assert sim_time.main(["sim_time.py", str(tmp_path / "signoff")]) == 1
    assert sim_time.main(["sim_time.py", str(tmp_path / "missing")]) == 1


def test_folder_with_neither_start_file_is_refused(tmp_path):
    with pytest.raises(ValueError):
        sim_time.run_seconds(tmp_path)


def test_folder_inside_a_run_is_part_of_that_run(tmp_path):
    top = tmp_path / "signoff"
    touch(top / "hiplet/spec/dc/ff/run.sp", 0)
    touch(top / "hiplet/spec/dc/ff/run.log", 400)
    touch(top / "hiplet/spec/dc/ff/post.log", 450)
    # the post script's own characterisation decks, with a header but no command.log
    touch(top / "hiplet/spec/dc/ff/model/header.spice", 410)
    touch(top / "hiplet/spec/dc/ff/model/char_int.sp", 411)
    runs = sim_time.summed(top)
    assert runs == {"hiplet/dc": [450]}
