import math

import numpy as np
import pytest

from rocpet import impedance, spice
from rocpet.benches import driver

VDD = 0.7


def linear_table(base_ohm=83.3, unit_siemens=0.02 * 0.4 / 32):
    codes = list(range(64))
    return codes, [1 / (1 / base_ohm + code * unit_siemens) for code in codes]


# CODE BITS
def test_code_bits_most_significant_first():
    assert impedance.code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert impedance.code_bits(1) == [0, 0, 0, 0, 0, 1]
    assert impedance.code_bits(45) == [1, 0, 1, 1, 0, 1]


@pytest.mark.parametrize("code", [-1, 64])
def test_code_bits_out_of_range(code):
    with pytest.raises(impedance.ImpedanceError):
        impedance.code_bits(code)


# LEG IMPEDANCE
def test_pull_up_and_pull_down_definitions():
    assert impedance.pull_up_ohm(0.7, 0.35, 7e-3) == pytest.approx(50.0)
    assert impedance.pull_down_ohm(0.35, 7e-3) == pytest.approx(50.0)
    # pad away from mid-rail: the pull-up sees vdd - v_pad, the pull-down v_pad
    assert impedance.pull_up_ohm(0.7, 0.5, 4e-3) == pytest.approx(50.0)
    assert impedance.pull_down_ohm(0.2, 4e-3) == pytest.approx(50.0)


@pytest.mark.parametrize("args", [(0.7, 0.35, -7e-3), (0.7, 0.8, 7e-3), (0.7, float("nan"), 7e-3), (0.7, 0.35, None)])
def test_pull_up_rejects_bad_input(args):
    with pytest.raises(impedance.ImpedanceError):
        impedance.pull_up_ohm(*args)


def test_pull_down_rejects_reverse_current():
    with pytest.raises(impedance.ImpedanceError):
        impedance.pull_down_ohm(0.35, -7e-3)


# CODE CHOICE
def test_nearest_code_on_a_linear_table():
    codes, ohms = linear_table()
    code, ohm = impedance.nearest_code(codes, ohms)
    assert code == 32
    assert ohm == pytest.approx(50.0, abs=0.5)


def test_nearest_code_does_not_depend_on_order():
    codes = [10, 11, 12]
    assert impedance.nearest_code(codes, [52.0, 49.5, 47.0]) == (11, 49.5)
    assert impedance.nearest_code(codes[::-1], [47.0, 49.5, 52.0]) == (11, 49.5)
    assert impedance.nearest_code([3, 4], [51.0, 48.5]) == (3, 51.0)
    assert impedance.nearest_code([3, 4], [48.5, 51.0]) == (4, 51.0)


def test_nearest_code_tie_takes_the_lower_code():
    assert impedance.nearest_code([7, 8], [51.0, 49.0]) == (7, 51.0)
    assert impedance.nearest_code([8, 7], [49.0, 51.0]) == (7, 51.0)


def test_nearest_code_rejects_garbled_tables():
    with pytest.raises(impedance.ImpedanceError):
        impedance.nearest_code([0, 1, 2], [60.0, 50.0])
    with pytest.raises(impedance.ImpedanceError):
        impedance.nearest_code([0, 1, 1], [60.0, 50.0, 40.0])
    with pytest.raises(impedance.ImpedanceError):
        impedance.nearest_code([0, 1], [60.0, math.nan])
    with pytest.raises(impedance.ImpedanceError):
        impedance.nearest_code([], [])


# CODE STEP
def test_step_of_a_known_table():
    # 50 -> 49 ohm is 2.02 % of the pair's mean, the largest step inside 45 to 55 ohm
    codes = [0, 1, 2, 3, 4]
    ohms = [56.0, 54.0, 53.0, 50.0, 49.0]
    assert impedance.step_max_pct(codes, ohms) == pytest.approx(100 * 3 / 51.5)
    ohms = [56.0, 54.0, 53.5, 53.0, 51.0]
    assert impedance.step_max_pct(codes, ohms) == pytest.approx(100 * 2 / 52.0)


def test_step_finds_the_largest_step_at_either_end():
    codes = [0, 1, 2, 3, 4]
    assert impedance.step_max_pct(codes, [54.0, 51.0, 50.5, 50.0, 49.5]) == pytest.approx(100 * 3 / 52.5)
    assert impedance.step_max_pct(codes, [54.0, 53.5, 53.0, 52.5, 49.5]) == pytest.approx(100 * 3 / 51.0)


def test_step_ignores_pairs_outside_the_window():
    codes = [0, 1, 2, 3]
    ohms = [70.0, 54.0, 53.0, 40.0]
    assert impedance.step_max_pct(codes, ohms) == pytest.approx(100 * 1 / 53.5)


def test_step_counts_a_backward_step():
    codes = [0, 1, 2, 3]
    assert impedance.step_max_pct(codes, [52.0, 51.0, 53.0, 50.0]) == pytest.approx(100 * 3 / 51.5)
    assert impedance.monotonic(codes, [52.0, 51.0, 53.0, 50.0]) is False
    assert impedance.monotonic(codes, [53.0, 52.0, 51.0, 50.0]) is True


def test_step_without_a_pair_in_the_window_raises():
    with pytest.raises(impedance.ImpedanceError):
        impedance.step_max_pct([0, 1, 2], [70.0, 50.0, 30.0])


def test_step_of_the_linear_table_is_near_one_percent():
    codes, ohms = linear_table()
    assert 1.0 < impedance.step_max_pct(codes, ohms) < 1.6


# RANGE
def test_common_range_takes_the_narrower_side():
    codes = [0, 1, 2]
    low, high = impedance.common_range(codes, [80.0, 50.0, 36.0], [84.0, 50.0, 35.0])
    assert (low, high) == (36.0, 80.0)
    low, high = impedance.common_range(codes, [84.0, 50.0, 35.0], [80.0, 50.0, 36.0])
    assert (low, high) == (36.0, 80.0)


def test_common_range_rejects_different_codes():
    with pytest.raises(impedance.ImpedanceError):
        impedance.common_range([0, 1], [60.0, 40.0], [60.0])


# DRIVER BENCH
def ramp_wave(t, edges, rise, fall, low=0.0, high=VDD):
    """Piecewise-linear wave that starts low and toggles at each time in EDGES."""
    v = np.full_like(t, low)
    level = 0
    for edge in edges:
        span = rise if level == 0 else fall
        start, end = (low, high) if level == 0 else (high, low)
        frac = np.clip((t - edge) / span, 0.0, 1.0)
        after = t >= edge
        v[after] = start + (end - start) * frac[after]
        level ^= 1
    return v


def gate_waves(t, slow_gate, slow_rise):
    waves = {"time": t}
    for gate in driver.GATES:
        rise = slow_rise if gate == slow_gate else 5e-12
        waves[f"v({gate}_tx)"] = ramp_wave(t, [100e-12, 300e-12, 500e-12], rise, 5e-12)
    return waves


def test_prbs7_has_period_127_and_64_ones():
    bits = driver.prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    assert any(bits[:127][n:n + 7] == [1] * 7 for n in range(121))


def test_gate_edge_takes_the_slowest_gate():
    t = np.linspace(0, 700e-12, 14001)
    # a 20 ps ramp has a 12 ps 20-80 % edge, a 5 ps ramp 3 ps
    assert driver.gate_edge_ps(gate_waves(t, "gn3", 20e-12), VDD) == pytest.approx(12.0, abs=0.05)
    assert driver.gate_edge_ps(gate_waves(t, "gpb", 20e-12), VDD) == pytest.approx(12.0, abs=0.05)
    assert driver.gate_edge_ps(gate_waves(t, "gpb", 10e-12), VDD) == pytest.approx(6.0, abs=0.05)


def test_gate_edge_skips_static_gates_and_needs_one_that_toggles():
    t = np.linspace(0, 700e-12, 14001)
    waves = gate_waves(t, "gn3", 20e-12)
    waves["v(gn3_tx)"] = np.zeros_like(t)
    assert driver.gate_edge_ps(waves, VDD) == pytest.approx(3.0, abs=0.05)
    for gate in driver.GATES:
        waves[f"v({gate}_tx)"] = np.full_like(t, VDD)
    with pytest.raises(spice.SimulationError):
        driver.gate_edge_ps(waves, VDD)


def test_pad_figures_of_a_known_pad():
    t = np.linspace(0, 700e-12, 14001)
    d = ramp_wave(t, [70e-12, 270e-12, 470e-12], 2e-12, 2e-12)
    v = ramp_wave(t, [100e-12, 300e-12, 500e-12], 10e-12, 20e-12, low=0.175, high=0.525)
    figures = driver.pad_figures({"time": t, "v(d)": d, "v(pad)": v}, VDD)
    assert figures["swing_mv"] == pytest.approx(350.0, abs=0.5)
    assert figures["pad_rise_ps"] == pytest.approx(6.0, abs=0.05)
    assert figures["pad_fall_ps"] == pytest.approx(12.0, abs=0.05)
    # the slower fall sets the delay: 39 ps from d at mid-rail to the pad's mid level
    assert figures["d_to_pad_ps"] == pytest.approx(39.0, abs=0.05)


def test_pad_that_never_falls_raises():
    t = np.linspace(0, 700e-12, 14001)
    d = ramp_wave(t, [270e-12], 2e-12, 2e-12)
    v = ramp_wave(t, [300e-12], 10e-12, 10e-12, low=0.175, high=0.525)
    with pytest.raises(spice.SimulationError):
        driver.pad_figures({"time": t, "v(d)": d, "v(pad)": v}, VDD)


def test_predrv_power_of_a_constant_current():
    t = np.linspace(0, 1e-9, 101)
    waves = {"time": t, "i(vpredrv)": np.full_like(t, -1e-3)}
    assert driver.predrv_power_w(waves, VDD) == pytest.approx(0.7e-3)
