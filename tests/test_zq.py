import math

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


def test_pull_down_deck_drives_sel_high_with_both_codes(deck_env):
    deck = zq._system_deck(VDD, 0b101010, 0b000111, 25e-6, False)
    assert "Vsel sel 0 0.7\n" in deck
    assert "Xrep vdd 0 vdd 0 vdd 0 0 0 0 vdd vdd vdd vdd sel" in deck
    assert "Inode 0 node 2.5e-05\n" in deck


def test_pull_up_deck_bisects_the_reference(deck_env):
    deck = zq._system_deck(VDD, 0b000011, None, 197.5, True)
    assert "Vsel sel 0 0\n" in deck
    assert "Rext rzq 0 197.5\n" in deck
    assert "Vswap swap 0 0.7\n" in deck
    assert "Inode" not in deck


def test_source_offset_deck_moves_the_sense_side_alone(deck_env):
    source = {"sense_ohm": 100.0, "vmid_ohm": 2625.0}
    straight = zq._source_offset_deck(VDD, [2e-3, -1e-3], source, False)
    assert "Vvmid vmid_src 0 0.35\n" in straight
    assert "Vsense0 sense_src0 0 0.352\n" in straight
    assert "Vsense1 sense_src1 0 0.349\n" in straight
    assert "Vswap swap 0 0\n" in straight
    assert "Sholdmid1 mid1 vmid_src hold 0 hold\n" in straight
    assert "v(xcmp1.ip)=0.349 v(xcmp1.in)=0.35" in straight
    swapped = zq._source_offset_deck(VDD, [2e-3, -1e-3], source, True)
    assert "Vswap swap 0 0.7\n" in swapped
    assert "v(xcmp1.ip)=0.35 v(xcmp1.in)=0.349" in swapped
