import math
import re

import numpy as np
import pytest

from rocpet import zq
from rocpet.benches import zq as zq_bench

VDD = 0.7
VNODE = [ratio * VDD for ratio in zq.NODE_RATIOS]


def resistor_tables(pull_up_ohm, pull_down_ohm, rref=200.0, vmid_ratio=0.5):
    """Tables of ideal resistors, one pull-up and one pull-down value a code."""
    ipu = [[(VDD - v) / r * 1e3 for v in VNODE] for r in pull_up_ohm]
    ipd = [[v / r * 1e3 for v in VNODE] for r in pull_down_ohm]
    return {"vnode_v": VNODE, "ipu_ma": ipu, "ipd_ma": ipd, "rref_ohm": rref, "vmid_ratio": vmid_ratio}


def scaled(middle_code, offset):
    """200 ohm at MIDDLE_CODE, conductance rising with the code."""
    return [200.0 * (middle_code + offset) / (code + offset) for code in range(zq.CODE_COUNT)]


# SUPERPOSITION
def test_compose_adds_each_leg_to_the_base():
    measured = {0: [1.0, 2.0, 3.0]}
    for bit in range(zq.CODE_BITS):
        measured[1 << bit] = [1.0 + 10 ** bit, 2.0 + 2 * 10 ** bit, 3.0]
    table = zq.compose(measured)
    assert table.shape == (zq.CODE_COUNT, 3)
    assert table[0] == pytest.approx([1.0, 2.0, 3.0], rel=1e-12)
    assert table[5] == pytest.approx([1.0 + 1 + 100, 2.0 + 2 + 200, 3.0], rel=1e-12)
    assert table[63][0] == pytest.approx(1.0 + 111111, rel=1e-12)


def test_compose_without_a_single_bit_code_fails():
    measured = {code: [1.0, 1.0, 1.0] for code in (0, 1, 2, 4, 8, 16)}
    with pytest.raises(zq.ZqError):
        zq.compose(measured)


def test_superposition_error_of_a_reading_one_percent_high():
    measured = {0: [1.0, 1.0, 1.0]}
    for bit in range(zq.CODE_BITS):
        measured[1 << bit] = [2.0, 2.0, 2.0]
    measured[63] = [7.0 * 1.01, 7.0, 7.0]
    assert zq.superposition_error_pct(measured) == pytest.approx(100 * (1 - 1 / 1.01), rel=1e-6)


# TABLES
def test_interpolation_is_exact_for_a_quadratic():
    currents = [1 + 2 * v + 3 * v * v for v in VNODE]
    assert zq.interpolate(VNODE, currents, 0.3) == pytest.approx(1 + 0.6 + 0.27, rel=1e-12)


def test_replica_resistance_of_ideal_resistors():
    up = [100.0 + code for code in range(zq.CODE_COUNT)]
    down = [300.0 - code for code in range(zq.CODE_COUNT)]
    pull_up, pull_down = zq.replica_ohm(resistor_tables(up, down), VDD)
    assert pull_up == pytest.approx(up, rel=1e-9)
    assert pull_down == pytest.approx(down, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda t: t.pop("ipd_ma"),
    lambda t: t.update(ipu_ma=t["ipu_ma"][:63]),
    lambda t: t.update(ipd_ma=[[1.0, "x", 2.0]] * 64),
    lambda t: t["ipu_ma"][10].__setitem__(1, -0.5),
    lambda t: t["ipu_ma"][10].__setitem__(1, math.nan),
    lambda t: t.update(vnode_v=[0.49, 0.35, 0.21]),
    lambda t: t.update(rref_ohm=0.0),
    lambda t: t.update(vmid_ratio="half"),
])
def test_garbled_tables_fail(change):
    tables = resistor_tables(scaled(32, 32), scaled(32, 32))
    change(tables)
    with pytest.raises(zq.ZqError):
        zq.check_tables(tables)


def test_model_keys_one_code_a_key():
    tables = resistor_tables(scaled(32, 32), scaled(40, 20))
    keys = zq.model_keys(tables)
    assert len(keys) == 2 * zq.CODE_COUNT + 3
    assert keys["ipu_ma_32"] == pytest.approx(tables["ipu_ma"][32], rel=1e-12)
    assert keys["ipd_ma_63"] == pytest.approx(tables["ipd_ma"][63], rel=1e-12)
    assert keys["rref_ohm"] == [200.0]


# TRACKING
def test_tracking_error_finds_the_worst_code_in_both_orders():
    driver = np.linspace(80.0, 35.0, zq.CODE_COUNT)
    replica = 4 * driver
    early = replica.copy()
    early[3] *= 1.03
    early[50] *= 0.985
    assert zq.tracking_error_pct(early, driver) == (pytest.approx(3.0, rel=1e-9), 3)
    late = replica.copy()
    late[3] *= 0.985
    late[50] *= 1.03
    assert zq.tracking_error_pct(late, driver) == (pytest.approx(3.0, rel=1e-9), 50)


def test_tracking_error_catches_a_factor_of_two():
    driver = np.full(zq.CODE_COUNT, 50.0)
    error, _ = zq.tracking_error_pct(2 * driver, driver)
    assert error == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize("replica, driver", [
    ([200.0] * 63, [50.0] * 64),
    ([200.0] * 64, [50.0] * 63 + [math.nan]),
    ([200.0] * 64, [50.0] * 63 + [0.0]),
    ([], []),
])
def test_tracking_error_of_bad_input_fails(replica, driver):
    with pytest.raises(zq.ZqError):
        zq.tracking_error_pct(replica, driver)


def test_bench_tracking_of_a_replica_two_percent_weak_in_pull_down():
    driver_ohm = [50.0 * 64 / (32 + code) for code in range(zq.CODE_COUNT)]
    tables = resistor_tables([4 * r for r in driver_ohm], [4 * r * 1.02 for r in driver_ohm])
    table = {"codes": list(range(zq.CODE_COUNT)), "zpu_ohm": driver_ohm, "zpd_ohm": driver_ohm}
    figures = zq_bench.tracking(tables, table, VDD)
    assert figures["tracking_pu_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["tracking_pd_pct"] == pytest.approx(2.0, rel=1e-6)
    assert figures["tracking_err_pct"] == pytest.approx(2.0, rel=1e-6)


def test_bench_tracking_needs_every_driver_code():
    driver_ohm = [50.0] * 63
    table = {"codes": list(range(63)), "zpu_ohm": driver_ohm, "zpd_ohm": driver_ohm}
    with pytest.raises(zq.ZqError):
        zq_bench.tracking(resistor_tables(scaled(32, 32), scaled(32, 32)), table, VDD)


# CODE SEARCH
def test_search_codes_of_known_resistors():
    tables = resistor_tables(scaled(32, 32), scaled(44, 20))
    assert zq.search_codes(tables, VDD) == (32, 44)


def test_search_follows_the_reference_value():
    # 1 % low reference: the pull-up must reach 198 ohm, one code above 200 ohm's
    tables = resistor_tables(scaled(32, 32), scaled(32, 32), rref=198.0)
    pu_code, pd_code = zq.search_codes(tables, VDD)
    assert pu_code == 33
    assert pd_code == 33


def test_search_picks_the_nearer_code_in_both_orders():
    below = [201.0 if code == 20 else 204.0 if code == 21 else 100.0 + 300.0 * (code < 20) for code in range(64)]
    above = [204.0 if code == 20 else 201.0 if code == 21 else 100.0 + 300.0 * (code < 20) for code in range(64)]
    assert zq.search_codes(resistor_tables(below, scaled(32, 32)), VDD)[0] == 20
    assert zq.search_codes(resistor_tables(above, scaled(32, 32)), VDD)[0] == 21


def test_search_with_vmid_outside_the_table_fails():
    with pytest.raises(zq.ZqError):
        zq.search_codes(resistor_tables(scaled(32, 32), scaled(32, 32), vmid_ratio=0.8), VDD)


# WINDOWS
def test_window_means_of_a_staircase():
    t = np.arange(0, 300e-12, 1e-12)
    v = np.where(t < 100e-12, 1.0, np.where(t < 200e-12, 2.0, 3.0))
    means = zq.window_means(t, v, [(80e-12, 90e-12), (180e-12, 190e-12), (280e-12, 290e-12)])
    assert means == pytest.approx([1.0, 2.0, 3.0], rel=1e-12)


def test_window_that_has_not_settled_fails():
    t = np.arange(0, 100e-12, 1e-12)
    v = 1.0 + t / 100e-12
    with pytest.raises(zq.ZqError):
        zq.window_means(t, v, [(80e-12, 90e-12)])


@pytest.mark.parametrize("t, v, windows", [
    (np.arange(10) * 1e-12, np.ones(10), [(20e-12, 30e-12)]),
    (np.arange(10) * 1e-12, np.ones(9), [(2e-12, 8e-12)]),
    (np.arange(10) * 1e-12, np.full(10, np.nan), [(2e-12, 8e-12)]),
])
def test_window_means_of_bad_input_fail(t, v, windows):
    with pytest.raises(zq.ZqError):
        zq.window_means(t, v, windows)


# OFFSET SEARCH
def search(trip, steps=zq.SEARCH_STEPS, swapped=False):
    """Bisection against an ideal comparator whose trip point is TRIP."""
    low, high = -zq.SEARCH_RANGE, zq.SEARCH_RANGE
    for _ in range(steps):
        probe = (low + high) / 2
        out_high = (probe > trip) != swapped
        level = VDD if out_high else 0.0
        low, high = zq.bisect(low, high, probe, zq.decision(level, VDD, swapped))
    return zq.trip_point(low, high)


@pytest.mark.parametrize("trip", [3.3e-3, -7.1e-3, 0.02e-3])
def test_bisection_finds_the_trip_point(trip):
    resolution = 2 * zq.SEARCH_RANGE / 2 ** zq.SEARCH_STEPS
    assert abs(search(trip) - trip) <= resolution / 2


def test_bisection_with_swapped_inputs_reads_the_inverted_output():
    assert search(-4.0e-3, swapped=True) == pytest.approx(-4.0e-3, abs=0.05e-3)


def test_trip_point_outside_the_range_fails():
    with pytest.raises(zq.ZqError):
        search(25e-3)
    with pytest.raises(zq.ZqError):
        search(-25e-3)


@pytest.mark.parametrize("level", [0.35, math.nan, None])
def test_unresolved_or_missing_decision_fails(level):
    with pytest.raises(zq.ZqError):
        zq.decision(level, VDD, False)


def test_offset_statistics_of_known_draws():
    straight = [3.0e-3, -1.0e-3, 2.0e-3, 0.0]
    swapped = [-2.8e-3, 1.0e-3, -2.0e-3, 0.3e-3]
    result = zq.offset_statistics(straight, swapped)
    assert result["offset_mv"] == pytest.approx(3.0, rel=1e-9)
    assert result["offset_swapped_mv"] == pytest.approx(-2.8, rel=1e-9)
    assert result["sigma_mv"] == pytest.approx(np.std([3.0, -1.0, 2.0, 0.0], ddof=1), rel=1e-9)
    assert result["residual_mv"] == pytest.approx(0.15, rel=1e-9)
    assert result["draws"] == 4


def test_swap_residual_is_the_worst_in_both_orders():
    first = zq.offset_statistics([5e-3, 1e-3, 1e-3], [-1e-3, -1e-3, -0.8e-3])
    last = zq.offset_statistics([1e-3, 1e-3, 5e-3], [-0.8e-3, -1e-3, -1e-3])
    assert first["residual_mv"] == pytest.approx(2.0, rel=1e-9)
    assert last["residual_mv"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("straight, swapped", [
    ([1e-3, 2e-3], [1e-3]),
    ([1e-3], [1e-3]),
    ([1e-3, math.nan], [1e-3, 1e-3]),
])
def test_offset_statistics_of_bad_input_fail(straight, swapped):
    with pytest.raises(zq.ZqError):
        zq.offset_statistics(straight, swapped)


# DECISION TIME
def test_decision_delays_of_known_edges():
    t = np.arange(0, 2000e-12, 1e-12)
    strobe = np.where((t % 1000e-12) >= 200e-12, VDD, 0.0) * ((t % 1000e-12) < 700e-12)
    out = np.where(t >= 240e-12, VDD, 0.0) * (t < 1260e-12)
    delays = zq.decision_delays(t, strobe, out, VDD)
    assert delays == pytest.approx([40e-12, 60e-12], rel=1e-6)


def test_output_moving_before_any_strobe_fails():
    t = np.arange(0, 1000e-12, 1e-12)
    strobe = np.where(t >= 500e-12, VDD, 0.0)
    out = np.where(t >= 100e-12, VDD, 0.0)
    with pytest.raises(zq.ZqError):
        zq.decision_delays(t, strobe, out, VDD)


def test_text_in_a_waveform_fails():
    with pytest.raises(zq.ZqError):
        zq.window_means(["0", "1e-12", "x"], [1.0, 1.0, 1.0], [(0.0, 2e-12)])


def test_interval_trip_is_the_mean_of_its_end_readings():
    readings = {200.0: 1.0e-3, 194.0: -2.0e-3, 197.0: -0.4e-3}
    assert zq.interval_trip(197.0, 200.0, readings) == pytest.approx(0.3e-3, rel=1e-9)
    with pytest.raises(zq.ZqError):
        zq.interval_trip(198.5, 200.0, readings)


# SOURCE IMPEDANCE
def test_slope_of_a_quadratic():
    currents = [1 + 2 * v + 3 * v * v for v in VNODE]
    assert zq.slope(VNODE, currents, 0.3) == pytest.approx(2 + 6 * 0.3, rel=1e-12)
    falling = [5 - 4 * v for v in VNODE]
    assert zq.slope(VNODE, falling, 0.35) == pytest.approx(-4.0, rel=1e-12)


def test_sense_source_is_the_legs_in_parallel_with_the_reference():
    up = [400.0 if code == 20 else 200.0 for code in range(zq.CODE_COUNT)]
    down = [200.0] * zq.CODE_COUNT
    tables = resistor_tables(up, down)
    assert zq.source_networks(tables, VDD, 20, 1.0)["sense_ohm"] == pytest.approx(400 * 200 / 600, rel=1e-9)
    assert zq.source_networks(tables, VDD, 21, 1.0)["sense_ohm"] == pytest.approx(100.0, rel=1e-9)


def test_vmid_source_follows_rscale():
    tables = resistor_tables([200.0] * zq.CODE_COUNT, [200.0] * zq.CODE_COUNT)
    nominal = zq.source_networks(tables, VDD, 31, 1.0)["vmid_ohm"]
    assert nominal == pytest.approx((5000 + 250) / 2, rel=1e-9)
    assert zq.source_networks(tables, VDD, 31, 1.15)["vmid_ohm"] == pytest.approx((5750 + 250) / 2, rel=1e-9)


@pytest.mark.parametrize("code, rscale", [(64, 1.0), (-1, 1.0), (3.0, 1.0), (31, 0.0), (31, math.nan), (31, "1")])
def test_source_networks_of_bad_input_fail(code, rscale):
    tables = resistor_tables([200.0] * zq.CODE_COUNT, [200.0] * zq.CODE_COUNT)
    with pytest.raises(zq.ZqError):
        zq.source_networks(tables, VDD, code, rscale)


def test_source_of_legs_that_do_not_fall_with_the_node_fails():
    tables = resistor_tables([200.0] * zq.CODE_COUNT, [200.0] * zq.CODE_COUNT)
    tables["ipu_ma"][31] = [1.0, 1.5, 2.0]
    with pytest.raises(zq.ZqError):
        zq.source_networks(tables, VDD, 31, 1.0)


def test_source_without_tables_fails():
    tables = resistor_tables([200.0] * zq.CODE_COUNT, [200.0] * zq.CODE_COUNT)
    del tables["ipu_ma"]
    with pytest.raises(zq.ZqError):
        zq.source_networks(tables, VDD, 31, 1.0)


@pytest.mark.parametrize("source", [None, {}, {"sense_ohm": 100.0}, {"sense_ohm": 100.0, "vmid_ohm": -5.0},
                                    {"sense_ohm": math.inf, "vmid_ohm": 2625.0}])
def test_source_network_without_positive_resistances_fails(source):
    with pytest.raises(zq.ZqError):
        zq._source_network(0, source, "0.35")


def test_source_network_puts_the_resistances_in_the_deck():
    deck = zq._source_network(3, {"sense_ohm": 98.5, "vmid_ohm": 2625.0}, "0.36")
    assert "Rrzq3 sense_src3 rzq3 98.5\n" in deck
    assert "Rmid3 vmid_src mid3 2625\n" in deck
    assert "Vsense3 sense_src3 0 0.36\n" in deck


# IN-SYSTEM SEARCH
def node_probe(slope_v, trip_knob, offset_v, swapped=False):
    """A node that moves SLOPE_V a knob unit from vmid at TRIP_KNOB, into a comparator of OFFSET_V."""
    trip = -offset_v if swapped else offset_v

    def probe(step, value):
        reading = slope_v * (value - trip_knob)
        return reading, reading > trip
    return probe


@pytest.mark.parametrize("offset", [1.5e-3, -2.5e-3])
def test_knob_search_finds_the_reference_trip(offset):
    slope_v = 0.35 / 400                          # volts an ohm at the reference pin
    trip = zq.knob_search(zq.SYSTEM_RANGE, node_probe(slope_v, 200.0, offset))
    resolution = (zq.SYSTEM_RANGE[1] - zq.SYSTEM_RANGE[0]) / 2 ** zq.SYSTEM_STEPS * slope_v
    assert abs(trip - offset) <= resolution


@pytest.mark.parametrize("offset", [1.5e-3, -2.5e-3])
def test_knob_search_finds_the_current_trip(offset):
    slope_v = 100.0                               # volts an ampere into 100 ohm
    trip = zq.knob_search(zq.SYSTEM_CURRENT, node_probe(slope_v, 20e-6, offset))
    resolution = (zq.SYSTEM_CURRENT[1] - zq.SYSTEM_CURRENT[0]) / 2 ** zq.SYSTEM_STEPS * slope_v
    assert abs(trip - offset) <= resolution


def test_swapped_search_trips_at_the_negative_offset():
    straight = zq.knob_search(zq.SYSTEM_CURRENT, node_probe(100.0, 0.0, 2e-3))
    swapped = zq.knob_search(zq.SYSTEM_CURRENT, node_probe(100.0, 0.0, 2e-3, swapped=True))
    assert straight == pytest.approx(2e-3, rel=0.1)
    assert swapped == pytest.approx(-2e-3, rel=0.1)


def test_knob_search_without_a_trip_fails():
    with pytest.raises(zq.ZqError):
        zq.knob_search(zq.SYSTEM_CURRENT, node_probe(100.0, 0.0, 30e-3))
    with pytest.raises(zq.ZqError):
        zq.knob_search(zq.SYSTEM_CURRENT, node_probe(100.0, 0.0, -30e-3))


@pytest.mark.parametrize("reading", [math.nan, None, "1e-3"])
def test_knob_search_of_a_garbled_reading_fails(reading):
    with pytest.raises(zq.ZqError):
        zq.knob_search(zq.SYSTEM_CURRENT, lambda step, value: (reading, True))


def test_knob_search_of_a_falling_range_fails():
    with pytest.raises(zq.ZqError):
        zq.knob_search((200e-6, -200e-6), node_probe(100.0, 0.0, 0.0))


# DECKS
@pytest.fixture
def deck_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


STROBE_SOURCE = {"edge": 17e-12, "delay": 41e-12, "buffered_delay": 43e-12, "buffered_rise": 10.6e-12}


def test_pull_down_deck_drives_sel_high_with_both_codes(deck_env):
    deck = zq._system_deck(VDD, 0b101010, 0b000111, 25e-6, False, STROBE_SOURCE)
    assert "Vsel sel 0 0.7\n" in deck
    assert "Xrep vdd 0 vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd sel" in deck
    assert "Inode 0 node 2.5e-05\n" in deck


def test_pull_up_deck_bisects_the_reference(deck_env):
    deck = zq._system_deck(VDD, 0b000011, None, 197.5, True, STROBE_SOURCE)
    assert "Vsel sel 0 0\n" in deck
    assert "Rext rzq 0 197.5\n" in deck
    assert "Vswap swap 0 0.7\n" in deck
    assert "Inode" not in deck


def test_source_offset_deck_moves_the_sense_side_alone(deck_env):
    source = {"sense_ohm": 100.0, "vmid_ohm": 2625.0}
    straight = zq._source_offset_deck(VDD, [2e-3, -1e-3], source, STROBE_SOURCE, False)
    assert "Vvmid vmid_src 0 0.35\n" in straight
    assert "Vsense0 sense_src0 0 0.352\n" in straight
    assert "Vsense1 sense_src1 0 0.349\n" in straight
    assert "Vswap swap 0 0\n" in straight
    assert "v(xcmp1.swapb)=0.7" in straight
    swapped = zq._source_offset_deck(VDD, [2e-3, -1e-3], source, STROBE_SOURCE, True)
    assert "Vswap swap 0 0.7\n" in swapped
    assert "v(xcmp1.swapb)=0 " in swapped


@pytest.mark.parametrize("make_deck", [
    lambda: zq._offset_deck(VDD, [1e-3, -1e-3], STROBE_SOURCE, False),
    lambda: zq._source_offset_deck(VDD, [1e-3], {"sense_ohm": 100.0, "vmid_ohm": 2625.0}, STROBE_SOURCE, True),
    lambda: zq._system_deck(VDD, 32, None, 200.0, False, STROBE_SOURCE),
], ids=["ideal", "replica_source", "system"])
def test_comparator_decks_strobe_from_a_source_behind_the_resistor(deck_env, make_deck):
    deck = make_deck()
    assert "BUFx" not in deck and "pwl(0" not in deck
    assert f"Rstrobe strobe_src strobe {zq.STROBE_OHM:g}\n" in deck
    [line] = [line for line in deck.splitlines() if line.startswith("Bstrobe ")]
    values = [float(value) for value in line.split("pwl(time, ")[1].rstrip(")").replace("{vdd}", "0.7").split(",")]
    times, levels = values[0::2], values[1::2]
    middle, edge = zq.STROBE + STROBE_SOURCE["delay"], STROBE_SOURCE["edge"]
    assert times[1:] == pytest.approx([middle - edge / 2, middle + edge / 2, middle + edge / 2 + 1.0], rel=1e-6)
    assert levels == [0.0, 0.0, VDD, VDD]
    assert "uic" not in deck and ".nodeset" in deck


def ngspice_pwl(line, times):
    """A B source's pwl(time, ...) at TIMES as ngspice takes it, carried on along its last segment."""
    values = [float(value) for value in line.split("pwl(time, ")[1].rstrip(")").replace("{vdd}", "0.7").split(",")]
    xs, ys = np.array(values[0::2]), np.array(values[1::2])
    slope = (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return np.where(times > xs[-1], ys[-1] + slope * (times - xs[-1]), np.interp(times, xs, ys))


def test_strobe_source_holds_vdd_after_its_ramp():
    [line] = [line for line in zq._strobe_source(STROBE_SOURCE).splitlines() if line.startswith("Bstrobe ")]
    times = np.array([zq.STROBE, zq.STROBE + 100e-12, zq.STROBE + zq.STROBE_READ_AFTER, 1e-6])
    assert ngspice_pwl(line, times) == pytest.approx([0.0, VDD, VDD, VDD])


@pytest.mark.parametrize("strobe", [None, {}, {"edge": 17e-12}, {"edge": -1e-12, "delay": 40e-12},
                                    {"edge": 17e-12, "delay": math.nan}])
def test_strobe_source_without_a_positive_edge_and_delay_fails(strobe):
    with pytest.raises(zq.ZqError):
        zq._strobe_source(strobe)


def test_strobe_edge_that_would_start_before_time_zero_fails():
    with pytest.raises(zq.ZqError):
        zq._strobe_source({"edge": 100e-12, "delay": 30e-12})


def test_strobe_deck_puts_the_buffers_on_every_comparator_and_each_trial_on_one(deck_env):
    deck = zq.strobe_deck(VDD, 16)
    assert deck.count("zq_comp\n") == 16 + len(zq.STROBE_TRIAL_EDGES)
    assert "Xbuffered_out 0 vdd buffered_mid buffered BUFx4_ASAP7_75t_R\n" in deck
    assert f"Rtrial0 trial0_src trial0 {16 * zq.STROBE_OHM:g}\n" in deck
    assert "Ctrial0 trial0 0 {0.125f*cscale*wscale}\n" in deck
    assert "Cbuffered buffered 0 {2f*cscale*wscale}\n" in deck


# STROBE SOURCE
def ramp(t, middle, rise):
    """A linear ramp from 0 to VDD whose 20-80 % time is RISE."""
    return VDD * np.clip((t - middle) / (rise / 0.6) + 0.5, 0.0, 1.0)


def test_strobe_rise_of_a_known_ramp():
    t = np.arange(0, 300e-12, 0.1e-12)
    delay, rise = zq.strobe_rise(t, ramp(t, zq.STROBE + 43e-12, 10.6e-12), VDD)
    assert delay == pytest.approx(43e-12, abs=0.05e-12)
    assert rise == pytest.approx(10.6e-12, abs=0.05e-12)


def test_strobe_that_rises_twice_or_never_fails():
    t = np.arange(0, 300e-12, 0.1e-12)
    twice = ramp(t, 100e-12, 10e-12) - ramp(t, 150e-12, 10e-12) + ramp(t, 200e-12, 10e-12)
    for strobe in (twice, np.zeros_like(t)):
        with pytest.raises(zq.ZqError):
            zq.strobe_rise(t, strobe, VDD)


def test_strobe_fit_of_trials_on_a_line():
    edges = (10e-12, 20e-12, 40e-12)
    trials = [(2e-12 + 0.1 * edge, 0.6 * edge + 1e-12) for edge in edges]
    fit = zq.strobe_fit((45e-12, 0.6 * 30e-12 + 1e-12), trials, edges)
    assert fit["edge"] == pytest.approx(30e-12, rel=1e-9)
    assert fit["delay"] == pytest.approx(45e-12 - 5e-12, rel=1e-9)
    assert fit["buffered_delay"] == 45e-12


@pytest.mark.parametrize("buffered_rise", [5e-12, 30e-12])
def test_strobe_fit_outside_the_trials_fails(buffered_rise):
    edges = (10e-12, 40e-12)
    with pytest.raises(zq.ZqError):
        zq.strobe_fit((45e-12, buffered_rise), [(2e-12, 7e-12), (4e-12, 25e-12)], edges)


@pytest.mark.parametrize("trials", [[(2e-12, 25e-12), (4e-12, 7e-12)], [(2e-12, 7e-12)]])
def test_strobe_fit_of_trials_that_fall_or_are_missing_fails(trials):
    with pytest.raises(zq.ZqError):
        zq.strobe_fit((45e-12, 10e-12), trials, (10e-12, 40e-12))


@pytest.mark.parametrize("shift", [0.3e-12, -0.3e-12])
def test_strobe_error_within_the_tolerance_has_its_sign(shift):
    t = np.arange(0, 300e-12, 0.1e-12)
    strobe = ramp(t, zq.STROBE + 43e-12 + shift, 10e-12)
    assert zq.strobe_error(t, strobe, VDD, STROBE_SOURCE) == pytest.approx(shift, abs=0.05e-12)


@pytest.mark.parametrize("shift", [1e-12, -1e-12])
def test_strobe_error_beyond_the_tolerance_fails(shift):
    t = np.arange(0, 300e-12, 0.1e-12)
    with pytest.raises(zq.ZqError):
        zq.strobe_error(t, ramp(t, zq.STROBE + 43e-12 + shift, 10e-12), VDD, STROBE_SOURCE)


# EARLY DECISION READ
def decided_waves(stop, high_output, split_sign):
    """One comparator whose latch splits at 150 ps and whose output follows 20 ps later, run to STOP."""
    t = np.arange(0, stop, 1e-12)
    split = np.where(t >= 150e-12, split_sign * VDD, 0.0)
    out = np.where(t >= 170e-12, VDD if high_output else 0.0, 0.0)
    return {"time": t, "v(out)": out, "v(xcmp.outp)": VDD / 2 + split / 2, "v(xcmp.outn)": VDD / 2 - split / 2}


@pytest.mark.parametrize("high, swapped, expected", [(True, False, 1), (False, False, 0), (True, True, 0)])
def test_decision_of_a_run_stopped_once_decided(high, swapped, expected):
    waves = decided_waves(200e-12, high, 1 if high else -1)
    assert zq.read_decisions(waves, [("xcmp", "out")], VDD, swapped) == [expected]


def test_decision_read_before_the_output_follows_its_latch_fails():
    waves = decided_waves(200e-12, False, 1)
    with pytest.raises(zq.ZqError):
        zq.read_decisions(waves, [("xcmp", "out")], VDD, False)


def test_decision_of_a_full_run_is_read_at_the_read_time():
    waves = decided_waves(zq.STROBE + zq.STROBE_READ_AFTER + 10e-12, True, 1)
    waves["v(out)"][waves["time"] > zq.STROBE + zq.STROBE_READ_AFTER + 5e-12] = 0.0
    assert zq.read_decisions(waves, [("xcmp", "out")], VDD, False) == [1]


def test_decision_of_a_run_that_stops_before_the_strobe_fails():
    with pytest.raises(zq.ZqError):
        zq.read_decisions(decided_waves(zq.STROBE - 5e-12, True, 1), [("xcmp", "out")], VDD, False)


def monitor(run, levels):
    """The value of the deck's decided monitor with node voltages LEVELS."""
    [line] = [line for line in run.splitlines() if line.startswith("Bdecided decided 0 V = ")]
    expression = re.sub(r"v\(([^)]+)\)", lambda match: repr(levels[match.group(1)]), line.split(" V = ")[1])
    return eval(expression, {"min": min})


def latch_levels(out0, split0, out1, split1):
    return {"out0": out0, "xcmp0.outp": VDD / 2 + split0 / 2, "xcmp0.outn": VDD / 2 - split0 / 2,
            "out1": out1, "xcmp1.outp": VDD / 2 + split1 / 2, "xcmp1.outn": VDD / 2 - split1 / 2}


def test_comparator_run_stops_once_every_output_follows_its_latch():
    run = zq._comparator_run(VDD, zq._pairs(2), False)
    limit = float(re.search(r"stop when v\(decided\) > (\S+)", run).group(1))
    assert limit == pytest.approx(0.4 * VDD ** 2)
    assert monitor(run, latch_levels(VDD, VDD, 0.0, -VDD)) > limit
    assert monitor(run, latch_levels(0.0, -VDD, 0.0, -0.98 * VDD)) > limit


@pytest.mark.parametrize("levels", [
    (VDD, VDD, 0.0, 0.0),              # second latch not split
    (VDD, VDD, 0.0, VDD),              # second output not yet at the rail of its split
    (0.0, -VDD, 0.5 * VDD, -VDD),      # second output on its way
    (0.75 * VDD, 0.85 * VDD, VDD, VDD),
], ids=["unsplit", "unfollowed", "moving", "first_slow"])
def test_comparator_run_goes_on_while_a_comparator_has_not_decided(levels):
    run = zq._comparator_run(VDD, zq._pairs(2), False)
    limit = float(re.search(r"stop when v\(decided\) > (\S+)", run).group(1))
    assert monitor(run, latch_levels(*levels)) < limit
    assert f"tran 1p {zq.STROBE + zq.STROBE_READ_AFTER + 10e-12:.5e} 0 {zq.COMPARATOR_MAX_STEP}\n" in run


def test_strobe_fit_takes_the_bracket_above_the_flat_rise_of_the_shortest_ramps():
    edges = (4e-12, 8e-12, 16e-12, 32e-12)
    trials = [(12e-12, 27.8e-12), (12e-12, 27.7e-12), (13e-12, 28.6e-12), (15e-12, 32.7e-12)]
    fit = zq.strobe_fit((54e-12, 30.65e-12), trials, edges)
    assert fit["edge"] == pytest.approx(24e-12, rel=1e-9)
    assert fit["delay"] == pytest.approx(54e-12 - 14e-12, rel=1e-9)


def test_strobe_fit_with_a_falling_rise_above_the_bracket_fails():
    edges = (4e-12, 8e-12, 16e-12, 32e-12)
    trials = [(12e-12, 10e-12), (12e-12, 20e-12), (13e-12, 40e-12), (15e-12, 35e-12)]
    with pytest.raises(zq.ZqError):
        zq.strobe_fit((54e-12, 15e-12), trials, edges)
