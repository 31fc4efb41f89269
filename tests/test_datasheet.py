import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from rocpet import datasheet, datasheet_plots, margin, wireload
from rocpet.datasheet import DatasheetError
from rocpet.datasheet_plots import PlotError

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES / "datasheet_root"
RUN = CASES / "datasheet_run"
GARBLED = CASES / "datasheet_garbled"
UI = 62.5
Q_1E12 = 7.034484      # Gaussian tail of 1e-12


def rows_by_name(run=RUN, root=ROOT):
    configuration = datasheet.read_configuration(datasheet.CONFIG, root)
    values = datasheet.read_values(run / "spec" / "values.csv")
    report = datasheet.read_report(run / "report.json")
    pending = datasheet.read_pending(root / datasheet.PENDING)
    corners = [corner["name"] for corner in configuration.corners]
    rows = datasheet.build_rows(run, configuration, values, report, pending, corners)
    return {row.spec.name: row for row in rows}


# RESULTS AT TWO CORNERS
def test_judged_figures_come_from_the_values_and_the_others_from_the_bench_log():
    rows = rows_by_name()
    assert rows["eye_width"].cells == {"tt": "(0.9281)", "ss": "0.91"}
    assert rows["energy"].cells == {"tt": "0.58", "ss": "(0.4942)"}
    assert rows["linkup"].cells == {"tt": "23.8", "ss": "25.8"}
    assert rows["channel_loss"].cells == {"tt": "3.05", "ss": "(3.41)"}


def test_row_at_a_setting_names_it_and_runs_nowhere_else():
    rows = rows_by_name()
    assert rows["wireload_prbs"].cells == {"tt": "not run", "ss": "0 at wscale=2.0"}


def test_corner_without_a_run_is_not_run_and_a_missing_figure_is_not_printed():
    rows = rows_by_name()
    assert rows["pe_gap"].cells == {"tt": "not run", "ss": "2.7"}
    assert rows["logic_failures"].cells == {"tt": "0", "ss": "not run"}
    assert rows["tap_step"].cells == {"tt": "0.52", "ss": "not printed"}


def test_row_the_signoff_did_not_run_gives_its_reason():
    rows = rows_by_name()
    assert rows["setup_slack"].cells == {"tt": "not run", "ss": "not run"}
    assert rows["setup_slack"].not_run_reason == "there is no [[bench]] named flow yet"
    assert rows["eye_width"].not_run_reason is None


def test_status_is_copied_from_the_signoff_table():
    rows = rows_by_name()
    assert rows["tap_step"].status == "missed on the schematic"
    assert rows["wireload_prbs"].status == "met on the schematic (stretch)"
    assert rows["setup_slack"].status == "not measured"


def test_sources_follow_the_bench_and_the_row():
    rows = rows_by_name()
    assert rows["eye_width"].source == "transistors, schematic"
    assert rows["linkup"].source == "model"
    assert rows["model_width"].source == "model against transistors"
    assert rows["channel_loss"].source == "channel model"
    assert rows["logic_failures"].source == "logic"
    assert rows["setup_slack"].source == "logic, routed"


def test_locked_and_own_rows_are_told_apart():
    rows = rows_by_name()
    assert not rows["eye_width"].spec.own
    assert rows["pe_gap"].spec.own and rows["tap_step"].spec.own


# PENDING ROWS
def test_pending_rows_carry_their_reason_and_a_wildcard_matches():
    rows = rows_by_name()
    assert rows["setup_slack"].pending == "the flow is not built yet"
    assert rows["tap_step"].pending == "the tap table at ss is short"
    assert rows["eye_width"].pending is None


def test_pending_of_another_configuration_does_not_match():
    pending = {"other:spec:eye_width": "not ours"}
    assert datasheet.pending_reason(pending, "rocpet", "spec", "eye_width") is None
    assert datasheet.pending_reason(pending, "other", "spec", "eye_width") == "not ours"


def test_own_pending_items_are_read_in_order():
    pending = datasheet.read_pending(ROOT / "signoff" / "pending")
    assert list(pending) == ["rocpet:spec:setup_slack", "rocpet:spec:tap_*", "datasheet"]
    assert pending["datasheet"] == "not built yet"


def test_results_table_marks_pending_rows():
    rows = rows_by_name()
    lines = datasheet.results_table([rows["setup_slack"], rows["eye_width"]], ["tt", "ss"])
    assert lines[0] == "| Row | Limit | Unit | tt | ss | Source | Status |"
    assert lines[2].endswith("| not run | not run | logic, routed | not measured, pending |")
    assert lines[3].endswith("| (0.9281) | 0.91 | transistors, schematic | met on the schematic |")


# MISSING FILES
@pytest.mark.parametrize("name", ["spec/table.md", "spec/values.csv", "report.json"])
def test_missing_run_file_fails_and_names_it(tmp_path, name):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / name).unlink()
    with pytest.raises(DatasheetError, match=Path(name).name):
        if name == "spec/values.csv":
            datasheet.read_values(run / name)
        elif name == "report.json":
            datasheet.read_report(run / name)
        else:
            rows_by_name(run)


def test_missing_bench_log_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    (run / "spec" / "train" / "ss" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="command.log"):
        rows_by_name(run)


def test_missing_run_folder_fails_from_the_command(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "absent")]) == 1
    assert "no sign-off run folder" in capsys.readouterr().err


def test_row_that_matches_no_spec_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("energy of the lane", "energy of a lane"))
    with pytest.raises(DatasheetError, match="matches no"):
        rows_by_name(run)


def test_value_at_an_unknown_corner_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text() + "linkup,fs,24.0,us,schematic\n")
    with pytest.raises(DatasheetError, match="fs"):
        rows_by_name(run)


# GARBLED INPUT
def test_garbled_table_line_fails():
    with pytest.raises(DatasheetError, match="table.md:4"):
        datasheet.read_status_table(GARBLED / "table.md")


def test_garbled_value_fails():
    with pytest.raises(DatasheetError, match="values.csv:2"):
        datasheet.read_values(GARBLED / "values.csv")


def test_value_given_twice_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nbits,tt,266,,schematic\nbits,tt,280,,schematic\n")
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.read_values(path)


def test_pending_key_without_reason_fails():
    with pytest.raises(DatasheetError, match="without a reason"):
        datasheet.read_pending(GARBLED / "pending")


def test_garbled_figure_in_a_bench_log_fails():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_figures(GARBLED / "command.log")


def test_table_with_other_columns_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n| a | b | c |\n")
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_status_table(path)


# PINS AND PORTS
def test_bus_groups_collapse_descending_runs_only():
    pins = ["ph2", "ph1", "ph0", "ck1", "rck2", "rd0", "rd1", "pe1_1", "pe1_0", "vdd"]
    assert datasheet.bus_groups(pins) == ["ph2..ph0", "ck1", "rck2", "rd0", "rd1", "pe1_1..pe1_0", "vdd"]


def test_lane_pins_of_the_netlist_match_the_list():
    lines = datasheet.lane_pin_table(datasheet.ROOT)
    assert lines[2] == "| ph7..ph0 | in | " + datasheet.LANE_PINS["ph7..ph0"][1] + " |"
    assert len(lines) == 2 + len(datasheet.LANE_PINS)


def test_lane_pin_without_a_description_fails(tmp_path):
    netlist = tmp_path / datasheet.LANE_NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt rocpet_lane ph1 ph0 spare vdd_tx vss\n.ends\n")
    with pytest.raises(DatasheetError, match="spare"):
        datasheet.lane_pin_table(tmp_path)


def test_logic_ports_are_read_with_width_and_direction(tmp_path):
    path = tmp_path / "top.sv"
    path.write_text("module rocpet_logic (\n  input  logic        ck1,\n  // APB\n"
                    "  input  logic [7:0]  paddr,\n  output logic [31:0] prdata\n);\nendmodule\n")
    assert datasheet.logic_ports(path) == [("ck1", "in", 1), ("paddr", "in", 8), ("prdata", "out", 32)]


def test_logic_port_table_matches_the_register_document():
    lines = datasheet.logic_port_table(datasheet.ROOT)
    assert "| paddr | in | 8 | ck1 | byte address, word aligned |" in lines


def test_logic_port_of_another_width_fails(tmp_path):
    shutil.copytree(datasheet.ROOT / "doc", tmp_path / "doc", ignore=shutil.ignore_patterns("*.png"))
    (tmp_path / "rtl").mkdir()
    text = (datasheet.ROOT / datasheet.LOGIC_RTL).read_text().replace("[7:0]  paddr", "[6:0]  paddr")
    (tmp_path / datasheet.LOGIC_RTL).write_text(text)
    with pytest.raises(DatasheetError, match="paddr"):
        datasheet.logic_port_table(tmp_path)


# BATHTUB
def eye_of(crossings):
    bits = [0, 1] * 4
    return margin.make_eye(UI, crossings, bits, [-100.0 if bit == 0 else 100.0 for bit in bits])


def test_bathtub_opening_at_1e12_is_the_gaussian_tail_of_the_total_jitter():
    sigma = math.hypot(0.3, 0.3)
    width = datasheet_plots.bathtub_width_ui(eye_of([0.0]))
    assert width == pytest.approx((UI - 2 * Q_1E12 * sigma) / UI, rel=1e-5)


def test_bathtub_is_half_at_the_crossing_and_one_sigma_in():
    sigma = math.hypot(0.3, 0.3)
    rates = datasheet_plots.bathtub(eye_of([2.0]), [2.0, 2.0 + sigma])
    assert rates[0] == pytest.approx(0.5, rel=1e-6)
    assert rates[1] == pytest.approx(0.158655, rel=1e-4)


def test_bathtub_takes_the_worst_crossing_on_each_side_in_either_order():
    sigma = math.hypot(0.3, 0.3)
    expected = (UI - 5.0 - 2 * Q_1E12 * sigma) / UI
    assert datasheet_plots.bathtub_width_ui(eye_of([-3.0, 2.0])) == pytest.approx(expected, rel=1e-5)
    assert datasheet_plots.bathtub_width_ui(eye_of([2.0, -3.0])) == pytest.approx(expected, rel=1e-5)


def test_bathtub_agrees_with_the_horizontal_margin_estimate():
    eye = eye_of([-1.2, 0.4, 1.9])
    assert datasheet_plots.bathtub_width_ui(eye) == pytest.approx(margin.hmargin_ui(eye),
                                                                 abs=datasheet.HMARGIN_TOLERANCE_UI)


def test_bathtub_narrows_with_twice_the_jitter():
    sigma = math.hypot(0.6, 0.6)
    width = datasheet_plots.bathtub_width_ui(eye_of([0.0]), data_ps=0.6, clock_ps=0.6)
    assert width == pytest.approx((UI - 2 * Q_1E12 * sigma) / UI, rel=1e-5)


def test_bathtub_of_an_eye_closed_by_jitter_is_zero():
    assert datasheet_plots.bathtub_width_ui(eye_of([-30.0, 30.0])) == 0.0


def test_bathtub_of_a_closed_eye_fails():
    eye = margin.make_eye(UI, [1.0], [0, 1, 0, 1], [-1.0, 1.0, -1.0, 1.0], closed_transitions=1)
    with pytest.raises(PlotError):
        datasheet_plots.bathtub_width_ui(eye)


def test_bathtub_plot_is_written(tmp_path):
    path = tmp_path / "bathtub.png"
    datasheet_plots.write_bathtub(path, {"tt": eye_of([0.0]), "ss": eye_of([-2.0, 1.0])}, "title", "caption")
    assert path.stat().st_size > 1000


# LANE EYE
def test_segment_offsets_give_the_half_words_of_a_segment():
    log = (RUN / "spec" / "lane" / "tt" / "command.log").read_text()
    assert datasheet_plots.segment_offsets(log) == ([0, 144], 18)


def test_segment_offsets_in_either_order_of_the_lines():
    lines = (RUN / "spec" / "lane" / "tt" / "command.log").read_text().splitlines()
    assert datasheet_plots.segment_offsets("\n".join([lines[1], lines[0]])) == ([0, 144], 18)


def test_segment_offsets_off_the_half_word_grid_fail():
    with pytest.raises(PlotError, match="half-words"):
        datasheet_plots.segment_offsets((GARBLED / "segments.log").read_text())


def test_log_without_segments_fails():
    with pytest.raises(PlotError, match="no line"):
        datasheet_plots.segment_offsets("bit_errors = 0\n")


def test_redrawn_eye_must_match_the_printed_one():
    eye = {"width_ui": 0.92813, "height_v": 0.2558381}
    datasheet_plots.check_printed_eye(eye, 0.9281, 255.84, "run")
    with pytest.raises(PlotError, match="not the compared window"):
        datasheet_plots.check_printed_eye(eye, 0.9291, 255.84, "run")
    with pytest.raises(PlotError, match="not the compared window"):
        datasheet_plots.check_printed_eye(eye, 0.9281, 255.80, "run")


def test_run_vdd_is_read_from_the_header(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.temp 105\n.param vdd=0.665\n.param rscale=1.15\n")
    assert datasheet_plots.run_vdd(tmp_path) == pytest.approx(0.665, rel=1e-12)
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=fast\n")
    with pytest.raises(PlotError):
        datasheet_plots.run_vdd(tmp_path)


# LANE TABLES
def test_latency_table_splits_off_the_launch_flop():
    runs = datasheet.lane_runs(RUN, ["tt", "ss"])
    assert list(runs) == ["tt", "ss", "ss wscale=2.0"]
    figures = {label: datasheet.read_figures(folder / "command.log") for label, folder in runs.items()}
    lines = datasheet.latency_table(runs, figures)
    assert lines[2].endswith("| 844.0 | 857.7 | 860.6 |")
    assert lines[3].endswith("| 18.7 | 25.5 | 36.6 |")
    assert lines[4].endswith("| 825.3 | 832.2 | 824.0 |")


def test_lane_table_without_a_figure_fails():
    runs = datasheet.lane_runs(RUN, ["tt", "ss"])
    figures = {label: datasheet.read_figures(folder / "command.log") for label, folder in runs.items()}
    with pytest.raises(DatasheetError, match="slicer_aperture_ps"):
        datasheet.lane_figure_table(runs, figures, [("slicer_aperture_ps", "slicer aperture")])


def test_corner_table_reads_every_setting():
    configuration = datasheet.read_configuration(datasheet.CONFIG, ROOT)
    lines = datasheet.corner_table(configuration)
    assert lines[2] == "| tt | tt | 0.7 | 25 | 1 | 1 | 1 | 0 |"
    assert lines[3] == "| ss | ss | 0.665 | 105 | 1.15 | 1.1 | 1 | 0.01 |"


# WIRE-LOAD PLOT
def test_worse_move_follows_the_better_direction_both_ways():
    def row(first, second, better):
        return wireload.Row("bench.figure", "ps", first, second, better)

    assert wireload.worsened(row("10", "8", "higher")) and not wireload.worsened(row("8", "10", "higher"))
    assert wireload.worsened(row("8", "10", "lower")) and not wireload.worsened(row("10", "8", "lower"))
    assert wireload.worsened(row("-1", "-2", "nearer 0")) and not wireload.worsened(row("-2", "-1", "nearer 0"))


def test_relative_move_is_in_percent_of_the_first_figure():
    assert wireload.relative_move_pct(wireload.Row("lane.eye", "UI", "0.80", "0.76", "higher")) == \
        pytest.approx(-5.0, rel=1e-9)
    with pytest.raises(wireload.WireloadError):
        wireload.relative_move_pct(wireload.Row("lane.errors", "", "0", "1", "lower"))


def test_wireload_plot_is_drawn_from_complete_runs(tmp_path):
    path = tmp_path / "scan.png"
    runs = CASES / "wireload" / "runs"
    lane = [CASES / "wireload" / "lane_ss_wscale_1.0", CASES / "wireload" / "lane_ss_wscale_2.0"]
    rows = wireload.build_rows(runs, lane, benches=("handoff",))
    wireload.write_plot(path, rows, "test runs")
    assert path.stat().st_size > 1000


def test_wireload_plot_is_not_drawn_when_a_figure_is_missing(tmp_path, capsys):
    path = tmp_path / "scan.png"
    status = wireload.main([str(tmp_path / "absent"), "--no-lane", "--plot", str(path)])
    assert status == 1
    assert not path.exists()
    assert "not drawn" in capsys.readouterr().err


# DOCUMENT
def test_document_names_its_generator_run_and_commit_and_lists_what_is_open():
    configuration = datasheet.read_configuration(datasheet.CONFIG, ROOT)
    corners = [corner["name"] for corner in configuration.corners]
    report = datasheet.read_report(RUN / "report.json")
    pending = datasheet.read_pending(ROOT / datasheet.PENDING)
    rows = list(rows_by_name().values())
    lanes = datasheet.lane_runs(RUN, corners)
    figures = {label: datasheet.read_figures(folder / "command.log") for label, folder in lanes.items()}
    lines = datasheet.write_document("tests/cases/datasheet_run", report, "abc1234", RUN, configuration, corners,
                                     rows, ["petaps"], pending, lanes, figures, {"tt": 262, "ss": 262, "ff": 262},
                                     {"tt": 0.851, "ss": 0.838, "ff": 0.873}, datasheet.ROOT)
    assert lines[0].startswith("Generated by `make datasheet` (rocpet/datasheet.py) from the sign-off run folder "
                               "`tests/cases/datasheet_run` (")
    assert "commit abc1234 as given to the generator" in lines[0] and "verdict OPEN" in lines[0]
    assert "- setup_slack: the flow is not built yet" in lines
    assert "- setup_slack: there is no [[bench]] named flow yet" in lines
    assert "- datasheet: not built yet" in lines
    assert "A bench ran but printed no figure for tap_step at ss." in lines
    assert "Rows of the configuration that this run did not print: petaps." in lines
    assert "| vdd_tx | 0.1088 | 0.0979 | 0.1046 |" in lines
    assert "| pe1 | 2 | 3 | 0 |" in lines
