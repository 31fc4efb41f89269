import os

import pytest

from rocpet import walltime


def make_run(root, bench, corner, start, end, log="x"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    for name, stamp in [("command.log.cmd", start), ("header.spice", start + 1), ("lane.raw", end - 5),
                        ("command.log", end)]:
        path = folder / name
        path.write_text(log if name == "command.log" else "x")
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
    assert runs == [("channel", "tt", pytest.approx(30.0), None), ("lane", "ss", pytest.approx(3600.0), None)]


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


def test_cpu_is_the_last_figure_of_the_bench_log(tmp_path):
    folder = make_run(tmp_path, "lane", "tt", 1000.0, 1600.0,
                      log="cpu_total_s = 12.5\nlane: progress\ncpu_total_s = 2040.0\nbits = 266\n")
    assert walltime.run_cpu_seconds(folder) == pytest.approx(2040.0)


def test_cpu_of_each_run_is_its_own_in_either_order(tmp_path):
    (tmp_path / "report.json").write_text("{}")
    make_run(tmp_path, "lane", "ss", 1000.0, 4600.0, log="cpu_total_s = 2400.0\n")
    make_run(tmp_path, "offset", "ss", 2000.0, 2030.0, log="cpu_total_s = 110.0\n")
    runs = {(bench, corner): cpu for bench, corner, _, cpu in walltime.bench_runs(tmp_path / "report.json")}
    assert runs == {("lane", "ss"): pytest.approx(2400.0), ("offset", "ss"): pytest.approx(110.0)}


def test_cpu_figure_that_is_garbled_fails(tmp_path):
    for text in ("cpu_total_s = fast\n", "cpu_total_s=\n", "cpu_total_s = 12.5 s\n"):
        folder = make_run(tmp_path / text.strip().replace(" ", "_"), "lane", "tt", 1000.0, 1600.0, log=text)
        with pytest.raises(walltime.WallTimeError):
            walltime.run_cpu_seconds(folder)


def test_run_that_printed_no_cpu_figure_gives_none(tmp_path):
    folder = make_run(tmp_path, "lane", "tt", 1000.0, 1600.0, log="lane: failed before the end\n")
    assert walltime.run_cpu_seconds(folder) is None


def test_cpu_of_a_run_without_log_fails(tmp_path):
    with pytest.raises(walltime.WallTimeError):
        walltime.run_cpu_seconds(tmp_path)


def test_summary_names_runs_without_cpu(tmp_path, capsys):
    (tmp_path / "report.json").write_text("{}")
    make_run(tmp_path, "lane", "ss", 1000.0, 4600.0, log="cpu_total_s = 2400.0\n")
    make_run(tmp_path, "des", "ff", 2000.0, 2030.0)
    walltime.main([str(tmp_path / "report.json")])
    out = capsys.readouterr().out
    assert "40.0 CPU-min" in out and "without des ff" in out
