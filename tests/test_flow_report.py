from pathlib import Path

import numpy as np
import pytest

from rocpet import flowreport, handoff
from rocpet.benches import des, flow
from rocpet.benches import handoff as handoff_bench

CASES = Path(__file__).parent / "cases"
DONE = "[INFO DRT-0198] Complete detail routing.\n"


def case(name):
    return (CASES / name).read_text()


def timings():
    return {corner: flowreport.parse_timing(case(f"flow_timing_{corner}.rpt")) for corner in flowreport.CORNERS}


# TIMING REPORT
def test_known_slacks_of_each_corner():
    slow = flowreport.parse_timing(case("flow_timing_slow.rpt"))
    fast = flowreport.parse_timing(case("flow_timing_fast.rpt"))
    assert slow["corner"] == "slow" and fast["corner"] == "fast"
    assert slow["slack"] == {"max": pytest.approx(-37.25), "min": pytest.approx(12.50)}
    assert fast["slack"] == {"max": pytest.approx(215.40), "min": pytest.approx(3.75)}
    assert slow["tns"]["max"] == pytest.approx(-412.80)
    assert slow["area_um2"] == pytest.approx(1034.0)
    assert slow["usage"]["Total"] == (14570, pytest.approx(1581.98))
    assert slow["usage"]["Sequential cell"][0] == 900


def test_check_setup_warnings_are_counted():
    assert flowreport.unconstrained_endpoints(timings()["slow"]) == 0
    assert flowreport.other_check_warnings(timings()["slow"]) == 0
    assert flowreport.unconstrained_endpoints(timings()["fast"]) == 2
    assert flowreport.other_check_warnings(timings()["fast"]) == 1


def test_report_in_nanoseconds_fails():
    with pytest.raises(flowreport.FlowReportError, match="time unit"):
        flowreport.parse_timing(case("flow_timing_slow.rpt").replace(" time 1ps", " time 1ns"))


@pytest.mark.parametrize("cut", ["worst slack min 12.50\n", "end of report\n", "check_setup\n",
                                 "Design area 1034 um^2 52% utilization.\n", "corner slow\n"])
def test_report_missing_a_part_fails(cut):
    text = case("flow_timing_slow.rpt")
    assert cut in text
    with pytest.raises(flowreport.FlowReportError):
        flowreport.parse_timing(text.replace(cut, ""))


@pytest.mark.parametrize("old, new", [("worst slack max -37.25", "worst slack max INF"),
                                      ("worst slack min 12.50", "worst slack min 12.5 ns"),
                                      ("tns max -412.80", "tns max -412,80"),
                                      ("check_setup\n", "check_setup\nError: timing graph has a loop\n"),
                                      ("derate set_timing_derate -late 1.0500", "derate late 1.05")])
def test_garbled_line_fails(old, new):
    text = case("flow_timing_slow.rpt")
    assert old in text
    with pytest.raises(flowreport.FlowReportError):
        flowreport.figures({"slow": flowreport.parse_timing(text.replace(old, new)),
                            "fast": timings()["fast"]},
                           case("flow_route_drc.rpt"), DONE)


def test_slack_given_twice_fails():
    text = case("flow_timing_slow.rpt").replace("worst slack min 12.50\n", "worst slack min 12.50\nworst slack min 9.00\n")
    with pytest.raises(flowreport.FlowReportError, match="twice"):
        flowreport.parse_timing(text)


# DERATE
def test_derate_of_five_percent_both_ways():
    assert flowreport.derate_percent(["set_timing_derate -early 0.9500",
                                      "set_timing_derate -late 1.0500"]) == pytest.approx(5.0)


@pytest.mark.parametrize("lines", [
    ["set_timing_derate -early -cell_delay 0.95", "set_timing_derate -late -cell_delay 1.05",
     "set_timing_derate -early -net_delay 0.97", "set_timing_derate -late -net_delay 1.05"],
    ["set_timing_derate -late -net_delay 1.05", "set_timing_derate -early -net_delay 0.97",
     "set_timing_derate -late -cell_delay 1.05", "set_timing_derate -early -cell_delay 0.95"],
])
def test_smallest_derate_wins_in_either_order(lines):
    assert flowreport.derate_percent(lines) == pytest.approx(3.0)


def test_later_derate_overrides_and_late_below_one_counts_negative():
    assert flowreport.derate_percent(["set_timing_derate -early 0.95", "set_timing_derate -late 1.05",
                                      "set_timing_derate -late -data 0.98"]) == pytest.approx(-2.0)


def test_missing_net_derate_counts_as_none():
    assert flowreport.derate_percent(["set_timing_derate -early -cell_delay 0.95",
                                      "set_timing_derate -late -cell_delay 1.05"]) == pytest.approx(0.0)
    assert flowreport.derate_percent([]) == pytest.approx(0.0)


def test_check_derate_alone_does_not_count():
    assert flowreport.derate_percent(["set_timing_derate -early -cell_check 0.90",
                                      "set_timing_derate -late -cell_check 1.10"]) == pytest.approx(0.0)


@pytest.mark.parametrize("line", ["set_timing_derate -early", "set_timing_derate -early 0.95 1.05",
                                  "set_timing_derate -early -bogus 0.95", "set_timing_derate -late 1.05 [get_cells u1]",
                                  "set_clock_latency -source 10"])
def test_garbled_derate_fails(line):
    with pytest.raises(flowreport.FlowReportError):
        flowreport.derate_percent([line])


def test_flow_derate_takes_the_smaller_corner_in_either_order():
    assert flowreport.figures(timings(), "", DONE)["derate_pct"] == \
        pytest.approx(3.0)
    swapped = timings()
    swapped["slow"]["derates"], swapped["fast"]["derates"] = swapped["fast"]["derates"], swapped["slow"]["derates"]
    assert flowreport.figures(swapped, "", DONE)["derate_pct"] == \
        pytest.approx(3.0)


# ROUTE
def test_route_violations_are_counted():
    assert flowreport.route_violations(case("flow_route_drc.rpt")) == 2
    assert flowreport.route_violations("") == 0


def test_garbled_route_report_fails():
    with pytest.raises(flowreport.FlowReportError):
        flowreport.route_violations(case("flow_route_drc.rpt") + "Short at M3\n")


def test_router_log_and_report_must_agree():
    assert flowreport.router_count(case("flow_route.log")) == 2
    with pytest.raises(flowreport.FlowReportError, match="logged 2"):
        flowreport.figures(timings(), "", case("flow_route.log"))


def test_unfinished_route_fails():
    with pytest.raises(flowreport.FlowReportError, match="finished route"):
        flowreport.figures(timings(), "", "[INFO DRT-0195] Start detail routing.\n")


# FIGURES
def test_figures_of_both_corners():
    result = flowreport.figures(timings(), case("flow_route_drc.rpt"), case("flow_route.log"))
    assert result["setup_slack_slow_ps"] == pytest.approx(-37.25)
    assert result["hold_slack_slow_ps"] == pytest.approx(12.50)
    assert result["setup_slack_fast_ps"] == pytest.approx(215.40)
    assert result["hold_slack_fast_ps"] == pytest.approx(3.75)
    assert result["route_violations"] == 2
    assert result["unconstrained_endpoints_fast"] == 2
    assert result["cells"] == 14570 - 8814 - 386 and result["flops"] == 900
    assert result["hw_next_setup_slack_slow_ps"] == pytest.approx(261.36)
    assert result["hw_next_hold_slack_fast_ps"] == pytest.approx(96.10)
    assert result["rd_setup_slack_fast_ps"] == pytest.approx(280.25)
    assert result["rd_hold_slack_slow_ps"] == pytest.approx(77.76)


@pytest.mark.parametrize("cut", ["boundary rd min 77.76\n", "boundary hw_next max 261.36\n"])
def test_missing_boundary_fails(cut):
    with pytest.raises(flowreport.FlowReportError, match="boundary"):
        flowreport.parse_timing(case("flow_timing_slow.rpt").replace(cut, ""))


def test_boundary_given_twice_fails():
    text = case("flow_timing_slow.rpt").replace("boundary rd min 77.76\n", "boundary rd min 77.76\nboundary rd min 70.00\n")
    with pytest.raises(flowreport.FlowReportError, match="twice"):
        flowreport.parse_timing(text)


def test_corner_reports_swapped_fail():
    swapped = {"slow": timings()["fast"], "fast": timings()["slow"]}
    with pytest.raises(flowreport.FlowReportError, match="corner"):
        flowreport.figures(swapped, "", DONE)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flowreport.FlowReportError, match="no report"):
        flow.collect(tmp_path)
    reports = flow.folders(tmp_path)["reports"]
    reports.mkdir(parents=True)
    (reports / "rocpet_timing_slow.rpt").write_text(case("flow_timing_slow.rpt"))
    with pytest.raises(flowreport.FlowReportError, match="no report"):
        flow.collect(tmp_path)


def test_collect_reads_a_finished_run(tmp_path):
    paths = flow.folders(tmp_path)
    for folder in paths.values():
        folder.mkdir(parents=True)
    for corner in flowreport.CORNERS:
        (paths["reports"] / f"rocpet_timing_{corner}.rpt").write_text(case(f"flow_timing_{corner}.rpt"))
    (paths["reports"] / "5_route_drc.rpt").write_text("")
    (paths["logs"] / "5_2_route.log").write_text(DONE)
    result = flow.collect(tmp_path)
    assert result["route_violations"] == 0
    assert result["setup_slack_slow_ps"] == pytest.approx(-37.25)


# PORT BUDGETS FROM THE BENCH WAVEFORMS
PS = 1e-12
STEP = 0.5 * PS
RAMP = 4 * PS


def square(time, rises, falls, low=0.0, high=0.7):
    """A clock that rises at RISES and falls at FALLS, each edge a RAMP wide, starting low."""
    edges = sorted([(edge, high) for edge in rises] + [(edge, low) for edge in falls])
    points, level = [(time[0], low)], low
    for edge, new in edges:
        points += [(edge - RAMP / 2, level), (edge + RAMP / 2, new)]
        level = new
    points.append((time[-1], level))
    at, value = zip(*points)
    return np.interp(time, at, value)


def divided(input_rises, delay):
    """Rises and falls of a divide-by-two that toggles DELAY after every input rise."""
    toggles = np.asarray(input_rises) + delay
    return toggles[0::2], toggles[1::2]


def before(edges, stop):
    return edges[edges < stop - RAMP]


def transmit_clocks(stop, ck_delay, ck4_delay, ck2_delay, ck1_delay, ck2q_delay):
    time = np.arange(0.0, stop, STEP)
    period = handoff_bench.CK_PERIOD
    ph0 = handoff_bench.CLOCK_START + handoff_bench.SOURCE_EDGE / 2 + period * np.arange(int(stop / period))
    ck_rises = ph0 + ck_delay
    ck4_rises, ck4_falls = divided(ck_rises, ck4_delay)
    ck2_rises, ck2_falls = divided(ck4_rises, ck2_delay)
    ck1_rises, ck1_falls = divided(ck2_rises, ck1_delay)
    ck2q_rises = ck4_falls[1::2] + ck2q_delay
    ck2q_falls = ck4_falls[0::2] + ck2q_delay
    def keep(edges):
        return before(edges, stop)

    return time, {
        "ck": square(time, keep(ck_rises), keep(ck_rises + period / 2)),
        "xser.ck4": square(time, keep(ck4_rises), keep(ck4_falls)),
        "xser.ck2": square(time, keep(ck2_rises), keep(ck2_falls)),
        "ck1": square(time, keep(ck1_rises), keep(ck1_falls)),
        "ck2q": square(time, keep(ck2q_rises), keep(ck2q_falls[ck2q_falls > ck2q_rises[0]])),
    }


@pytest.mark.parametrize("delays, ck1, ck2q", [((20, 30, 35, 40, 25), 125.0, 75.0),
                                                ((10, 45, 20, 60, 50), 135.0, 105.0)])
def test_transmit_source_latency_follows_the_divider_chain(delays, ck1, ck2q):
    time, waves = transmit_clocks(6e-9, *(delay * PS for delay in delays))
    latency = handoff_bench.source_latency(time, waves, 0.7, 1e-9)
    assert latency["ck1_source_latency_ps"] == pytest.approx(ck1 * PS, rel=0.01)
    assert latency["ck2q_source_latency_ps"] == pytest.approx(ck2q * PS, rel=0.01)


def test_transmit_source_latency_without_a_waveform_fails():
    time, waves = transmit_clocks(6e-9, 20 * PS, 30 * PS, 35 * PS, 40 * PS, 25 * PS)
    del waves["xser.ck2"]
    with pytest.raises(KeyError):
        handoff_bench.source_latency(time, waves, 0.7, 1e-9)
    time, waves = transmit_clocks(6e-9, 20 * PS, 30 * PS, 35 * PS, 40 * PS, 25 * PS)
    waves["ck1"] = np.zeros_like(time)
    with pytest.raises(handoff.HandoffError, match="no data change"):
        handoff_bench.source_latency(time, waves, 0.7, 1e-9)


def receive_waves(pad_delay, rck4_delay, rck2_delay, rd_delays, stop=4.5e-9):
    time = np.arange(0.0, stop, STEP)
    pad_rises = 30 * PS + des.CK_PERIOD * np.arange(int(stop / des.CK_PERIOD))
    rck_rises = pad_rises + pad_delay
    rck4_rises, rck4_falls = divided(rck_rises, rck4_delay)
    rck2_rises, rck2_falls = divided(rck4_rises, rck2_delay)
    def keep(edges):
        return before(edges, stop)

    waves = {
        "time": time,
        "v(pad_ck)": square(time, keep(pad_rises), keep(pad_rises + des.CK_PERIOD / 2), 0.2, 0.5),
        "v(rck)": square(time, keep(rck_rises), keep(rck_rises + des.CK_PERIOD / 2)),
        "v(xrx.rck4)": square(time, keep(rck4_rises), keep(rck4_falls)),
        "v(rck2)": square(time, keep(rck2_rises), keep(rck2_falls)),
    }
    for bit, delay in enumerate(rd_delays):
        changes = keep(rck2_rises + delay)
        waves[f"v(rd{bit})"] = square(time, changes[0::2], changes[1::2])
    return waves


@pytest.mark.parametrize("rd_delays", [[250, 262, 275, 281, 300, 310, 320, 328],
                                       [328, 320, 310, 300, 281, 275, 262, 250]])
def test_rd_clock_to_output_takes_the_earliest_and_latest_bit_in_either_order(rd_delays):
    waves = receive_waves(40 * PS, 30 * PS, 35 * PS, [delay * PS for delay in rd_delays])
    result = des.port_timing(waves, 0.7)
    assert result["rd_clock_to_output_min_ps"] == pytest.approx(250.0, rel=0.005)
    assert result["rd_clock_to_output_max_ps"] == pytest.approx(328.0, rel=0.005)
    assert result["rck2_source_latency_ps"] == pytest.approx(105.0, rel=0.01)


def test_rck2_latency_counts_every_stage():
    waves = receive_waves(80 * PS, 30 * PS, 60 * PS, [260 * PS] * 8)
    assert des.port_timing(waves, 0.7)["rck2_source_latency_ps"] == pytest.approx(170.0, rel=0.01)


def test_rd_without_a_waveform_or_an_edge_fails():
    waves = receive_waves(40 * PS, 30 * PS, 35 * PS, [260 * PS] * 8)
    del waves["v(rd3)"]
    with pytest.raises(KeyError):
        des.port_timing(waves, 0.7)
    waves = receive_waves(40 * PS, 30 * PS, 35 * PS, [260 * PS] * 8)
    waves["v(xrx.rck4)"] = np.zeros_like(waves["time"])
    with pytest.raises(des.BenchError, match="no edge"):
        des.port_timing(waves, 0.7)
