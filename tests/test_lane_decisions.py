import numpy as np

from rocpet import lane

UI = lane.UI
VDD = 0.7
STEP = 0.5e-12


def square(t, first_rise, period, high=VDD):
    """Clock with rising edges at FIRST_RISE + k * PERIOD, 50 % duty, zero before FIRST_RISE."""
    phase = np.mod(t - first_rise, period)
    wave = np.where(phase < period / 2, high, 0.0)
    wave[t < first_rise] = 0.0
    return wave


def held(t, edges, bits, delay):
    """A latch output that takes BITS[k] DELAY after EDGES[k]."""
    v = np.zeros_like(t)
    for edge, bit in zip(edges, bits):
        v[t >= edge + delay] = VDD * bit
    return v


def lane_waves(spurious):
    t = np.arange(0, 6e-9, STEP)
    first = 1.0e-9
    rck = square(t, first, 2 * UI)
    rckb = square(t, first + UI, 2 * UI)
    if spurious:
        # A start-up pulse on each clock, 33 ps off the grid, as the clock buffer gives before it settles.
        for wave in (rck, rckb):
            wave[(t > 80e-12) & (t < 110e-12)] = VDD
    count = int((t[-1] - first) / (2 * UI)) + 1
    even_edges = first + 2 * UI * np.arange(count)
    odd_edges = even_edges + UI
    rng = np.random.default_rng(3)
    even_bits = rng.integers(0, 2, count)
    odd_bits = rng.integers(0, 2, count)
    waves = {"time": t, "v(rck)": rck, "v(rckb)": rckb,
             "v(dec_e)": held(t, even_edges, even_bits, 20e-12),
             "v(dec_o)": held(t, odd_edges, odd_bits, 20e-12)}
    expected = []
    for k, edge in enumerate(even_edges):
        if edge > lane.START and edge + 2 * UI < t[-1]:
            expected.append((edge, int(even_bits[k]), 0))
        if odd_edges[k] > lane.START and odd_edges[k] + 2 * UI < t[-1]:
            expected.append((odd_edges[k], int(odd_bits[k]), 1))
    return waves, expected


def check(spurious):
    waves, expected = lane_waves(spurious)
    edges, bits, latch = lane.serial_decisions(waves["time"], waves, VDD)
    got = {round(e * 1e12): (int(b), int(l)) for e, b, l in zip(edges, bits, latch)}
    for edge, bit, which in expected:
        key = min(got, key=lambda k: abs(k - edge * 1e12))
        assert abs(key - edge * 1e12) < 2
        assert got[key] == (bit, which)


def test_decisions_follow_each_latch_after_its_clock():
    check(spurious=False)


def test_start_up_pulse_on_the_clocks_does_not_move_the_reading_phase():
    check(spurious=True)


def test_decisions_of_a_latch_that_never_switches_fail():
    waves, _ = lane_waves(spurious=False)
    waves["v(dec_o)"] = np.zeros_like(waves["time"])
    try:
        lane.serial_decisions(waves["time"], waves, VDD)
    except lane.lanecalc.LaneError:
        return
    raise AssertionError("a latch that never switched was read")
