import re

import numpy as np
import pytest

from rocpet import lane, lanecalc

BENCH = {"buffer_delay": 21.5e-12, "data_lag": 0.6e-12, "data_edge": 7.8e-12, "data_ohm": 1230.0,
         "phase_delay": 21.7e-12, "phase_lag": 0.25e-12, "phase_edge": 8.6e-12, "phase_ohm": 634.0}


def points(line):
    text = re.search(r"pwl\(time, (.*)\)", line).group(1)
    numbers = [float(x) for x in text.replace("{vdd}", "1").split(", ")]
    return list(zip(numbers[::2], numbers[1::2]))


def level_at(line, at):
    times, levels = zip(*points(line))
    return float(np.interp(at, times, levels))


def test_hw_next_changes_where_the_kit_buffer_passed_it():
    words = [[0] * 8, [1, 0, 1, 0, 1, 0, 1, 0], [1] * 8]
    times = [0.0, 1.2e-9, 1.7e-9]
    lines = lane.launch_data(words, times, BENCH)
    bit0 = next(line for line in lines if line.startswith("Bd0 ds0 "))
    assert "Rd0 ds0 hw_next0 1230" in lines
    pairs = points(bit0)
    rise = [(a + b) / 2 for (a, v), (b, w) in zip(pairs, pairs[1:]) if w > v]
    assert rise[0] == pytest.approx(1.2e-9 + 21.5e-12 - 0.6e-12, rel=1e-6)
    assert pairs[2][0] - pairs[1][0] == pytest.approx(7.8e-12, rel=1e-4)


def test_hw_next_holds_its_last_word_to_the_stop():
    words = [[0] * 8, [1] * 8, [0] * 8, [1] * 8]
    times = [0.0, 1.0e-9, 1.5e-9, 2.0e-9]
    bit = next(line for line in lane.launch_data(words, times, BENCH) if line.startswith("Bd3 "))
    assert level_at(bit, 2.1e-9) == 1.0
    assert level_at(bit, 3.7e-9) == 1.0


def test_a_bit_that_never_changes_is_held_too():
    words = [[1] * 8, [1] * 8]
    bit = lane.launch_data(words, [0.0, 1.0e-9], BENCH)[0]
    assert level_at(bit, 2.0e-9) == 1.0


def phase_timing(k, bench=BENCH):
    line = lane.bench_phase(k, bench)[0]
    return float(re.search(r"sin\(([0-9.e+-]+)\*\(time-([0-9.e+-]+)\)\)", line).group(2))


def test_bench_phase_rises_where_the_kit_buffer_rose():
    expected = lane.PHASES_ON + lane.EDGE / 2 + 21.7e-12 - 0.25e-12
    assert phase_timing(0) == pytest.approx(expected, rel=1e-6)
    assert phase_timing(5) - phase_timing(0) == pytest.approx(5 * lane.PHASE_STEP, rel=1e-6)
    slower = dict(BENCH, phase_delay=31.7e-12)
    assert phase_timing(0, slower) - phase_timing(0) == pytest.approx(10e-12, rel=1e-4)


def test_bench_phase_is_high_for_a_ui_behind_the_buffer_resistance():
    source, resistor = lane.bench_phase(3, BENCH)
    assert source.startswith("Bph3 phs3 0 V = ")
    assert resistor == "Rph3 phs3 ph3 634"
    # a high time of half the period puts the threshold of the tanh wave at the sine's zero
    assert "-(0.000000)" in source


def test_short_aggressor_patterns_fail():
    codes = lane.Codes()
    words, _ = lane.prbs_words(2)
    with pytest.raises(lanecalc.LaneError):
        lane.lane_job("run", "short", codes, words, [0.0, 1e-9], 20e-9, None, [0.7e-9, 0.7e-9], set(), BENCH,
                      {"ohms": 50.0, "edge": 14e-12})


def test_each_phase_drives_two_receivers_as_in_the_lane():
    lines = lane.phase_load("ph", "load")
    assert [line.split()[1] for line in lines] == ["ph", "ph"]
    assert all(line.endswith(" vdd 0 tx_clkin") for line in lines)
    assert len({line.split()[2] for line in lines}) == 2


def test_data_load_takes_one_hw_launch_input_a_node_and_ties_the_rest():
    line = lane.data_load(["a", "b", "c"], "launch").split()
    assert line[0] == "Xlaunch" and line[-1] == "hw_launch"
    assert line[1:9] == ["a", "b", "c", "0", "0", "0", "0", "0"]
    assert line[9] == "0"
    assert line[-3:-1] == ["vdd", "0"]


@pytest.mark.parametrize("nodes", [[], [f"n{k}" for k in range(9)]])
def test_data_load_refuses_more_nodes_than_inputs(nodes):
    with pytest.raises(lanecalc.LaneError):
        lane.data_load(nodes, "launch")
