import numpy as np
import pytest

from rocpet import impedance
from rocpet.benches import split
from rocpet.benches.split import SplitError

PS = 1e-12
VDD = 0.7
RISE = 200 * PS
FALL = 2200 * PS
STOP = 4200 * PS


def edge_wave(t, low, high, rise, fall, tau, delay=30 * PS):
    """LOW until RISE + DELAY, then an exponential settle to HIGH, and back after FALL + DELAY."""
    v = np.full_like(t, low)
    up = t >= rise + delay
    v[up] = high + (low - high) * np.exp(-(t[up] - rise - delay) / tau)
    top = high + (low - high) * np.exp(-(fall - rise) / tau)
    down = t >= fall + delay
    v[down] = low + (top - low) * np.exp(-(t[down] - fall - delay) / tau)
    return v


def run(low=0.170, high=0.520, vref=0.350, tau=40 * PS, points=8401):
    t = np.linspace(0, STOP, points)
    data = np.interp(t, [RISE - 5 * PS, RISE + 5 * PS, FALL - 5 * PS, FALL + 5 * PS], [0, VDD, VDD, 0])
    pad = edge_wave(t, low, high, RISE, FALL, tau)
    return t, data, pad, np.full_like(t, vref)


# KNOWN LEVELS
def test_levels_and_error_of_a_settled_line():
    t, data, pad, vref = run()
    found = split.line_levels(t, data, pad, vref, VDD)
    assert found["high_mv"] == pytest.approx(520.0, rel=1e-4)
    assert found["low_mv"] == pytest.approx(170.0, rel=1e-4)
    assert found["mid_mv"] == pytest.approx(345.0, rel=1e-4)
    assert found["vref_mv"] == pytest.approx(350.0, rel=1e-6)
    assert found["vref_err_mv"] == pytest.approx(5.0, rel=1e-2)


def test_error_sign_follows_vref():
    t, data, pad, _ = run()
    above = split.line_levels(t, data, pad, np.full_like(t, 0.3625), VDD)["vref_err_mv"]
    below = split.line_levels(t, data, pad, np.full_like(t, 0.3275), VDD)["vref_err_mv"]
    assert above == pytest.approx(17.5, rel=1e-2)
    assert below == pytest.approx(-17.5, rel=1e-2)


def test_midpoint_of_the_split_formula():
    # 50 ohm driver into 100/100 ohm: high (2 vdd_tx + vdd_rx) / 4, low vdd_rx / 4, vref vdd_rx / 2
    vdd_tx, vdd_rx = 0.735, 0.665
    t, data, pad, vref = run(low=vdd_rx / 4, high=(2 * vdd_tx + vdd_rx) / 4, vref=vdd_rx / 2)
    found = split.line_levels(t, data, pad, vref, vdd_tx)
    assert found["vref_err_mv"] == pytest.approx((vdd_rx - vdd_tx) / 4 * 1e3, rel=1e-2)


# WORST CASE
def test_worst_error_in_either_order():
    assert split.worst_error({"tx_high": -14.0, "rx_high": 13.0}) == ("tx_high", -14.0)
    assert split.worst_error({"tx_high": 13.0, "rx_high": -14.0}) == ("rx_high", -14.0)
    assert split.worst_error({"rx_high": -14.0, "tx_high": 13.0}) == ("rx_high", -14.0)
    assert split.worst_error({"rx_high": 13.0, "tx_high": 14.0}) == ("tx_high", 14.0)


def test_worst_error_rejects_missing_values():
    with pytest.raises(SplitError):
        split.worst_error({})
    with pytest.raises(SplitError):
        split.worst_error({"tx_high": float("nan"), "rx_high": 1.0})
    with pytest.raises(SplitError):
        split.worst_error({"tx_high": None, "rx_high": 1.0})


# BAD RUNS
def test_unsettled_line_fails():
    t, data, pad, vref = run(tau=600 * PS)
    with pytest.raises(SplitError):
        split.line_levels(t, data, pad, vref, VDD)


def test_swapped_data_edges_fail():
    t, data, pad, vref = run()
    with pytest.raises(SplitError):
        split.line_levels(t, VDD - data, pad, vref, VDD)


def test_pad_without_swing_fails():
    t, data, _, vref = run()
    with pytest.raises(SplitError):
        split.line_levels(t, data, np.full_like(t, 0.34), vref, VDD)


def test_moving_vref_fails():
    t, data, pad, _ = run()
    drifting = 0.35 + 2e-3 * t / STOP
    with pytest.raises(SplitError):
        split.line_levels(t, data, pad, drifting, VDD)


def test_garbled_waveforms_fail():
    t, data, pad, vref = run()
    bad = pad.copy()
    bad[4000] = np.nan
    with pytest.raises(SplitError):
        split.line_levels(t, data, bad, vref, VDD)
    with pytest.raises(SplitError):
        split.line_levels(t, data, pad[:-1], vref, VDD)
    with pytest.raises(SplitError):
        split.line_levels(t, np.zeros_like(t), pad, vref, VDD)
    with pytest.raises(SplitError):
        split.line_levels([], [], [], [], VDD)


# DECK
def test_deck_puts_each_side_on_its_own_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = split.split_deck("split_tx_high", 0.735, 0.665, 53, 50)
    lines = deck.splitlines()
    assert "Vtx vdd_tx 0 0.735" in lines
    assert "Vrx vdd_rx 0 0.665" in lines
    assert "Vbench vbench 0 0.735" in lines
    assert "Xterm_v far_v vref_v vdd_rx 0 rx_term" in lines
    driver_line = next(line for line in lines if line.startswith("Xdrv_v "))
    assert driver_line.split()[-3:] == ["vdd_tx", "0", "tx_driver"]
    predriver = next(line for line in lines if line.startswith("Xpre_v ")).split()
    assert predriver[2:8] == ["vdd_tx" if bit else "0" for bit in impedance.code_bits(53)]
    assert predriver[8:14] == ["vdd_tx" if bit else "0" for bit in impedance.code_bits(50)]


def test_deck_rejects_a_code_out_of_range(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(impedance.ImpedanceError):
        split.split_deck("split_bad", 0.7, 0.7, 64, 32)
