import numpy as np
import pytest

from rocpet import lanecalc, measure, spice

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


# PROGRESS

def test_simulated_time_takes_the_last_complete_report():
    text = "Operating point simulation skipped\n Reference value :  1.25e-09\r Reference value :  2.50000e-09\r"
    assert lanecalc.simulated_time(text) == pytest.approx(2.5e-9, rel=1e-12)


def test_simulated_time_ignores_a_report_cut_by_the_read():
    text = " Reference value :  1.25e-09\r Reference value :  2.5"
    assert lanecalc.simulated_time(text) == pytest.approx(1.25e-9, rel=1e-12)


def test_simulated_time_before_the_first_report_is_none():
    assert lanecalc.simulated_time("Circuit: * lane\nDoing analysis at TEMP = 25\n") is None


def test_simulated_time_garbled_fails():
    with pytest.raises(lanecalc.LaneError):
        lanecalc.simulated_time(" Reference value :  1.2x5e-09\r more")
    with pytest.raises(lanecalc.LaneError):
        lanecalc.simulated_time(" Reference value :  -1e-09\r more")


def test_progress_line_is_not_read_as_a_figure():
    line = lanecalc.progress_line("full run, segment 1 of 2", 3.1e-9, 12.4e-9, 754)
    assert "3.10 ns of 12.40 ns" in line and "(25%)" in line and "12 min 34 s" in line
    assert spice.MEASURE_LINE.match(line) is None
    assert spice.parse_measures(line) == {}
    assert "started" in lanecalc.progress_line("short run", None, 4.7e-9, 5)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.progress_line("short run", 1e-9, 0.0, 5)


# POOLING OF SEGMENTS

def test_pool_counts_adds_the_segments():
    assert lanecalc.pool_counts([(0, 1, 133), (144, 2, 131)]) == (3, 264)
    assert lanecalc.pool_counts([(144, 2, 131), (0, 1, 133)]) == (3, 264)


def test_pool_counts_refuses_a_segment_counted_twice():
    with pytest.raises(lanecalc.LaneError):
        lanecalc.pool_counts([(0, 1, 133), (0, 1, 133)])


def test_pool_counts_garbled_fails():
    for bad in ([], [(0, 1)], [(0, 1.0, 133)], [(0, 5, 4)], [(0, -1, 133)], [(0, 0, 0)], [(0, True, 133)], None):
        with pytest.raises((lanecalc.LaneError, TypeError)):
            lanecalc.pool_counts(bad)


def nrz(bits, amplitude, crossing, step=0.25e-12):
    """A trace of BITS, one UI each from t = 0, whose edges cross zero CROSSING after each boundary."""
    t = np.arange(0, len(bits) * UI + step / 2, step)
    index = np.clip(np.floor((t - crossing) / UI).astype(int), 0, len(bits) - 1)
    level = np.where(np.asarray(bits)[index] == 1, amplitude, -amplitude)
    edge = 5e-12
    return t, np.convolve(level, np.ones(int(edge / step)) / int(edge / step), mode="same")


def test_joined_windows_give_the_eye_of_both_segments():
    bits = measure.prbs7(40)
    early = nrz(bits, 0.20, 2e-12)
    late = nrz(bits, 0.15, 8e-12)
    for first, second in [(early, late), (late, early)]:
        windows = [(first[0], first[1], 4 * UI, 30), (second[0], second[1], 4 * UI, 30)]
        t, v, origin = lanecalc.join_windows(windows, UI)
        assert origin == pytest.approx(4 * UI, rel=1e-12)
        assert t[-1] == pytest.approx(origin + 60 * UI, rel=1e-12)
        eye = measure.eye(t, v, 0.0, UI, origin, bits[4:34] + bits[4:34])
        alone = [measure.eye(s[0], s[1], 0.0, UI, 4 * UI, bits[4:34]) for s in (early, late)]

        # the union of crossings: 2 ps to 8 ps after the boundary are all closed
        assert eye["width_ui"] == pytest.approx(min(e["width_ui"] for e in alone) - 6e-12 / UI, rel=0.02)
        assert eye["height_v"] == pytest.approx(min(e["height_v"] for e in alone), rel=0.02)
        assert eye["height_v"] == pytest.approx(0.30, rel=0.05)


def test_join_windows_garbled_fails():
    t, v = nrz(measure.prbs7(20), 0.2, 2e-12)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.join_windows([], UI)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.join_windows([(t, v, 4 * UI, 30)], UI)          # past the end of the trace
    with pytest.raises(lanecalc.LaneError):
        lanecalc.join_windows([(t, v[:-1], 2 * UI, 10)], UI)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.join_windows([(t[::-1], v, 2 * UI, 10)], UI)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.join_windows([(t, v, 2 * UI, 10.0)], UI)


def test_pool_energy_divides_total_energy_by_total_bits():
    assert lanecalc.pool_energy([1.0e-12 * 133, 3.0e-12 * 131], [133, 131]) == pytest.approx(
        (133 + 3 * 131) * 1e-12 / 264, rel=1e-12)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.pool_energy([1e-10], [0])
    with pytest.raises(lanecalc.LaneError):
        lanecalc.pool_energy([1e-10, 2e-10], [100])
    with pytest.raises(lanecalc.LaneError):
        lanecalc.pool_energy([float("nan")], [100])
    with pytest.raises(lanecalc.LaneError):
        lanecalc.pool_energy([1e-10], [100.0])


# LAUNCH CLOCK-TO-OUTPUT

def test_clock_to_output_takes_the_latest_edge_before_each_change():
    edges = 1e-9 + np.arange(6) * 500e-12
    changes = [edges[1] + 40e-12, edges[3] + 55e-12, edges[4] + 38e-12]
    assert lanecalc.clock_to_output(edges, changes, 500e-12) == pytest.approx(55e-12, rel=1e-6)
    assert lanecalc.clock_to_output(edges[::-1], changes[::-1], 500e-12) == pytest.approx(55e-12, rel=1e-6)


def test_clock_to_output_without_its_clock_fails():
    edges = 1e-9 + np.arange(3) * 500e-12
    with pytest.raises(lanecalc.LaneError):
        lanecalc.clock_to_output(edges, [0.5e-9], 500e-12)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.clock_to_output(edges, [edges[-1] + 600e-12], 500e-12)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.clock_to_output(edges, [], 500e-12)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.clock_to_output(edges, [float("nan")], 500e-12)


# CROSSING SPREAD
def test_crossing_spread_is_peak_to_peak_in_either_order():
    assert lanecalc.crossing_spread([-2e-12, 3e-12, 1e-12], 62.5e-12) == pytest.approx(5e-12, rel=1e-9)
    assert lanecalc.crossing_spread([3e-12, 1e-12, -2e-12], 62.5e-12) == pytest.approx(5e-12, rel=1e-9)


def test_crossing_spread_wraps_across_the_period():
    assert lanecalc.crossing_spread([61e-12, 1e-12], 62.5e-12) == pytest.approx(2.5e-12, rel=1e-9)


def test_crossing_spread_needs_two_finite_crossings():
    with pytest.raises(lanecalc.LaneError):
        lanecalc.crossing_spread([1e-12], 62.5e-12)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.crossing_spread([1e-12, float("nan")], 62.5e-12)


# MID LEVEL
def test_mid_level_takes_settled_ones_and_zeros():
    bits = [0, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0]
    values = [0.10, 0.10, 0.10, 0.40, 0.50, 0.50, 0.20, 0.30, 0.20, 0.10, 0.10]
    # settled ones: 0.50 (index 5) only; settled zeros: 0.10 at 2, 10 (index 9 needs 7..9)
    assert lanecalc.mid_level(values, bits) == pytest.approx(0.30, rel=1e-9)
    assert lanecalc.mid_level([1.0 - v for v in values], [1 - b for b in bits]) == pytest.approx(0.70, rel=1e-9)


def test_mid_level_refuses_missing_runs_and_garbled_input():
    with pytest.raises(lanecalc.LaneError):
        lanecalc.mid_level([0.1, 0.5, 0.1, 0.5], [0, 1, 0, 1])
    with pytest.raises(lanecalc.LaneError):
        lanecalc.mid_level([0.1, 0.5], [0, 1, 1])
    with pytest.raises(lanecalc.LaneError):
        lanecalc.mid_level([0.1, 0.1, 0.1, 0.5, 0.5, 0.5], [0, 0, 0, 2, 2, 2])


# CLOCK SHIFT OF THE MODEL
def test_clock_shift_moves_the_model_later_when_the_lane_samples_later():
    # lane edge at 50 ps plus a 5 ps aperture, model deciding at 40 ps: the model must sample 15 ps later
    assert lanecalc.clock_shift(50e-12, 5e-12, 40e-12, UI) == pytest.approx(15e-12, rel=1e-9)
    assert lanecalc.clock_shift(40e-12, 5e-12, 60e-12, UI) == pytest.approx(-15e-12, rel=1e-9)


def test_clock_shift_folds_across_the_ui():
    # 60 + 5 - 2 = 63 ps is 0.5 ps past one UI
    assert lanecalc.clock_shift(60e-12, 5e-12, 2e-12, UI) == pytest.approx(0.5e-12, rel=1e-9)
    assert lanecalc.clock_shift(1e-12, 0.0, 61e-12, UI) == pytest.approx(2.5e-12, rel=1e-9)


def test_clock_shift_refuses_garbled_phases():
    with pytest.raises(lanecalc.LaneError):
        lanecalc.clock_shift(float("nan"), 5e-12, 40e-12, UI)
    with pytest.raises(lanecalc.LaneError):
        lanecalc.clock_shift(50e-12, 5e-12, 40e-12, 0.0)


# BENCH SOURCES
EDGES = np.arange(4, 22, 2) * 1e-12


def test_matching_edge_inverts_the_table():
    measured = 0.6 * EDGES + 2e-12
    assert lanecalc.matching_edge(EDGES, measured, 0.6 * 9e-12 + 2e-12) == pytest.approx(9e-12, rel=1e-9)
    assert lanecalc.matching_edge(EDGES, measured, measured[0]) == pytest.approx(EDGES[0], rel=1e-9)


def test_matching_edge_of_a_slower_load_is_shorter():
    fast = lanecalc.matching_edge(EDGES, 0.6 * EDGES + 1e-12, 8e-12)
    slow = lanecalc.matching_edge(EDGES, 0.6 * EDGES + 3e-12, 8e-12)
    assert fast == pytest.approx(35e-12 / 3, rel=1e-9)
    assert slow == pytest.approx(25e-12 / 3, rel=1e-9)


@pytest.mark.parametrize("edges, measured, target", [
    (EDGES, 0.6 * EDGES, 1e-12),                  # below the table
    (EDGES, 0.6 * EDGES, 20e-12),                 # above it
    (EDGES[::-1], 0.6 * EDGES[::-1], 6e-12),      # candidates in falling order
    (EDGES, np.sort(0.6 * EDGES)[::-1], 6e-12),   # measured edges that fall
    (EDGES, 0.6 * EDGES[:-1], 6e-12),             # one measured edge missing
    (EDGES[:1], 0.6 * EDGES[:1], 2.4e-12),        # a single candidate
    (EDGES, np.where(EDGES > 1e-11, np.nan, 0.6 * EDGES), 6e-12),
])
def test_matching_edge_refuses_a_table_it_cannot_invert(edges, measured, target):
    with pytest.raises(lanecalc.LaneError):
        lanecalc.matching_edge(edges, measured, target)
