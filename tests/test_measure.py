import itertools
import math
import subprocess

import numpy as np
import pytest

from rocpet import measure
from rocpet.measure import MeasureError
from rocpet.spice import check_log, read_raw

UI = 62.5e-12
VDD = 0.7
VREF = VDD / 2


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


def nrz(levels, edge=0.2, delays=None):
    """Linear-edge NRZ whose bit n holds levels[n] and starts at n UI. Each edge starts at its
    bit boundary plus delays[n] UI and lasts edge UI."""
    delays = delays or {}
    times = [0.0]
    values = [levels[0]]
    for n in range(1, len(levels)):
        start = (n + delays.get(n, 0.0)) * UI
        times += [start, start + edge * UI]
        values += [levels[n - 1], levels[n]]
    times.append(len(levels) * UI)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def prbs_eye(delays=None, low=None, high=None):
    bits = measure.prbs7(127)
    levels = [VDD * b for b in bits]
    for n, level in {**(low or {}), **(high or {})}.items():
        levels[n] = level
    t, v = nrz(levels, delays=delays)
    return measure.eye(t, v, VREF, UI, 0.0, bits)


def transition(bits, kind):
    """First index n where bits go 0 -> 1 ('rise') or 1 -> 0 ('fall') between n-1 and n."""
    want = (0, 1) if kind == "rise" else (1, 0)
    return next(n for n in range(1, len(bits)) if (bits[n - 1], bits[n]) == want)


# PRBS7

def recurrence(seed_bits, count):
    bits = list(seed_bits)
    for n in range(7, 7 + count):
        bits.append(bits[n - 7] ^ bits[n - 6])
    return bits[7:]


def test_prbs7_first_bits_from_all_ones():
    expected = "000000100000110000101000111100100010110011"
    assert "".join(map(str, measure.prbs7(len(expected)))) == expected
    assert measure.prbs7(300) == recurrence([1] * 7, 300)


def test_prbs7_seed_is_oldest_bit_first():
    assert measure.prbs7(21, seed=0x01) == recurrence([0, 0, 0, 0, 0, 0, 1], 21)
    assert measure.prbs7(21, seed=0x40) == recurrence([1, 0, 0, 0, 0, 0, 0], 21)
    assert measure.prbs7(21, seed=0x01) != measure.prbs7(21, seed=0x40)


def test_prbs7_period_weight_and_runs():
    bits = measure.prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert len(set(bits[:127])) == 2    # 127 is prime, so the period is 127 or 1
    assert sum(bits[:127]) == 64

    runs = [(bit, len(list(group))) for bit, group in itertools.groupby(bits)]
    assert max(length for _, length in runs) == 7
    assert (1, 7) in runs and (0, 7) not in runs


@pytest.mark.parametrize("count, seed", [(-1, 0x7F), (10, 0), (10, 0x80), (2.5, 0x7F), (10, None)])
def test_prbs7_rejects_bad_arguments(count, seed):
    with pytest.raises(MeasureError):
        measure.prbs7(count, seed)


# CROSSINGS

TRIANGLE_T = [0.0, 1.0, 2.0, 3.0, 4.0]
TRIANGLE_V = [0.0, 1.0, 0.0, 1.0, 0.0]


def test_crossings_by_direction():
    assert np.allclose(measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.25, +1), [0.25, 2.25])
    assert np.allclose(measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.25, -1), [1.75, 3.75])
    assert np.allclose(measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.25), [0.25, 1.75, 2.25, 3.75])
    assert np.allclose(measure.crossings(TRIANGLE_T, TRIANGLE_V, 0.75, +1), [0.75, 2.75])


def test_crossings_none_when_level_is_never_reached():
    assert measure.crossings(TRIANGLE_T, TRIANGLE_V, 2.0).size == 0


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, math.nan, 2.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 0.0]),
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    (None, [0.0, 1.0]),
    (["a", "b"], [0.0, 1.0]),
])
def test_crossings_rejects_garbled_traces(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.5)


@pytest.mark.parametrize("level, direction", [(math.nan, 0), (None, 0), (0.5, 2), (0.5, True)])
def test_crossings_rejects_bad_level_or_direction(level, direction):
    with pytest.raises(MeasureError):
        measure.crossings(TRIANGLE_T, TRIANGLE_V, level, direction)


# FIRST EDGE

def test_first_edge_after_each_direction():
    assert measure.first_edge_after(TRIANGLE_T, TRIANGLE_V, 0.5, 0.6, +1) == near(2.5)
    assert measure.first_edge_after(TRIANGLE_T, TRIANGLE_V, 0.5, 0.6, -1) == near(1.5)
    assert measure.first_edge_after(TRIANGLE_T, TRIANGLE_V, 0.5, 1.6, 0) == near(2.5)


def test_first_edge_after_is_strictly_later():
    assert measure.first_edge_after(TRIANGLE_T, TRIANGLE_V, 0.5, 0.5, +1) == near(2.5)


def test_first_edge_after_raises_without_an_edge():
    with pytest.raises(MeasureError):
        measure.first_edge_after(TRIANGLE_T, TRIANGLE_V, 0.5, 3.6, -1)
    with pytest.raises(MeasureError):
        measure.first_edge_after(TRIANGLE_T, TRIANGLE_V, 0.5, math.nan, +1)


# SAMPLE

def test_sample_rising_and_falling_ramps():
    assert list(measure.sample([0.0, 1.0], [0.0, 1.0], [0.2, 0.6, 1.0], 0.5)) == [0, 1, 1]
    assert list(measure.sample([0.0, 1.0], [1.0, 0.0], [0.2, 0.6, 1.0], 0.5)) == [1, 0, 0]


def test_sample_at_threshold_is_zero():
    assert list(measure.sample([0.0, 1.0], [0.0, 1.0], [0.5], 0.5)) == [0]


@pytest.mark.parametrize("times", [[-0.1], [0.5, 1.1], [], [math.nan], None])
def test_sample_rejects_times_outside_or_garbled(times):
    with pytest.raises(MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], times, 0.5)


# ALIGNMENT

def test_align_finds_shift_and_counts_errors():
    sent = measure.prbs7(300)
    received = sent[5:205]
    received[10] ^= 1
    received[50] ^= 1
    assert measure.align(sent, received, 40) == (5, 2, 200)


def test_align_compares_only_the_overlap():
    sent = measure.prbs7(200)
    received = measure.prbs7(220)[20:]
    assert measure.align(sent, received, 30) == (20, 0, 180)


def candidates(first_errors, second_errors):
    rng = np.random.default_rng(7)
    received = rng.integers(0, 2, 40)
    sent = rng.integers(0, 2, 200)
    for shift, errors in ((5, first_errors), (60, second_errors)):
        copy = received.copy()
        copy[:errors] ^= 1
        sent[shift:shift + 40] = copy
    return sent, received


def test_align_picks_better_candidate_in_either_order():
    assert measure.align(*candidates(1, 6), 100) == (5, 1, 40)
    assert measure.align(*candidates(6, 1), 100) == (60, 1, 40)


def test_align_raises_on_near_tie():
    with pytest.raises(MeasureError, match="ambiguous"):
        measure.align(*candidates(3, 4), 100)
    with pytest.raises(MeasureError, match="ambiguous"):
        measure.align(*candidates(4, 3), 100)


@pytest.mark.parametrize("received", [
    np.random.default_rng(3).integers(0, 2, 200),
    [1] * 200,
    [0] * 200,
    [1 - b for b in measure.prbs7(300)[5:205]],
])
def test_align_raises_on_random_constant_or_inverted_stream(received):
    with pytest.raises(MeasureError, match="ambiguous"):
        measure.align(measure.prbs7(300), received, 60)


@pytest.mark.parametrize("sent, received, max_shift", [
    (measure.prbs7(100), [0, 1, 2] * 20, 10),
    (measure.prbs7(100), [0, 1, math.nan] * 20, 10),
    (measure.prbs7(100), [], 10),
    (None, measure.prbs7(50), 10),
    (measure.prbs7(100), measure.prbs7(50), -1),
    (measure.prbs7(100), measure.prbs7(50), 2.0),
    (measure.prbs7(100), measure.prbs7(50), 90),
])
def test_align_rejects_garbled_input(sent, received, max_shift):
    with pytest.raises(MeasureError):
        measure.align(sent, received, max_shift)


# EYE

def test_eye_of_ideal_prbs7():
    result = prbs_eye()
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-9)
    assert result["height_v"] == pytest.approx(VDD, abs=1e-9)
    assert result["left_s"] == near(0.1 * UI)
    assert result["right_s"] == near(1.1 * UI)
    assert result["center_s"] == pytest.approx(0.6 * UI, abs=0.01 * UI)


def test_eye_with_one_late_edge():
    bits = measure.prbs7(127)
    result = prbs_eye(delays={transition(bits, "rise"): 0.1})
    assert result["width_ui"] == pytest.approx(0.9, abs=1e-9)
    assert result["left_s"] == near(0.2 * UI)
    assert result["right_s"] == near(1.1 * UI)
    assert result["height_v"] == pytest.approx(VDD, abs=1e-9)
    assert result["center_s"] == pytest.approx(0.65 * UI, abs=0.01 * UI)


def test_eye_with_one_early_edge():
    bits = measure.prbs7(127)
    result = prbs_eye(delays={transition(bits, "fall"): -0.1})
    assert result["width_ui"] == pytest.approx(0.9, abs=1e-9)
    assert result["left_s"] == near(0.1 * UI)
    assert result["right_s"] == near(1.0 * UI)
    assert result["center_s"] == pytest.approx(0.55 * UI, abs=0.01 * UI)


@pytest.mark.parametrize("delay, left, right", [(0.35, 0.45, 1.1), (-0.35, 0.1, 0.75)])
def test_eye_takes_the_wider_gap_in_either_order(delay, left, right):
    bits = measure.prbs7(127)
    rising = {n: delay for n in range(1, 127) if (bits[n - 1], bits[n]) == (0, 1)}
    result = prbs_eye(delays=rising)
    assert result["width_ui"] == pytest.approx(0.65, abs=1e-9)
    assert result["left_s"] == near(left * UI)
    assert result["right_s"] == near(right * UI)


@pytest.mark.xfail(strict=True, reason="0.8 UI is the settled top of the eye; the crossing-free "
                                       "opening at vref of ideal linear edges is a full UI")
def test_eye_width_of_ideal_prbs7_as_settled_top():
    assert prbs_eye()["width_ui"] == pytest.approx(0.8, abs=0.01)


@pytest.mark.xfail(strict=True, reason="0.7 UI is the settled top of the eye; the crossing-free "
                                       "opening at vref with one edge 0.1 UI late is 0.9 UI")
def test_eye_width_with_late_edge_as_settled_top():
    bits = measure.prbs7(127)
    result = prbs_eye(delays={transition(bits, "rise"): 0.1})
    assert result["width_ui"] == pytest.approx(0.7, abs=0.01)


@pytest.mark.xfail(strict=True, reason="0.45 V is the gap between the lowest one and the highest "
                                       "zero; vref lies 0.2 V above that zero, so the height is 0.4 V")
def test_eye_height_takes_worst_one_and_worst_zero_in_either_order():
    # Isolated bits, so the weak levels hold over the whole settled part of the UI.
    bits = measure.prbs7(127)
    ones = [n for n in range(1, 126) if bits[n - 1:n + 2] == [0, 1, 0]]
    zeros = [n for n in range(1, 126) if bits[n - 1:n + 2] == [1, 0, 1]]
    low_one_first = prbs_eye(low={ones[0]: 0.6}, high={zeros[-1]: 0.15})
    high_zero_first = prbs_eye(low={ones[-1]: 0.6}, high={zeros[0]: 0.15})
    assert ones[0] < zeros[-1] and zeros[0] < ones[-1]
    assert low_one_first["height_v"] == pytest.approx(0.45, abs=1e-9)
    assert high_zero_first["height_v"] == pytest.approx(0.45, abs=1e-9)


def isolated(bits, value):
    return [n for n in range(1, len(bits) - 1) if bits[n - 1:n + 2] == [1 - value, value, 1 - value]]


@pytest.mark.parametrize("one, zero", [(0.3, -0.1), (0.1, -0.3)])
def test_eye_height_of_an_offset_eye_is_twice_the_smaller_side(one, zero):
    # Linear edges of 0.2 UI cross vref a quarter of the way in one direction and three
    # quarters of the way in the other, so the opening is 0.9 UI wide.
    bits = measure.prbs7(127)
    t, v = nrz([VREF + (one if b else zero) for b in bits])
    result = measure.eye(t, v, VREF, UI, 0.0, bits)
    assert result["height_v"] == near(0.2)
    assert result["opening_above_v"] == near(one)
    assert result["opening_below_v"] == near(-zero)
    assert result["width_ui"] == near(0.9)
    assert result["missing_crossings"] == 0


def test_eye_height_takes_the_smaller_opening_at_weak_bits_in_either_order():
    bits = measure.prbs7(127)
    ones, zeros = isolated(bits, 1), isolated(bits, 0)
    above_smaller = prbs_eye(low={ones[0]: 0.55}, high={zeros[-1]: 0.1})
    below_smaller = prbs_eye(low={ones[-1]: 0.6}, high={zeros[0]: 0.15})
    assert above_smaller["height_v"] == near(0.4)
    assert below_smaller["height_v"] == near(0.4)
    assert above_smaller["opening_above_v"] == near(0.2)
    assert below_smaller["opening_below_v"] == near(0.2)


def one_wrong_bit_eye(value, level):
    """PRBS7 at +-175 mV about vref with one isolated bit of VALUE held at vref + LEVEL."""
    bits = measure.prbs7(127)
    levels = [VREF + (0.175 if b else -0.175) for b in bits]
    levels[isolated(bits, value)[0]] = VREF + level
    t, v = nrz(levels)
    return measure.eye(t, v, VREF, UI, 0.0, bits)


@pytest.mark.parametrize("value, level", [(1, -0.02), (0, 0.02)])
def test_eye_height_is_zero_when_vref_lies_outside_the_gap(value, level):
    # The gap between the lowest one and the highest zero is 155 mV, but vref is not inside it.
    assert one_wrong_bit_eye(value, level)["height_v"] == 0.0


@pytest.mark.parametrize("value, level", [(1, -0.02), (0, 0.02)])
def test_eye_width_is_zero_when_a_boundary_has_no_crossing(value, level):
    result = one_wrong_bit_eye(value, level)
    assert result["width_ui"] == 0.0
    assert result["missing_crossings"] == 2
    left, right = measure.margins(result, 0.6 * UI, UI)
    assert min(left, right) <= 0.0


def test_eye_width_is_zero_when_an_edge_crosses_a_bit_late():
    # The first one of a run stops short of vref, so its edge crosses at the boundary
    # between two ones, which belongs to no transition.
    bits = measure.prbs7(127)
    n = next(n for n in range(20, 125) if bits[n - 1:n + 2] == [0, 1, 1])
    levels = [VDD * b for b in bits]
    levels[n] = VREF - 0.05
    t, v = nrz(levels)
    result = measure.eye(t, v, VREF, UI, 0.0, bits)
    assert result["width_ui"] == 0.0
    assert result["missing_crossings"] == 1


def test_eye_centre_follows_a_sagging_one():
    # One 1 sags from full level at mid-UI to 0.5 V at its end, so the flat best
    # height spans 0.2 to 0.5 UI and the centre moves early to 0.35 UI.
    bits = measure.prbs7(127)
    t, v = nrz([VDD * b for b in bits])
    n = next(n for n in range(20, 126) if bits[n] == bits[n + 1] == 1)
    v[np.isclose(t, (n + 1) * UI, rtol=0, atol=1e-18)] = 0.5
    t = np.append(t, (n + 0.5) * UI)
    v = np.append(v, VDD)
    order = np.argsort(t)
    result = measure.eye(t[order], v[order], VREF, UI, 0.0, bits)
    assert result["center_s"] == pytest.approx(0.35 * UI, abs=0.01 * UI)
    assert result["height_v"] == pytest.approx(VDD, abs=1e-9)
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-9)


def test_eye_ignores_crossings_between_equal_bits():
    bits = measure.prbs7(127)
    t, v = nrz([VDD * b for b in bits])
    n = next(n for n in range(40, 127) if bits[n - 1] == bits[n] == 1)
    dip_t = np.array([n - 0.02, n, n + 0.02]) * UI
    keep = (t < dip_t[0]) | (t > dip_t[-1])
    t = np.concatenate((t[keep], dip_t))
    v = np.concatenate((v[keep], [VDD, 0.2, VDD]))
    order = np.argsort(t)
    result = measure.eye(t[order], v[order], VREF, UI, 0.0, bits)
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-9)


def test_eye_accepts_vref_waveform():
    bits = measure.prbs7(127)
    t, v = nrz([VDD * b + 0.05 for b in bits])
    result = measure.eye(t, v, np.full(t.size, VREF + 0.05), UI, 0.0, bits)
    assert result["width_ui"] == pytest.approx(1.0, abs=1e-9)
    assert result["height_v"] == pytest.approx(VDD, abs=1e-9)


def test_eye_raises_on_short_or_flat_input():
    bits = measure.prbs7(15)
    t, v = nrz([VDD * b for b in bits])
    with pytest.raises(MeasureError, match="at least 16"):
        measure.eye(t, v, VREF, UI, 0.0, bits)

    t, v = nrz([VDD] * 40)
    with pytest.raises(MeasureError, match="no crossing"):
        measure.eye(t, v, VREF, UI, 0.0, [1] * 40)
    bits = measure.prbs7(40)
    with pytest.raises(MeasureError, match="no crossing"):
        measure.eye(t, v, VREF, UI, 0.0, bits)


@pytest.mark.parametrize("change", [
    {"ui": 0.0}, {"ui": -UI}, {"t_first": math.nan}, {"t_first": 1.0 * UI},
    {"bits": [2] * 127}, {"bits": None}, {"vref": [VREF, VREF]}, {"vref": math.nan},
])
def test_eye_rejects_garbled_arguments(change):
    bits = measure.prbs7(127)
    t, v = nrz([VDD * b for b in bits])
    arguments = {"t": t, "v": v, "vref": VREF, "ui": UI, "t_first": 0.0, "bits": bits}
    arguments.update(change)
    with pytest.raises(MeasureError):
        measure.eye(**arguments)


# MARGINS

def test_margins_inside_the_opening():
    opening = prbs_eye()    # 0.1 to 1.1 UI
    left, right = measure.margins(opening, 0.6 * UI, UI)
    assert (left, right) == near((0.5 * UI, 0.5 * UI))
    left, right = measure.margins(opening, 0.3 * UI, UI)
    assert (left, right) == near((0.2 * UI, 0.8 * UI))
    left, right = measure.margins(opening, 0.05 * UI, UI)
    assert (left, right) == near((0.95 * UI, 0.05 * UI))


def test_margins_follow_a_clock_shifted_both_ways():
    opening = {"left_s": 0.3 * UI, "right_s": 0.9 * UI}
    for shift in (-0.25, -0.1, 0.0, 0.1, 0.25):
        left, right = measure.margins(opening, (0.6 + shift) * UI, UI)
        assert left == near((0.3 + shift) * UI)
        assert right == near((0.3 - shift) * UI)
    assert measure.margins(opening, 0.95 * UI, UI)[1] == near(-0.05 * UI)
    assert measure.margins(opening, 0.25 * UI, UI)[0] == near(-0.05 * UI)


@pytest.mark.parametrize("opening, phase, ui", [
    ({"left_s": 0.3 * UI}, 0.5 * UI, UI),
    (None, 0.5 * UI, UI),
    ({"left_s": 0.3 * UI, "right_s": 0.2 * UI}, 0.5 * UI, UI),
    ({"left_s": 0.0, "right_s": 1.5 * UI}, 0.5 * UI, UI),
    ({"left_s": 0.3 * UI, "right_s": 0.9 * UI}, math.nan, UI),
    ({"left_s": 0.3 * UI, "right_s": 0.9 * UI}, 0.5 * UI, 0.0),
])
def test_margins_reject_garbled_input(opening, phase, ui):
    with pytest.raises(MeasureError):
        measure.margins(opening, phase, ui)


# ENERGY

# A 50 ohm driver sends a 1 at 0.7 V into 100 ohm to 0.7 V and 100 ohm to ground. The pad
# settles at 0.525 V, so the driver's supply gives 3.5 mA and the termination's 1.75 mA.
SPLIT_DRIVER_W = 2.45e-3
SPLIT_TERMINATION_W = 1.225e-3


def test_supply_energy_of_split_termination():
    t = np.array([0.0, 0.3e-9, 1.1e-9, 4.0e-9, 10.0e-9])
    driver = np.full(t.size, -3.5e-3)
    termination = np.full(t.size, -1.75e-3)
    duration = 8e-9
    driver_w = measure.supply_energy(t, driver, VDD, 1e-9, 9e-9) / duration
    termination_w = measure.supply_energy(t, termination, VDD, 1e-9, 9e-9) / duration
    assert driver_w == near(SPLIT_DRIVER_W)
    assert termination_w == near(SPLIT_TERMINATION_W)
    assert driver_w + termination_w == near(3.675e-3)


def test_supply_energy_sign_follows_current_direction():
    t = np.array([0.0, 1e-9])
    assert measure.supply_energy(t, [-1e-3, -1e-3], 1.0, 0.0, 1e-9) == near(1e-12)
    assert measure.supply_energy(t, [1e-3, 1e-3], 1.0, 0.0, 1e-9) == near(-1e-12)


def test_supply_energy_window_between_samples():
    t = np.array([0.0, 1e-9])
    current = np.array([0.0, -2e-3])
    energy = measure.supply_energy(t, current, 1.0, 0.25e-9, 0.75e-9)
    assert energy == near(5e-13)
    energy = measure.supply_energy(t, current, np.array([1.0, 1.0]), 0.25e-9, 0.75e-9)
    assert energy == near(5e-13)


@pytest.mark.parametrize("current, volts, start, stop", [
    ([-1e-3, -1e-3], 0.7, 0.5e-9, 0.5e-9),
    ([-1e-3, -1e-3], 0.7, 0.6e-9, 0.4e-9),
    ([-1e-3, -1e-3], 0.7, -1e-9, 0.5e-9),
    ([-1e-3, -1e-3], 0.7, 0.0, 2e-9),
    ([-1e-3, math.nan], 0.7, 0.0, 1e-9),
    ([-1e-3], 0.7, 0.0, 1e-9),
    ([-1e-3, -1e-3], [0.7, 0.7, 0.7], 0.0, 1e-9),
    ([-1e-3, -1e-3], None, 0.0, 1e-9),
])
def test_supply_energy_rejects_garbled_input(current, volts, start, stop):
    with pytest.raises(MeasureError):
        measure.supply_energy([0.0, 1e-9], current, volts, start, stop)


SPLIT_DECK = """* split termination
vdrv drv 0 0.7
rdrv drv pad 50
vterm term 0 0.7
rtop term pad 100
rbot pad 0 100
.control
tran 10p 1n
write split.raw i(vdrv) i(vterm)
.endc
.end
"""


def test_supply_energy_of_split_termination_in_ngspice(tmp_path):
    # A missing ngspice raises here, and the case fails rather than skips.
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset filetype=binary\n")
    (tmp_path / "split.cir").write_text(SPLIT_DECK)
    result = subprocess.run(["ngspice", "-b", "split.cir"], cwd=tmp_path,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    check_log("split", result.stdout, result.returncode)
    vectors = read_raw(tmp_path / "split.raw")

    t = vectors["time"]
    driver_w = measure.supply_energy(t, vectors["i(vdrv)"], VDD, 0.2e-9, 1e-9) / 0.8e-9
    termination_w = measure.supply_energy(t, vectors["i(vterm)"], VDD, 0.2e-9, 1e-9) / 0.8e-9
    assert driver_w == near(SPLIT_DRIVER_W, rel=1e-6)
    assert termination_w == near(SPLIT_TERMINATION_W, rel=1e-6)
    assert driver_w + termination_w == near(3.675e-3, rel=1e-6)


def test_energy_per_bit():
    assert measure.energy_per_bit(128e-12, 128) == near(1e-12)
    assert measure.energy_per_bit(128e-12, 64) == near(2e-12)


@pytest.mark.parametrize("joules, bits", [(1e-12, 0), (1e-12, -4), (1e-12, 2.5), (math.nan, 8), (None, 8)])
def test_energy_per_bit_rejects_garbled_input(joules, bits):
    with pytest.raises(MeasureError):
        measure.energy_per_bit(joules, bits)


# EYE WINDOW BOUNDS
def test_eye_takes_a_trace_that_ends_a_rounding_error_short_of_the_last_bit():
    bits = measure.prbs7(127)
    t, v = nrz([VDD * b for b in bits])
    t[-1] -= 1e-22
    assert measure.eye(t, v, VREF, UI, 0.0, bits)["width_ui"] == near(1.0)


def test_eye_refuses_a_trace_a_hundredth_of_a_ui_short():
    bits = measure.prbs7(127)
    t, v = nrz([VDD * b for b in bits])
    t[-1] -= 0.01 * UI
    with pytest.raises(MeasureError):
        measure.eye(t, v, VREF, UI, 0.0, bits)
