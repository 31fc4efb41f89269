import re

import numpy as np
import pytest

from rocpet import handoff
from rocpet.benches import handoff as handoff_bench
from rocpet.handoff import HandoffError

PS = 1e-12
VDD = 0.7
BENCH = {"data": {"edge": 10 * PS, "rise_delay": 20 * PS, "fall_delay": 24 * PS, "ohms": 1200.0}}
TIME = np.arange(0.0, 4000.0, 0.5) * PS


def hw_next_waves(deck, launch):
    """Waves of the hw_next sources in DECK, hw_next0 first, once vlaunch holds LAUNCH."""
    waves = {}
    for line in deck.splitlines():
        match = re.fullmatch(r"Bs_hw_next(\d) \S+ 0 V = pwl\(time-v\(launch\), (.*)\)\s*", line)
        if match:
            values = [VDD if value.strip() == "{vdd}" else float(value) for value in match.group(2).split(",")]
            waves[int(match.group(1))] = np.interp(TIME - launch, values[0::2], values[1::2])
    return [waves[bit] for bit in range(8)]


@pytest.mark.parametrize("launch", [388.6 * PS, 643.5 * PS])
def test_hw_next_changes_half_a_period_before_each_launch_edge(launch):
    words = [0x96, 0x69, 0x00, 0xFF]
    deck = handoff_bench._launch(words, BENCH)
    assert "Vlaunch launch 0 dc 1\n" in deck
    waves = hw_next_waves(deck, launch)
    edges = launch + handoff_bench.HALF_WORD * np.arange(len(words))
    assert handoff.launched_words(TIME, edges, waves, VDD / 2, handoff_bench.LAUNCH_WINDOW) == words
    changes = np.concatenate([handoff.crossings(TIME, wave, VDD / 2, 0) for wave in waves])
    middles = edges[:-1] + handoff_bench.HALF_WORD / 2
    nearest = middles[np.argmin(np.abs(changes[:, None] - middles), axis=1)]
    assert np.max(np.abs(changes - nearest)) < 5 * PS


def test_hw_next_holds_the_first_word_until_the_launch_edge_is_found():
    waves = hw_next_waves(handoff_bench._launch([0x96, 0x69], BENCH), 1.0)
    assert handoff.launched_words(TIME, [1000 * PS, 3000 * PS], waves, VDD / 2, handoff_bench.LAUNCH_WINDOW) == [0x96] * 2


def test_hw_next_drives_hw_launch_on_ck2q_in_bit_order():
    deck = handoff_bench._launch([0x00, 0xFF], BENCH)
    launch = next(line for line in deck.splitlines() if line.startswith("Xlaunch"))
    assert launch.split() == (["Xlaunch"] + [f"hw_next{bit}" for bit in reversed(range(8))] + ["ck2q"]
                              + [f"hw{bit}" for bit in reversed(range(8))] + ["vdd_tx", "0", "hw_launch"])
    assert "DFFHQNx1" not in deck


def test_edges_out_of_step_with_the_launch_edge_stop_the_pattern_run():
    words = [0x96, 0x69, 0x96]
    waves = hw_next_waves(handoff_bench._launch(words, BENCH), 643.5 * PS)
    edges = 643.5 * PS + handoff_bench.HALF_WORD * (np.arange(len(words)) + 0.5)
    with pytest.raises(HandoffError, match="hw_next"):
        handoff.launched_words(TIME, edges, waves, VDD / 2, handoff_bench.LAUNCH_WINDOW)


def test_launch_control_finds_the_edge_then_runs_the_pattern_past_it():
    control = handoff_bench._launch_control(0.7, 3.3e-9, ["ck2q", "hw0"], "handoff_pattern").splitlines()
    assert control[0] == ".control" and control[-1] == ".endc"
    assert "let rise = (v(ck2q)[0,n-1] le 0.3500) * (v(ck2q)[1,n] gt 0.3500)" in [line.strip() for line in control]
    late = float(re.search(r"launch lt now - (\S+)", "\n".join(control)).group(1))
    assert 0.15e-9 < late < handoff_bench.HALF_WORD / 2
    assert control.index("alter vlaunch dc = $&launch") < control.index("let finish = launch + 3.3000e-09")
    assert control[-2] == "write handoff_pattern.raw v(ck2q) v(hw0)"
