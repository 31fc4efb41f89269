import numpy as np
import pytest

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
        if edge > lane.RX_SETTLED and edge + 2 * UI < t[-1]:
            expected.append((edge, int(even_bits[k]), 0))
        if odd_edges[k] > lane.RX_SETTLED and odd_edges[k] + 2 * UI < t[-1]:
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


# EDGES BY BIT
def pad_wave(bits, early, start, rise=10e-12, amplitude=0.1):
    """Pad minus vref for BITS from START on, each edge at its boundary less EARLY(bit index)."""
    t = np.arange(0, start + (len(bits) + 2) * UI, STEP)
    v = np.full_like(t, amplitude if bits[0] else -amplitude)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1]:
            continue
        centre = start + index * UI - early(index)
        target = amplitude if bits[index] else -amplitude
        ramp = np.clip((t - centre) / rise + 0.5, 0.0, 1.0)
        v = np.where(t >= centre - rise / 2, -target + 2 * target * ramp, v)
    return t, v


def test_edges_are_keyed_by_the_bit_they_begin_with_their_offsets():
    sent = lane.measure.prbs7(80)
    start = 1e-9
    # edges into bits 10 and 11 come 4 ps early, the rest on time
    t, v = pad_wave(sent[3:], lambda index: 4e-12 if index + 3 in (10, 11) else 0.0, start)
    edges, errors = lane.edges_by_bit(t, v, start, sent, start + 0.5 * UI, 8)
    assert errors == 0
    changes = [b for b in range(5, 60) if sent[b] != sent[b - 1]]
    assert set(changes) <= set(edges)
    for bit in changes:
        expected = -4e-12 if bit in (10, 11) else 0.0
        assert edges[bit][0] == pytest.approx(expected, abs=0.05e-12)


def test_edges_of_a_late_pattern_keep_their_sign():
    sent = lane.measure.prbs7(80)
    t, v = pad_wave(sent[3:], lambda index: -3e-12, 1e-9)
    edges, _ = lane.edges_by_bit(t, v, 1e-9, sent, 1e-9 + 0.5 * UI, 8)
    assert np.median([found[0] for found in edges.values()]) == pytest.approx(3e-12, rel=0.02)


def test_edges_of_a_waveform_that_does_not_carry_the_pattern_fail():
    sent = lane.measure.prbs7(80)
    t = np.arange(0, 6e-9, STEP)
    v = np.full_like(t, 0.1)
    with pytest.raises(lane.measure.MeasureError):
        lane.edges_by_bit(t, v, 1e-9, sent, 1.1e-9, 8)


# SPLIT SUPPLIES
def test_split_supplies_put_the_clock_domain_on_the_transmit_die():
    levels = lane.supply_levels("tx=0.735,rx=0.665", 0.7)
    assert levels == {"tx": 0.735, "rx": 0.665, "clk": 0.735}
    assert lane.supply_levels("rx=0.735", 0.665) == {"tx": 0.665, "rx": 0.735, "clk": 0.665}
    assert lane.supply_levels("", 0.7) is None


@pytest.mark.parametrize("text", ["tx=", "vdd=0.7", "tx=0.7v", "rx=-0.7", "tx=0.7;rx=0.7"])
def test_garbled_split_supplies_fail(text):
    with pytest.raises(lane.lanecalc.LaneError):
        lane.supply_levels(text, 0.7)
