import re

import numpy as np
import pytest

from rocpet.benches import des
from rocpet.benches import handoff as handoff_bench
from rocpet.handoff import HandoffError

PS = 1e-12
VDD = 0.7


def kit(error, swing, rise=40 * PS):
    return {"rise_delay": rise, "fall_delay": rise + error, "edge": 20 * PS, "swing": swing}


@pytest.mark.parametrize("first, second, share", [(6 * PS, -6 * PS, 0.5), (-3 * PS, -9 * PS, -0.5), (9 * PS, -3 * PS, 0.75)])
def test_trimmed_drivers_take_the_pulse_of_a_fifty_percent_pad(first, second, share):
    pad = des.trimmed([kit(first, 0.260), kit(second, 0.280, 42 * PS)])
    assert pad["fall_delay"] - pad["rise_delay"] == pytest.approx(0.0, abs=1e-18)
    assert pad["swing"] == pytest.approx(0.260 + share * 0.020)
    assert pad["rise_delay"] == pytest.approx(40 * PS + share * 2 * PS)


def test_trimmed_drivers_whose_pad_ignores_the_pulse_fail():
    with pytest.raises(des.BenchError, match="does not follow"):
        des.trimmed([kit(5 * PS, 0.26), kit(5.05 * PS, 0.27)])


def pwl_points(line):
    body = re.fullmatch(r"B\S+ \S+ 0 V = pwl\(time, (.*)\)\s*", line).group(1)
    values = [VDD if value.strip() == "{vdd}" else float(value) for value in body.split(",")]
    return np.array(values[0::2]), np.array(values[1::2])


def test_data_crosses_mid_level_at_each_bit_boundary_and_ends_flat():
    bits = [0, 1, 1, 0, 0, 1, 0]
    amplitudes = [0.02] * 4 + [0.25] * 3
    times, values = pwl_points(des._data(bits, amplitudes, 100 * PS, VDD))
    assert np.all(np.diff(times) > 0)
    assert values[-1] == values[-2]
    wave = np.arange(0.0, times[-1], 0.01 * PS)
    level = np.interp(wave, times, values)
    above = level > VDD / 2
    crossings = wave[1:][above[1:] != above[:-1]]
    boundaries = 100 * PS + (np.array([1, 3, 5, 6]) - 0.5) * des.UI - des.PAD_DELAY
    assert crossings == pytest.approx(boundaries, abs=0.02 * PS)
    swing = 0.25 * (des.DATA_SOURCE + des.TERMINATION) / des.TERMINATION
    assert values.max() == pytest.approx(VDD / 2 + swing)


def test_bench_data_sources_hold_their_last_level_to_the_end_of_any_run():
    bench = {"data": {"edge": 10 * PS, "rise_delay": 20 * PS, "fall_delay": 24 * PS, "ohms": 1200.0}}
    deck = handoff_bench._sources(["hw0"], [[0, 1, 0]], [500 * PS, 1000 * PS], bench)
    source = next(line for line in deck.splitlines() if line.startswith("B"))
    times, values = pwl_points(source)
    assert times[-1] > 100e-9
    assert values[-1] == values[-2] == 0.0
    assert times[1] + 5 * PS == pytest.approx(500 * PS + handoff_bench.SOURCE_EDGE / 2 + 20 * PS)
    assert "Rs_hw0 src_hw0 hw0 1200" in deck


def test_bench_data_sources_refuse_overlapping_steps_or_missing_levels():
    bench = {"data": {"edge": 10 * PS, "rise_delay": 20 * PS, "fall_delay": 24 * PS, "ohms": 1200.0}}
    with pytest.raises(HandoffError, match="overlap"):
        handoff_bench._sources(["hw0"], [[0, 1, 0]], [500 * PS, 505 * PS], bench)
    with pytest.raises(HandoffError, match="levels"):
        handoff_bench._sources(["hw0"], [[0, 1]], [500 * PS, 1000 * PS], bench)


def test_stated_clock_sources_take_the_table():
    assert des.corner_clock_source("ff") == {"ohms": des.CLOCK_SOURCES["ff"][0], "first": des.CLOCK_SOURCES["ff"][1]}


def test_stated_clock_sources_are_weaker_at_the_slow_corner():
    ohms = {corner: source[0] for corner, source in des.CLOCK_SOURCES.items()}
    assert ohms["ff"] < ohms["tt"] < ohms["ss"]
    assert all(source[1] - des.SOURCE_EDGE / 2 > des.CK_PERIOD / 4 for source in des.CLOCK_SOURCES.values())


def test_a_corner_without_a_stated_clock_source_runs_the_drivers_deck(monkeypatch):
    monkeypatch.setattr(des, "clock_source", lambda: {"ohms": 55.0, "first": 70e-12})
    assert des.corner_clock_source("sf") == {"ohms": 55.0, "first": 70e-12}
