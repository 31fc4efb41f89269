import pytest

from rocpet import zq
from rocpet.benches import zq as bench


def test_in_system_names_figures_by_side(monkeypatch):
    calls = []

    def offset(pu_code, pd_code=None, strobe=None):
        calls.append((pu_code, pd_code, strobe))
        return {"offset_mv": 0.5, "offset_swapped_mv": -0.3, "residual_mv": 0.1}

    monkeypatch.setattr(zq, "system_offset", offset)
    assert bench.in_system("sys_pd", "strobe", 32, 30) == {
        "sys_pd_offset_mv": 0.5, "sys_pd_offset_swapped_mv": -0.3, "sys_pd_swap_residual_mv": 0.1}
    assert bench.in_system("sys", "strobe", 44) == {
        "sys_offset_mv": 0.5, "sys_offset_swapped_mv": -0.3, "sys_swap_residual_mv": 0.1}
    assert calls == [(32, 30, "strobe"), (44, None, "strobe")]


def test_in_system_leaves_out_a_side_without_trip_point(monkeypatch, capsys):
    def offset(pu_code, pd_code=None, strobe=None):
        raise zq.ZqError("no trip point between -0.0002 and 0.0002")

    monkeypatch.setattr(zq, "system_offset", offset)
    assert bench.in_system("sys_pd", None, 44, 30) == {}
    assert "note: sys_pd: no trip point" in capsys.readouterr().out


def test_in_system_passes_other_errors_on(monkeypatch):
    def offset(pu_code, pd_code=None, strobe=None):
        raise RuntimeError("ngspice crashed")

    monkeypatch.setattr(zq, "system_offset", offset)
    with pytest.raises(RuntimeError):
        bench.in_system("sys", None, 32)
