import numpy as np
import pytest

from rocpet import params
from rocpet.benches import logic

VDD = 0.7
VNODE = (0.2, 0.35, 0.5)


def replica_blocks(pull_up_step, pull_down_step):
    """Linear legs: pull-up g (vdd - v) and pull-down h v, in mA, with g and h in mA/V."""
    replica = {"vnode_v": list(VNODE), "rref_ohm": [200.0], "vmid_ratio": [0.5]}
    for code in range(64):
        g = 5.0 + pull_up_step * (code - 30)
        h = 5.0 + pull_down_step * (code - 20)
        replica[f"ipu_ma_{code}"] = [g * (VDD - v) for v in VNODE]
        replica[f"ipd_ma_{code}"] = [h * v for v in VNODE]
    return {"lane": {"vdd_v": [VDD], "ui_ps": [62.5]}, "zq_replica": replica,
            "zq_comp": {"offset_mv": [0.5], "sigma_mv": [3.0]}}


def node_step_mv(step):
    # 0.7 g / (g + 5) at g = 5 -/+ step, central difference
    return 1000 * VDD * ((5 + step) / (10 + step) - (5 - step) / (10 - step)) / 2


# PARAMETER FILE
def test_parameter_lookup_checks_the_count():
    blocks = {"tx_pe": {"tap1_ps": [0.0, 0.5, 1.0, 1.5, 2.0]}}
    assert logic.parameter(blocks, "tx_pe", "tap1_ps", 5)[4] == 2.0
    with pytest.raises(logic.LogicBenchError):
        logic.parameter(blocks, "tx_pe", "tap1_ps", 16)
    with pytest.raises(logic.LogicBenchError):
        logic.parameter(blocks, "tx_pe", "tap2_ps")
    with pytest.raises(logic.LogicBenchError):
        logic.parameter(blocks, "zq_comp", "sigma_mv", 1)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.load_parameters(tmp_path / "tt.txt")
    garbled = tmp_path / "ss.txt"
    garbled.write_text("block lane\ncorner ss\nrun test\nsource model\nvdd_v 0,7\nend\n")
    with pytest.raises(logic.LogicBenchError):
        logic.load_parameters(garbled)


# OFFSET SWEEP
def test_code_step_takes_the_finer_of_pull_up_and_pull_down():
    finer_pull_up = replica_blocks(0.1, 0.2)
    finer_pull_down = replica_blocks(0.2, 0.1)
    assert node_step_mv(0.1) == pytest.approx(3.5, rel=1e-3)
    assert logic.code_step_mv(finer_pull_up) == pytest.approx(node_step_mv(0.1), rel=1e-6)
    assert logic.code_step_mv(finer_pull_down) == pytest.approx(node_step_mv(0.1), rel=1e-6)


def test_replica_nodes_put_the_ideal_codes_at_vmid():
    blocks = replica_blocks(0.1, 0.2)
    vmid, pull_up, pull_down = logic.replica_nodes(blocks)
    assert vmid == pytest.approx(0.35, rel=1e-9)
    assert int(np.argmin(np.abs(pull_up - vmid))) == 30
    assert int(np.argmin(np.abs(pull_down - vmid))) == 20
    # a stronger pull-up raises the node, a stronger pull-down lowers it
    assert pull_up[31] > pull_up[30] and pull_down[21] < pull_down[20]


def test_offset_points_add_the_ends_off_the_grid():
    assert logic.offset_points(3.0, 5.0) == pytest.approx([-12, -10, -5, 0, 5, 10, 12])
    assert logic.offset_points(3.0, 4.0) == pytest.approx([-12, -8, -4, 0, 4, 8, 12])
    with pytest.raises(logic.LogicBenchError):
        logic.offset_points(3.0, 0.0)


# CASE OUTPUT
PASSED = "zpu = 33\ncheck cal_offset cal_done pass (STATUS 0x1)\ncheck cal_offset zpu pass\ncase cal_offset checks 2 failed 0\n"
FAILED = "check cal_offset cal_done pass\ncheck cal_offset zpu FAIL (zpu 40, ideal 32)\ncase cal_offset checks 2 failed 1\n"


def test_passing_run_scores_zero():
    outcome = logic.score_output("p", "cal_offset", PASSED, 0)
    assert (outcome.checks, outcome.failures, outcome.problem) == (2, 0, None)


def test_each_failed_check_counts_once():
    outcome = logic.score_output("p", "cal_offset", FAILED, 1)
    assert (outcome.checks, outcome.failures, outcome.problem) == (2, 1, None)
    assert outcome.failed_lines == ["check cal_offset zpu FAIL (zpu 40, ideal 32)"]


def test_listed_miss_is_kept_apart_from_the_failures():
    text = ("check emphasis_pick tap1_within_resolution pass (pe1 9)\n"
            "listed emphasis_pick tap1_nearest_code MISS (pe1 9, nearest 8)\n"
            "listed emphasis_pick tap1_nearest_code pass (pe1 8, nearest 8)\n"
            "listed cal_offset zpu MISS (another case)\n"
            "case emphasis_pick checks 1 failed 0\n")
    outcome = logic.score_output("p", "emphasis_pick", text, 0)
    assert (outcome.checks, outcome.failures, outcome.problem) == (1, 0, None)
    assert outcome.listed_misses == ["listed emphasis_pick tap1_nearest_code MISS (pe1 9, nearest 8)"]


@pytest.mark.parametrize("text, returncode, failures", [
    (PASSED, -11, 1),                                          # crash after a full case
    (FAILED, None, 2),                                         # time-out
    ("check cal_offset cal_done pass\n", 0, 1),                # cut short, no summary
    (PASSED.replace("checks 2", "checks 3"), 0, 1),            # summary disagrees
    (PASSED, 1, 1),                                            # exit status without a failed check
    ("case cal_offset checks 0 failed 0\n", 0, 1),             # no check ran
    ("", 0, 1),                                                # nothing printed
    (PASSED.replace("case cal_offset", "case rref_open"), 0, 1),
])
def test_broken_runs_count_as_failures(text, returncode, failures):
    outcome = logic.score_output("p", "cal_offset", text, returncode)
    assert outcome.failures == failures
    assert outcome.problem


# RESET TEST
def test_reset_unknowns_read_from_the_test_output():
    assert logic.reset_unknowns("iverilog ...\nreset_unknowns = 0\n", 0) == 0
    assert logic.reset_unknowns("reset_unknowns = 3\n", 1) == 3


@pytest.mark.parametrize("text, returncode", [
    ("", 0),
    ("reset_unknowns = 0\n", 2),
    ("reset_unknowns = 0\nreset_unknowns = 0\n", 0),
    ("reset_unknowns = x\n", 0),
])
def test_reset_test_that_does_not_report_fails(text, returncode):
    with pytest.raises(logic.LogicBenchError):
        logic.reset_unknowns(text, returncode)


def test_bench_without_program_fails(tmp_path):
    assert logic.main(["--program", str(tmp_path / "rocpet_model"), "--params-dir", str(tmp_path)]) == 1


# OPEN REFERENCE
def test_open_reference_needs_every_corner_to_time_out():
    passed = [logic.Outcome(f"rref_open {corner}", "rref_open", checks=3) for corner in logic.CORNERS]
    others = [logic.Outcome("cal_offset tt", "cal_offset", checks=5, failures=2)]
    assert logic.open_reference_timeout(passed + others) == 1
    assert logic.open_reference_timeout(passed[:2] + others) == 0
    failed = passed[:2] + [logic.Outcome("rref_open ff", "rref_open", checks=3, failures=1)]
    assert logic.open_reference_timeout(failed) == 0
    assert logic.open_reference_timeout(failed[::-1]) == 0


# SWEEP
def test_sweep_covers_every_case_and_point():
    blocks = replica_blocks(0.1, 0.2)
    blocks["tx_pe"] = {"tap1_ps": [0.45 * code for code in range(16)]}
    points = logic.sweep({corner: blocks for corner in logic.CORNERS})
    by_case = {case: [p for p in points if p.case == case] for case in logic.CASE_NAMES}

    # 4 sigma of 3 mV over a 3.5 mV code: three codes either side and both ends
    assert len(by_case["cal_offset"]) == 3 * 9
    # the program adds the option to the file's 0.5 mV
    offsets = [float(p.options[1]) + 0.5 for p in by_case["cal_offset"][:9]]
    assert offsets[0] == pytest.approx(-12.0) and offsets[-1] == pytest.approx(12.0)
    assert offsets[1] == pytest.approx(-3 * node_step_mv(0.1), rel=1e-3)
    assert offsets[4] == pytest.approx(0.0, abs=1e-4)

    shifts = [float(p.options[1]) for p in by_case["eye_positions"] if p.corner == "ss"]
    assert shifts == pytest.approx([62.5 * k / 16 for k in range(16)], abs=1e-4)
    assert len(by_case["eye_positions"]) == 48

    picks = [(float(p.argument), float(p.options[1])) for p in by_case["emphasis_pick"] if p.corner == "tt"]
    assert picks == [(0.9, 0.9), (3.15, 3.15), (5.4, 5.4)]
    assert [p.options for p in by_case["rref_open"]] == [["--rref-open"]] * 3
    assert all(len(by_case[case]) == 1 for case in logic.SINGLE_CASES)


# EQUAL SELECT STEPS
def test_equal_select_copy_changes_select_ps_alone(tmp_path):
    source = logic.PARAMS_DIR / "tt.txt"
    copy = tmp_path / "tt_equal_select.txt"
    steps = logic.equal_select_copy(source, copy)
    assert steps == pytest.approx([15.625 * code for code in range(8)], rel=1e-12)

    before, after = params.read(source), params.read(copy)
    assert after["clock_path"].values["select_ps"] == pytest.approx(steps, rel=1e-12)
    assert before["clock_path"].values["select_ps"][1] != pytest.approx(15.625, rel=1e-4)
    for block, table in before.items():
        for key, values in table.values.items():
            if (block, key) != ("clock_path", "select_ps"):
                assert after[block].values[key] == values, f"{block}.{key}"
        assert (after[block].corner, after[block].run) == (table.corner, table.run)


def test_equal_select_copy_of_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(logic.LogicBenchError):
        logic.equal_select_copy(tmp_path / "tt.txt", tmp_path / "copy.txt")
    text = (logic.PARAMS_DIR / "ff.txt").read_text()
    for name, garbled in (("bad_number", text.replace("clock_delay_ps ", "clock_delay_ps x", 1)),
                          ("no_clock_path", text.replace("block clock_path", "block clock_paths", 1))):
        path = tmp_path / f"{name}.txt"
        path.write_text(garbled)
        with pytest.raises(logic.LogicBenchError):
            logic.equal_select_copy(path, tmp_path / f"{name}_copy.txt")
        assert not (tmp_path / f"{name}_copy.txt").exists()


def test_clock_shift_points_come_last_on_the_copies(tmp_path):
    blocks = replica_blocks(0.1, 0.2)
    blocks["tx_pe"] = {"tap1_ps": [0.45 * code for code in range(16)]}
    parameters = {corner: blocks for corner in logic.CORNERS}
    copies = {corner: tmp_path / f"{corner}_equal_select.txt" for corner in logic.CORNERS}
    plain = logic.sweep(parameters)
    points = logic.sweep(parameters, copies)

    assert points[:len(plain)] == plain
    added = points[len(plain):]
    assert {p.case for p in added} == {"emphasis_sweep"} and len(added) == 15
    ff = [p for p in added if p.corner == "ff"]
    assert all(p.params_file == copies["ff"] and p.argument == "4.0000" for p in ff)
    assert [p.options[:2] for p in ff] == [["--ddj-tap1-ps", "4.0000"]] * 5
    assert all(p.options[2] == "--clock-shift-ps" for p in ff)
    clocks = [float(p.options[3]) for p in ff]
    assert clocks == pytest.approx([0.0, 7.8125, 19.53125, 35.15625, 50.78125], abs=1e-4)


def test_point_runs_on_its_own_parameter_file(tmp_path):
    program = tmp_path / "rocpet_model"
    program.write_text("#!/bin/sh\necho \"$@\" > arguments.txt\n"
                       "echo 'check emphasis_sweep shift_given pass'\n"
                       "echo 'listed emphasis_sweep tap1_within_resolution MISS (pe1 0)'\n"
                       "echo 'case emphasis_sweep checks 1 failed 0'\n")
    program.chmod(0o755)
    copy = tmp_path / "ss_equal_select.txt"
    point = logic.Point("sweep ss", "emphasis_sweep", "ss", argument="4.0000", params_file=copy,
                        options=["--clock-shift-ps", "7.8125"])
    outcome = logic.run_point(point, 7, program, tmp_path / "params", tmp_path / "point")
    arguments = (tmp_path / "point" / "arguments.txt").read_text().split()
    assert arguments[:4] == ["--params", str(copy), "--case", "emphasis_sweep:4.0000"]
    assert arguments[4:] == ["--seed", "7", "--clock-shift-ps", "7.8125"]
    assert (outcome.checks, outcome.failures) == (1, 0)
    assert outcome.listed_misses == ["listed emphasis_sweep tap1_within_resolution MISS (pe1 0)"]

    plain = logic.Point("pick ss", "emphasis_sweep", "ss", argument="4.0000")
    logic.run_point(plain, 8, program, tmp_path / "params", tmp_path / "plain")
    assert (tmp_path / "plain" / "arguments.txt").read_text().split()[1] == str(tmp_path / "params" / "ss.txt")
