import numpy as np
import pytest

from rocpet import handoff
from rocpet.handoff import HandoffError

PS = 1e-12
UI = 62.5 * PS


def nrz(bits, unit, start, vdd=0.7, edge=10 * PS, step=0.5 * PS, tail=0.0):
    """Bit stream with linear edges centred on the bit boundaries."""
    time = np.arange(0.0, start + len(bits) * unit + tail, step)
    levels = np.concatenate([[bits[0]], bits])
    wave = np.zeros_like(time)
    for i, t in enumerate(time):
        k = int(np.floor((t - start) / unit)) if t >= start else -1
        k = min(max(k, -1), len(bits) - 1)
        into = t - (start + k * unit) if k >= 0 else unit
        now, before = levels[k + 1], levels[k] if k >= 0 else levels[0]
        frac = np.clip(into / edge + 0.5, 0.0, 1.0) if into < edge / 2 else 1.0
        wave[i] = vdd * (before + (now - before) * frac)
    return time, wave


# WAVEFORMS
def test_crossings_of_a_ramp():
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    wave = np.array([0.0, 0.7, 0.7, 0.0])
    assert handoff.crossings(time, wave, 0.35, 1) == pytest.approx([5 * PS])
    assert handoff.crossings(time, wave, 0.35, -1) == pytest.approx([25 * PS])
    assert handoff.crossings(time, wave, 0.35, 0) == pytest.approx([5 * PS, 25 * PS])
    assert handoff.crossings(time, wave, 0.175, 1) == pytest.approx([2.5 * PS])


def test_crossings_reject_bad_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(HandoffError):
        handoff.crossings(time, np.array([0.0, 1.0]), 0.5, 1)
    with pytest.raises(HandoffError):
        handoff.crossings(time, np.array([0.0, np.nan, 1.0]), 0.5, 1)
    with pytest.raises(HandoffError):
        handoff.crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5, 1)
    with pytest.raises(HandoffError):
        handoff.crossings(time, np.array([0.0, 1.0, 0.0]), 0.5, 2)


def test_edges_before_and_after():
    edges = np.array([10.0, 20.0, 30.0, 40.0])
    assert handoff.edge_after(edges, 20.0) == 30.0
    assert handoff.edge_before(edges, 30.0) == 20.0
    assert handoff.edge_after(edges[::-1], 20.0) == 30.0
    assert handoff.edge_before(edges[::-1], 30.0) == 20.0
    with pytest.raises(HandoffError):
        handoff.edge_after(edges, 40.0)
    with pytest.raises(HandoffError):
        handoff.edge_before(edges, 10.0)


def test_sample_and_stable():
    time = np.array([0.0, 10.0, 20.0, 30.0]) * PS
    wave = np.array([0.0, 0.0, 0.7, 0.7])
    assert list(handoff.sample(time, wave, [5 * PS, 25 * PS], 0.35)) == [0, 1]
    assert handoff.stable(time, wave, 25 * PS, 4 * PS, 0.35)
    assert not handoff.stable(time, wave, 15 * PS, 4 * PS, 0.35)
    with pytest.raises(HandoffError):
        handoff.sample(time, wave, [40 * PS], 0.35)
    with pytest.raises(HandoffError):
        handoff.stable(time, wave, 28 * PS, 4 * PS, 0.35)


# BIT STREAMS
def test_half_word_order():
    assert handoff.half_word_bits(0x01) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert handoff.half_word_bits(0x80) == [0, 0, 0, 0, 0, 0, 0, 1]
    with pytest.raises(HandoffError):
        handoff.half_word_bits(0x100)


def test_grid_phase():
    edges = 12 * PS + UI * np.array([1, 2, 5, 9]) + np.array([0.3, -0.2, 0.1, -0.1]) * PS
    assert handoff.grid_phase(edges, UI) == pytest.approx(12 * PS, abs=0.2 * PS)
    # a phase next to the wrap of the grid must not average to its middle
    wrap = UI * np.array([1, 2, 3, 4]) + np.array([0.5, -0.5, 0.5, -0.5]) * PS
    phase = handoff.grid_phase(wrap, UI)
    assert min(phase, UI - phase) < 0.1 * PS
    with pytest.raises(HandoffError):
        handoff.grid_phase(np.array([0.0, 31.0, 10.0, 50.0]) * PS, UI)
    with pytest.raises(HandoffError):
        handoff.grid_phase(np.array([1.0]) * PS, UI)


def test_align_finds_the_shift_in_either_order():
    sent = [1, 0, 0, 1, 1, 0, 1, 0]
    received = [0, 0, 0] + sent + [1, 1]
    received[5] ^= 1
    assert handoff.align(sent, received, range(0, 5)) == (3, 1)
    assert handoff.align(sent, received, range(4, -1, -1)) == (3, 1)
    with pytest.raises(HandoffError):
        handoff.align(sent, received, range(0, 7))
    with pytest.raises(HandoffError):
        handoff.align([], received, range(0, 2))


def test_around_captures_picks_the_worst_in_either_order():
    captures = np.array([100.0, 200.0]) * PS
    changes = np.array([60.0, 180.0, 150.0, 240.0, 70.0]) * PS
    latest, earliest = handoff.around_captures(changes, captures, 60 * PS, 60 * PS)
    assert latest == pytest.approx(-20 * PS)
    assert earliest == pytest.approx(40 * PS)
    latest, earliest = handoff.around_captures(changes[::-1], captures[::-1], 60 * PS, 60 * PS)
    assert latest == pytest.approx(-20 * PS)
    assert earliest == pytest.approx(40 * PS)
    with pytest.raises(HandoffError):
        handoff.around_captures(np.array([500.0]) * PS, captures, 60 * PS, 60 * PS)


def test_delays_after_the_last_edge():
    edges = np.array([0.0, 125.0, 250.0]) * PS
    changes = np.array([170.0, 40.0, 240.0]) * PS
    assert handoff.delays_after(changes, edges, 100 * PS) == pytest.approx(np.array([40.0, 45.0]) * PS)
    assert handoff.delays_after(changes[::-1], edges[::-1], 100 * PS) == pytest.approx(np.array([40.0, 45.0]) * PS)
    with pytest.raises(HandoffError):
        handoff.delays_after(np.array([-5.0]) * PS, edges, 100 * PS)


def test_launched_words_are_the_levels_of_hw_next():
    time = np.arange(0.0, 400.0, 1.0) * PS
    edges = np.array([100.0, 300.0]) * PS
    d_waves = []
    for bit in range(8):
        first, second = (0x0F >> bit) & 1, (0xA1 >> bit) & 1
        d_waves.append(np.where(time < 200 * PS, first, second) * 0.7)
    assert handoff.launched_words(time, edges, d_waves, 0.35, 20 * PS) == [0x0F, 0xA1]
    assert handoff.launched_words(time, edges[::-1], d_waves, 0.35, 20 * PS) == [0xA1, 0x0F]
    with pytest.raises(HandoffError, match="hw_next1 moves"):
        handoff.launched_words(time, np.array([150.0]) * PS, d_waves, 0.35, 60 * PS)
    with pytest.raises(HandoffError):
        handoff.launched_words(time, np.array([195.0]) * PS, d_waves, 0.35, 20 * PS)
    with pytest.raises(HandoffError):
        handoff.launched_words(time, edges, d_waves[:7], 0.35, 20 * PS)


def test_check_pattern_from_the_first_settled_edge():
    handoff.check_pattern([0x96, 0x96, 0x69, 0x96, 0x96], 1, [0x96, 0x96, 0x69])
    handoff.check_pattern([0x69, 0x96, 0x69], 0, [0x00, 0x69, 0x96])
    with pytest.raises(HandoffError, match="0x69, 0x96"):
        handoff.check_pattern([0x96, 0x96, 0x69], 0, [0x00, 0x69, 0x96])
    with pytest.raises(HandoffError):
        handoff.check_pattern([0x96, 0x96, 0x96, 0x96], 1, [0x96, 0x69, 0x96])
    with pytest.raises(HandoffError):
        handoff.check_pattern([0x00, 0x69], 1, [0x00, 0x69, 0x96])


def test_serial_check_counts_errors_and_delay():
    words = [0x00, 0x01, 0x70, 0x0F]
    edges = np.array([0.0, 500.0, 1000.0, 1500.0]) * PS
    delay = 700 * PS
    bits = [b for word in words for b in handoff.half_word_bits(word)]
    time, wave = nrz(bits, UI, edges[0] + delay, tail=900 * PS)
    errors, count, measured = handoff.serial_check(time, wave, edges, words, UI, list(range(8)), 0.35, 1.2e-9)
    assert (errors, count) == (0, 24)
    assert measured == pytest.approx(delay, rel=1e-3)

    flipped = bits.copy()
    flipped[20] ^= 1
    time, wave = nrz(flipped, UI, edges[0] + delay, tail=900 * PS)
    errors, _, measured = handoff.serial_check(time, wave, edges, words, UI, list(range(8)), 0.35, 1.2e-9)
    assert (errors, measured) == (1, None)

    # hw7 first instead of hw0 first
    swapped = [b for word in words for b in handoff.half_word_bits(word)[::-1]]
    time, wave = nrz(swapped, UI, edges[0] + delay, tail=900 * PS)
    errors, _, measured = handoff.serial_check(time, wave, edges, words, UI, list(range(8)), 0.35, 1.2e-9)
    assert errors >= 4 and measured is None

    with pytest.raises(HandoffError):
        handoff.serial_check(time, wave, edges, words, UI, list(range(8)), 0.35, 5e-9)


def test_serial_check_leaves_out_fill_words_and_the_first_compared_delay():
    words = [0x00, 0x5A, 0x01, 0x70, 0x0F]
    edges = np.array([0.0, 380.0, 990.0, 1500.0, 2000.0]) * PS
    line = [0xFF, 0x25, 0x01, 0x70, 0x0F]   # the two fill words arrive wrong
    bits = [b for word in line for b in handoff.half_word_bits(word)]
    time, wave = nrz(bits, UI, 700 * PS, tail=900 * PS)
    errors, count, measured = handoff.serial_check(time, wave, edges, words, UI, list(range(8)), 0.35,
                                                   1.2e-9, first=2)
    assert (errors, count) == (0, 24)
    # the first compared word starts with a change 710 ps after its edge, word 4 700 ps after its own
    assert measured == pytest.approx(700 * PS, rel=1e-3)
    errors, _, measured = handoff.serial_check(time, wave, edges, words, UI, list(range(8)), 0.35, 1.2e-9, first=1)
    assert errors > 0 and measured is None


def test_serial_check_drops_a_last_word_whose_bits_end_past_the_run():
    words = [0x00, 0x01, 0x70, 0x0F, 0x81]
    edges = np.array([0.0, 500.0, 1000.0, 1500.0, 2000.0]) * PS
    bits = [b for word in words for b in handoff.half_word_bits(word)]
    # the run ends 150 ps before the last bit of word 4 has finished at the pad
    time, wave = nrz(bits, UI, 700 * PS, tail=-150 * PS)
    errors, count, _ = handoff.serial_check(time, wave, edges, words, UI, list(range(8)), 0.35, 0.75e-9)
    assert (errors, count) == (0, 24)


@pytest.mark.parametrize("first, words", [(4, [0x00, 0x01, 0x70, 0x0F]), (-1, [0x00, 0x01, 0x70, 0x0F]),
                                          (1, [0x00, 0x01, 0x70])])
def test_serial_check_of_a_garbled_start_or_word_list_fails(first, words):
    edges = np.array([0.0, 500.0, 1000.0, 1500.0]) * PS
    bits = [b for word in [0x00, 0x01, 0x70, 0x0F] for b in handoff.half_word_bits(word)]
    time, wave = nrz(bits, UI, 700 * PS, tail=900 * PS)
    with pytest.raises(HandoffError):
        handoff.serial_check(time, wave, edges, words, UI, list(range(8)), 0.35, 1.2e-9, first=first)


def test_serial_check_reports_the_worst_delay_in_either_order():
    words = [0x00, 0x01, 0x81, 0x01, 0x81]
    bits = [b for word in words for b in handoff.half_word_bits(word)]
    time, wave = nrz(bits, UI, 700 * PS, tail=900 * PS)
    for edges in ([0.0, 500.0, 997.0, 1500.0, 2000.0], [0.0, 500.0, 1000.0, 1500.0, 1997.0]):
        _, _, measured = handoff.serial_check(time, wave, np.array(edges) * PS, words, UI,
                                              list(range(8)), 0.35, 1.2e-9)
        assert measured == pytest.approx(703 * PS, rel=1e-3)


# CLOCK START
@pytest.mark.parametrize("edges, first", [
    ([96.7, 388.2, 889.1, 1389.0, 1889.1], 2),    # first period cut short by the power-up
    ([90.3, 610.3, 1110.6, 1610.6, 2110.6], 1),   # dividers start in the other state
    ([96.3, 439.3, 884.9, 1384.5, 1885.0], 2),    # a short second period while they settle
])
def test_settled_start_of_known_power_ups(edges, first):
    assert handoff.settled_start(np.array(edges) * PS, 500 * PS, 15 * PS) == first


def test_settled_start_with_a_period_still_settling_fails():
    edges = np.array([96.3, 439.3, 884.9, 1330.0, 1830.0]) * PS
    with pytest.raises(HandoffError):
        handoff.settled_start(edges, 500 * PS, 15 * PS)
    # the same edges on a clock twice as fast are not settled either
    with pytest.raises(HandoffError):
        handoff.settled_start(edges, 250 * PS, 15 * PS)


@pytest.mark.parametrize("edges", [[96.3], [], [889.1, 388.2, 96.7, 1389.0], [96.7, float("nan"), 889.1],
                                   [96.7, 300.0, 400.0]])
def test_settled_start_of_garbled_or_short_edges_fails(edges):
    with pytest.raises(HandoffError):
        handoff.settled_start(np.array(edges) * PS, 500 * PS, 15 * PS)


# SWEEPS
def test_setup_limit_in_either_order():
    offsets = np.array([-40.0, -30.0, -20.0, -10.0, 0.0]) * PS
    caught = np.array([True, True, True, False, False])
    assert handoff.setup_limit(offsets, caught) == pytest.approx((-20 * PS, -10 * PS))
    assert handoff.setup_limit(offsets[::-1], caught[::-1]) == pytest.approx((-20 * PS, -10 * PS))
    with pytest.raises(HandoffError):
        handoff.setup_limit(offsets, np.ones(5, dtype=bool))
    with pytest.raises(HandoffError):
        handoff.setup_limit(offsets, np.zeros(5, dtype=bool))
    with pytest.raises(HandoffError):
        handoff.setup_limit(offsets, np.array([1, 1, 1, 0, 0]))


def test_hold_limit_in_either_order():
    offsets = np.array([-40.0, -30.0, -20.0, -10.0, 0.0]) * PS
    kept = np.array([False, False, False, True, True])
    assert handoff.hold_limit(offsets, kept) == pytest.approx((-10 * PS, -20 * PS))
    assert handoff.hold_limit(offsets[::-1], kept[::-1]) == pytest.approx((-10 * PS, -20 * PS))
    # a corrupted point above a kept one moves the limit up
    patchy = np.array([False, True, False, True, True])
    assert handoff.hold_limit(offsets, patchy) == pytest.approx((-10 * PS, -20 * PS))
    with pytest.raises(HandoffError):
        handoff.hold_limit(offsets, np.ones(5, dtype=bool))
    with pytest.raises(HandoffError):
        handoff.hold_limit(offsets[:1], kept[:1])


# NETLIST
LEVEL = """* level
.subckt top a b
+ out vdd vss
Xone a n1 vdd vss cell
Xtwo n1 b
+ out vdd vss cell2
.ends
"""


def test_cut_level_brings_nets_out_in_order():
    text, ports = handoff.cut_level(LEVEL, "top", {"Xtwo": {"b": "sb", "n1": "sn"}})
    assert ports == ["sb", "sn"]
    assert ".subckt top_cut a b out vdd vss sb sn" in text
    assert "Xtwo sn sb out vdd vss cell2" in text
    assert "Xone a n1 vdd vss cell" in text


def test_cut_level_rejects_what_it_cannot_find():
    with pytest.raises(HandoffError):
        handoff.cut_level(LEVEL, "top", {"Xthree": {"a": "sa"}})
    with pytest.raises(HandoffError):
        handoff.cut_level(LEVEL, "top", {"Xone": {"n9": "sa"}})
    with pytest.raises(HandoffError):
        handoff.cut_level(LEVEL, "other", {"Xone": {"a": "sa"}})
    with pytest.raises(HandoffError):
        handoff.cut_level(LEVEL, "top", {"Xone": {"n1": "b"}})


# BENCH SOURCES
PERIOD = 125 * PS
FIRST = 155 * PS


def clock_wave(rise_delay, fall_delay, edge, vdd=0.7, cycles=8, step=0.1 * PS):
    """Clock with linear EDGE-long ramps, rising RISE_DELAY after FIRST + k PERIOD and falling FALL_DELAY after each half period."""
    changes = sorted([(FIRST + k * PERIOD + rise_delay, 1.0) for k in range(cycles)]
                     + [(FIRST + (k + 0.5) * PERIOD + fall_delay, 0.0) for k in range(cycles)])
    points = [(0.0, 0.0)]
    for instant, level in changes:
        points += [(instant - edge / 2, points[-1][1]), (instant + edge / 2, level)]
    time = np.arange(0.0, FIRST + cycles * PERIOD, step)
    return time, vdd * np.interp(time, *zip(*points))


@pytest.mark.parametrize("rise_delay, fall_delay", [(20 * PS, 31 * PS), (31 * PS, 20 * PS), (90 * PS, 80 * PS)])
def test_clock_timing_of_known_delays_and_edge(rise_delay, fall_delay):
    time, wave = clock_wave(rise_delay, fall_delay, 10 * PS)
    timing = handoff.clock_timing(time, wave, 0.35, 0.0, 0.7, FIRST, PERIOD, 2, 3)
    assert timing["rise_delay"] == pytest.approx(rise_delay, abs=0.01 * PS)
    assert timing["fall_delay"] == pytest.approx(fall_delay, abs=0.01 * PS)
    assert timing["edge"] == pytest.approx(6 * PS, abs=0.05 * PS)


def test_clock_timing_of_a_run_too_short_or_a_dead_clock_fails():
    time, wave = clock_wave(20 * PS, 20 * PS, 10 * PS, cycles=4)
    with pytest.raises(HandoffError, match="ends before"):
        handoff.clock_timing(time, wave, 0.35, 0.0, 0.7, FIRST, PERIOD, 2, 3)
    time, wave = clock_wave(20 * PS, 20 * PS, 10 * PS)
    with pytest.raises(HandoffError, match="no rise"):
        handoff.clock_timing(time, np.zeros_like(wave), 0.35, 0.0, 0.7, FIRST, PERIOD, 2, 3)
    wave[100] = np.nan
    with pytest.raises(HandoffError):
        handoff.clock_timing(time, wave, 0.35, 0.0, 0.7, FIRST, PERIOD, 2, 3)


def trial(knob, rise_per_knob=0.5, fall_per_knob=0.25, key="edge", slope=0.6):
    return {"rise_delay": 5 * PS + rise_per_knob * knob, "fall_delay": 7 * PS + fall_per_knob * knob, key: slope * knob}


def test_fit_source_finds_the_knob_and_the_delays_to_add():
    knobs = np.array([4, 8, 12, 16]) * PS
    kit = {"rise_delay": 30 * PS, "fall_delay": 40 * PS, "edge": 6 * PS}
    fit = handoff.fit_source(kit, [trial(knob) for knob in knobs], knobs, "edge")
    assert fit["knob"] == pytest.approx(10 * PS)
    assert fit["rise_delay"] == pytest.approx(30 * PS - 10 * PS)
    assert fit["fall_delay"] == pytest.approx(40 * PS - 9.5 * PS)


def test_fit_source_on_a_key_that_falls_with_the_knob():
    ohms = np.array([20.0, 40.0, 80.0, 160.0])
    trials = [{"rise_delay": 1e-13 * r, "fall_delay": 2e-13 * r, "swing": 10.0 / r} for r in ohms]
    kit = {"rise_delay": 30 * PS, "fall_delay": 30 * PS, "swing": 0.1875}
    fit = handoff.fit_source(kit, trials, ohms, "swing")
    assert fit["knob"] == pytest.approx(60.0)
    assert fit["rise_delay"] == pytest.approx(30 * PS - 6 * PS)
    assert fit["fall_delay"] == pytest.approx(30 * PS - 12 * PS)


def test_fit_source_refuses_a_kit_outside_the_trials_or_a_bad_set():
    knobs = np.array([4, 8, 12, 16]) * PS
    trials = [trial(knob) for knob in knobs]
    with pytest.raises(HandoffError, match="outside"):
        handoff.fit_source({"rise_delay": 0.0, "fall_delay": 0.0, "edge": 20 * PS}, trials, knobs, "edge")
    kit = {"rise_delay": 0.0, "fall_delay": 0.0, "edge": 6 * PS}
    with pytest.raises(HandoffError, match="steadily"):
        handoff.fit_source(kit, [trials[0], trials[2], trials[1], trials[3]], knobs, "edge")
    with pytest.raises(HandoffError, match="trial sources"):
        handoff.fit_source(kit, trials[:3], knobs, "edge")
    with pytest.raises(HandoffError, match="trial sources"):
        handoff.fit_source(kit, trials, knobs[::-1], "edge")
