import shutil
from pathlib import Path

import pytest

from rocpet import wireload
from rocpet.wireload import WireloadError

CASES = Path(__file__).resolve().parent / "cases" / "wireload"
RUNS = CASES / "runs"
LANE = [CASES / "lane_ss_wscale_1.0", CASES / "lane_ss_wscale_2.0"]


def rows_by_name(rows):
    return {row.name: row for row in rows}


def full_runs(root):
    """The handoff case beside a synthetic run of every other bench, each figure 10.0 then 12.5."""
    shutil.copytree(RUNS, root)
    header = (RUNS / "handoff/spec/handoff/ss_wscale_1.0/header.spice").read_text()
    for bench in wireload.SHORT_BENCHES:
        if bench == "handoff":
            continue
        names = [margin.names[0] for margin in wireload.MARGINS if margin.bench == bench]
        for wscale, value in zip(wireload.WSCALES, ("10.0", "12.5")):
            folder = wireload.bench_folder(root, bench, wscale)
            folder.mkdir(parents=True)
            (folder / "header.spice").write_text(header.replace("wscale=1.0", f"wscale={wscale:.1f}"))
            (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name in names))
    return root


# KNOWN MOVES
def test_move_is_wscale_2_less_wscale_1():
    rows = rows_by_name(wireload.build_rows(RUNS, benches=("handoff",)))
    assert rows["handoff.setup_slack_ps"].move == pytest.approx(31.2 - 37.8, rel=1e-9)
    assert rows["handoff.hold_slack_21_ps"].move == pytest.approx(44.1 - 40.5, rel=1e-9)
    assert rows["handoff.hw_to_pad_ps"].move == pytest.approx(9.5, rel=1e-9)
    assert rows["handoff.setup_slack_ps"].move_text() == "-6.6"
    assert rows["handoff.hold_slack_21_ps"].move_text() == "+3.6"
    assert rows["handoff.hold_slack_ps"].move_text() == "0.0"


def test_every_handoff_margin_is_read_with_its_values():
    rows = rows_by_name(wireload.build_rows(RUNS, benches=("handoff",)))
    assert len(rows) == 7
    assert (rows["handoff.setup_slack_42_ps"].first, rows["handoff.setup_slack_42_ps"].second) == ("43.1", "40.0")
    assert rows["handoff.setup_slack_42_ps"].unit == "ps"
    assert rows["handoff.hw_to_pad_ps"].better == "lower"


def test_move_changes_sign_with_the_order_of_the_runs():
    margin = wireload.Margin("handoff", ("setup_slack_ps",), "ps", "higher")
    folders = ("one", "two")
    up, _ = wireload.compare([margin], {"setup_slack_ps": "30.0"}, {"setup_slack_ps": "36.0"}, folders)
    down, _ = wireload.compare([margin], {"setup_slack_ps": "36.0"}, {"setup_slack_ps": "30.0"}, folders)
    assert up[0].move == pytest.approx(6.0, rel=1e-9)
    assert down[0].move == pytest.approx(-6.0, rel=1e-9)


def test_swapped_run_folders_fail_on_their_wscale():
    with pytest.raises(WireloadError, match="wscale is 2.0, not 1"):
        wireload.build_rows(lane=LANE[::-1])


# LANE
def test_lane_rows_read_the_bench_code_eye():
    rows = rows_by_name(wireload.build_rows(lane=LANE))
    assert len(rows) == 8
    assert rows["lane.eye_width_bench_codes_ui"].move == pytest.approx(0.8422 - 0.9130, rel=1e-9)
    assert rows["lane.eye_width_bench_codes_ui"].move_text() == "-0.0708"
    assert rows["lane.margin_right_odd_ps"].move == pytest.approx(-1.73, rel=1e-9)
    assert rows["lane.energy_pj_per_bit"].unit == "pJ/bit"


def test_lane_prefers_the_trained_eye():
    margin = wireload.LANE_MARGINS[0]
    both = {"eye_width_ui": "0.71", "eye_width_bench_codes_ui": "0.93"}
    rows, errors = wireload.compare([margin], both, {"eye_width_ui": "0.65"}, ("one", "two"))
    assert errors == []
    assert rows[0].name == "lane.eye_width_ui"
    assert rows[0].move == pytest.approx(-0.06, rel=1e-9)


def test_lane_eye_under_two_names_fails():
    with pytest.raises(WireloadError, match="eye_width_bench_codes_ui at wscale 1 but eye_width_ui"):
        wireload.build_rows(lane=[LANE[0], CASES / "lane_trained_ss_wscale_2.0"])


# MISSING AND GARBLED INPUT
def test_missing_figure_fails_and_names_it():
    first = wireload.read_figures(RUNS / "handoff/spec/handoff/ss_wscale_1.0/command.log")
    second = wireload.read_figures(CASES / "missing/command.log")
    margins = [margin for margin in wireload.MARGINS if margin.bench == "handoff"]
    rows, errors = wireload.compare(margins, first, second, ("one", "missing"))
    assert len(rows) == 6
    assert errors == ["missing: handoff printed no hold_slack_ps"]


def test_garbled_value_fails_and_names_the_line():
    with pytest.raises(WireloadError, match=r"command.log:9: setup_slack_42_ps is not a number"):
        wireload.read_figures(CASES / "garbled/command.log")


def test_unparsable_line_fails():
    with pytest.raises(WireloadError, match=r"command.log:7: unparsable line"):
        wireload.read_figures(CASES / "unparsable/command.log")


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("setup_ps = 12.7\nsetup_ps = 13.1\n")
    with pytest.raises(WireloadError, match="printed twice"):
        wireload.read_figures(log)


def test_not_a_number_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("setup_ps = nan\n")
    with pytest.raises(WireloadError, match="not a number"):
        wireload.read_figures(log)


def test_missing_log_header_or_folder_fails(tmp_path):
    with pytest.raises(WireloadError, match="no such file"):
        wireload.read_figures(tmp_path / "command.log")
    with pytest.raises(WireloadError, match="no such run folder"):
        wireload.read_run(tmp_path / "absent", 1.0)
    with pytest.raises(WireloadError, match="header.spice: no such file"):
        wireload.read_run(tmp_path, 1.0)


def test_run_at_another_corner_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.param wscale=1.0\n")
    (tmp_path / "command.log").write_text("setup_ps = 12.7\n")
    with pytest.raises(WireloadError, match="not at corner ss"):
        wireload.read_run(tmp_path, 1.0)


def test_missing_bench_runs_are_all_named(tmp_path):
    with pytest.raises(WireloadError) as error:
        wireload.build_rows(tmp_path)
    for bench in wireload.SHORT_BENCHES:
        assert f"{bench}/spec/{bench}/ss_wscale_1.0: no such run folder" in str(error.value)


# COMMAND
def test_command_prints_and_writes_every_row(tmp_path, capsys):
    runs = full_runs(tmp_path / "runs")
    table = tmp_path / "table.md"
    assert wireload.main([str(runs), "--lane", *map(str, LANE), "--markdown", str(table)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1 + len(wireload.MARGINS) + len(wireload.LANE_MARGINS)
    assert printed[1].split() == ["handoff.setup_slack_ps", "ps", "37.8", "31.2", "-6.6", "higher"]
    assert "train.tap1_shift_ps ps 10.0 12.5 +2.5 higher" in [" ".join(line.split()) for line in printed]
    written = table.read_text().splitlines()
    assert written[0].startswith("Generated by rocpet.wireload")
    assert "| lane.latency_ns | ns | 0.8673 | 0.8722 | +0.0049 | lower |" in written


def test_command_says_when_the_lane_is_skipped(tmp_path, capsys):
    runs = full_runs(tmp_path / "runs")
    table = tmp_path / "table.md"
    assert wireload.main([str(runs), "--no-lane", "--markdown", str(table)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[-1] == wireload.LANE_SKIPPED
    assert not any(line.startswith("lane.") for line in printed)
    assert table.read_text().splitlines()[-1] == wireload.LANE_SKIPPED_NOTE


def test_command_needs_a_choice_about_the_lane(tmp_path):
    with pytest.raises(SystemExit) as error:
        wireload.main([str(full_runs(tmp_path / "runs"))])
    assert error.value.code != 0


def test_command_with_a_failed_run_prints_the_rest_and_fails(tmp_path, capsys):
    runs = full_runs(tmp_path / "runs")
    (wireload.bench_folder(runs, "hwlaunch", 2.0) / "command.log").write_text(
        "hwlaunch: the latest sweep point still corrupts the old value\n")
    table = tmp_path / "table.md"
    assert wireload.main([str(runs), "--no-lane", "--markdown", str(table)]) == 1
    captured = capsys.readouterr()
    printed = [line.split()[0] for line in captured.out.splitlines()]
    assert "handoff.setup_slack_ps" in printed
    assert not any(name.startswith("hwlaunch.") for name in printed)
    assert "wireload: " in captured.err and "hwlaunch printed no setup_ps" in captured.err
    assert "- " in table.read_text() and "hwlaunch printed no window_ps" in table.read_text()
