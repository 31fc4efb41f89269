import math
import re

import numpy as np
import pytest

from rocpet.benches import hwlaunch
from rocpet.benches.hwlaunch import LaunchError
from rocpet.handoff import HandoffError

VDD = 0.7
RAMP = 4e-12          # every synthetic edge
GRID = 0.25e-12
CLOCK_DELAY = 40e-12
DATA_DELAY = CLOCK_DELAY - hwlaunch.SKEW_GUESS   # so the sweep lands where the bench aims it
LATE = 100e-12        # a change inside the window resolves this long after the edge

PS = 1e-12
SLACK = (3 * hwlaunch.COARSE_STEP + hwlaunch.CHECK_GUARD) / PS   # how far beyond the true limit a figure may land
FALLBACK = 2 * hwlaunch.BITS * hwlaunch.COARSE_STEP / PS         # one flop's own points of one direction


def ramps(time, first, changes):
    """Logic wave that starts at FIRST and crosses VDD/2 at each (time, level) of CHANGES."""
    wave = np.full(time.size, float(first))
    level = first
    for instant, new in sorted(changes):
        fraction = np.clip((time - instant) / RAMP + 0.5, 0.0, 1.0)
        wave = np.where(time > instant - RAMP / 2, level + (new - level) * fraction, wave)
        level = new
    return wave * VDD


class Flop:
    def __init__(self, setup=(10.2 * PS, 10.2 * PS), hold=(5.2 * PS, 5.2 * PS), rise=20 * PS, fall=15 * PS):
        self.setup = dict(zip((1, 0), setup))    # by the level that d changes to
        self.hold = dict(zip((1, 0), hold))
        self.rise = rise
        self.fall = fall

    def output(self, first, changes, edges):
        """Ideal flop: q takes d after RISE or FALL, or the new level LATE after a change inside the window."""
        level, q, moves = first, 1 - first, []
        pending = sorted(changes)
        for edge in edges:
            while pending and pending[0][0] <= edge - self.setup[pending[0][1]]:
                level = pending.pop(0)[1]
            inside = [new for instant, new in pending if instant < edge + self.hold[new]]
            if inside:
                take, delay = inside[0], LATE
            else:
                take, delay = level, (self.rise if level else self.fall)
            if take != q:
                moves.append((edge + delay, take))
                q = take
        return moves


def bench(flops, data_shift=0.0):
    """Stand-in for ngspice that the bench drives exactly as it drives the real deck."""
    runs = []

    def run(name, vdd, sources, pulses):
        assert vdd == VDD
        runs.append(name)
        time = np.arange(0.0, hwlaunch.stop_time(pulses) + hwlaunch.READ, GRID)
        edges = hwlaunch.source_edges(pulses) + CLOCK_DELAY
        clock = [(edge, 1) for edge in edges] + [(edge + hwlaunch.PERIOD / 2, 0) for edge in edges]
        waves = {"time": time, "ck2q": ramps(time, 0, clock)}
        for bit, (first, steps) in enumerate(sources):
            changes = [(start + hwlaunch.SOURCE_EDGE / 2 + DATA_DELAY + data_shift, new) for start, new in steps]
            waves[f"hw_next{bit}"] = ramps(time, first, changes)
            waves[f"hw{bit}"] = ramps(time, 1 - first, flops[bit].output(first, changes, edges))
        return waves

    return run, runs


def figures(flops, data_shift=0.0):
    run, runs = bench(flops, data_shift)
    result = hwlaunch.measure(VDD, run)
    assert runs == ["hwlaunch_sweep", "hwlaunch_check"]
    return result


# WHOLE BENCH ON AN IDEAL FLOP

def test_known_window_and_clock_to_output():
    result = figures([Flop() for _ in range(8)])
    assert result["bit_errors"] == 0
    assert result["bits"] == 8 * (len(hwlaunch.PATTERN) - 1)
    assert result["check_fallbacks"] == 0
    assert 10.2 <= result["setup_ps"] <= 10.2 + SLACK
    assert 5.2 <= result["hold_ps"] <= 5.2 + SLACK
    assert result["window_ps"] == pytest.approx(result["setup_ps"] + result["hold_ps"], rel=1e-9)
    assert result["clock_to_q_rise_ps"] == pytest.approx(20.0, rel=1e-3)
    assert result["clock_to_q_fall_ps"] == pytest.approx(15.0, rel=1e-3)
    assert result["clock_to_q_ps"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("data_shift", [-7 * PS, 7 * PS])
def test_window_does_not_depend_on_where_the_sweep_lands(data_shift):
    result = figures([Flop() for _ in range(8)], data_shift)
    assert 10.2 <= result["setup_ps"] <= 10.2 + SLACK
    assert 5.2 <= result["hold_ps"] <= 5.2 + SLACK


@pytest.mark.parametrize("rise, fall", [(20 * PS, 15 * PS), (15 * PS, 20 * PS)])
def test_clock_to_output_keeps_rise_and_fall_apart(rise, fall):
    result = figures([Flop(rise=rise, fall=fall) for _ in range(8)])
    assert result["clock_to_q_rise_ps"] == pytest.approx(rise / PS, rel=1e-3)
    assert result["clock_to_q_fall_ps"] == pytest.approx(fall / PS, rel=1e-3)
    assert result["clock_to_q_ps"] == pytest.approx(20.0, rel=1e-3)


@pytest.mark.parametrize("slow, direction", [(2, 1), (6, 0)])
def test_setup_of_the_slowest_flop_and_direction(slow, direction):
    flops = [Flop() for _ in range(8)]
    setup = [10.2 * PS, 10.2 * PS]
    setup[1 - direction] = 14.2 * PS
    flops[slow] = Flop(setup=tuple(setup))
    result = figures(flops)
    assert 14.2 <= result["setup_ps"] <= 14.2 + FALLBACK
    assert result["check_fallbacks"] <= 1
    assert 5.2 <= result["hold_ps"] <= 5.2 + SLACK


@pytest.mark.parametrize("slow, direction", [(1, 0), (5, 1)])
def test_hold_of_the_slowest_flop_and_direction(slow, direction):
    flops = [Flop() for _ in range(8)]
    hold = [5.2 * PS, 5.2 * PS]
    hold[1 - direction] = 9.2 * PS
    flops[slow] = Flop(hold=tuple(hold))
    result = figures(flops)
    assert 9.2 <= result["hold_ps"] <= 9.2 + FALLBACK
    assert result["check_fallbacks"] <= 1
    assert 10.2 <= result["setup_ps"] <= 10.2 + SLACK


def test_slow_clock_to_output_of_one_flop_sets_the_figure():
    flops = [Flop() for _ in range(8)]
    flops[3] = Flop(fall=31 * PS)
    result = figures(flops)
    assert result["clock_to_q_ps"] == pytest.approx(31.0, rel=1e-3)
    assert result["clock_to_q_fall_ps"] == pytest.approx(31.0, rel=1e-3)
    assert result["clock_to_q_rise_ps"] == pytest.approx(20.0, rel=1e-3)


def test_window_outside_the_sweep_fails():
    flops = [Flop() for _ in range(8)]
    flops[4] = Flop(setup=(60 * PS, 10.2 * PS))
    with pytest.raises((LaunchError, HandoffError)):
        figures(flops)


# GARBLED WAVEFORMS

@pytest.mark.parametrize("damage", ["drop_q", "drop_clock", "nan_clock", "short_clock"])
def test_garbled_waveforms_fail(damage):
    run, _ = bench([Flop() for _ in range(8)])

    def broken(name, vdd, sources, pulses):
        waves = run(name, vdd, sources, pulses)
        if damage == "drop_q":
            del waves["hw3"]
        elif damage == "drop_clock":
            del waves["ck2q"]
        elif damage == "nan_clock":
            waves["ck2q"][1000] = math.nan
        else:
            waves["ck2q"][waves["time"] > waves["time"][-1] / 2] = 0.0
        return waves

    with pytest.raises((LaunchError, HandoffError)):
        hwlaunch.measure(VDD, broken)


# PATTERN CHECK

EDGES = np.array([100, 600, 1100, 1600, 2100]) * PS
TIME = np.arange(0.0, 2500 * PS, GRID)


def pattern(moves):
    return hwlaunch.pattern_check(TIME, ramps(TIME, 0, moves), VDD / 2, EDGES, [0, 1, 1, 0, 1])


def test_pattern_check_counts_and_times_good_bits():
    errors, bits, rise, fall = pattern([(620 * PS, 1), (1618 * PS, 0), (2125 * PS, 1)])
    assert (errors, bits) == (0, 4)
    assert rise == pytest.approx([20 * PS, 25 * PS], rel=1e-6)
    assert fall == pytest.approx([18 * PS], rel=1e-6)


def test_pattern_check_counts_wrong_and_glitching_bits():
    assert pattern([(620 * PS, 1), (1618 * PS, 0)])[0] == 1                                  # last bit missing
    assert pattern([(620 * PS, 1), (1130 * PS, 0), (1150 * PS, 1), (1618 * PS, 0), (2125 * PS, 1)])[0] == 1
    assert pattern([(120 * PS, 1), (620 * PS, 0), (1618 * PS, 1), (2125 * PS, 0)])[0] == 4    # inverted


def test_pattern_check_rejects_mismatched_edges():
    with pytest.raises(LaunchError):
        hwlaunch.pattern_check(TIME, ramps(TIME, 0, []), VDD / 2, EDGES, [0, 1, 1])


# JUDGING AND BRACKETS

def test_judge_uses_the_delay_of_the_direction_that_q_took():
    # q rose 21 ps after the edge in one point and fell 21 ps after it in the other
    caught, kept = hwlaunch.judge([1, 0], [1, 0], [0, 1], [21 * PS, 21 * PS], (20 * PS, 10 * PS))
    assert list(caught) == [True, False]
    caught, kept = hwlaunch.judge([1, 0], [1, 0], [0, 1], [21 * PS, 21 * PS], (10 * PS, 20 * PS))
    assert list(caught) == [False, True]


def test_judge_keeps_old_level_and_rejects_a_glitch():
    caught, kept = hwlaunch.judge([0, 1, 1], [1, 0, 1], [0, 1, 1], [0.0, 0.0, math.inf], (20 * PS, 20 * PS))
    assert list(caught) == [False, False, False]
    assert list(kept) == [True, True, False]


def test_limit_stops_at_the_first_miss_of_each_direction():
    offsets = np.array([-20, -18, -16, -14, -12, -10, 4, 6, 8, 10]) * PS
    news = [1, 0, 1, 0, 1, 0, 1, 0, 1, 0]
    caught = [True, True, True, False, True, False, False, False, False, False]
    kept = [False, False, False, False, False, False, False, True, True, True]
    points = (offsets, news, caught, kept)
    assert hwlaunch.limit(*points, ("setup", 1)) == pytest.approx(-12 * PS, rel=1e-9)
    assert hwlaunch.limit(*points, ("setup", 0)) == pytest.approx(-18 * PS, rel=1e-9)
    assert hwlaunch.limit(*points, ("hold", 1)) == pytest.approx(8 * PS, rel=1e-9)
    assert hwlaunch.limit(*points, ("hold", 0)) == pytest.approx(6 * PS, rel=1e-9)


@pytest.mark.parametrize("check", [("setup", 1), ("hold", 0)])
def test_limit_fails_when_the_sweep_does_not_reach_the_window(check):
    offsets = np.array([-20, -18, 4, 6]) * PS
    with pytest.raises(HandoffError):
        hwlaunch.limit(offsets, [1, 0, 1, 0], [True] * 4, [False, False, True, False], check)


@pytest.mark.parametrize("order", [1, -1])
def test_figure_takes_the_flop_nearest_the_window(order):
    setup = np.array([-12.0, -13.5, -12.4]) * PS
    hold = np.array([6.0, 7.5, 6.4]) * PS
    assert hwlaunch.figure("setup", setup[::order]) == pytest.approx(13.5 * PS, rel=1e-9)
    assert hwlaunch.figure("hold", hold[::order]) == pytest.approx(7.5 * PS, rel=1e-9)
    with pytest.raises(LaunchError):
        hwlaunch.figure("hold", [])


# BENCH SOURCES

def test_stated_sources_take_the_table_and_the_kit_cells_resistance():
    bench = hwlaunch.corner_sources("ss", 0.665)
    assert bench["clock"]["edge"] == hwlaunch.SOURCES["ss"]["clock"][0]
    assert bench["data"]["fall_delay"] == hwlaunch.SOURCES["ss"]["data"][2]
    assert (bench["clock"]["ohms"], bench["data"]["ohms"]) == (hwlaunch.CLOCK_OHMS, hwlaunch.DATA_OHMS)


def test_stated_sources_reach_ck2q_later_than_hw_next():
    for corner, fits in hwlaunch.SOURCES.items():
        skew = fits["clock"][1] - fits["data"][1]
        assert abs(skew - hwlaunch.SKEW_GUESS) < 15e-12, corner
        assert 0 < fits["data"][0] < fits["clock"][0] < 40e-12, corner


def test_a_corner_without_stated_sources_runs_the_deck(monkeypatch):
    monkeypatch.setattr(hwlaunch, "bench_sources",
                        lambda vdd: {"clock": (20e-12, 50e-12, 60e-12), "data": (9e-12, 18e-12, 21e-12)})
    bench = hwlaunch.corner_sources("sf", 0.7)
    assert (bench["clock"]["rise_delay"], bench["data"]["fall_delay"]) == (50e-12, 21e-12)
    assert bench["data"]["ohms"] == hwlaunch.DATA_OHMS


# LOAD

def test_input_stage_keeps_the_d0_master_of_the_latch():
    stage = hwlaunch.input_stage(hwlaunch.LATCH.read_text()).splitlines()
    assert stage[0].split() == [".subckt", "ser2_5latch_input", "d0", "ck", "ckb", "vdd", "vss"]
    assert stage[-1] == ".ends"
    devices = [line.split() for line in stage[1:-1]]
    transistors = [words for words in devices if words[0].startswith("N")]
    assert len(transistors) == 10
    gates = {words[0]: int(re.search(r"nfin=(\d+)", " ".join(words)).group(1))
             for words in transistors if words[2] == "d0"}
    assert gates == {"Np11": 3, "Nn11": 2}
    assert sorted(words[1] for words in devices if words[0].startswith("C")) == ["e0", "m1"]


def test_input_stage_of_a_latch_without_it_fails():
    text = hwlaunch.LATCH.read_text()
    with pytest.raises(LaunchError, match="Np12"):
        hwlaunch.input_stage("\n".join(line for line in text.splitlines() if not line.startswith("Np12 ")))
    with pytest.raises(LaunchError, match="subcircuit"):
        hwlaunch.input_stage(text.replace(".subckt ser2_5latch d0 d1", ".subckt ser2_5latch a0 a1"))
    with pytest.raises(LaunchError, match="twice"):
        hwlaunch.input_stage(text.replace("* D0 SLAVE", "Cm1 m1 vss 1f\n* D0 SLAVE"))
