import numpy as np
import pytest

from rocpet import pe, spice
from rocpet.benches import clkpath, serpe, train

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


# CLOCK DELAY
def clock_waves(pieces_ps, stop=train.CLOCK_PERIODS + 1):
    """Trapezoidal clocks whose rising mid-level crossings trail ph0 by the running sum of PIECES_PS.

    The pads swing about a mid level away from vdd/2, as the pads of the deck do.
    """
    t = np.arange(0.0, stop * train.PERIOD, 0.25 * PS)
    waves = {"time": t}
    lag = 0.0
    levels = {"v(near_ck)": (0.20, 0.36), "v(far_ck)": (0.25, 0.33)}
    for name, piece in zip(("v(ph0)", "v(ckd)", "v(near_ck)", "v(far_ck)", "v(rck)"), [0.0] + list(pieces_ps)):
        lag += piece * PS
        low, high = levels.get(name, (0.0, 0.7))
        phase = np.mod(t - 20 * PS - lag, train.PERIOD) / train.PERIOD
        ramp = 8 * PS / train.PERIOD
        shape = np.clip(np.minimum(phase / ramp + 0.5, (0.5 - phase) / ramp + 0.5), 0.0, 1.0)
        waves[name] = low + (high - low) * np.where(phase > 0.75, np.clip((phase - 1) / ramp + 0.5, 0, 1), shape)
    return waves


def test_clock_delay_is_the_sum_of_its_pieces():
    pieces = [71.9, 34.4, 21.3, 45.2]
    found = train.clock_delay_figures(clock_waves(pieces), 0.7)
    assert np.array(found["pieces"]) / PS == pytest.approx(pieces, rel=1e-3)
    assert found["clock_delay"] == pytest.approx(sum(pieces) * PS, rel=1e-3)


def test_clock_delay_times_the_pads_at_their_own_mid_level():
    waves = clock_waves([40.0, 30.0, 20.0, 50.0])
    found = train.clock_delay_figures(waves, 0.7)
    # at vdd/2 the pad swings (0.20 to 0.36 V, 0.25 to 0.33 V) would never be crossed
    assert found["pieces"][1] == pytest.approx(30 * PS, rel=1e-3)
    assert found["pieces"][2] == pytest.approx(20 * PS, rel=1e-3)


@pytest.mark.parametrize("damage", ["missing", "nan", "short"])
def test_clock_delay_refuses_a_broken_run(damage):
    waves = clock_waves([71.9, 34.4, 21.3, 45.2])
    if damage == "missing":
        del waves["v(far_ck)"]
    elif damage == "nan":
        waves["v(rck)"][4000] = np.nan
    else:
        keep = waves["time"] < (train.CLOCK_SKIP + 1) * train.PERIOD
        waves = {name: value[keep] for name, value in waves.items()}
    with pytest.raises(spice.SimulationError):
        train.clock_delay_figures(waves, 0.7)


def test_clock_delay_deck_powers_up(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = train.clock_delay_deck(0.7, clkpath.Drive(20e-12, 23e-12, 6e-12, 1050.0))
    assert " uic" in deck.split("tran ")[1].splitlines()[0]
    assert ".ic v(vref)={vdd/2}" in deck
    assert "gminsteps" not in deck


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


# EMPHASIS TAP TABLE
def square(edges, first_level, stop, vdd=0.7, ramp=4 * PS, step=0.5 * PS):
    t = np.arange(0.0, stop, step)
    v = np.full(t.size, vdd * first_level, dtype=float)
    level = first_level
    for edge in edges:
        target = 1 - level
        part = np.clip((t - (edge - ramp / 2)) / ramp, 0.0, 1.0)
        v = np.where(t >= edge - ramp / 2, vdd * (level + (target - level) * part), v)
        level = target
    return t, v


def synthetic_sweep(blocks, per_code, neighbour=0.0):
    """q of a code sweep with each example edge moved by its own tap's code times PER_CODE.

    NEIGHBOUR moves every edge that is not a tap-1 example by that much per tap-1 code, as pe1's
    load does on the real serializer.
    """
    bits, blocks = serpe.layout(blocks)

    def shift(i):
        block = next((b for b in blocks if b.start <= i < b.start + len(b.bits)), None)
        if block is None:
            return 0.0
        tap = pe.window_tap(block.bits, i - block.start) if i - block.start >= 4 else None
        codes = dict(zip(("tap1", "tap2", "tap3"), block.codes))
        own = per_code[tap] * codes[tap] if tap in per_code else 0.0
        return own + (0.0 if tap == "tap1" else neighbour * codes["tap1"])

    base = serpe.FIRST_EDGE + 20 * PS
    edges = [base + (i + 3) * serpe.UI + shift(i) for i in range(1, len(bits)) if bits[i] != bits[i - 1]]
    t, v = square(edges, bits[0], base + (len(bits) + 7) * serpe.UI)
    waves = {"time": t, "v(q)": v}
    return bits, blocks, waves, serpe.decode(bits, waves, 0.7)


PER_CODE = {"tap1": 0.45 * PS, "tap2": 0.8 * PS, "tap3": 0.9 * PS}


def test_sweeps_move_one_tap_or_the_two_banks_with_the_rest_at_zero():
    assert [block.codes for block in train.sweep_blocks("tap1")] == [(code, 0, 0) for code in range(16)]
    assert [block.codes for block in train.sweep_blocks("banks")] == [(0, code, code) for code in range(8)]
    blocks = train.sweep_blocks("banks")
    assert all(block.bits == serpe.TAPS for block in blocks)
    tail = train.tail_block(blocks)
    assert tail.codes == (0, 7, 7) and serpe.TAPS.startswith(tail.bits) and len(tail.bits) % 4 == 0


@pytest.mark.parametrize("kind, taps", [("tap1", {"tap1": 16}), ("banks", {"tap2": 8, "tap3": 8})])
def test_sweep_shifts_read_each_tap_from_its_own_blocks(kind, taps):
    blocks = train.sweep_blocks(kind)
    bits, blocks, waves, decoded = synthetic_sweep(blocks + [train.tail_block(blocks)], PER_CODE, neighbour=0.03 * PS)
    assert decoded.errors == 0
    table = train.sweep_shifts(bits, blocks[:-1], waves, decoded, 0.7, kind)
    for tap, count in taps.items():
        assert table[tap].shape[1] == count
        assert np.allclose(table[tap][:, 1:], PER_CODE[tap] * np.arange(1, count), rtol=0.01, atol=0.0)


def test_sweep_shifts_take_blocks_in_code_order_whatever_their_order_in_time():
    blocks = train.sweep_blocks("tap1")[::-1]
    bits, blocks, waves, decoded = synthetic_sweep(blocks + [train.tail_block(blocks)], PER_CODE)
    table = train.sweep_shifts(bits, blocks[:-1], waves, decoded, 0.7, "tap1")
    assert np.all(np.diff(table["tap1"], axis=1) > 0)
    assert table["tap1"][:, 15] == pytest.approx(np.full(2, 0.45 * 15 * PS), rel=0.01)


def test_emphasis_figures_join_the_two_sweeps():
    codes = np.arange(16)
    tap1 = {"shifts": {"tap1": np.vstack([0.50 * PS * codes, 0.42 * PS * codes])},
            "ck_to_q": {"ck_to_q_even_rise_ps": 70.0, "ck_to_q_odd_fall_ps": 72.5}}
    banks = {"shifts": {"tap2": np.vstack([0.8 * PS * codes[:8], 0.7 * PS * codes[:8]]),
                        "tap3": np.vstack([0.6 * PS * codes[:8], 0.9 * PS * codes[:8]])},
             "ck_to_q": {"ck_to_q_even_rise_ps": 99.0}}
    figures = train.emphasis_figures(tap1, banks)
    assert figures["tap1_shift_ps"] == pytest.approx(0.42 * 15, rel=1e-9)
    assert figures["tap2_shift_ps"] == pytest.approx(0.7 * 7, rel=1e-9)
    assert figures["tap3_shift_ps"] == pytest.approx(0.6 * 7, rel=1e-9)
    assert figures["tap2_ps"][7] == pytest.approx(0.75 * 7, rel=1e-9)
    assert figures["ck_to_q_even_rise_ps"] == 70.0 and figures["ck_to_q_odd_fall_ps"] == 72.5
    swapped = train.emphasis_figures(tap1, {"shifts": {"tap2": banks["shifts"]["tap3"], "tap3": banks["shifts"]["tap2"]},
                                            "ck_to_q": {}})
    assert swapped["tap2_shift_ps"] == pytest.approx(0.6 * 7, rel=1e-9)
    assert swapped["tap3_shift_ps"] == pytest.approx(0.7 * 7, rel=1e-9)


def test_emphasis_figures_need_both_sweeps():
    codes = np.arange(16)
    tap1 = {"shifts": {"tap1": np.vstack([0.5 * PS * codes])}, "ck_to_q": {}}
    with pytest.raises(pe.MeasureError):
        train.emphasis_figures(tap1, {"shifts": {"tap2": np.vstack([0.5 * PS * codes[:8]])}, "ck_to_q": {}})
    with pytest.raises(pe.MeasureError):
        short = {"shifts": {"tap2": np.vstack([0.5 * PS * codes[:6]]), "tap3": np.vstack([0.5 * PS * codes[:6]])},
                 "ck_to_q": {}}
        train.emphasis_figures(tap1, short)


def test_shared_sweep_would_charge_tap_two_with_the_tap_one_load():
    blocks = [serpe.Block(serpe.TAPS, (code, min(code, 7), min(code, 7))) for code in range(16)]
    bits, blocks, waves, decoded = synthetic_sweep(blocks, PER_CODE, neighbour=0.03 * PS)
    shared = serpe.example_table(bits, blocks, waves, decoded, 0.7)
    assert shared["tap2"][0, 7] == pytest.approx((0.8 + 0.03) * 7 * PS, rel=0.01)
    with pytest.raises(pe.MeasureError):
        train.sweep_shifts(bits, blocks, waves, decoded, 0.7, "banks")


@pytest.mark.parametrize("damage", ["missing_code", "repeated_code"])
def test_sweep_shifts_refuse_an_incomplete_sweep(damage):
    blocks = train.sweep_blocks("tap1")
    if damage == "missing_code":
        blocks = blocks[:9] + blocks[10:]
    else:
        blocks = blocks + [serpe.Block(serpe.TAPS, (3, 0, 0))]
    bits, blocks, waves, decoded = synthetic_sweep(blocks, PER_CODE)
    with pytest.raises(pe.MeasureError):
        train.sweep_shifts(bits, blocks, waves, decoded, 0.7, "tap1")


def test_sweep_shifts_refuse_a_garbled_output():
    blocks = train.sweep_blocks("banks")
    bits, blocks, waves, decoded = synthetic_sweep(blocks + [train.tail_block(blocks)], PER_CODE)
    waves["v(q)"] = waves["v(q)"].copy()
    waves["v(q)"][3000] = np.nan
    with pytest.raises(pe.MeasureError):
        train.sweep_shifts(bits, blocks[:-1], waves, decoded, 0.7, "banks")


# BLOCK JOBS
def busy_child():
    import subprocess
    import sys
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    return "done"


def idle_child():
    import subprocess
    subprocess.run(["sleep", "0.3"], check=True)
    return "idle"


@pytest.mark.parametrize("job, least, most", [(busy_child, 0.25, 2.0), (idle_child, 0.0, 0.1)])
def test_run_job_times_its_own_simulations(tmp_path, monkeypatch, job, least, most):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result, wall, cpu = train.run_job(job, tmp_path / "job")
    assert result in ("done", "idle")
    assert wall >= 0.3
    assert least <= cpu <= most
    assert (tmp_path / "job").is_dir()
