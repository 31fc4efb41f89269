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
def source_points(line):
    text = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(a[:-1]) * 1e-12, float(b)) for a, b in zip(text[::2], text[1::2])]


def test_deck_keeps_the_nodes_and_launch_times():
    pattern = [0, 1, 1, 0, 1]
    lines = aggressor.deck_lines("agga", pattern, 1.2e-9, VDD, 32, 32)
    text = "\n".join(lines)
    assert lines[0].startswith("Vagga agga_s 0 pwl(")
    rises = [t for (t, v), (_, w) in zip(source_points(lines[0]), source_points(lines[0])[1:]) if w > v]
    assert rises == pytest.approx([1.2e-9 + UI, 1.2e-9 + 4 * UI], rel=1e-6)
    assert re.search(r"^Xaggax( \S+){14} agga_near vdd_agg 0 tx_driver$", text, re.M)
    assert "Caggan agga_near 0 {150f*cscale}" in lines
    assert "Xaggat agga_far agga_vref vdd_agg 0 rx_term" in lines
    assert "Caggaf agga_far 0 {150f*cscale}" in lines


@pytest.mark.parametrize("zpu, zpd", [(32, 32), (55, 52), (17, 18), (0, 63)])
def test_each_enabled_leg_gets_its_own_inverters(zpu, zpd):
    lines = aggressor.deck_lines("aggb", [0, 1] * 4, 0.0, VDD, zpu, zpd)
    driver = next(line for line in lines if line.startswith("Xaggbx ")).split()
    up, down = driver[1:8], driver[8:15]
    for gates, code, off, name in ((up, zpu, "vdd_agg", "up"), (down, zpd, "0", "down")):
        enabled = [1] + [(code >> bit) & 1 for bit in reversed(range(6))]
        for leg, (gate, on) in enumerate(zip(gates, enabled)):
            assert gate == (f"aggb_{name}{leg}" if on else off)
            inverters = [line for line in lines if "_ASAP7_75t_" in line and line.split()[4] == f"aggb_{name}{leg}"]
            cells = aggressor.PULL_UP_CELLS if name == "up" else aggressor.PULL_DOWN_CELLS
            assert len(inverters) == (len(cells[leg]) if on else 0)
            assert all(line.split()[1:4] == ["0", "vdd_agg", "aggb_s"] for line in inverters)


def test_deck_uses_only_the_listed_kit_cells():
    lines = aggressor.deck_lines("agga", [1, 0], 0.0, VDD, 63, 63)
    used = {line.split()[-1] for line in lines if "_ASAP7_75t_" in line}
    assert used == set(aggressor.KIT_CELLS)


@pytest.mark.parametrize("args", [
    ("agga", [], 0.0, VDD, 32, 32),
    ("agga", [0, 2], 0.0, VDD, 32, 32),
    ("agga", [0, 1], 0.0, VDD, 64, 32),
    ("agga", [0, 1], 0.0, VDD, 32, -1),
    ("agga", [0, 1], 0.0, VDD, 32.0, 32),
    ("agg a", [0, 1], 0.0, VDD, 32, 32),
    ("agga", [0, 1], 0.0, 0.0, 32, 32),
])
def test_deck_rejects_bad_arguments(args):
    with pytest.raises(ValueError):
        aggressor.deck_lines(*args)
