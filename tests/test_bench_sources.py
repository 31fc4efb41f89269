import re

import numpy as np
import pytest

from rocpet import spice
from rocpet.benches import clkpath, serpe, train
from test_sources import TIMES, crossings, wave

VDD = 0.7
PS = 1e-12
DRIVE = clkpath.Drive(20 * PS, 23 * PS, 6 * PS, 1050.0)
CLOCK = re.compile(r"B\S+ \S+ 0 V = time < \S+ \? (\S+) : .*")


@pytest.fixture
def deck_env(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")


# DRIVE LINES

def test_inverted_clock_falls_after_the_fall_delay_and_rises_after_the_rise_delay():
    normal = DRIVE.clock("ck", "ck", 100 * PS, 62.5 * PS, 125 * PS)
    inverted = DRIVE.clock("ckb", "ckb", 100 * PS, 62.5 * PS, 125 * PS, inverted=True)
    assert CLOCK.match(normal.splitlines()[0]).group(1) == "0"
    assert CLOCK.match(inverted.splitlines()[0]).group(1) == "{vdd}"
    assert inverted.splitlines()[1] == "Rckb ckb_src ckb 1050"
    values = wave(inverted.splitlines()[0], TIMES)
    falls, rises = crossings(TIMES, values, -1), crossings(TIMES, values, +1)
    assert falls[0] == pytest.approx(123 * PS, rel=1e-4)
    assert rises[rises > falls[0]][0] == pytest.approx(182.5 * PS, rel=1e-4)


def test_data_changes_move_by_the_delay_of_their_direction():
    lines = DRIVE.data("de", "de", [(200 * PS, 1), (325 * PS, 0), (450 * PS, 0)]).splitlines()
    text = lines[0].split("pwl(time, ")[1].rstrip(")").replace("{vdd}", str(VDD))
    pairs = [float(value) for value in text.split(",")]
    times, levels = np.array(pairs[0::2]), np.array(pairs[1::2])
    middle = [t for t in np.arange(0, 500 * PS, 0.01 * PS)
              if abs(np.interp(t, times, levels) - VDD / 2) < 1e-3]
    assert min(middle) == pytest.approx(220 * PS, abs=0.05 * PS)
    assert max(middle) == pytest.approx(348 * PS, abs=0.05 * PS)
    assert lines[1] == "Rde de_src de 1050"


# BENCH-SOURCE DECK

def edge_wave(t, rise, fall, edge):
    """A trapezoid that crosses vdd/2 rising at RISE and falling at FALL with 30-70 % edges of EDGE."""
    ramp = edge / 0.4
    up = np.clip((t - rise) / ramp + 0.5, 0, 1)
    down = np.clip((t - fall) / ramp + 0.5, 0, 1)
    return VDD * (up - down)


def fake_run(monkeypatch, buffer, trials):
    """ngspice replaced: the buffer's output and each trial's node as (rise, fall, edge) in ps."""
    t = np.arange(0, 700 * PS, 0.05 * PS)
    waves = {"time": t, "v(buffered)": edge_wave(t, *(value * PS for value in buffer))}
    for k, trial in enumerate(trials):
        waves[f"v(trial{k})"] = edge_wave(t, *(value * PS for value in trial))
    decks = []
    def run(name, deck, directory=None, raw=True):
        decks.append(deck)
        return spice.Run(name, "", {}, "raw")

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_raw", lambda path: waves)
    return decks


def load(node, label):
    return f"X{label} {node} {label}_out vdd 0 tx_clkin\n"


def test_drive_gives_the_buffer_crossings_and_edge(deck_env, monkeypatch):
    # a step source rises at 250 ps and falls at 375 ps; trial sources of 6 and 12 ps give 5 and 9 ps
    # at the load, 1 ps after the source
    decks = fake_run(monkeypatch, (271, 397, 6), [(251, 376, 5), (251, 376, 9)])
    drive = clkpath.buffer_drive("BUFx4_ASAP7_75t_R", load, VDD, "step")
    assert drive.edge == pytest.approx(7.5 * PS, rel=1e-3)
    assert drive.rise_delay == pytest.approx(20 * PS, rel=1e-3)
    assert drive.fall_delay == pytest.approx(21 * PS, rel=1e-3)
    assert drive.ohms == 1050.0
    [deck] = decks
    assert "Xbuffer 0 bench in buffered BUFx4_ASAP7_75t_R" in deck
    assert "Rtrial0 trial0_src trial0 1050" in deck and "Rtrial1 trial1_src trial1 1050" in deck
    assert deck.count("tx_clkin") == 3


def test_drive_interpolates_the_delay_between_the_trials(deck_env, monkeypatch):
    fake_run(monkeypatch, (272, 396, 7), [(252, 376, 5), (254, 378, 9)])
    drive = clkpath.buffer_drive("BUFx4_ASAP7_75t_R", load, VDD, "step")
    assert drive.edge == pytest.approx(9 * PS, rel=1e-3)
    assert drive.rise_delay == pytest.approx(19 * PS, rel=1e-3)
    assert drive.fall_delay == pytest.approx(19 * PS, rel=1e-3)


def test_clock_drive_is_timed_on_the_second_period(deck_env, monkeypatch):
    # the first rise at 271 ps is the buffer's odd one out; the second period rises at 375 ps and falls at 437.5 ps
    t = np.arange(0, 700 * PS, 0.05 * PS)
    first = edge_wave(t, 271 * PS, 335 * PS, 6 * PS)
    fake_run(monkeypatch, (396, 461.5, 6), [(376, 438.5, 5), (376, 438.5, 9)])
    waves = spice.read_raw("raw")
    waves["v(buffered)"] = waves["v(buffered)"] + first
    drive = clkpath.buffer_drive("BUFx4_ASAP7_75t_R", load, VDD, "clock")
    assert drive.rise_delay == pytest.approx(20 * PS, rel=1e-3)
    assert drive.fall_delay == pytest.approx(23 * PS, rel=1e-3)


def test_drive_refuses_trials_that_do_not_slow_the_edge(deck_env, monkeypatch):
    fake_run(monkeypatch, (271, 397, 6), [(251, 376, 9), (251, 376, 5)])
    with pytest.raises(spice.SimulationError):
        clkpath.buffer_drive("BUFx4_ASAP7_75t_R", load, VDD, "step")


def test_drive_refuses_a_buffer_that_never_switches(deck_env, monkeypatch):
    fake_run(monkeypatch, (800, 900, 6), [(251, 376, 5), (251, 376, 9)])
    with pytest.raises(spice.SimulationError):
        clkpath.buffer_drive("BUFx4_ASAP7_75t_R", load, VDD, "step")


def test_drive_refuses_an_unknown_buffer_and_kind(deck_env):
    with pytest.raises(spice.SimulationError):
        clkpath.buffer_drive("BUFx12_ASAP7_75t_R", load, VDD)
    with pytest.raises(ValueError):
        clkpath.buffer_drive("BUFx4_ASAP7_75t_R", load, VDD, kind="pulse")


# BENCH DECKS

def test_serpe_deck_drives_clocks_and_data_from_sources(deck_env):
    bits, blocks = serpe.layout(serpe.short_blocks())
    deck = serpe.deck("serpe", bits, blocks, VDD, (DRIVE, clkpath.Drive(15 * PS, 16 * PS, 4 * PS, 2300.0)))
    assert "BUF" not in deck and "pulse" not in deck
    for net in ("ck_in", "ckb_in"):
        assert f"R{net} {net}_src {net} 1050" in deck
    for net in ("de", "do"):
        assert f"R{net} {net}_src {net} 2300" in deck
    assert deck.count(".option klu") == 1


def test_pad_step_deck_drives_the_pre_driver_from_a_source(deck_env):
    deck, _ = train.pad_step_deck("pad_victim", "v", VDD, DRIVE)
    assert "BUF" not in deck
    assert "Rd_v d_v_src d_v 1050" in deck


def test_tap_decks_start_at_the_step_they_finish_at(deck_env):
    bits, blocks = serpe.layout(train.sweep_blocks("tap1"))
    deck = serpe.deck("emphasis_tap1", bits, blocks, VDD, (DRIVE, DRIVE))
    [line] = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert line.split()[4] == "1.00e-12" and line.endswith(" uic")


def test_tap_sweep_deck_takes_the_clocks_through_the_kit_buffer_at_its_step(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    drive = clkpath.Drive(rise_delay=20e-12, fall_delay=22e-12, edge=8e-12, ohms=1050.0)
    bits, blocks = serpe.layout([serpe.Block(serpe.TAPS, (3, 2, 1))])
    kit = serpe.deck("taps", bits, blocks, 0.7, (drive, drive), 2e-12, kit_clock=True)
    assert "Xbuffer_ck 0 vbench ck_src ck_in BUFx4_ASAP7_75t_R" in kit
    assert "Xbuffer_ckb 0 vbench ckb_src ckb_in BUFx4_ASAP7_75t_R" in kit
    assert " 0 2.00e-12 uic" in kit and "Vck_src ck_src 0 pulse(0 {vdd} " in kit
    sourced = serpe.deck("taps", bits, blocks, 0.7, (drive, drive))
    assert "BUFx4" not in sourced and " 0 1.00e-12 uic" in sourced


def test_driver_bench_data_changes_sit_half_an_edge_into_each_changing_ui():
    from rocpet.benches import driver
    changes = driver.data_changes([0, 0, 1, 1, 0, 1])
    ui, half = driver.UI, driver.SOURCE_EDGE / 2
    assert changes == [(pytest.approx(2 * ui + half), 1), (pytest.approx(4 * ui + half), 0),
                       (pytest.approx(5 * ui + half), 1)]
    assert driver.data_changes([1, 1, 1]) == []
