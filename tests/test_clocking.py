import numpy as np
import pytest

from rocpet import clocking, spice
from rocpet.benches import clkpath

VDD = 0.7
PERIOD = 125e-12


def trapezoid(t, period, rise, fall, high_time, delay=0.0, low=0.0, high=VDD):
    """Periodic trapezoid; high_time runs from the 50 % point of the rise to that of the fall."""
    phase = (t - delay) % period
    v = np.full_like(t, low)
    up = phase < rise
    v[up] = low + (high - low) * phase[up] / rise
    top = (phase >= rise) & (phase < rise / 2 + high_time - fall / 2)
    v[top] = high
    start = rise / 2 + high_time - fall / 2
    down = (phase >= start) & (phase < start + fall)
    v[down] = high - (high - low) * (phase[down] - start) / fall
    return v


def time_axis(stop=4 * PERIOD, step=0.05e-12):
    return np.arange(0.0, stop, step)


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


def clock(t, delay):
    return ramp_wave(t, list(np.arange(delay, t[-1], clkpath.PERIOD / 2)), 8e-12, 8e-12)


# CROSSINGS
def test_crossings_of_a_ramp():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert clocking.crossings(t, v, 0.25, 1) == pytest.approx([0.25, 2.25])
    assert clocking.crossings(t, v, 0.25, -1) == pytest.approx([1.75])


def test_crossings_reject_garbled_input():
    with pytest.raises(clocking.WaveformError):
        clocking.crossings([0.0, 1.0], [0.0], 0.5, 1)
    with pytest.raises(clocking.WaveformError):
        clocking.crossings([0.0, 1.0], [0.0, np.nan], 0.5, 1)
    with pytest.raises(clocking.WaveformError):
        clocking.crossings([1.0, 0.0], [0.0, 1.0], 0.5, 1)
    with pytest.raises(clocking.WaveformError):
        clocking.crossings([0.0, 1.0], [0.0, 1.0], 0.5, 0)


# EDGES
def test_transition_times_of_unequal_edges():
    t = time_axis()
    v = trapezoid(t, PERIOD, rise=10e-12, fall=20e-12, high_time=PERIOD / 2)
    rises = clocking.transition_times(t, v, 0.0, 0.7, 1)
    falls = clocking.transition_times(t, v, 0.0, 0.7, -1)
    assert rises == pytest.approx(np.full(rises.size, 6e-12), abs=0.1e-12)
    assert falls == pytest.approx(np.full(falls.size, 12e-12), abs=0.1e-12)
    assert rises.size >= 3 and falls.size >= 3


def test_runt_is_not_an_edge():
    t = np.linspace(0, 100e-12, 1001)
    v = np.where(t < 50e-12, 0.5 * np.clip((t - 10e-12) / 10e-12, 0, 1), 0.0)
    assert clocking.transition_times(t, v, 0.0, 0.7, 1).size == 0


def test_levels_ignore_kicks():
    t = time_axis()
    v = trapezoid(t, PERIOD, 5e-12, 5e-12, PERIOD / 2, low=0.175, high=0.525)
    v[100] = 0.6
    v[3000] = 0.1
    low, high = clocking.levels(v)
    assert low == pytest.approx(0.175)
    assert high == pytest.approx(0.525)


def test_levels_of_a_flat_line_raise():
    with pytest.raises(clocking.WaveformError):
        clocking.levels(np.full(100, 0.3))


# DELAY AND DUTY
def test_delays_between_two_clocks():
    t = time_axis()
    a = trapezoid(t, PERIOD, 10e-12, 10e-12, PERIOD / 2)
    b = trapezoid(t, PERIOD, 10e-12, 10e-12, PERIOD / 2, delay=23e-12)
    assert clocking.delays(t, a, b, 0.35, 0.35, 1, 1) == pytest.approx(np.full(4, 23e-12), abs=0.05e-12)
    # swapping the waveforms measures the rest of the period, not a negative delay
    assert clocking.delays(t, b, a, 0.35, 0.35, 1, 1)[0] == pytest.approx(PERIOD - 23e-12, abs=0.05e-12)


def test_duty_error_has_the_right_sign():
    t = time_axis()
    long_high = trapezoid(t, PERIOD, 10e-12, 10e-12, PERIOD / 2 + 3e-12)
    short_high = trapezoid(t, PERIOD, 10e-12, 10e-12, PERIOD / 2 - 3e-12)
    assert clocking.duty_error(t, long_high, 0.35, PERIOD) == pytest.approx(3e-12, abs=0.05e-12)
    assert clocking.duty_error(t, short_high, 0.35, PERIOD) == pytest.approx(-3e-12, abs=0.05e-12)


def test_duty_error_needs_a_whole_pulse():
    t = np.linspace(0, 50e-12, 501)
    with pytest.raises(clocking.WaveformError):
        clocking.duty_error(t, np.where(t > 20e-12, 0.7, 0.0), 0.35, PERIOD)


# CLOCK PATH STEPS
def test_phase_steps_wrap_through_the_period():
    delays = [30.0 + 15.625 * s for s in range(8)]
    delays = [d % 125.0 for d in delays]
    assert clkpath.phase_steps(delays) == pytest.approx([15.625] * 8)


def test_phase_steps_show_an_uneven_select():
    delays = [30.0 + 15.625 * s for s in range(8)]
    delays[3] += 2.0
    steps = clkpath.phase_steps(delays)
    assert max(steps) == pytest.approx(17.625)
    assert min(steps) == pytest.approx(13.625)


def test_fine_steps_range_and_order():
    delays = [50.0 + 2.5 * code for code in range(8)]
    steps, span = clkpath.fine_steps(delays)
    assert span == pytest.approx(17.5)
    assert steps == pytest.approx([2.5] * 7)
    delays[4], delays[5] = delays[5], delays[4]
    steps, _ = clkpath.fine_steps(delays)
    assert min(steps) == pytest.approx(-2.5)


def test_fine_steps_across_a_period_boundary():
    delays = [(118.0 + 3.0 * code) % 125.0 for code in range(8)]
    steps, span = clkpath.fine_steps(delays)
    assert span == pytest.approx(21.0)
    assert min(steps) == pytest.approx(3.0)


def test_step_helpers_reject_wrong_lengths():
    with pytest.raises(ValueError):
        clkpath.phase_steps([0.0] * 7)
    with pytest.raises(ValueError):
        clkpath.fine_steps([0.0] * 9)


def test_window_delay_of_two_clocks():
    t = np.linspace(0, 10 * clkpath.PERIOD, 50001)
    reference, late = clock(t, 20e-12), clock(t, 20e-12 + 37e-12)
    delay = clkpath._window_delay(t, reference, late, VDD / 2, 2 * clkpath.PERIOD, 8 * clkpath.PERIOD)
    assert delay == pytest.approx(37e-12, abs=0.05e-12)


def test_window_delay_beyond_one_period_wraps():
    t = np.linspace(0, 10 * clkpath.PERIOD, 50001)
    reference, late = clock(t, 20e-12), clock(t, 20e-12 + clkpath.PERIOD + 11e-12)
    delay = clkpath._window_delay(t, reference, late, VDD / 2, 3 * clkpath.PERIOD, 8 * clkpath.PERIOD)
    assert delay == pytest.approx(11e-12, abs=0.05e-12)


def test_window_delay_that_moves_raises():
    t = np.linspace(0, 10 * clkpath.PERIOD, 50001)
    reference = clock(t, 20e-12)
    moving = np.where(t < 5 * clkpath.PERIOD, clock(t, 30e-12), clock(t, 33e-12))
    with pytest.raises(spice.SimulationError):
        clkpath._window_delay(t, reference, moving, VDD / 2, 2 * clkpath.PERIOD, 8 * clkpath.PERIOD)


def test_window_delay_without_edges_raises():
    t = np.linspace(0, 10 * clkpath.PERIOD, 50001)
    with pytest.raises(spice.SimulationError):
        clkpath._window_delay(t, clock(t, 20e-12), np.zeros_like(t), VDD / 2, 2 * clkpath.PERIOD, 8 * clkpath.PERIOD)


def test_schedule_covers_every_select_and_fine_code():
    rows = clkpath.schedule()
    measured = rows[clkpath.LEAD_WINDOWS:]
    assert sorted(s for s, f in measured if f == 0) == list(range(clkpath.PHASES))
    assert sorted(f for s, f in measured if s == 0) == list(range(clkpath.FINE_CODES))
