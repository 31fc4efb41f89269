import re

import numpy as np
import pytest

from rocpet import aggressor, clocking, measure

UI = 62.5e-12
VDD = 0.7
STEP = 0.05e-12


def pad_wave(bits, rise, fall, low=0.15, high=0.55, short_high=None, short_low=None, ripple=0.0, runts=()):
    """Linear edges that start at each bit boundary, on a 0.05 ps grid.

    A bit that differs from the next one settles at short_high or short_low instead of the
    settled level, as a lossy line leaves it. Ripple adds a small sine in the flat parts, and
    a boundary listed in runts gets an edge that turns back at 60 % before it completes.
    """
    bits = list(bits)
    t = np.arange(0.0, len(bits) * UI, STEP)
    target = []
    for n, bit in enumerate(bits):
        isolated = n + 1 < len(bits) and bits[n + 1] != bit
        if bit:
            target.append(short_high if isolated and short_high is not None else high)
        else:
            target.append(short_low if isolated and short_low is not None else low)
    v = np.full_like(t, target[0])
    for n in range(1, len(bits)):
        start = n * UI
        span = rise if target[n] > target[n - 1] else fall
        fraction = np.clip((t - start) / span, 0.0, 1.0)
        if n in runts:
            fraction = np.interp((t - start) / span, [0.0, 0.6, 0.85, 1.5], [0.0, 0.6, 0.35, 1.0])
        inside = t >= start
        v[inside] = target[n - 1] + (target[n] - target[n - 1]) * fraction[inside]
    v += ripple * np.sin(2 * np.pi * t / (0.37 * UI))
    return t, v


def bits(count=127):
    return measure.prbs7(count)


def near(expected, rel=0.02):
    return pytest.approx(expected, rel=rel, abs=0)


# KNOWN EDGES
def test_linear_edges_give_sixty_percent_of_the_ramp():
    t, v = pad_wave(bits(), rise=10e-12, fall=14e-12)
    result = aggressor.edge_times(t, v, VDD)
    assert result["rise_s"] == near(6e-12)
    assert result["fall_s"] == near(8.4e-12)
    assert result["rises"] >= 30 and result["falls"] >= 30


def test_rise_and_fall_are_not_swapped():
    t, v = pad_wave(bits(), rise=14e-12, fall=10e-12)
    result = aggressor.edge_times(t, v, VDD)
    assert result["rise_s"] == near(8.4e-12)
    assert result["fall_s"] == near(6e-12)


def test_an_edge_twice_as_slow_reads_twice_as_long():
    fast = aggressor.edge_times(*pad_wave(bits(), rise=8e-12, fall=8e-12), VDD)
    slow = aggressor.edge_times(*pad_wave(bits(), rise=16e-12, fall=8e-12), VDD)
    assert slow["rise_s"] == near(2 * fast["rise_s"])
    assert slow["fall_s"] == near(fast["fall_s"])


def test_each_edge_is_timed_against_its_own_step():
    # Short bits stop short of the settled levels, and a 5 mV ripple rides on every level.
    t, v = pad_wave(bits(), rise=10e-12, fall=12e-12, short_high=0.47, short_low=0.22, ripple=0.005)
    result = aggressor.edge_times(t, v, VDD)
    assert result["rise_s"] == near(6e-12, rel=0.05)
    assert result["fall_s"] == near(7.2e-12, rel=0.05)


def test_runts_do_not_count():
    pattern = bits()
    changes = [n for n in range(1, len(pattern)) if pattern[n] != pattern[n - 1]]
    clean = aggressor.edge_times(*pad_wave(pattern, rise=10e-12, fall=10e-12), VDD)
    t, v = pad_wave(pattern, rise=10e-12, fall=10e-12, runts=changes[5:40:3])
    result = aggressor.edge_times(t, v, VDD)
    assert result["rises"] + result["falls"] < clean["rises"] + clean["falls"]
    assert result["rise_s"] == near(6e-12)
    assert result["fall_s"] == near(6e-12)


def test_edges_before_the_start_are_left_out():
    pattern = [0, 1] * 20 + bits()
    t, v = pad_wave(pattern, rise=20e-12, fall=20e-12)
    late = pad_wave(pattern, rise=10e-12, fall=10e-12)[1]
    v = np.where(t >= 40 * UI, late, v)
    result = aggressor.edge_times(t, v, VDD, after=40 * UI)
    assert result["rise_s"] == near(6e-12)


# NOTHING TO MEASURE
def test_crosstalk_alone_has_no_full_swing_edge():
    t = np.arange(0.0, 127 * UI, STEP)
    v = 0.15 + 0.02 * np.sin(2 * np.pi * t / (3 * UI))
    with pytest.raises(clocking.WaveformError):
        aggressor.edge_times(t, v, VDD)


def test_flat_pad_fails():
    t = np.arange(0.0, 40 * UI, STEP)
    with pytest.raises(clocking.WaveformError):
        aggressor.edge_times(t, np.full_like(t, 0.35), VDD)


def test_too_few_edges_fail():
    t, v = pad_wave([0] * 10 + [1] * 10 + [0] * 10, rise=10e-12, fall=10e-12)
    with pytest.raises(clocking.WaveformError):
        aggressor.edge_times(t, v, VDD)


@pytest.mark.parametrize("change", ["short", "nan", "backwards", "text", "vdd", "ui", "fractions", "late"])
def test_garbled_input_fails(change):
    t, v = pad_wave(bits(40), rise=10e-12, fall=10e-12)
    kwargs = {}
    if change == "short":
        v = v[:-1]
    elif change == "nan":
        v = v.copy()
        v[100] = np.nan
    elif change == "backwards":
        t = t.copy()
        t[50], t[51] = t[51], t[50]
    elif change == "text":
        v = ["high"] * t.size
    elif change == "vdd":
        kwargs["vdd"] = 0.0
    elif change == "ui":
        kwargs["ui"] = -UI
    elif change == "fractions":
        kwargs["fractions"] = (0.8, 0.2)
    elif change == "late":
        kwargs["after"] = 2 * t[-1]
    with pytest.raises(clocking.WaveformError):
        aggressor.edge_times(t, v, **{"vdd": VDD, **kwargs})


# DECK
def ramps(line):
    """(start, level) points of a data source's pwl(time, ...)."""
    text = re.search(r"pwl\(time, (.*)\)", line).group(1)
    numbers = [float(x) for x in text.replace("{vdd}", "1").split(", ")]
    return list(zip(numbers[::2], numbers[1::2]))


def test_deck_keeps_the_nodes_and_launch_times():
    pattern = [0, 1, 1, 0, 1]
    lines = aggressor.deck_lines("agga", pattern, 1.2e-9, 48.5, 14e-12)
    assert lines[0].startswith("Bagga agga_s 0 V = pwl(time, ")
    points = ramps(lines[0])
    middles = [(a + b) / 2 for (a, v), (b, w) in zip(points, points[1:]) if w > v]
    widths = [b - a for (a, v), (b, w) in zip(points, points[1:]) if w != v]
    assert middles == pytest.approx([1.2e-9 + UI, 1.2e-9 + 4 * UI], rel=1e-6)
    assert widths == pytest.approx([14e-12] * 3, rel=1e-4)
    assert "Ragga agga_s agga_near 48.5" in lines
    assert "Caggan agga_near 0 {150f*cscale}" in lines
    assert "Xaggat agga_far agga_vref vdd_agg 0 rx_term" in lines
    assert "Caggaf agga_far 0 {150f*cscale}" in lines
    assert not any("_ASAP7_75t_" in line or "tx_driver" in line for line in lines)


def test_deck_starts_at_the_first_bit():
    high = aggressor.deck_lines("aggb", [1, 1, 0], 0.5e-9, 50.0, 10e-12)
    low = aggressor.deck_lines("aggb", [0, 0, 1], 0.5e-9, 50.0, 10e-12)
    assert ramps(high[0])[0] == (0.0, 1.0)
    assert ramps(low[0])[0] == (0.0, 0.0)


@pytest.mark.parametrize("args", [
    ("agga", [], 0.0, 50.0, 10e-12),
    ("agga", [0, 2], 0.0, 50.0, 10e-12),
    ("agga", [0, True], 0.0, 50.0, 10e-12),
    ("agg a", [0, 1], 0.0, 50.0, 10e-12),
    ("agga", [0, 1], float("nan"), 50.0, 10e-12),
    ("agga", [0, 1], 0.0, 0.0, 10e-12),
    ("agga", [0, 1], 0.0, -50.0, 10e-12),
    ("agga", [0, 1], 0.0, 50.0, 0.0),
    ("agga", [0, 1], 0.0, 50.0, UI),
])
def test_deck_rejects_bad_arguments(args):
    with pytest.raises(ValueError):
        aggressor.deck_lines(*args)


# DRIVER IMPEDANCE
LINE_OHMS = 19.8


def pad_levels(up, down, rscale=1.0):
    """Settled near and far levels of a driver with pull-up UP and pull-down DOWN on a terminated line."""
    termination = 50.0 * rscale
    high = VDD / 2 / (up + LINE_OHMS + termination)
    low = VDD / 2 / (down + LINE_OHMS + termination)
    near = (low * down, VDD - high * up)
    far = (VDD / 2 - low * termination, VDD / 2 + high * termination)
    return near, far


@pytest.mark.parametrize("up, down", [(45.0, 55.0), (55.0, 45.0)])
def test_driver_ohms_from_settled_levels(up, down):
    assert aggressor.driver_ohms(*pad_levels(up, down), VDD) == pytest.approx((up, down), rel=1e-9)


def test_driver_ohms_take_the_corner_resistance_of_the_termination():
    near, far = pad_levels(50.0, 50.0, rscale=1.2)
    assert aggressor.driver_ohms(near, far, VDD, rscale=1.2) == pytest.approx((50.0, 50.0), rel=1e-9)
    # the same levels read against a nominal termination put a sixth less current through the driver
    assert aggressor.driver_ohms(near, far, VDD) == pytest.approx((50.0 / 1.2, 50.0 / 1.2), rel=1e-9)


@pytest.mark.parametrize("change", ["swapped", "far_outside", "nan", "short", "vdd"])
def test_driver_ohms_refuse_garbled_levels(change):
    near, far = pad_levels(50.0, 50.0)
    vdd = VDD
    if change == "swapped":
        near = near[::-1]
    elif change == "far_outside":
        near, far = far, near
    elif change == "nan":
        far = (float("nan"), far[1])
    elif change == "short":
        near = near[:1]
    elif change == "vdd":
        vdd = 0.0
    with pytest.raises(ValueError):
        aggressor.driver_ohms(near, far, vdd)


def test_a_single_step_counts_when_asked_for():
    t, v = pad_wave([0] * 4 + [1] * 6 + [0] * 6, rise=10e-12, fall=14e-12)
    with pytest.raises(clocking.WaveformError):
        aggressor.edge_times(t, v, VDD)
    result = aggressor.edge_times(t, v, VDD, least=1)
    assert (result["rises"], result["falls"]) == (1, 1)
    assert result["rise_s"] == near(6e-12)
    assert result["fall_s"] == near(8.4e-12)
