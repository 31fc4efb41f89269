import re

import numpy as np
import pytest

from rocpet import lane, sources, spice
from rocpet.benches import clkpath, offset, train

VDD = 0.7
PERIOD = 125e-12
EDGE = 10e-12
LINE = re.compile(r"B\S+ \S+ 0 V = time < (\S+) \? (\S+) : \((\S+)\)\+\(\((\S+)\)-\((\S+)\)\)\*\(0\.5\+0\.5\*tanh\((\S+)\*"
                  r"\(sin\((\S+)\*\(time-(\S+)\)\)-\((\S+)\)\)\)\)")


def level(text):
    return VDD if text == "{vdd}" else float(text)


def wave(line, times):
    """Evaluate the B source of LINE at TIMES, with {vdd} at VDD."""
    match = LINE.fullmatch(line)
    assert match, line
    start, hold, first, second, first_again, k, omega, tm, c = match.groups()
    assert hold == first == first_again
    low, high = level(first), level(second)
    k, omega, tm, c = map(float, (k, omega, tm, c))
    values = low + (high - low) * (0.5 + 0.5 * np.tanh(k * (np.sin(omega * (times - tm)) - c)))
    return np.where(times < float(start), low, values)


def crossings(times, values, direction):
    above = values > VDD / 2
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[(values[index + 1] > values[index]) == (direction > 0)]
    return times[index] + (VDD / 2 - values[index]) * (times[index + 1] - times[index]) / (values[index + 1] - values[index])


TIMES = np.arange(0, 800e-12, 0.01e-12)


def test_clock_crosses_mid_level_first_at_the_given_time_then_every_period():
    rises = crossings(TIMES, wave(sources.clock("ph3", "phs3", 305e-12, 59.7e-12, PERIOD, EDGE), TIMES), +1)
    assert rises[0] == pytest.approx(305e-12, rel=1e-4)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, PERIOD), rel=1e-4)


def test_clock_stays_high_for_the_given_time():
    for high in (59.7e-12, 65.0e-12):
        values = wave(sources.clock("ph0", "phs0", 305e-12, high, PERIOD, EDGE), TIMES)
        rises, falls = crossings(TIMES, values, +1), crossings(TIMES, values, -1)
        assert falls[0] - rises[0] == pytest.approx(high, rel=1e-3)
        assert rises[1] - falls[0] == pytest.approx(PERIOD - high, rel=1e-3)


def test_inverted_clock_falls_first_and_stays_low_for_the_given_time():
    values = wave(sources.clock("ckb", "ckb_source", 305e-12, 62.5e-12, PERIOD, EDGE, "{vdd}", "0"), TIMES)
    assert values[0] == VDD
    falls, rises = crossings(TIMES, values, -1), crossings(TIMES, values, +1)
    assert falls[0] == pytest.approx(305e-12, rel=1e-4)
    assert rises[0] - falls[0] == pytest.approx(62.5e-12, rel=1e-3)


def test_slope_at_mid_level_is_that_of_the_edge_ramp():
    for edge in (10e-12, 5e-12):
        line = sources.clock("ph0", "phs0", 305e-12, 59.7e-12, PERIOD, edge)
        times = np.array([305e-12 - 0.02e-12, 305e-12 + 0.02e-12])
        slope = np.diff(wave(line, times))[0] / 0.04e-12
        assert slope == pytest.approx(VDD / edge, rel=0.02)


def test_clock_is_held_at_its_first_level_until_it_starts():
    line = sources.clock("ph0", "phs0", 305e-12, 59.7e-12, PERIOD, EDGE)
    start = float(LINE.fullmatch(line).group(1))
    assert 250e-12 < start < 300e-12
    times = np.arange(0, start + 0.5e-12, 0.1e-12)
    assert np.max(wave(line, times)) < 0.2e-3


def test_clock_that_would_start_before_zero_is_refused():
    with pytest.raises(ValueError):
        sources.clock("ph0", "phs0", 15e-12, 59.7e-12, PERIOD, EDGE)


def test_clock_without_an_edge_time_is_refused():
    for edge in (0.0, -10e-12):
        with pytest.raises(ValueError):
            sources.clock("ph0", "phs0", 305e-12, 59.7e-12, PERIOD, edge)


def test_clock_with_no_time_at_either_level_is_refused():
    for second in (0.0, PERIOD, 2 * PERIOD):
        with pytest.raises(ValueError):
            sources.clock("ph0", "phs0", 305e-12, second, PERIOD, EDGE)


def test_lane_phase_rises_as_the_pulse_it_replaced():
    values = wave(lane.phase_source("ph1", "phs1", 315.625e-12, 59.711e-12, PERIOD), TIMES)
    rises, falls = crossings(TIMES, values, +1), crossings(TIMES, values, -1)
    assert rises[0] == pytest.approx(315.625e-12 + lane.EDGE / 2, rel=1e-4)
    assert falls[0] == pytest.approx(315.625e-12 + lane.EDGE / 2 + 59.711e-12, rel=1e-4)
    assert "pulse" not in lane.phase_source("ph1", "phs1", 315.625e-12, 59.711e-12, PERIOD)


# BENCH CLOCKS
def source_lines(deck, prefix):
    return [line for line in deck.splitlines() if line.startswith(prefix)]


def first_rise_and_high(line):
    values = wave(line, TIMES)
    rises, falls = crossings(TIMES, values, +1), crossings(TIMES, values, -1)
    return rises[0], falls[falls > rises[0]][0] - rises[0]


@pytest.fixture
def deck_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


# A buffer that passes a rise 20 ps and a fall 23 ps after its input, as the bench-source deck gives it.
DRIVE = clkpath.Drive(20e-12, 23e-12, 6e-12, 1050.0)


@pytest.mark.parametrize("make_deck, prefix, count, first", [
    (lambda: train.clock_delay_deck(VDD, DRIVE), "Bph", train.PHASES, 62.5e-12),
    (lambda: clkpath._deck(clkpath.schedule(), VDD, DRIVE), "Bpad", clkpath.PHASES, 125e-12),
], ids=["clock_delay", "clock_path"])
def test_bench_phases_reach_the_receivers_as_through_the_buffers_they_replaced(deck_env, make_deck, prefix, count,
                                                                                first):
    deck = make_deck()
    lines = source_lines(deck, prefix)
    assert len(lines) == count
    assert "pulse" not in deck and "BUFx4" not in deck
    for phase, line in enumerate(lines):
        rise, high = first_rise_and_high(line)
        assert rise == pytest.approx(first + phase * 15.625e-12 + 5e-12 + 20e-12, rel=1e-4)
        assert high == pytest.approx(62.5e-12 + 3e-12, rel=1e-3)
        node = line.split()[1].removesuffix("_src")
        assert f"R{node} {node}_src {node} 1050" in deck


def test_slicer_clock_reaches_the_pre_driver_as_through_the_buffer_it_replaced(deck_env):
    corner = spice.Corner("tt", VDD, 25.0, 1.0, 1.0, 1.0, 0.0)
    deck = train.slicer_deck("slicer_offset", corner, 8, [(0.0, 0.35), (1e-9, 0.35)], [(400e-12, 1)], DRIVE)
    [line] = source_lines(deck, "Bck_in")
    assert "pulse" not in deck
    assert "Xbuf_ck_in" not in deck and "Rck_in ck_in_src ck_in 1050" in deck
    rise, high = first_rise_and_high(line)
    assert rise == pytest.approx(67.5e-12 + 20e-12, rel=1e-4)
    assert high == pytest.approx(62.5e-12 + 3e-12, rel=1e-3)


def test_offset_clock_rises_each_cycle_after_the_buffer_delay_behind_its_resistor(deck_env):
    corner = spice.Corner("tt", VDD, 25.0, 1.0, 1.0, 1.0, 0.0)
    source = {"edge": 13.3e-12, "delay": 24.9e-12, "high": 65.5e-12}
    deck = offset.deck(1001, corner, source)
    [line] = source_lines(deck, "Bck ")
    values = data_wave(line, TIMES)
    assert values.max() == VDD and values.min() == 0.0
    rises, falls = crossings(TIMES, values, +1), crossings(TIMES, values, -1)
    assert rises.size >= 5
    assert rises == pytest.approx(offset.FIRST_EDGE + 24.9e-12 + offset.PERIOD * np.arange(rises.size), rel=1e-4)
    assert falls == pytest.approx(rises[:falls.size] + 65.5e-12, rel=1e-4)
    assert f"Rck ck_src ck {offset.CLOCK_SOURCE_OHM:g}\n" in deck
    assert "BUFx" not in deck


def test_offset_clock_stays_low_after_its_last_cycle(deck_env):
    line = offset.clock_ramps("ck", "ck_src", 24.9e-12, 65.5e-12, 13.3e-12, 3)
    values = [float(value) for value in DATA.fullmatch(line).group(3).replace("{vdd}", str(VDD)).split(",")]
    times, levels = values[0::2], values[1::2]
    # ngspice carries a pwl on along its last segment, so the last two points must both be low
    assert levels[-2:] == [0.0, 0.0]
    assert times[-1] >= 1.0


def test_offset_clock_deck_puts_the_buffer_and_each_trial_on_its_own_slicer(deck_env):
    corner = spice.Corner("tt", VDD, 25.0, 1.0, 1.0, 1.0, 0.0)
    deck = offset.clock_deck(corner)
    assert f"Xbuffer 0 vbench buffer_in ck_buffer {offset.CLOCK_BUFFER}\n" in deck
    assert deck.count(" slicer\n") == 1 + len(offset.CLOCK_TRIAL_EDGES)
    for index in range(len(offset.CLOCK_TRIAL_EDGES)):
        assert f"Xslice_trial{index} pad_trial{index} vref_trial{index} ck_trial{index} " in deck
        assert f"Rtrial{index} trial{index}_src ck_trial{index} {offset.CLOCK_SOURCE_OHM:g}\n" in deck


# DATA SOURCES
DATA = re.compile(r"B(\S+) (\S+) 0 V = pwl\(time, (.*)\)")


def data_wave(line, times):
    match = DATA.fullmatch(line)
    assert match, line
    values = [float(VDD if v.strip() == "{vdd}" else v) for v in match.group(3).split(",")]
    return np.interp(times, values[0::2], values[1::2])


def test_data_crosses_mid_level_at_each_change_in_its_direction():
    changes = [(100e-12, 1), (162.5e-12, 1), (225e-12, 0), (350e-12, 1)]
    values = data_wave(sources.data("d0", "ds0", changes, EDGE), TIMES)
    assert crossings(TIMES, values, +1) == pytest.approx([100e-12, 350e-12], rel=1e-4)
    assert crossings(TIMES, values, -1) == pytest.approx([225e-12], rel=1e-4)


def test_data_edge_is_the_given_ramp():
    for edge in (10e-12, 4e-12):
        values = data_wave(sources.data("d0", "ds0", [(100e-12, 1)], edge), TIMES)
        low, high = np.interp([0.2 * VDD, 0.8 * VDD], values[(TIMES > 80e-12) & (TIMES < 120e-12)],
                              TIMES[(TIMES > 80e-12) & (TIMES < 120e-12)])
        assert high - low == pytest.approx(0.6 * edge, rel=1e-3)


def test_data_starting_high_falls_first():
    values = data_wave(sources.data("d0", "ds0", [(100e-12, 0)], EDGE, initial=1), TIMES)
    assert values[0] == VDD
    assert crossings(TIMES, values, -1) == pytest.approx([100e-12], rel=1e-4)


def test_data_sets_no_breakpoints():
    line = sources.data("d0", "ds0", [(100e-12, 1)], EDGE)
    assert "pwl(time," in line and not line.startswith("V")


def test_data_refuses_overlapping_changes_a_bad_bit_and_no_edge():
    with pytest.raises(ValueError):
        sources.data("d0", "ds0", [(100e-12, 1), (104e-12, 0)], EDGE)
    with pytest.raises(ValueError):
        sources.data("d0", "ds0", [(100e-12, 2)], EDGE)
    with pytest.raises(ValueError):
        sources.data("d0", "ds0", [(100e-12, 1)], 0.0)


def test_source_resistor_refuses_no_resistance():
    assert sources.through("ph0", "phs0", "ph0", 1500.0) == "Rph0 phs0 ph0 1500"
    with pytest.raises(ValueError):
        sources.through("ph0", "phs0", "ph0", 0.0)


def test_data_holds_its_last_level_to_the_end_of_any_run():
    line = sources.data("d0", "ds0", [(100e-12, 1), (200e-12, 0), (300e-12, 1)], EDGE)
    values = [float(VDD if v.strip() == "{vdd}" else v) for v in DATA.fullmatch(line).group(3).split(",")]
    times, levels = values[0::2], values[1::2]
    assert levels[-2:] == [VDD, VDD]
    assert times[-1] - times[-2] > 0.99
