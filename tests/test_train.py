import numpy as np
import pytest

from rocpet import spice
from rocpet.benches import train

PS = 1e-12


# SLICER PAD NETWORK
@pytest.mark.parametrize("vdd, rscale", [(0.7, 1.0), (0.665, 1.15), (0.735, 0.85)])
@pytest.mark.parametrize("centre", [-12e-3, 0.0, 7e-3])
def test_pad_network_levels(vdd, rscale, centre):
    corner = spice.Corner("test", vdd, 25, rscale, 1.0, 1.0, 0.0)
    step = 20e-3
    buffer_ohm, bias, gain = train.pad_network(corner, step)
    conductances = [1 / (50.0 * rscale), 1 / train.SLICER_SOURCE_OHM, 1 / buffer_ohm]

    # nodal solution of the pad: termination to vdd/2, bias source, kit buffer
    def pad(buffer_volts, bias_volts):
        sources = [vdd / 2, bias_volts, buffer_volts]
        return sum(g * v for g, v in zip(conductances, sources)) / sum(conductances)

    assert pad(0.0, bias(centre)) - vdd / 2 == pytest.approx(centre - step / 2, rel=1e-9, abs=1e-12)
    assert pad(vdd, bias(centre)) - pad(0.0, bias(centre)) == pytest.approx(step, rel=1e-9)
    assert pad(0.0, bias(centre) + 0.1) - pad(0.0, bias(centre)) == pytest.approx(0.1 * gain, rel=1e-9)


# CLOCK DELAY PIECES
def test_piece_is_the_delay_to_the_next_edge():
    start = 100 * PS + 125 * PS * np.arange(12)
    stop = start + 43.5 * PS
    assert train._piece(start, stop, 300 * PS) == pytest.approx(43.5 * PS, rel=1e-9)


def test_piece_skips_start_up_edges():
    start = 100 * PS + 125 * PS * np.arange(12)
    stop = start + 40 * PS
    stop[:3] += 20 * PS                      # start-up edges later than the settled ones
    assert train._piece(start, stop, 400 * PS) == pytest.approx(40 * PS, rel=1e-9)
    with pytest.raises(spice.SimulationError):
        train._piece(start, stop, 0.0)


def test_piece_needs_edges():
    start = 100 * PS + 125 * PS * np.arange(3)
    with pytest.raises(spice.SimulationError):
        train._piece(start, start + 40 * PS, 0.0)


# CLOCK-PATH TABLES
def test_select_delays_against_select_zero():
    absolute = [110.0, 125.7, 16.2, 31.9, 47.5, 63.2, 78.8, 94.4]
    relative = train._relative(absolute, 125.0)
    assert relative[0] == 0.0
    assert relative[1] == pytest.approx(15.7)
    assert relative[2] == pytest.approx(31.2)         # wrapped past the period
    assert relative[7] == pytest.approx(109.4)


def test_fine_delays_against_fine_zero():
    absolute = [100.0, 103.0, 106.5, 110.0, 113.0, 117.0, 121.0, 2.0]
    relative = train._fine_relative(absolute)
    assert relative[:2] == [0.0, pytest.approx(3.0)]
    assert relative[-1] == pytest.approx(27.0)       # 2 ps is one period later than 127 ps
    earlier = train._fine_relative([100.0, 98.0] + [100.0] * 6)
    assert earlier[1] == pytest.approx(-2.0)


def test_fine_delays_need_eight_codes():
    with pytest.raises(ValueError):
        train._fine_relative([100.0, 103.0])


# MODEL OUTPUT
def test_model_program_must_exist(tmp_path, monkeypatch):
    monkeypatch.setattr(train, "MODEL_PROGRAM", tmp_path / "rocpet_model")
    with pytest.raises(spice.SimulationError, match="make build"):
        train.run_model(tmp_path / "params.txt", tmp_path)


def test_model_output_without_codes_fails(tmp_path, monkeypatch):
    program = tmp_path / "rocpet_model"
    program.write_text("#!/bin/sh\necho 'zpu = 30'\necho 'zpd = 31'\n")
    program.chmod(0o755)
    monkeypatch.setattr(train, "MODEL_PROGRAM", program)
    with pytest.raises(spice.SimulationError, match="pe1"):
        train.run_model(tmp_path / "params.txt", tmp_path)


def test_model_output_is_read(tmp_path, monkeypatch):
    program = tmp_path / "rocpet_model"
    lines = ["zpu = 30", "zpd = 29", "pe1 = 3", "pe2 = 1", "pe3 = 0", "phsel = 5", "fine = 2",
             "link_up = 1", "linkup_us = 91.250"]
    program.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    program.chmod(0o755)
    monkeypatch.setattr(train, "MODEL_PROGRAM", program)
    values, _ = train.run_model(tmp_path / "params.txt", tmp_path)
    assert values["zpd"] == 29 and values["phsel"] == 5
    assert values["linkup_us"] == pytest.approx(91.25)


def test_model_failure_is_a_failure(tmp_path, monkeypatch):
    program = tmp_path / "rocpet_model"
    program.write_text("#!/bin/sh\necho 'rocpet_model: no table slicer' >&2\nexit 1\n")
    program.chmod(0o755)
    monkeypatch.setattr(train, "MODEL_PROGRAM", program)
    with pytest.raises(spice.SimulationError, match="exited with 1"):
        train.run_model(tmp_path / "params.txt", tmp_path)


# SLICER DECISIONS
def clock_and_latch(decisions, vdd=0.7, resolve=30 * PS):
    """RCK from t = 0 and a latch output that takes each decision RESOLVE after its rising edge."""
    t = np.arange(0, (train.LEAD_CYCLES + len(decisions) + 3) * train.PERIOD, 0.5 * PS)
    phase = np.mod(t, train.PERIOD)
    rck = np.where(phase < train.PERIOD / 2, vdd, 0.0)
    latch = np.zeros_like(t)
    for k, decision in enumerate(decisions):
        start = (train.LEAD_CYCLES + 1 + k) * train.PERIOD + resolve
        latch[t >= start] = decision * vdd
    return {"time": t, "v(rck)": rck, "v(dec_e)": latch}


def test_slicer_cycles_pair_each_edge_with_its_own_decision():
    decisions = [0, 1, 1, 0, 1, 0, 0, 1]
    waves = clock_and_latch(decisions)
    edges, read = train.slicer_cycles(waves, 0.7, len(decisions))
    assert list(read) == decisions
    assert edges[0] == pytest.approx((train.LEAD_CYCLES + 1) * train.PERIOD, rel=1e-3)
    assert np.diff(edges) == pytest.approx(np.full(len(decisions) - 1, train.PERIOD), rel=1e-3)


def test_slicer_cycles_need_enough_edges():
    waves = clock_and_latch([0, 1])
    with pytest.raises(spice.SimulationError):
        train.slicer_cycles(waves, 0.7, 8)
