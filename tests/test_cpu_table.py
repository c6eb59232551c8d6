# ==============================================================================
# test_cpu_table.py
# Tests of the run-time table
# ==============================================================================

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cpu_table", ROOT / "doc" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)


def make_run(folder, start, end, start_name="run.log.cmd", end_name="run.log"):
    folder.mkdir(parents=True)
    for name, when in ((start_name, start), (end_name, end)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (when, when))


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [((200, 260), (0, 10)), ((0, 10), (200, 260))])
def test_samples_are_grouped_and_the_longest_is_found(tmp_path, first, second):
    make_run(tmp_path / "transfer" / "tt_sample_1", *first)
    make_run(tmp_path / "transfer" / "tt_sample_2", *second)
    make_run(tmp_path / "count" / "ss", 100, 130)
    table = cpu_table.collect(tmp_path)
    assert sorted(table["transfer"]["tt"]) == [10, 60]
    assert table["count"]["ss"] == [30]
    text = cpu_table.render(table)
    assert "transfer  tt      2     60.0             70.0" in text
    assert "count     ss      1     30.0             30.0" in text
    assert "all               3                      100.0" in text


def test_post_log_and_command_benches_count(tmp_path):
    make_run(tmp_path / "function" / "ff", 0, 40)
    post = tmp_path / "function" / "ff" / "post.log"
    post.write_text("x\n")
    os.utime(post, (45, 45))
    make_run(tmp_path / "sizer" / "tt", 10, 35, "command.log.cmd", "command.log")
    table = cpu_table.collect(tmp_path)
    assert table["function"]["ff"] == [45]
    assert table["sizer"]["tt"] == [25]


# ------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_folder_fails(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path / "none")]) != 0
    assert "no spec folder" in capsys.readouterr().err


def test_empty_folder_fails(tmp_path, capsys):
    assert cpu_table.main([str(tmp_path)]) != 0
    assert "no bench runs" in capsys.readouterr().err


@pytest.mark.parametrize("present, message", [
    ("run.log", "no command file"),
    ("run.log.cmd", "never ended"),
])
def test_run_with_one_file_missing_fails(tmp_path, capsys, present, message):
    folder = tmp_path / "wake" / "tt"
    folder.mkdir(parents=True)
    (folder / present).write_text("x\n")
    assert cpu_table.main([str(tmp_path)]) != 0
    assert message in capsys.readouterr().err


def test_logs_older_than_the_command_fail(tmp_path, capsys):
    make_run(tmp_path / "wake" / "tt", 50, 40)
    assert cpu_table.main([str(tmp_path)]) != 0
    assert "older" in capsys.readouterr().err
