import os

import pytest

from rocpet import walltime


def make_run(root, bench, corner, start, end):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, stamp in [("command.log.cmd", start), ("header.spice", start + 1), ("lane.raw", end - 5),
                        ("command.log", end)]:
        path = folder / name
        path.write_text("x")
        os.utime(path, (stamp, stamp))
    return folder


def test_run_time_is_last_write_less_command(tmp_path):
    folder = make_run(tmp_path, "lane", "tt", 1000.0, 1600.0)
    assert walltime.run_seconds(folder) == pytest.approx(600.0)


def test_every_run_is_listed_with_its_own_time(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    make_run(tmp_path, "lane", "ss", 1000.0, 4600.0)
    make_run(tmp_path, "channel", "tt", 2000.0, 2030.0)
    runs = walltime.bench_runs(tmp_path / "report.json")
    assert runs == [("channel", "tt", pytest.approx(30.0)), ("lane", "ss", pytest.approx(3600.0))]


def test_missing_report_or_runs_fail(tmp_path):
    with pytest.raises(walltime.WallTimeError):
        walltime.bench_runs(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{}")
    with pytest.raises(walltime.WallTimeError):
        walltime.bench_runs(tmp_path / "report.json")


def test_run_without_start_file_fails(tmp_path):
    folder = tmp_path / "spec" / "lane" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("x")
    with pytest.raises(walltime.WallTimeError):
        walltime.run_seconds(folder)
