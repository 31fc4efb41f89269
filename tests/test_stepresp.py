import numpy as np
import pytest

from rocpet import stepresp
from rocpet.stepresp import StepError

PS = 1e-12


def ramp(start, stop, t0, t1, v0, v1, points=2001):
    t = np.linspace(start, stop, points)
    return t, np.interp(t, [t0, t1], [v0, v1])


# CROSSINGS
def test_crossing_of_a_ramp():
    t, v = ramp(0, 100 * PS, 20 * PS, 60 * PS, 0.0, 0.8)
    assert stepresp.crossing(t, v, 0.2, 1, 0, 100 * PS) == pytest.approx(30 * PS, rel=1e-6)
    assert stepresp.crossing(t, v, 0.6, 1, 0, 100 * PS) == pytest.approx(50 * PS, rel=1e-6)


def test_crossing_keeps_to_its_direction():
    t = np.linspace(0, 200 * PS, 2001)
    v = np.interp(t, [20 * PS, 60 * PS, 120 * PS, 140 * PS], [0.0, 0.8, 0.8, 0.0])
    assert stepresp.crossing(t, v, 0.4, 1, 0, 200 * PS) == pytest.approx(40 * PS, rel=1e-6)
    assert stepresp.crossing(t, v, 0.4, -1, 0, 200 * PS) == pytest.approx(130 * PS, rel=1e-6)


def test_crossing_window_selects_one_edge():
    t = np.linspace(0, 400 * PS, 4001)
    v = 0.5 + 0.5 * np.sin(2 * np.pi * t / (100 * PS))
    assert stepresp.crossing(t, v, 0.5, 1, 50 * PS, 150 * PS) == pytest.approx(100 * PS, rel=1e-4)
    with pytest.raises(StepError):
        stepresp.crossing(t, v, 0.5, 1, 0, 400 * PS)


def test_crossing_missing_or_garbled():
    t, v = ramp(0, 100 * PS, 20 * PS, 60 * PS, 0.0, 0.8)
    with pytest.raises(StepError):
        stepresp.crossing(t, v, 0.9, 1, 0, 100 * PS)
    with pytest.raises(StepError):
        stepresp.crossing(t, v, 0.4, 0, 0, 100 * PS)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(StepError):
        stepresp.crossing(t, bad, 0.4, 1, 0, 100 * PS)
    with pytest.raises(StepError):
        stepresp.crossing(t[::-1], v, 0.4, 1, 0, 100 * PS)
    with pytest.raises(StepError):
        stepresp.crossing(t, v[:-1], 0.4, 1, 0, 100 * PS)


# LEVELS
def test_mean_level_of_a_ramp_window():
    t, v = ramp(0, 100 * PS, 0, 100 * PS, 0.0, 1.0)
    assert stepresp.mean_level(t, v, 20 * PS, 60 * PS) == pytest.approx(0.4, rel=1e-3)


def test_mean_level_needs_samples():
    t, v = ramp(0, 100 * PS, 0, 100 * PS, 0.0, 1.0, points=11)
    with pytest.raises(StepError):
        stepresp.mean_level(t, v, 41 * PS, 49 * PS)


# STEP TABLES
def first_order(t, t0, tau, low, high):
    return low + (high - low) * (1 - np.exp(-np.maximum(t - t0, 0) / tau))


def test_step_table_of_a_first_order_rise():
    t = np.linspace(0, 2e-9, 40001)
    v = first_order(t, 100 * PS, 30 * PS, -150.0, 150.0)
    table = stepresp.step_table(t, v, 100 * PS, -150.0, 1, 0.5 * PS, 1e-9)
    assert table.size == 2001
    assert table[0] == pytest.approx(0.0, abs=1e-6)
    assert table[60] == pytest.approx(300 * (1 - np.exp(-1)), rel=1e-3)   # one time constant
    assert table[-1] == pytest.approx(300.0, rel=1e-6)


def test_step_table_of_a_fall_is_a_positive_drop():
    t = np.linspace(0, 2e-9, 40001)
    v = first_order(t, 100 * PS, 30 * PS, 150.0, -150.0)
    table = stepresp.step_table(t, v, 100 * PS, 150.0, -1, 0.5 * PS, 1e-9)
    assert table[60] == pytest.approx(300 * (1 - np.exp(-1)), rel=1e-3)
    assert table[-1] == pytest.approx(300.0, rel=1e-6)


def test_step_table_origin_shifts_the_response():
    t = np.linspace(0, 2e-9, 40001)
    v = first_order(t, 300 * PS, 30 * PS, 0.0, 100.0)
    early = stepresp.step_table(t, v, 280 * PS, 0.0, 1, 0.5 * PS, 500 * PS)
    assert early[40] == pytest.approx(0.0, abs=1e-9)          # 20 ps: the edge has not begun
    assert early[100] == pytest.approx(100 * (1 - np.exp(-1)), rel=1e-3)


def test_step_table_must_stay_inside_the_run():
    t = np.linspace(0, 1e-9, 2001)
    v = np.zeros_like(t)
    with pytest.raises(StepError):
        stepresp.step_table(t, v, 0.6e-9, 0.0, 1, 0.5 * PS, 0.5e-9)
    with pytest.raises(StepError):
        stepresp.step_table(t, v, 0.1e-9, 0.0, 2, 0.5 * PS, 0.5e-9)
    with pytest.raises(StepError):
        stepresp.step_table(t, v, 0.1e-9, 0.0, 1, 0.0, 0.5e-9)


def test_settle_error_sees_a_slow_tail():
    dt = 0.5 * PS
    k = np.arange(3001)
    settled = 300 * (1 - np.exp(-k * dt / (30 * PS)))
    slow = 300 * (1 - np.exp(-k * dt / (600 * PS)))
    assert stepresp.settle_error(settled, dt, 100 * PS) < 1e-6
    assert stepresp.settle_error(slow, dt, 100 * PS) == pytest.approx(slow[-1] - slow[-200], rel=1e-9)
    with pytest.raises(StepError):
        stepresp.settle_error(settled[:100], dt, 100 * PS)


# FLIP POINTS
def test_flip_point_in_either_order():
    levels = np.arange(-10, 11) * 1e-3
    decisions = (levels > 3.2e-3).astype(int)
    flip, resolution = stepresp.flip_point(levels, decisions)
    assert flip == pytest.approx(3.5e-3, rel=1e-9)
    assert resolution == pytest.approx(1e-3, rel=1e-9)
    flip_reversed, _ = stepresp.flip_point(levels[::-1], decisions[::-1])
    assert flip_reversed == pytest.approx(3.5e-3, rel=1e-9)


def test_flip_point_of_a_negative_offset():
    levels = np.linspace(-20e-3, 20e-3, 41)
    decisions = (levels > -6.4e-3).astype(int)
    flip, _ = stepresp.flip_point(levels, decisions)
    assert flip == pytest.approx(-6.5e-3, rel=1e-9)


def test_flip_point_unequal_spacing():
    times = np.array([-6, -2, 1, 3, 9]) * PS
    late = np.array([0, 0, 0, 1, 1])
    flip, resolution = stepresp.flip_point(times, late)
    assert flip == pytest.approx(2 * PS, rel=1e-9)
    assert resolution == pytest.approx(2 * PS, rel=1e-9)


@pytest.mark.parametrize("decisions", [
    [0, 0, 1, 0, 1, 1],      # flips back
    [1, 1, 1, 0, 0, 0],      # wrong way round
    [0, 0, 0, 0, 0, 0],      # never flips
    [0, 0, 2, 1, 1, 1],      # not a decision
])
def test_flip_point_rejects_bad_sweeps(decisions):
    with pytest.raises(StepError):
        stepresp.flip_point(np.arange(6) * 1e-3, decisions)


def test_flip_point_rejects_garbled_input():
    with pytest.raises(StepError):
        stepresp.flip_point([0.0, float("nan"), 2.0], [0, 1, 1])
    with pytest.raises(StepError):
        stepresp.flip_point([0.0, 1.0], [0, 1, 1])
    with pytest.raises(StepError):
        stepresp.flip_point([0.0, 1.0, 1.0], [0, 1, 1])
