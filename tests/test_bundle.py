import shutil
from pathlib import Path

import pytest

from rocpet import bundle, margin

CASES = Path(__file__).parent / "cases"
PARAMS = str(Path(__file__).parent.parent / "model" / "params" / "tt.txt")    # vdd 0.7 V


# ENERGY PER LANE
def test_shared_clock_is_divided_among_the_lanes():
    # 0.1 + 0.3 of data, 0.16 of clock over 16 lanes
    figures = bundle.bundle_energy(0.1, 0.16, 0.3, lanes=16)
    assert figures["per_lane"] == pytest.approx(0.41, rel=1e-12)
    assert figures["single_lane"] == pytest.approx(0.56, rel=1e-12)
    assert figures["saving"] == pytest.approx(0.15, rel=1e-12)
    assert bundle.bundle_energy(0.1, 0.16, 0.3, lanes=8)["per_lane"] == pytest.approx(0.42, rel=1e-12)


def test_clock_termination_moves_from_data_to_clock_share():
    figures = bundle.bundle_energy(0.1, 0.16, 0.3, lanes=16, clock_rx=0.16, deskew=0.005)
    assert figures["data"] == pytest.approx(0.24, rel=1e-12)
    assert figures["clock"] == pytest.approx(0.32, rel=1e-12)
    assert figures["per_lane"] == pytest.approx(0.24 + 0.02 + 0.005, rel=1e-12)


def test_one_lane_keeps_its_whole_energy_plus_the_stage():
    figures = bundle.bundle_energy(0.1, 0.16, 0.3, lanes=1, deskew=0.01)
    assert figures["per_lane"] == pytest.approx(0.57, rel=1e-12)


@pytest.mark.parametrize("arguments", [
    dict(tx=-0.1, clk=0.16, rx=0.3),
    dict(tx=0.1, clk="0.1.6", rx=0.3),
    dict(tx=0.1, clk=float("nan"), rx=0.3),
    dict(tx=0.1, clk=0.16, rx=0.3, lanes=0),
    dict(tx=0.1, clk=0.16, rx=0.3, lanes=2.5),
    dict(tx=0.1, clk=0.16, rx=0.3, clock_rx=0.31),
    dict(tx=0.1, clk=0.16, rx=0.3, deskew=-0.001),
])
def test_bad_energy_inputs_fail(arguments):
    with pytest.raises(bundle.BundleError):
        bundle.bundle_energy(**arguments)


def test_split_termination_draws_its_known_share_from_the_receive_rail():
    # 50 ohm into 100/100 ohm at 0.7 V: the line sits at 0.525 V or 0.175 V, so the upper
    # resistor carries 1.75 or 5.25 mA from vdd_rx, 2.45 mW on average
    assert bundle.termination_power_mw(0.7, 100.0, 50.0) == pytest.approx(2.45, rel=1e-12)
    assert bundle.termination_power_mw(1.4, 100.0, 50.0) == pytest.approx(9.8, rel=1e-12)
    with pytest.raises(bundle.BundleError):
        bundle.termination_power_mw(0.7, 0.0, 50.0)


def test_switched_energy_of_a_clock_net():
    # 10 fF at 0.7 V, charged once per 8 GHz cycle, two copies, over 16 Gb/s
    assert bundle.switched_energy_pj(10.0, 0.7, 8.0, 16.0, copies=2) == pytest.approx(0.0049, rel=1e-12)
    assert bundle.switched_energy_pj(10.0, 0.7, 8.0, 16.0, copies=1) == pytest.approx(0.00245, rel=1e-12)
    with pytest.raises(bundle.BundleError):
        bundle.switched_energy_pj(10.0, 0.7, 8.0, 0.0)
    with pytest.raises(bundle.BundleError):
        bundle.switched_energy_pj(10.0, 0.7, 8.0, 16.0, copies=1.5)


# LANE LOG
def test_lane_log_gives_each_domain():
    domains = bundle.lane_energy(CASES / "bundle_lane_energy.log")
    assert domains == pytest.approx({"tx": 0.1, "clk": 0.16, "rx": 0.3}, rel=1e-12)


@pytest.mark.parametrize("change", [
    ("energy_clk_pj_per_bit = 0.1600\n", ""),
    ("energy_rx_pj_per_bit = 0.3000", "energy_rx_pj_per_bit = 0.3O00"),
    ("energy_tx_pj_per_bit = 0.1000", "energy_tx_pj_per_bit = 0.2000"),
    ("energy_pj_per_bit = 0.5600\n", "energy_pj_per_bit = 0.5600\nenergy_pj_per_bit = 0.5600\n"),
    ("energy_pj_per_bit = 0.5600\n", ""),
])
def test_missing_garbled_or_inconsistent_lane_log_fails(tmp_path, change):
    text = (CASES / "bundle_lane_energy.log").read_text()
    assert change[0] in text
    path = tmp_path / "command.log"
    path.write_text(text.replace(change[0], change[1]))
    with pytest.raises(bundle.BundleError):
        bundle.lane_energy(path)


def test_absent_lane_log_fails(tmp_path):
    with pytest.raises(bundle.BundleError):
        bundle.lane_energy(tmp_path / "command.log")


# BUNDLE PROGRAM OUTPUT
def test_bundle_log_gives_rows_and_values():
    rows, values = bundle.parse_bundle_log((CASES / "bundle_known.log").read_text())
    assert [row["lane"] for row in rows] == [0, 1, 2]
    assert rows[0]["slip"] == 6 and rows[1]["slip"] is None
    assert rows[0]["scan_errors"] is None
    assert rows[2]["scan_errors"] == [0, 0, 0, 0, 0, 12, 0, 0]
    assert rows[2]["widened_errors"] is None
    assert rows[1]["widened_errors"] == [0, 0, 12, 30, 40, 8, 0, 0]
    assert rows[2]["skew_ps"] == pytest.approx(-45.162, rel=1e-12)
    assert rows[2]["fine"] == 1
    assert values["bundle_phsel"] == 4
    assert values["bundle_bits"] == 196608


@pytest.mark.parametrize("change", [
    ("lane skew_ps fine slip rotation scan_errors widened_errors errors bits lock linked\n", ""),
    ("0,0,12,30,40,8,0,0 0 65536 1 1", "0,0,12,30,40,8,0,0 0 65536 1"),
    ("1 3.340 7 - 2", "1 3.3x0 7 - 2"),
    ("0,0,0,0,0,12,0,0", "0,0,0,0,12,0,0"),
    ("0,0,12,30,40,8,0,0", "0,0,12,-30,40,8,0,0"),
    ("1 3.340 7 -", "2 3.340 7 -"),
    ("2 -45.162 1 -", "2 -45.162 9 -"),
    ("lanes_linked = 3\n", ""),
    ("bundle_errors = 0", "bundle_errors = none"),
])
def test_missing_or_garbled_bundle_log_fails(change):
    text = (CASES / "bundle_known.log").read_text()
    assert change[0] in text
    with pytest.raises(bundle.BundleError):
        bundle.parse_bundle_log(text.replace(change[0], change[1]))


def test_empty_bundle_log_fails():
    with pytest.raises(bundle.BundleError):
        bundle.parse_bundle_log("")


# LANE EYES
def test_lane_eyes_take_the_model_eye_figures(tmp_path):
    shutil.copy(CASES / "eye_known.txt", tmp_path / "eye_lane0.txt")
    (figures,) = bundle.lane_eyes(tmp_path, 1)
    eye = margin.read_eye(CASES / "eye_known.txt")
    assert figures["width_ui"] == pytest.approx(0.8, rel=1e-9)
    assert figures["height_mv"] == pytest.approx(160.0, rel=1e-9)
    assert (figures["left_ps"], figures["right_ps"]) == pytest.approx(margin.sampling_margins_ps(eye), rel=1e-12)
    with pytest.raises(margin.EyeFileError):
        bundle.lane_eyes(tmp_path, 2)


def test_worst_figures_in_either_order():
    early = {"left_ps": 11.0, "right_ps": 40.0, "height_mv": 150.0}
    late = {"left_ps": 35.0, "right_ps": 14.0, "height_mv": 120.0}
    assert bundle.worst_figures([early, late]) == (11.0, 120.0)
    assert bundle.worst_figures([late, early]) == (11.0, 120.0)
    with pytest.raises(bundle.BundleError):
        bundle.worst_figures([])


# WHOLE REPORT
def eyes_for(tmp_path, count):
    for lane in range(count):
        shutil.copy(CASES / "eye_known.txt", tmp_path / f"eye_lane{lane}.txt")
    return tmp_path


def test_report_of_a_linked_bundle(tmp_path, capsys):
    status = bundle.main([str(CASES / "bundle_known.log"), "--eye-dir", str(eyes_for(tmp_path, 3)),
                          "--lane-log", str(CASES / "bundle_lane_energy.log"), "--deskew-ff", "10", "--params", PARAMS])
    printed = capsys.readouterr().out
    values = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert status == 0
    # 0.1 + 0.3 + 0.16 / 16 + 0.0049
    assert float(values["energy_per_lane_pj_per_bit"]) == pytest.approx(0.4149, rel=1e-3)
    # the clock line's 2.45 mW at 16 Gb/s is 0.153125 pJ/bit: 0.246875 + 0.313125 / 16 + 0.0049
    assert float(values["energy_per_lane_with_clock_termination_shared_pj_per_bit"]) == pytest.approx(
        0.27135, rel=1e-3)
    assert "| 1 | +3.3 | 7 | not trained |" in printed


def test_report_of_an_unlinked_bundle_fails(tmp_path):
    text = (CASES / "bundle_known.log").read_text().replace("lanes_linked = 3", "lanes_linked = 2")
    log = tmp_path / "bundle.log"
    log.write_text(text)
    eyes = eyes_for(tmp_path, 3)
    assert bundle.main([str(log), "--eye-dir", str(eyes), "--lane-log", str(CASES / "bundle_lane_energy.log"),
                        "--deskew-ff", "10", "--params", PARAMS]) == 1
    assert bundle.main([str(log), "--eye-dir", str(eyes), "--lane-log", str(tmp_path / "none.log"),
                        "--deskew-ff", "10", "--params", PARAMS]) == 2
