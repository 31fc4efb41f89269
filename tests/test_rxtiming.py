import numpy as np
import pytest

from rocpet import rxtiming
from rocpet.rxtiming import TimingError

PS = 1e-12
PERIOD = 125 * PS


def near(expected):
    return pytest.approx(expected, abs=1e-15)


# CAPTURE POINT

def transitions(phases, cycles=6):
    """Data transitions at the given phases of every period."""
    return np.array([k * PERIOD + phase for k in range(cycles) for phase in phases])


def test_capture_at_eye_centre_is_zero():
    # transitions at 30 ps and 40 ps leave the eye from 40 ps to 155 ps, centred at 97.5 ps
    data = transitions([30 * PS, 40 * PS])
    captures = np.arange(1, 5) * PERIOD + 97.5 * PS
    assert rxtiming.capture_offsets(data, captures, PERIOD) == pytest.approx(np.zeros(4), abs=1e-15)


def test_capture_late_and_early_keep_their_sign():
    data = transitions([30 * PS, 40 * PS])
    late = rxtiming.capture_offsets(data, [2 * PERIOD + 107.5 * PS], PERIOD)
    early = rxtiming.capture_offsets(data, [2 * PERIOD + 77.5 * PS], PERIOD)
    assert late[0] == near(10 * PS)
    assert early[0] == near(-20 * PS)


def test_capture_on_a_transition_is_half_a_period_off():
    data = transitions([30 * PS, 40 * PS])
    offset = rxtiming.capture_offsets(data, [3 * PERIOD + 35 * PS], PERIOD)
    assert abs(offset[0]) == pytest.approx(62.5 * PS, abs=1e-15)


def test_capture_ignores_transition_order():
    data = transitions([30 * PS, 40 * PS])
    forward = rxtiming.capture_offsets(data, [PERIOD + 100 * PS], PERIOD)
    backward = rxtiming.capture_offsets(data[::-1], [PERIOD + 100 * PS], PERIOD)
    assert forward[0] == near(2.5 * PS)
    assert backward[0] == near(2.5 * PS)


def test_capture_eye_that_wraps_the_period():
    # transitions at 110 ps and 120 ps put the eye centre at 52.5 ps of the next period
    data = transitions([110 * PS, 120 * PS])
    offset = rxtiming.capture_offsets(data, [3 * PERIOD + 60 * PS], PERIOD)
    assert offset[0] == near(7.5 * PS)


@pytest.mark.parametrize("data, captures, period", [
    ([], [1e-12], PERIOD),
    ([1e-12, np.nan], [1e-12], PERIOD),
    ([1e-12], [], PERIOD),
    ([1e-12], [1e-12], 0.0),
    ([[1e-12]], [1e-12], PERIOD),
])
def test_capture_refuses_garbled_input(data, captures, period):
    with pytest.raises(TimingError):
        rxtiming.capture_offsets(data, captures, period)


def test_worst_keeps_sign_in_either_order():
    assert rxtiming.worst([3.0, -5.0, 4.0]) == -5.0
    assert rxtiming.worst([4.0, -5.0, 3.0]) == -5.0
    assert rxtiming.worst([-5.0, 6.0]) == 6.0
    assert rxtiming.worst([6.0, -5.0]) == 6.0


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_refuses_empty_or_nan(values):
    with pytest.raises(TimingError):
        rxtiming.worst(values)


# SLICER DECISION

def slicer_outputs():
    """Both outputs dip through 0.35 V together at 5.75 ps and outn wins.

    outp recovers above 0.35 V at 7.5 ps while outn falls on and stays low. The decision at
    125 ps goes the other way, outp falling through 0.35 V at 140 ps without a dip on outn.
    """
    t = np.array([0, 4, 6, 12, 20, 60, 62.5, 125, 130, 140, 150, 190]) * PS
    outp = np.array([0.7, 0.7, 0.30, 0.50, 0.70, 0.70, 0.70, 0.7, 0.60, 0.35, 0.05, 0.0])
    outn = np.array([0.7, 0.7, 0.30, 0.20, 0.05, 0.00, 0.00, 0.7, 0.65, 0.60, 0.70, 0.7])
    return t, outp, outn


def test_decision_delay_takes_the_loser():
    t, outp, outn = slicer_outputs()
    delays = rxtiming.decision_delays([0.0, 125 * PS], t, outp, outn, 0.35, 62.5 * PS)
    # outn crossed in the dip and stayed below, outp crosses 15 ps after the second edge
    assert delays[0] == near(5.75 * PS)
    assert delays[1] == near(15 * PS)


def test_decision_delay_swapped_outputs_give_the_same_delays():
    t, outp, outn = slicer_outputs()
    straight = rxtiming.decision_delays([0.0, 125 * PS], t, outp, outn, 0.35, 62.5 * PS)
    swapped = rxtiming.decision_delays([0.0, 125 * PS], t, outn, outp, 0.35, 62.5 * PS)
    assert swapped == pytest.approx(straight, abs=1e-15)


def test_decision_delay_refuses_a_missing_decision():
    t, outp, outn = slicer_outputs()
    with pytest.raises(TimingError):
        rxtiming.decision_delays([0.0], t, outp, np.full(t.size, 0.7), 0.35, 62.5 * PS)


def test_decision_delay_refuses_a_window_past_the_run():
    t, outp, outn = slicer_outputs()
    with pytest.raises(TimingError):
        rxtiming.decision_delays([150 * PS], t, outp, outn, 0.35, 62.5 * PS)


# CLOCK

def test_duty_error_of_a_long_high_pulse():
    rises = np.arange(5) * PERIOD
    falls = rises + 65 * PS
    assert rxtiming.duty_errors(rises, falls, PERIOD) == pytest.approx(np.full(5, 2.5 * PS), abs=1e-15)


def test_duty_error_of_a_short_high_pulse():
    rises = np.arange(5) * PERIOD
    falls = rises + 60 * PS
    assert rxtiming.duty_errors(rises, falls, PERIOD) == pytest.approx(np.full(5, -2.5 * PS), abs=1e-15)


def test_duty_error_refuses_no_pulse():
    with pytest.raises(TimingError):
        rxtiming.duty_errors([0.0], [2 * PERIOD], PERIOD)


def test_complement_skew_both_ways():
    rises = np.arange(4) * PERIOD
    assert rxtiming.complement_skews(rises, rises + 64 * PS, PERIOD) == pytest.approx(np.full(4, 1.5 * PS), abs=1e-15)
    assert rxtiming.complement_skews(rises, rises + 61 * PS, PERIOD) == pytest.approx(np.full(4, -1.5 * PS), abs=1e-15)


def test_complement_skew_refuses_missing_edges():
    with pytest.raises(TimingError):
        rxtiming.complement_skews([0.0], [], PERIOD)


# REFERENCE

def test_reference_error_against_the_mid_level():
    line = np.array([0.45, 0.25, 0.46, 0.24])
    bits = np.array([1, 0, 1, 0])
    errors = rxtiming.reference_errors(line, np.full(4, 0.352), bits)
    assert errors == pytest.approx(np.full(4, 0.002), abs=1e-12)
    errors = rxtiming.reference_errors(line, np.full(4, 0.347), bits)
    assert errors == pytest.approx(np.full(4, -0.003), abs=1e-12)


@pytest.mark.parametrize("line, reference, bits", [
    ([0.45, 0.46], [0.35, 0.35], [1, 1]),
    ([0.45, 0.25], [0.35], [1, 0]),
    ([0.45, 0.25], [0.35, 0.35], [1, 2]),
])
def test_reference_error_refuses_garbled_input(line, reference, bits):
    with pytest.raises(TimingError):
        rxtiming.reference_errors(line, reference, bits)


# WORDS

def test_words_keep_rd0_first():
    columns = np.array([[1, 0, 0, 0, 0, 0, 0, 1], [0, 1, 1, 0, 0, 0, 0, 0]])
    assert rxtiming.words(columns) == [1, 0, 0, 0, 0, 0, 0, 1, 0, 1, 1, 0, 0, 0, 0, 0]


def test_words_refuse_a_flat_list():
    with pytest.raises(TimingError):
        rxtiming.words([1, 0, 1])


# SEGMENTS

def test_errors_split_at_the_boundary():
    sent = [0, 1, 1, 0, 1, 0, 0, 1, 1, 1]
    received = [1, 1, 0, 1, 0, 0, 1, 1]     # sent[1:9] with the first and the sixth bit wrong
    received[0] = 0
    received[5] = 1
    assert rxtiming.errors_by_segment(sent, received, 1, [5]) == [(1, 4), (1, 4)]
    assert rxtiming.errors_by_segment(sent, received, 1, [3]) == [(1, 2), (1, 6)]


def test_errors_in_the_second_segment_only():
    sent = [0, 1, 1, 0, 1, 0, 0, 1]
    received = [0, 1, 1, 0, 1, 0, 1, 0]
    assert rxtiming.errors_by_segment(sent, received, 0, [4]) == [(0, 4), (2, 4)]


@pytest.mark.parametrize("sent, received, shift, boundaries", [
    ([0, 1, 1], [1, 1], 2, [2]),
    ([0, 1, 1], [], 0, []),
    ([0, 1, 2], [0, 1], 0, [1]),
    ([0, 1, 1, 0], [1, 1], 1, [3, 2]),
    ([0, 1, 1, 0], [1, 1], 1, [0]),
])
def test_errors_refuse_garbled_input(sent, received, shift, boundaries):
    with pytest.raises(TimingError):
        rxtiming.errors_by_segment(sent, received, shift, boundaries)
