import numpy as np
import pytest

from rocpet.benches import offset
from rocpet.spice import Corner

VDD = 0.7
DT = 0.25e-12
CLOCK_DELAY = 30e-12
EDGE = 8e-12


def corner(rscale):
    return Corner("tt", VDD, 25.0, rscale, 1.0, 1.0, 0.0)


def run_waves(levels, bits, latch_bits=None, split_bits=None, clock_sign=1):
    """Waveforms of a run: LEVELS at the pad before each edge, BITS from the slicer and latch."""
    latch_bits = bits if latch_bits is None else latch_bits
    split_bits = bits if split_bits is None else split_bits
    cycles = len(levels)
    reads = offset.read_times(cycles)
    t = np.arange(0.0, reads[-1] + 40e-12, DT)
    rises = [offset.FIRST_EDGE + k * offset.PERIOD + CLOCK_DELAY for k in range(cycles)]

    clock = np.zeros_like(t)
    for rise in rises:
        up = np.clip((t - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((t - rise - offset.PERIOD / 2) / EDGE + 0.5, 0, 1)
        clock += VDD * (up - down)
    if clock_sign < 0:
        clock = VDD - clock

    vref = np.full_like(t, VDD / 2)
    pad = np.full_like(t, VDD / 2 + levels[0])
    latch = np.zeros_like(t)
    outp = np.full_like(t, VDD)
    outn = np.full_like(t, VDD)
    for k, rise in enumerate(rises):
        if k:
            pad[t >= reads[k - 1]] = VDD / 2 + levels[k]
        pad[(t >= rise) & (t < rise + 15e-12)] += 20e-3     # kickback while the slicer decides
        latch[t >= rise + 20e-12] = VDD * latch_bits[k]
        window = (t >= rise + 15e-12) & (t < rise + offset.PERIOD / 2 + 5e-12)
        (outn if split_bits[k] else outp)[window] = 0.0
    return t, clock, pad, vref, latch, outp, outn, reads


def read(levels, bits, **kwargs):
    t, clock, pad, vref, latch, outp, outn, reads = run_waves(levels, bits, **kwargs)
    return offset.decisions(t, clock, pad, vref, latch, outp, outn, VDD, reads)


# TRIP POINT
def test_trip_point_of_a_ramp():
    inputs = np.linspace(-10e-3, 10e-3, 81)
    trip, gap = offset.trip_point(inputs, (inputs > 2.3e-3).astype(int))
    assert gap == pytest.approx(0.25e-3, rel=1e-9)
    assert trip == pytest.approx(2.375e-3, rel=1e-9)


def test_trip_point_of_a_bisection_in_search_order():
    inputs = [-64e-3, 64e-3, 0.0, -32e-3, -16e-3, -8e-3, -4e-3, -6e-3, -5e-3]
    decisions = [0, 1, 1, 0, 0, 0, 1, 0, 1]
    trip, gap = offset.trip_point(inputs, decisions)
    assert trip == pytest.approx(-5.5e-3, rel=1e-9)
    assert gap == pytest.approx(1e-3, rel=1e-9)


def test_trip_point_with_the_decisions_swapped_fails():
    inputs = np.linspace(-10e-3, 10e-3, 21)
    with pytest.raises(offset.OffsetError):
        offset.trip_point(inputs, (inputs < 2e-3).astype(int))


@pytest.mark.parametrize("bit", [0, 1])
def test_trip_point_outside_the_range_fails(bit):
    with pytest.raises(offset.OffsetError):
        offset.trip_point(np.linspace(-64e-3, 64e-3, 12), np.full(12, bit))


@pytest.mark.parametrize("inputs, decisions", [
    ([0.0, 1e-3, 2e-3], [0, 2, 1]),
    ([0.0, float("nan"), 2e-3], [0, 1, 1]),
    ([0.0, 1e-3], [0, 1, 1]),
    (["low", "high"], [0, 1]),
    ([], []),
])
def test_trip_point_of_garbled_input_fails(inputs, decisions):
    with pytest.raises(offset.OffsetError):
        offset.trip_point(inputs, decisions)


# ONE DRAW
def test_draw_trip_without_a_balanced_cycle_is_the_bracket_middle():
    inputs = [-64e-3, 64e-3, 0.0, -32e-3, -16e-3]
    trip, gap, balanced = offset.draw_trip(inputs, [0, 1, 1, 0, 1])
    assert (trip, gap, balanced) == (pytest.approx(-24e-3, rel=1e-9), pytest.approx(16e-3, rel=1e-9), False)


def test_draw_trip_is_the_input_of_a_balanced_cycle_inside_the_bracket():
    inputs = [-64e-3, 64e-3, 0.0, -32e-3, -16e-3, -24e-3, -20e-3]
    decided = [0, 1, 1, 0, 1, offset.BALANCED, 1]
    trip, gap, balanced = offset.draw_trip(inputs, decided)
    assert trip == pytest.approx(-24e-3, rel=1e-9)
    assert gap == pytest.approx(12e-3, rel=1e-9)
    assert balanced


@pytest.mark.parametrize("decided", [
    [0, 1, 1, 0, offset.BALANCED, offset.BALANCED],
    [0, 1, offset.BALANCED, 0, 0, 1],
])
def test_draw_trip_with_two_balanced_cycles_or_one_outside_the_bracket_fails(decided):
    with pytest.raises(offset.OffsetError):
        offset.draw_trip([-64e-3, 64e-3, 0.0, -32e-3, -16e-3, -8e-3], decided)


# STATISTICS
def test_statistics_of_known_trip_points():
    figures = offset.statistics([1e-3, 2e-3, 3e-3, 4e-3, 5e-3])
    assert figures["sigma"] == pytest.approx(np.sqrt(2.5) * 1e-3, rel=1e-9)
    assert figures["mean"] == pytest.approx(3e-3, rel=1e-9)
    assert figures["worst"] == pytest.approx(5e-3, rel=1e-9)
    assert figures["samples"] == 5


def test_sigma_scales_with_the_spread_and_ignores_the_mean():
    base = np.array([-4e-3, -1e-3, 0.5e-3, 2e-3, 6e-3])
    sigma = offset.statistics(base)["sigma"]
    assert offset.statistics(2 * base)["sigma"] == pytest.approx(2 * sigma, rel=1e-9)
    assert offset.statistics(base + 7e-3)["sigma"] == pytest.approx(sigma, rel=1e-9)


@pytest.mark.parametrize("trips, worst", [
    ([-7e-3, 5e-3], -7e-3),
    ([5e-3, -7e-3], -7e-3),
    ([7e-3, -5e-3], 7e-3),
    ([-5e-3, 7e-3], 7e-3),
])
def test_worst_is_the_largest_magnitude_with_its_sign(trips, worst):
    assert offset.statistics(trips)["worst"] == pytest.approx(worst, rel=1e-9)


@pytest.mark.parametrize("trips", [[1e-3], [], [1e-3, float("nan")], ["a", "b"], [[1e-3, 2e-3]]])
def test_statistics_of_garbled_trip_points_fail(trips):
    with pytest.raises(offset.OffsetError):
        offset.statistics(trips)


# MEMORY BAND
def test_memory_band_of_a_ramp_that_alternates():
    inputs = np.arange(-10, 11) * 0.1e-3 + 3e-3
    decisions = (inputs > 3.25e-3).astype(int)
    inside = (inputs > 2.75e-3) & (inputs < 3.25e-3)
    decisions[inside] = np.arange(inside.sum()) % 2
    band, middle = offset.memory_band(inputs, decisions)
    assert band == pytest.approx(0.3e-3, rel=1e-6)     # 0 at 3.2 mV, 1 at 2.9 mV
    assert middle == pytest.approx(3.05e-3, rel=1e-6)


def test_memory_band_of_a_clean_flip_is_zero():
    inputs = np.linspace(-1e-3, 1e-3, 21)
    band, middle = offset.memory_band(inputs, (inputs > -0.45e-3).astype(int))
    assert band == 0.0
    assert middle == pytest.approx(-0.45e-3, rel=1e-6)


def test_memory_band_leaves_out_balanced_cycles():
    inputs = np.linspace(-1e-3, 1e-3, 5)
    band, middle = offset.memory_band(inputs, [0, 0, offset.BALANCED, 1, 1])
    assert band == 0.0
    assert middle == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("decisions", [[0] * 5, [1] * 5, [1, 0, 1, 0, 0], [0, 1, 0, 1, 3],
                                       [offset.BALANCED] * 4 + [1]])
def test_memory_band_without_both_ends_or_with_garbled_decisions_fails(decisions):
    with pytest.raises(offset.OffsetError):
        offset.memory_band(np.linspace(0, 4e-3, 5), decisions)


# DECISIONS FROM WAVEFORMS
def test_decisions_read_the_input_before_each_edge_and_the_latch_after():
    levels = [-64e-3, 64e-3, 0.0, -32e-3, 5e-3]
    bits = [0, 1, 1, 0, 1]
    inputs, decided = read(levels, bits)
    assert inputs == pytest.approx(levels, rel=1e-9, abs=1e-12)
    assert list(decided) == bits


def test_decisions_with_an_inverted_clock_fail():
    with pytest.raises(offset.OffsetError):
        read([-64e-3, 64e-3, 0.0], [0, 1, 1], clock_sign=-1)


def test_decisions_where_the_latch_disagrees_with_the_slicer_fail():
    with pytest.raises(offset.OffsetError):
        read([-64e-3, 64e-3, 0.0], [0, 1, 1], latch_bits=[0, 1, 0])


def test_decisions_of_an_unresolved_latch_fail():
    t, clock, pad, vref, latch, outp, outn, reads = run_waves([-64e-3, 64e-3, 0.0], [0, 1, 1])
    latch[t >= reads[1] - 10e-12] = VDD / 2
    with pytest.raises(offset.OffsetError):
        offset.decisions(t, clock, pad, vref, latch, outp, outn, VDD, reads)


def test_slicer_outputs_that_never_split_give_balanced_cycles_and_no_trip():
    t, clock, pad, vref, latch, outp, outn, reads = run_waves([-64e-3, 64e-3, 0.0], [0, 1, 1])
    outn[:] = VDD
    outp[:] = VDD
    inputs, decided = offset.decisions(t, clock, pad, vref, latch, outp, outn, VDD, reads)
    assert list(decided) == [offset.BALANCED] * 3
    with pytest.raises(offset.OffsetError):
        offset.draw_trip(inputs, decided)


def test_a_cycle_balanced_past_the_clock_fall_is_flagged_whatever_the_latch_holds():
    t, clock, pad, vref, latch, outp, outn, reads = run_waves([-64e-3, 64e-3, 0.0], [0, 1, 1])
    fall = offset.FIRST_EDGE + 2.5 * offset.PERIOD + CLOCK_DELAY
    near = (t > fall - 20e-12) & (t < fall + 5e-12)
    outp[near] = outn[near] = VDD / 2
    latch[t > fall - 20e-12] = VDD / 2
    inputs, decided = offset.decisions(t, clock, pad, vref, latch, outp, outn, VDD, reads)
    assert list(decided) == [0, 1, offset.BALANCED]


def test_decisions_of_a_run_that_ends_early_fail():
    t, clock, pad, vref, latch, outp, outn, reads = run_waves([-64e-3, 64e-3, 0.0], [0, 1, 1])
    keep = t < reads[-1] - 5e-12
    with pytest.raises(offset.OffsetError):
        offset.decisions(t[keep], clock[keep], pad[keep], vref[keep], latch[keep], outp[keep], outn[keep],
                         VDD, reads)


# BENCH SOURCE
@pytest.mark.parametrize("rscale, expected", [(1.0, 0.02), (2.0, 0.015)])
def test_bias_puts_the_probe_at_the_pad(rscale, expected):
    assert offset.bias(10e-3, corner(rscale)) - VDD / 2 == pytest.approx(expected, rel=1e-9)


# SEARCH WITH DECISION MEMORY
def searched(after_zero, after_one):
    """Cycles of a search against a slicer that trips at AFTER_ZERO after a 0 and AFTER_ONE after a 1.

    Returns the inputs, the decisions and the bits held, which are the decisions.
    """
    trip = {0: after_zero, 1: after_one}
    low, high = {0: -offset.SEARCH_RANGE, 1: -offset.SEARCH_RANGE}, {0: offset.SEARCH_RANGE, 1: offset.SEARCH_RANGE}
    inputs = [0.0]
    decided = [int(0.0 > trip[0])]   # the latch starts at 0
    while max(high[0] - low[0], high[1] - low[1]) > offset.RESOLUTION * 1.01 and len(inputs) < 60:
        before = decided[-1]
        if high[before] - low[before] > offset.RESOLUTION * 1.01:
            probe = (low[before] + high[before]) / 2
        else:
            probe = low[before] - offset.FORCE if before else high[before] + offset.FORCE
        decision = int(probe > trip[before])
        if decision:
            high[before] = min(high[before], probe)
            high[1 - before] = min(high[1 - before], probe + offset.GUARD)
        else:
            low[before] = max(low[before], probe)
            low[1 - before] = max(low[1 - before], probe - offset.GUARD)
        # the pad reads a few microvolts off the probe, so no two cycles share an input
        inputs.append(probe + 1e-6 * np.sin(len(inputs)))
        decided.append(decision)
    return inputs, decided, list(decided)


@pytest.mark.parametrize("after_zero, after_one", [(2.3e-3, 2.0e-3), (2.0e-3, 2.3e-3), (-7.1e-3, -7.5e-3)])
def test_search_trip_is_the_mean_of_the_two_histories_in_either_order(after_zero, after_one):
    trip, zero, one = offset.search_trip(*searched(after_zero, after_one))
    assert zero[0] == pytest.approx(after_zero, abs=offset.RESOLUTION)
    assert one[0] == pytest.approx(after_one, abs=offset.RESOLUTION)
    assert trip == pytest.approx((after_zero + after_one) / 2, abs=offset.RESOLUTION / 2)
    assert zero[0] - one[0] == pytest.approx(after_zero - after_one, abs=offset.RESOLUTION)
    assert max(zero[1], one[1]) <= offset.RESOLUTION * 1.01


def test_search_trip_leaves_out_the_first_cycle():
    inputs, decided, held = searched(0.2e-3, 0.1e-3)
    # a first cycle that read far off and decided against the trials must not count
    inputs[0] = 20e-3
    trip, _, _ = offset.search_trip(inputs, decided, held)
    assert trip == pytest.approx(0.15e-3, abs=offset.RESOLUTION / 2)


def test_search_trip_takes_the_history_of_a_balanced_cycle_from_the_latch():
    inputs, decided, held = searched(1.0e-3, 0.8e-3)
    reference, zero, one = offset.search_trip(inputs, decided, held)
    # a trial that balanced on its own trip point, after which the latch resolved to its bit
    k = len(decided) - 6
    inputs[k] = (zero, one)[decided[k - 1]][0]
    decided[k] = offset.BALANCED
    trip, _, _ = offset.search_trip(inputs, decided, held)
    assert trip == pytest.approx(reference, abs=offset.RESOLUTION)
    # with the latch unresolved as well, the trial after it has no history and no part, so a
    # decision there that would break the order of either history is ignored
    held[k] = offset.BALANCED
    inputs[k + 1] = -20e-3 if decided[k + 1] else 20e-3
    trip, _, _ = offset.search_trip(inputs, decided, held)
    assert trip == pytest.approx(reference, abs=offset.RESOLUTION)
    # the same trial counted under either history breaks it
    for bit in (0, 1):
        held[k] = bit
        with pytest.raises(offset.OffsetError):
            offset.search_trip(inputs, decided, held)


@pytest.mark.parametrize("after_zero, after_one", [(70e-3, 69.8e-3), (-70e-3, -70.1e-3)])
def test_search_trip_outside_the_range_fails(after_zero, after_one):
    with pytest.raises(offset.OffsetError):
        offset.search_trip(*searched(after_zero, after_one))


def test_search_trip_with_a_history_that_decides_both_ways_fails():
    inputs, decided, held = searched(1e-3, 1e-3)
    # the last trial after a 1 below every trial after a 1 that decided 0, yet deciding 1
    ones = [k for k in range(offset.FIRST_TRIAL, len(decided)) if decided[k - 1] == 1]
    inputs[ones[-1]] = -5e-3
    decided[ones[-1]] = held[ones[-1]] = 1
    with pytest.raises(offset.OffsetError):
        offset.search_trip(inputs, decided, held)


def test_search_trip_with_the_latch_against_the_slicer_fails():
    inputs, decided, held = searched(1e-3, 0.9e-3)
    held[4] = 1 - held[4]
    with pytest.raises(offset.OffsetError):
        offset.search_trip(inputs, decided, held)


@pytest.mark.parametrize("cut", [lambda i, d, h: (i[:4], d[:4], h[:4]), lambda i, d, h: (i[:-1], d, h),
                                 lambda i, d, h: (i, d, h[:-1]),
                                 lambda i, d, h: (i[:3] + [float("nan")] + i[4:], d, h),
                                 lambda i, d, h: (i, d[:4] + [2] + d[5:], h), lambda i, d, h: ([], [], [])])
def test_search_trip_of_missing_or_garbled_cycles_fails(cut):
    inputs, decided, held = cut(*searched(1e-3, 0.9e-3))
    with pytest.raises(offset.OffsetError):
        offset.search_trip(inputs, decided, held)


def test_search_trip_with_one_history_never_tried_fails():
    inputs = [0.0, 0.0, 32e-3, 16e-3, 8e-3, 4e-3, 2e-3]
    decided = [1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(offset.OffsetError):
        offset.search_trip(inputs, decided, decided)


# LATCH
def test_held_bits_of_a_latch_at_each_read():
    t = np.linspace(0.0, 400e-12, 401)
    latch = np.select([t < 100e-12, t < 200e-12, t < 300e-12], [0.0, VDD, VDD / 2], 0.02)
    bits = offset.held_bits(t, latch, VDD, [50e-12, 150e-12, 250e-12, 350e-12])
    assert list(bits) == [0, 1, offset.BALANCED, 0]


@pytest.mark.parametrize("reads", [[450e-12], [-1e-12], []])
def test_held_bits_outside_the_run_fail(reads):
    t = np.linspace(0.0, 400e-12, 401)
    with pytest.raises(offset.OffsetError):
        offset.held_bits(t, np.zeros_like(t), VDD, reads)


def test_held_bits_of_a_garbled_latch_fail():
    t = np.linspace(0.0, 400e-12, 401)
    latch = np.zeros_like(t)
    latch[150] = np.nan
    with pytest.raises(offset.OffsetError):
        offset.held_bits(t, latch, VDD, [150e-12])


# CLOCK SOURCE
def clock_wave(t, rise_delay, fall_delay, edge):
    """A clock whose rises lag the source's by RISE_DELAY and falls by FALL_DELAY, with 20-80 % edges of EDGE."""
    ramp = edge / 0.6
    wave = np.zeros_like(t)
    for k in range(offset.CLOCK_CYCLES + 1):
        rise = offset.FIRST_EDGE + k * offset.PERIOD + rise_delay
        fall = offset.FIRST_EDGE + (k + 0.5) * offset.PERIOD + fall_delay
        wave += VDD * (np.clip((t - rise) / ramp + 0.5, 0, 1) - np.clip((t - fall) / ramp + 0.5, 0, 1))
    return wave


CLOCK_TIMES = np.arange(0, offset.FIRST_EDGE + (offset.CLOCK_CYCLES + 0.5) * offset.PERIOD, 0.1e-12)


def test_clock_edges_of_a_known_clock():
    edges = offset.clock_edges(CLOCK_TIMES, clock_wave(CLOCK_TIMES, 27e-12, 30e-12, 10e-12), VDD)
    assert edges["rise_delay"] == pytest.approx(27e-12, abs=0.05e-12)
    assert edges["fall_delay"] == pytest.approx(30e-12, abs=0.05e-12)
    assert edges["rise_edge"] == pytest.approx(10e-12, abs=0.05e-12)
    assert edges["fall_edge"] == pytest.approx(10e-12, abs=0.05e-12)


def test_clock_edges_of_a_clock_that_stops_fails():
    wave = clock_wave(CLOCK_TIMES, 27e-12, 30e-12, 10e-12)
    wave[CLOCK_TIMES > offset.FIRST_EDGE + 2 * offset.PERIOD] = 0.0
    with pytest.raises(offset.OffsetError):
        offset.clock_edges(CLOCK_TIMES, wave, VDD)


def trial(edge, rise_lag=2e-12, fall_lag=2.5e-12):
    """Clock edges of a source of EDGE behind a resistor: 20-80 % at 0.6 EDGE plus 1 ps, lags that grow with it."""
    return {"rise_delay": rise_lag + 0.01 * edge, "fall_delay": fall_lag + 0.01 * edge,
            "rise_edge": 0.6 * edge + 1e-12, "fall_edge": 0.6 * edge + 1e-12}


def test_clock_source_copies_the_buffer_edges_and_delays():
    edges = (6e-12, 10e-12, 14e-12, 18e-12)
    buffer = {"rise_delay": 27e-12, "fall_delay": 30e-12, "rise_edge": 8.5e-12, "fall_edge": 8.1e-12}
    source = offset.clock_source(buffer, [trial(edge) for edge in edges], edges)
    assert source["edge"] == pytest.approx(12e-12, rel=1e-9)
    assert source["delay"] == pytest.approx(27e-12 - 2.12e-12, rel=1e-9)
    assert source["high"] == pytest.approx(offset.PERIOD / 2 + (30e-12 - 2.62e-12) - (27e-12 - 2.12e-12), rel=1e-9)
    assert source["rise_delay"] == 27e-12 and source["fall_delay"] == 30e-12


@pytest.mark.parametrize("edge", [3e-12, 12e-12])
def test_clock_source_for_a_buffer_edge_outside_the_trials_fails(edge):
    edges = (6e-12, 10e-12, 14e-12, 18e-12)
    buffer = {"rise_delay": 27e-12, "fall_delay": 30e-12, "rise_edge": edge, "fall_edge": edge}
    with pytest.raises(offset.OffsetError):
        offset.clock_source(buffer, [trial(edge) for edge in edges], edges)


def test_clock_source_of_trials_that_do_not_grow_or_are_missing_fails():
    edges = (6e-12, 10e-12)
    buffer = {"rise_delay": 27e-12, "fall_delay": 30e-12, "rise_edge": 5e-12, "fall_edge": 5e-12}
    with pytest.raises(offset.OffsetError):
        offset.clock_source(buffer, [trial(10e-12), trial(6e-12)], edges)
    with pytest.raises(offset.OffsetError):
        offset.clock_source(buffer, [trial(6e-12)], edges)


@pytest.mark.parametrize("shift", [0.3e-12, -0.3e-12])
def test_clock_error_is_the_largest_crossing_difference(shift):
    source = {"rise_delay": 27e-12, "fall_delay": 30e-12}
    wave = clock_wave(CLOCK_TIMES, 27e-12, 30e-12 + shift, 10e-12)
    assert offset.clock_error(CLOCK_TIMES, wave, VDD, source, offset.CLOCK_CYCLES) == pytest.approx(
        abs(shift), abs=0.05e-12)
