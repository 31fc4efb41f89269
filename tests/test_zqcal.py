from pathlib import Path

import numpy as np
import pytest

from rocpet import params, spice, zq
from rocpet.benches import zqcal

ROOT = Path(__file__).resolve().parent.parent
PROGRAM = ROOT / "build" / "rocpet_model"
TT_PARAMS = ROOT / "model" / "params" / "tt.txt"
CODES = 64


def driver_table():
    """Pull-up 100 - code and pull-down 200 - code ohm, so each value names its code and side."""
    codes = list(range(CODES))
    return {"codes": codes, "zpu_ohm": [100.0 - code for code in codes], "zpd_ohm": [200.0 - code for code in codes]}


def committed_inputs():
    """Replica tables and comparator offset of the committed tt parameter file, as the zq bench hands them over."""
    blocks = params.read(TT_PARAMS)
    replica = blocks["zq_replica"].values
    tables = {
        "vnode_v": replica["vnode_v"],
        "ipu_ma": [replica[f"ipu_ma_{code}"] for code in range(CODES)],
        "ipd_ma": [replica[f"ipd_ma_{code}"] for code in range(CODES)],
        "rref_ohm": replica["rref_ohm"][0],
        "vmid_ratio": replica["vmid_ratio"][0],
    }
    comparator = blocks["zq_comp"].values
    offset = {"offset_mv": comparator["offset_mv"][0], "sigma_mv": comparator["sigma_mv"][0]}
    vdd = blocks["lane"].values["vdd_v"][0]
    corner = spice.Corner(name="tt", vdd=vdd, temp=25.0, rscale=1.0, cscale=1.0, wscale=1.0, rref_err=0.0)
    return corner, tables, offset


def calibrate(tmp_path, tables, offset, corner):
    assert PROGRAM.is_file(), f"{PROGRAM} is missing: make build makes it"
    return zqcal.calibrated_codes(corner, tables, offset, tmp_path)


# IMPEDANCE AT THE CODES

def test_impedance_at_codes_reads_each_side_at_its_own_code():
    assert zqcal.impedance_at_codes(driver_table(), 10, 20) == (90.0, 180.0)


def test_impedance_at_codes_keeps_the_sides_apart_in_either_order():
    assert zqcal.impedance_at_codes(driver_table(), 20, 10) == (80.0, 190.0)


@pytest.mark.parametrize("zpu, zpd", [(-1, 10), (10, 64), (True, 10), (10, 3.0), (None, 10)])
def test_impedance_at_codes_refuses_a_code_outside_the_table(zpu, zpd):
    with pytest.raises(zqcal.CalibrationError):
        zqcal.impedance_at_codes(driver_table(), zpu, zpd)


@pytest.mark.parametrize("change", ["short", "unordered", "missing"])
def test_impedance_at_codes_refuses_a_garbled_table(change):
    table = driver_table()
    if change == "short":
        table["zpd_ohm"] = table["zpd_ohm"][:-1]
    elif change == "unordered":
        table["codes"] = table["codes"][::-1]
    else:
        del table["zpu_ohm"]
    with pytest.raises(zqcal.CalibrationError):
        zqcal.impedance_at_codes(table, 10, 20)


# THE MODEL'S CALIBRATION

def test_calibration_of_the_committed_tables_finds_the_mid_code(tmp_path):
    corner, tables, offset = committed_inputs()
    assert calibrate(tmp_path, tables, offset, corner) == (32, 32)
    assert (tmp_path / "calibration_params.txt").is_file()


def test_weaker_pull_down_raises_its_code_alone(tmp_path):
    # 48 base units and a 1-unit code step: 10 % less pull-down current needs about 9 codes more.
    corner, tables, offset = committed_inputs()
    tables["ipd_ma"] = (np.asarray(tables["ipd_ma"]) * 0.9).tolist()
    zpu, zpd = calibrate(tmp_path, tables, offset, corner)
    assert zpu == 32
    assert 5 <= zpd - zpu <= 13


def test_calibration_against_an_open_reference_fails(tmp_path):
    corner, tables, offset = committed_inputs()
    tables["rref_ohm"] = 1e9
    with pytest.raises(spice.SimulationError):
        calibrate(tmp_path, tables, offset, corner)


def test_calibration_refuses_a_garbled_replica_table(tmp_path):
    corner, tables, offset = committed_inputs()
    tables["ipu_ma"][5][1] = float("nan")
    with pytest.raises(zq.ZqError):
        calibrate(tmp_path, tables, offset, corner)


def test_calibration_refuses_a_missing_comparator_offset(tmp_path):
    corner, tables, offset = committed_inputs()
    del offset["offset_mv"]
    with pytest.raises(KeyError):
        calibrate(tmp_path, tables, offset, corner)
