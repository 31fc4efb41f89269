import numpy as np
import pytest

from rocpet import lanecalc

UI = 62.5e-12


# QUIET PHASE

def test_quiet_phase_sits_opposite_the_switching():
    events = 1e-9 + np.arange(20) * UI + 10e-12
    centre, distance = lanecalc.quiet_phase(events, 1e-9, UI)
    assert centre == pytest.approx(10e-12 + UI / 2, rel=1e-9)
    assert distance == pytest.approx(UI / 2, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_quiet_phase_picks_the_wider_gap_in_either_order(order):
    events = np.array([0.0, 20e-12])[::order] + 5 * UI
    centre, distance = lanecalc.quiet_phase(events, 0.0, UI)
    assert centre == pytest.approx(20e-12 + (UI - 20e-12) / 2, rel=1e-9)
    assert distance == pytest.approx((UI - 20e-12) / 2, rel=1e-9)


def test_quiet_phase_wraps_round_the_period():
    centre, _ = lanecalc.quiet_phase([50e-12, 60e-12], 0.0, UI)
    assert centre == pytest.approx(np.mod(60e-12 + (UI - 10e-12) / 2, UI), rel=1e-9)


def test_quiet_phase_without_events_fails():
    with pytest.raises(lanecalc.LaneError):
        lanecalc.quiet_phase([], 0.0, UI)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.quiet_phase([float("nan")], 0.0, UI)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.quiet_phase([1e-12], 0.0, 0.0)


# PHASE CODE

def test_choose_phase_adds_select_and_fine():
    selects = np.arange(8) * UI / 4
    fines = np.arange(8) * 2.5e-12
    select, fine, error = lanecalc.choose_phase(40e-12, selects, fines, UI)
    assert (select, fine) == (2, 3)
    assert error == pytest.approx(1.25e-12, rel=1e-6)


def test_choose_phase_wraps_a_negative_shift():
    selects = np.arange(8) * UI / 4
    select, fine, _ = lanecalc.choose_phase(-UI / 4, selects, [0.0], UI)
    assert (select, fine) == (3, 0)


def test_choose_phase_prefers_the_closer_of_two_in_either_order():
    assert lanecalc.choose_phase(10e-12, [0.0, 9e-12, 12e-12], [0.0], UI)[0] == 1
    assert lanecalc.choose_phase(10e-12, [0.0, 12e-12, 9e-12], [0.0], UI)[0] == 2


def test_choose_phase_without_delays_fails():
    with pytest.raises(lanecalc.LaneError):
        lanecalc.choose_phase(1e-12, [], [0.0], UI)


# DATA-DEPENDENT JITTER

def test_edge_features_follow_the_xor_rule():
    # oldest first; the edge into the last bit
    assert lanecalc.edge_features([1, 1, 0, 1, 0], 4) == [1, 0, 0]
    assert lanecalc.edge_features([1, 0, 1, 1, 0], 4) == [0, 1, 0]
    assert lanecalc.edge_features([0, 1, 1, 1, 0], 4) == [0, 0, 1]
    assert lanecalc.edge_features([1, 1, 1, 1, 0], 4) == [0, 0, 0]
    with pytest.raises(lanecalc.LaneError):
        lanecalc.edge_features([1, 0, 1], 2)


def test_ddj_fit_recovers_known_coefficients():
    rng = np.random.default_rng(7)
    features = rng.integers(0, 2, size=(60, 3))
    truth = np.array([-4e-12, -2e-12, -1e-12])
    offsets = 0.5e-12 + features @ truth
    constant, taps = lanecalc.ddj_fit(offsets, features)
    assert constant == pytest.approx(0.5e-12, rel=1e-6)
    assert taps == pytest.approx(list(truth), rel=1e-6)


def test_ddj_fit_needs_every_tap_to_move():
    features = np.array([[1, 0, 0], [0, 0, 1], [1, 0, 1], [0, 0, 0]])
    with pytest.raises(lanecalc.LaneError):
        lanecalc.ddj_fit([1e-12, 2e-12, 3e-12, 0.0], features)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.ddj_fit([1e-12, 2e-12], features)


def test_choose_tap_code_matches_the_wanted_shift():
    shifts = np.arange(16) * 0.6e-12
    assert lanecalc.choose_tap_code(3.1e-12, shifts) == 5
    assert lanecalc.choose_tap_code(-1e-12, shifts) == 0
    assert lanecalc.choose_tap_code(3e-12, [0.0, 3.2e-12, 2.9e-12]) == 2
    assert lanecalc.choose_tap_code(3e-12, [0.0, 2.9e-12, 3.2e-12]) == 1
    with pytest.raises(lanecalc.LaneError):
        lanecalc.choose_tap_code(1e-12, [])
