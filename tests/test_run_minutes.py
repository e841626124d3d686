# ============================================================================
# test_run_minutes.py    Process minutes of a sign-off run
# ============================================================================

import os

import pytest

from habrad import run_minutes


def write_run(folder, start, end):
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    log = folder / "run.log"
    log.write_text("done\n")
    os.utime(log, (end, end))


def test_minutes_by_bench(tmp_path):
    write_run(tmp_path / "habrad" / "spec" / "range" / "tt", 0, 600)
    write_run(tmp_path / "habrad" / "spec" / "range" / "ss_cold", 0, 1800)
    write_run(tmp_path / "habrad" / "spec" / "cal" / "tt", 100, 220)
    rows = run_minutes.bench_minutes(tmp_path)
    assert rows[("habrad", "spec", "range")] == (2, 40.0, 30.0, "ss_cold")
    assert rows[("habrad", "spec", "cal")] == (1, 2.0, 2.0, "tt")
    text = run_minutes.record(tmp_path, "test")
    assert "range bench of habrad at ss_cold, 30.0 minutes" in text
    assert "42 process minutes" in text


def test_run_without_command_line_fails(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(run_minutes.MinutesError):
        run_minutes.run_minutes(tmp_path / "run")


def test_empty_build_fails(tmp_path):
    with pytest.raises(run_minutes.MinutesError):
        run_minutes.bench_minutes(tmp_path)
