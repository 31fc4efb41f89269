import numpy as np
import pytest

from rocpet import pe
from rocpet.benches import serpe

PS = 1e-12
VDD = 0.7


def square(edges, first_level, stop, ramp=4 * PS, step=0.25 * PS):
    """Trapezoidal wave from 0 to VDD whose mid-level crossings fall exactly on EDGES."""
    t = np.arange(0.0, stop, step)
    v = np.full(t.size, VDD * first_level, dtype=float)
    level = first_level
    for edge in edges:
        target = 1 - level
        ramp_part = np.clip((t - (edge - ramp / 2)) / ramp, 0.0, 1.0)
        v = np.where(t >= edge - ramp / 2, VDD * (level + (target - level) * ramp_part), v)
        level = target
    return t, v


# CROSSINGS

def test_edges_times_and_directions():
    t, v = square([100 * PS, 170 * PS, 260 * PS], 0, 400 * PS)
    times, directions = pe.edges(t, v, VDD / 2)
    assert np.allclose(times, [100 * PS, 170 * PS, 260 * PS], atol=0.01 * PS)
    assert directions.tolist() == [1, -1, 1]


def test_crossings_keeps_one_direction():
    t, v = square([100 * PS, 170 * PS, 260 * PS], 0, 400 * PS)
    assert np.allclose(pe.crossings(t, v, VDD / 2, -1), [170 * PS], atol=0.01 * PS)
    assert np.allclose(pe.crossings(t, v, VDD / 2, 1), [100 * PS, 260 * PS], atol=0.01 * PS)


@pytest.mark.parametrize("t, v", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_edges_reject_garbled_traces(t, v):
    with pytest.raises(pe.MeasureError):
        pe.edges(t, v, 0.35)


def test_crossings_reject_a_bad_direction():
    t, v = square([100 * PS], 0, 200 * PS)
    with pytest.raises(pe.MeasureError):
        pe.crossings(t, v, VDD / 2, 0)


# RUNTS

def test_clean_clock_has_no_runt():
    edges = np.arange(1, 12) * 62.5 * PS
    t, v = square(edges, 0, 800 * PS)
    assert pe.runts(t, v, 0.2 * VDD, 0.8 * VDD, 25 * PS) == 0


def test_partial_pulse_and_dip_are_runts():
    t, v = square([100 * PS, 300 * PS], 0, 500 * PS)
    bump = (t > 180 * PS) & (t < 190 * PS)
    v = np.where(bump, v - 0.5 * VDD, v)
    t2, v2 = square([100 * PS], 0, 300 * PS)
    v2 = np.where((t2 > 200 * PS) & (t2 < 210 * PS), 0.5 * VDD, v2 * 0)
    assert pe.runts(t, v, 0.2 * VDD, 0.8 * VDD, 25 * PS) == 1
    assert pe.runts(t2, v2, 0.2 * VDD, 0.8 * VDD, 25 * PS) == 1


def test_narrow_full_pulse_is_a_runt():
    t, v = square([100 * PS, 110 * PS, 300 * PS, 362.5 * PS], 0, 500 * PS, ramp=2 * PS)
    assert pe.runts(t, v, 0.2 * VDD, 0.8 * VDD, 25 * PS) == 1
    assert pe.runts(t, v, 0.2 * VDD, 0.8 * VDD, 5 * PS) == 0


def test_runts_reject_bad_thresholds_and_a_flat_trace():
    t, v = square([100 * PS], 0, 200 * PS)
    with pytest.raises(pe.MeasureError):
        pe.runts(t, v, 0.8 * VDD, 0.2 * VDD, 25 * PS)
    with pytest.raises(pe.MeasureError):
        pe.runts(t, np.full(t.size, 0.5 * VDD), 0.2 * VDD, 0.8 * VDD, 25 * PS)


# CLOCK GAPS AND HIGH TIMES

def test_gap_and_overlap_in_both_orders():
    rises = np.array([0.0, 125.0]) * PS
    falls = np.array([50.0, 175.0]) * PS
    other_late = np.array([58.0, 183.0]) * PS
    other_early = np.array([47.0, 172.0]) * PS
    assert np.allclose(pe.gaps(rises, falls, other_late), [8 * PS, 8 * PS])
    assert np.allclose(pe.gaps(rises, falls, other_early), [-3 * PS, -3 * PS])
    assert pe.gaps(rises, falls, np.array([47.0, 183.0]) * PS).min() == pytest.approx(-3 * PS)
    assert pe.gaps(rises, falls, np.array([58.0, 172.0]) * PS).min() == pytest.approx(-3 * PS)


def test_gaps_need_a_following_rise():
    with pytest.raises(pe.MeasureError):
        pe.gaps([100 * PS], [150 * PS], [50 * PS])


def test_high_times():
    widths = pe.high_times(np.array([0.0, 125.0]) * PS, np.array([40.0, 172.0]) * PS)
    assert np.allclose(widths, [40 * PS, 47 * PS])
    with pytest.raises(pe.MeasureError):
        pe.high_times([100 * PS], [50 * PS])


# SAMPLING AND ALIGNMENT

def test_centre_phase_lies_half_a_ui_from_the_edges():
    ui = 62.5 * PS
    edges = 1000 * PS + ui * np.arange(20) + 10 * PS
    assert pe.centre_phase(edges, 1000 * PS, ui) == pytest.approx(41.25 * PS, abs=1e-15)
    wrapped = 1000 * PS + ui * np.arange(20) + np.where(np.arange(20) % 2, 1 * PS, ui - 1 * PS)
    assert pe.centre_phase(wrapped, 1000 * PS, ui) == pytest.approx(ui / 2, abs=0.01 * PS)


def test_sample_and_align_find_the_shift():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0]
    received = [0, 0, 0] + sent
    assert pe.align(sent, received, 6) == (3, 0)
    received[7] ^= 1
    assert pe.align(sent, received, 6) == (3, 1)
    with pytest.raises(pe.MeasureError):
        pe.align([], received, 6)


def test_sample_rejects_times_off_the_trace():
    t, v = square([100 * PS], 0, 200 * PS)
    assert pe.sample(t, v, [50 * PS, 150 * PS], VDD / 2).tolist() == [0, 1]
    with pytest.raises(pe.MeasureError):
        pe.sample(t, v, [250 * PS], VDD / 2)


# TAP WINDOWS AND SHIFTS

def test_window_taps_and_complements():
    assert pe.window_tap([1, 1, 0, 1, 0], 4) == "tap1"
    assert pe.window_tap([0, 0, 1, 0, 1], 4) == "tap1"
    assert pe.window_tap([1, 0, 1, 1, 0], 4) == "tap2"
    assert pe.window_tap([0, 1, 1, 1, 0], 4) == "tap3"
    assert pe.window_tap([1, 1, 1, 1, 0], 4) == "run"
    assert pe.window_tap([0, 0, 0, 0, 1], 4) == "run"
    assert pe.window_tap([1, 1, 0, 0, 0], 4) is None
    assert pe.window_tap([1, 0, 1], 2) is None


def test_edge_offsets_pick_the_right_direction():
    t, v = square([100 * PS, 163 * PS], 0, 300 * PS)
    offsets = pe.edge_offsets(t, v, VDD / 2, [98 * PS, 160 * PS], [1, -1], 30 * PS)
    assert np.allclose(offsets, [2 * PS, 3 * PS], atol=0.01 * PS)
    with pytest.raises(pe.MeasureError):
        pe.edge_offsets(t, v, VDD / 2, [98 * PS], [-1], 30 * PS)


def test_steps_and_monotonic_sense():
    shifts = np.array([[0.0, 0.5, 1.1, 1.4], [0.0, 0.6, 0.5, 1.0]]) * PS
    steps = pe.steps(shifts)
    assert steps.max() == pytest.approx(0.6 * PS)
    assert not np.all(steps > 0)
    with pytest.raises(pe.MeasureError):
        pe.steps([[0.0], [0.0]])


# BENCH PIPELINE ON A SYNTHETIC OUTPUT

def synthetic_output(bits, blocks, latency, shift_of):
    """q with each edge of bit i at its UI boundary plus SHIFT_OF(i)."""
    ui = serpe.UI
    base = serpe.FIRST_EDGE + 20 * PS
    edges = []
    for i in range(1, len(bits)):
        if bits[i] != bits[i - 1]:
            edges.append(base + (i + latency) * ui + shift_of(i))
    stop = base + (len(bits) + latency + 4) * ui
    t, v = square(edges, bits[0], stop, ramp=4 * PS, step=0.5 * PS)
    return {"time": t, "v(q)": v}


def block_of(blocks, i):
    for block in blocks:
        if block.start <= i < block.start + len(block.bits):
            return block
    return None


def test_sweep_table_recovers_known_shifts():
    bits, blocks = serpe.layout(serpe.sweep_blocks())
    per_code = {"tap1": 0.5 * PS, "tap2": 0.3 * PS, "tap3": 0.2 * PS}

    def shift_of(i):
        block = block_of(blocks, i)
        if block is None:
            return 0.0
        tap = pe.window_tap(block.bits, i - block.start)
        index = {"tap1": 0, "tap2": 1, "tap3": 2}.get(tap)
        return 0.0 if index is None else per_code[tap] * block.codes[index]

    waves = synthetic_output(bits, blocks, 3, shift_of)
    decoded = serpe.decode(bits, waves, VDD)
    assert decoded.errors == 0
    assert decoded.shift == 3
    table = serpe.sweep_table(bits, blocks, waves, decoded, VDD)
    codes = np.arange(16)
    assert np.allclose(table["tap1"], 0.5 * PS * codes, atol=0.05 * PS)
    assert np.allclose(table["tap2"], 0.3 * PS * np.minimum(codes, 7), atol=0.05 * PS)
    assert np.allclose(table["tap3"], 0.2 * PS * np.minimum(codes, 7), atol=0.05 * PS)


def test_decode_counts_a_flipped_bit():
    bits, blocks = serpe.layout(serpe.sweep_blocks()[:2])
    sent = list(bits)
    sent[30] ^= 1
    waves = synthetic_output(sent, blocks, 2, lambda i: 0.0)
    assert serpe.decode(bits, waves, VDD).errors == 1


def test_code_bits_order():
    assert serpe.code_bits((9, 5, 2)) == [1, 0, 0, 1, 1, 0, 1, 0, 1, 0]


def test_layout_rejects_an_odd_block():
    with pytest.raises(ValueError):
        serpe.layout([serpe.Block("101", (0, 0, 0))])


def test_patterns_hold_every_example_on_both_paths():
    found = {(pe.window_tap(serpe.SWEEP, j), j % 2) for j in range(4, len(serpe.SWEEP))}
    for tap in ("tap1", "tap2", "tap3"):
        assert (tap, 0) in found and (tap, 1) in found
    histories = {(serpe.HISTORIES[j - 4:j + 1], j % 2) for j in range(4, len(serpe.HISTORIES))}
    assert len(histories) == 64


# LAUNCH DELAYS

def test_launch_delays_from_the_latest_launch():
    launches = 100 * PS + 125 * PS * np.arange(6)
    delays = pe.launch_delays([140 * PS, 295 * PS, 340 * PS], launches, 125 * PS)
    assert delays == pytest.approx([40 * PS, 70 * PS, 115 * PS], rel=1e-9)


def test_launch_delays_reject_a_missing_launch_and_garbled_input():
    launches = np.array([100 * PS, 225 * PS, 475 * PS])
    with pytest.raises(pe.MeasureError):
        pe.launch_delays([400 * PS], launches, 125 * PS)
    with pytest.raises(pe.MeasureError):
        pe.launch_delays([50 * PS], launches, 125 * PS)
    with pytest.raises(pe.MeasureError):
        pe.launch_delays([np.nan], launches, 125 * PS)
    with pytest.raises(pe.MeasureError):
        pe.launch_delays([150 * PS], launches, 0.0)


# TAP TABLE

def test_tap_figures_means_and_worst_edges():
    codes = np.arange(16)
    tap1 = np.vstack([0.50 * PS * codes, 0.40 * PS * codes])
    tap1[0, 9] += 0.35 * PS
    taps23 = np.minimum(codes, 7)
    table = {"tap1": tap1, "tap2": np.vstack([0.6 * PS * taps23, 0.7 * PS * taps23]),
             "tap3": np.vstack([0.9 * PS * taps23, 0.8 * PS * taps23])}
    figures = serpe.tap_figures(table)
    assert figures["tap1_ps"][15] == pytest.approx(0.45 * 15, rel=1e-9)
    assert figures["tap1_ps"][9] == pytest.approx(0.45 * 9 + 0.175, rel=1e-9)
    assert len(figures["tap2_ps"]) == 8 and len(figures["tap3_ps"]) == 8
    assert figures["tap2_ps"][7] == pytest.approx(0.65 * 7, rel=1e-9)
    assert figures["tap1_shift_ps"] == pytest.approx(0.40 * 15, rel=1e-9)
    assert figures["tap1_step_ps"] == pytest.approx(0.85, rel=1e-9)
    assert figures["tap1_monotonic"] == 1
    assert figures["tap2_shift_ps"] == pytest.approx(0.6 * 7, rel=1e-9)
    assert figures["tap3_shift_ps"] == pytest.approx(0.8 * 7, rel=1e-9)


def test_tap_figures_flag_a_step_back_on_one_edge():
    codes = np.arange(16)
    tap1 = np.vstack([0.5 * PS * codes, 0.5 * PS * codes])
    tap1[1, 8] -= 0.6 * PS
    taps23 = np.vstack([0.5 * PS * np.minimum(codes, 7)] * 2)
    figures = serpe.tap_figures({"tap1": tap1, "tap2": taps23, "tap3": taps23})
    assert figures["tap1_monotonic"] == 0
    assert figures["tap1_step_ps"] == pytest.approx(1.1, rel=1e-9)


def test_tap_figures_reject_a_short_sweep():
    codes = np.arange(8)
    table = {"tap1": np.vstack([0.5 * PS * codes]), "tap2": np.vstack([0.5 * PS * codes]),
             "tap3": np.vstack([0.5 * PS * codes])}
    with pytest.raises(pe.MeasureError):
        serpe.tap_figures(table)


def test_clock_to_q_by_path_and_direction():
    bits, blocks = serpe.layout(serpe.sweep_blocks()[:2])
    extra = {(0, 1): 1 * PS, (0, -1): 2 * PS, (1, 1): 3 * PS, (1, -1): 4 * PS}

    def shift_of(i):
        return extra[i % 2, 1 if bits[i] else -1]

    waves = synthetic_output(bits, blocks, 3, shift_of)
    t = waves["time"]
    lag = 10 * PS
    for net, first in (("ck_in", 0), ("ckb_in", 1)):
        edges = serpe.FIRST_EDGE + lag + first * serpe.UI + np.arange(0, t[-1] - serpe.FIRST_EDGE - lag, serpe.UI)
        clock_t, clock_v = square(list(edges), 0, t[-1] + PS)
        waves[f"v({net})"] = np.interp(t, clock_t, clock_v)
    decoded = serpe.decode(bits, waves, VDD)
    delays = serpe.clock_to_q(bits, blocks[0], waves, decoded, VDD)
    # synthetic edges sit 20 ps + 3 UI after the grid, the launch edges 10 ps after it
    base = 20 + 3 * 62.5 - 10 - 125
    assert delays["ck_to_q_even_rise_ps"] == pytest.approx(base + 1, rel=1e-3)
    assert delays["ck_to_q_even_fall_ps"] == pytest.approx(base + 2, rel=1e-3)
    assert delays["ck_to_q_odd_rise_ps"] == pytest.approx(base + 3, rel=1e-3)
    assert delays["ck_to_q_odd_fall_ps"] == pytest.approx(base + 4, rel=1e-3)


def test_example_table_matches_edges_across_block_patterns():
    bits, blocks = serpe.layout(serpe.tap_blocks())
    per_code = {"tap1": 0.45 * PS, "tap2": 0.8 * PS, "tap3": 0.9 * PS}

    def shift_of(i):
        block = block_of(blocks, i)
        if block is None or i - block.start < 4:
            return 0.0
        tap = pe.window_tap(block.bits, i - block.start)
        index = {"tap1": 0, "tap2": 1, "tap3": 2}.get(tap)
        return 0.0 if index is None else per_code[tap] * block.codes[index]

    waves = synthetic_output(bits, blocks, 3, shift_of)
    decoded = serpe.decode(bits, waves, VDD)
    assert decoded.errors == 0
    table = serpe.example_table(bits, blocks, waves, decoded, VDD)
    assert table["tap1"].shape == (2, 16)
    assert table["tap2"].shape[1] >= 8 and table["tap3"].shape[1] >= 8
    for tap, codes in (("tap1", 16), ("tap2", 8), ("tap3", 8)):
        assert np.all(table[tap][:, 0] == 0.0)
        expected = per_code[tap] * np.arange(1, codes)
        assert np.allclose(table[tap][:, 1:codes], expected, rtol=0.01, atol=0.0)
    figures = serpe.tap_figures(table)
    assert figures["tap1_shift_ps"] == pytest.approx(0.45 * 15, rel=0.01)
    assert figures["tap2_shift_ps"] == pytest.approx(0.8 * 7, rel=0.01)


def test_tap_pattern_holds_both_paths_and_whole_divider_periods():
    examples = {(pe.window_tap(serpe.TAPS, j), j % 2, serpe.TAPS[j]) for j in range(4, len(serpe.TAPS))
                if pe.window_tap(serpe.TAPS, j)}
    tap1 = {entry for entry in examples if entry[0] == "tap1"}
    assert {entry[1] for entry in tap1} == {0, 1}
    assert {entry[2] for entry in tap1} == {"0", "1"}
    assert any(entry[0] == "tap2" for entry in examples) and any(entry[0] == "tap3" for entry in examples)
    assert len(serpe.TAPS) % 4 == 0


def test_tap_table_report_names(capsys):
    serpe.report_table({"tap1_ps": [0.0, 0.5], "tap1_shift_ps": 6.25, "tap1_monotonic": 1})
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["table_tap1_0_ps = 0.000", "table_tap1_1_ps = 0.500", "table_tap1_shift_ps = 6.250",
                     "table_tap1_monotonic = 1"]
