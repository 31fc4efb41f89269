import os
import sys
from pathlib import Path

import numpy as np

from rocpet import cpu, handoff, sources, spice

ROOT = Path(__file__).resolve().parents[2]
LEVEL = ROOT / "spice" / "tx_ser.sp"
TX_PE = ROOT / "spice" / "tx_pe.sp"

CK_PERIOD = 125e-12
UI = CK_PERIOD / 2
HALF_WORD = 4 * CK_PERIOD
SOURCE_EDGE = 10e-12
SUPPLY_RAMP = 100e-12
CLOCK_START = 150e-12
BUFFER_DELAY = 20e-12   # rough BUFx2 delay, only to aim the sweep sources
CLOCK_OHMS = 600        # BUFx4's output resistance at its rails, 731 ohm high and 536 ohm low at tt
DATA_OHMS = 1200        # BUFx2, half the output fins of BUFx4
TRIAL_EDGES = (4e-12, 10e-12, 18e-12, 28e-12)   # bracket the kit cells' edges at every corner
TRIAL_SKIP = 2          # cycles of the bench cells' deck left to settle
TRIAL_CYCLES = 3
TIME_STEP = "0.5p"
MAX_STEP = "1p"
LATENCY = 1.3e-9        # longest launch-to-pad delay that the checks look for
LAUNCH_WINDOW = HALF_WORD / 4  # hw_next keeps still this long on either side of a launch edge
LAUNCH_SEARCH = (0.5e-9, 2e-9)   # the pattern run looks for its launch edge from the first to the second
LAUNCH_LOOK = 100e-12            # apart
LAUNCH_GUARD = 20e-12            # first hw_next ramp starts at least this long after the launch edge is found
# hw0 to hw7 each go both ways after the first word, which only fills the pipeline
PATTERN = [0x00, 0xFF, 0x01, 0x80, 0x96, 0x69]
SHORT_PATTERN = [0x96, 0x69, 0x96]
ZQ_CODE = [1, 0, 0, 0, 0, 0]   # mid code 32, zpu5 to zpu0 and the same on zpd
PE_CODES = ["pe1_3", "pe1_2", "pe1_1", "pe1_0", "pe2_2", "pe2_1", "pe2_0", "pe3_2", "pe3_1", "pe3_0"]
HW = [f"hw{bit}" for bit in range(8)]
HW_NEXT = [f"hw_next{bit}" for bit in range(8)]
SX = ["sx0", "sx1", "sx2", "sx3"]
STAGE84 = {"x0": (0, 4), "x2": (2, 6), "x1": (1, 5), "x3": (3, 7)}   # output: bits sent first and second
STAGE42 = {"de": (0, 2), "do": (1, 3)}                               # output: sx indices sent first and second
SETTLED_PERIOD = 15e-12   # largest error of a ck2q period once the dividers have settled
COARSE_84 = np.arange(-80e-12, 26e-12, 15e-12)   # data change against the capture edge
COARSE_42 = np.arange(-80e-12, 26e-12, 7e-12)
COARSE_21 = np.arange(-10e-12, 141e-12, 10e-12)   # against the real de and do arrival after a CK rise
FINE_STEP_84 = 2e-12
FINE_STEP_42 = 1e-12
FINE_STEP_21 = 1e-12
FIRST_PAIR = 400e-12   # first CK rise of the 2:1 sweep
PROBE_STOP = 0.75e-9   # the sweep sources stay still until the probe run ends; ck2 keeps its phase from 0.52 ns at ss

# The stand-in loads de and do with one kit flop input each. The short capture sweeps use it,
# because nothing after de and do moves an earlier capture; the long sweeps take tx_pe itself.
STAND_IN = """.subckt tx_pe de do ck ckb {codes} q vdd vss
Xde vss vdd ck de qe DFFHQNx1_ASAP7_75t_R
Xdo vss vdd ckb do qo DFFHQNx1_ASAP7_75t_R
.ends
""".format(codes=" ".join(PE_CODES))


def full_chain():
    """The pattern run takes the 2:1 stage and the driver; a missing tx_pe level stops the bench."""
    if not TX_PE.is_file():
        raise spice.SimulationError(f"{TX_PE} is missing, so the hand-off cannot reach the pad")
    return True


# BENCH SOURCES
# Each bench clock and data net is driven by a source behind the kit cell's output resistance,
# with the edge and delays that the kit cell had at the same load. A deck with the kit cells
# and trial sources side by side sets them in every run of the bench.
def source_deck():
    """The kit clock and data buffers on their loads, beside sources of TRIAL_EDGES on copies of them."""
    first = CLOCK_START + SOURCE_EDGE / 2
    stop = first + (TRIAL_SKIP + TRIAL_CYCLES + 1) * CK_PERIOD
    width = CK_PERIOD / 2 - SOURCE_EDGE
    ramp = f"pwl(0 0 {SUPPLY_RAMP} {{vdd}})"
    text = spice.deck_head("tx_ser hand-off, bench cells and sources")
    text += (f"Vclk vdd_clk 0 {ramp}\n"
             f"Vbench vbench 0 {ramp}\n"
             f"Vph ph 0 pulse(0 {{vdd}} {CLOCK_START} {SOURCE_EDGE} {SOURCE_EDGE} {width} {CK_PERIOD})\n"
             "Xclock_kit 0 vbench ph clock_kit BUFx4_ASAP7_75t_R\n"
             "Xin_kit clock_kit ck_kit vdd_clk 0 tx_clkin\n"
             "Xdata_kit 0 vbench ph data_kit BUFx2_ASAP7_75t_R\n"
             "Xff_kit 0 vbench 0 data_kit q_kit DFFHQNx1_ASAP7_75t_R\n")
    saved = ["v(clock_kit)", "v(data_kit)"]
    for index, edge in enumerate(TRIAL_EDGES):
        changes = [(first + k * CK_PERIOD / 2, 1 - k % 2) for k in range(2 * (TRIAL_SKIP + TRIAL_CYCLES + 1))]
        text += (sources.clock(f"clock{index}", f"clock{index}_src", first, CK_PERIOD / 2, CK_PERIOD, edge) + "\n"
                 + sources.through(f"clock{index}", f"clock{index}_src", f"clock{index}", CLOCK_OHMS) + "\n"
                 + f"Xin{index} clock{index} ck{index} vdd_clk 0 tx_clkin\n"
                 + sources.data(f"data{index}", f"data{index}_src", changes, edge) + "\n"
                 + sources.through(f"data{index}", f"data{index}_src", f"data{index}", DATA_OHMS) + "\n"
                 + f"Xff{index} 0 vbench 0 data{index} q{index} DFFHQNx1_ASAP7_75t_R\n")
        saved += [f"v(clock{index})", f"v(data{index})"]
    text += (".control\n"
             f"tran {TIME_STEP} {stop:.4e} 0 {MAX_STEP} uic\n"
             f"write handoff_sources.raw {' '.join(saved)}\n"
             ".endc\n.end\n")
    return text


def bench_sources(vdd):
    """Edge, delays and resistance of the clock and data sources at this corner.

    The clock sources copy the BUFx4 on the tx_clkin input and the data sources the BUFx2 on a
    flop's D input. The delays count from the pulse that drove the kit cell, so the phase sources
    rise where the kit cells' outputs did and the source latencies keep their origin.
    """
    run = spice.run("handoff_sources", source_deck())
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    first = CLOCK_START + SOURCE_EDGE / 2

    def timing(name):
        return handoff.clock_timing(t, waves[f"v({name})"], vdd / 2, 0.0, vdd, first, CK_PERIOD,
                                    TRIAL_SKIP, TRIAL_CYCLES)

    fits = {}
    for kind, ohms in (("clock", CLOCK_OHMS), ("data", DATA_OHMS)):
        trials = [timing(f"{kind}{index}") for index in range(len(TRIAL_EDGES))]
        fit = handoff.fit_source(timing(f"{kind}_kit"), trials, TRIAL_EDGES, "edge")
        fits[kind] = {"edge": fit["knob"], "rise_delay": fit["rise_delay"], "fall_delay": fit["fall_delay"],
                      "ohms": ohms}
    return fits


# DECKS
def _clocks(bench):
    clock = bench["clock"]
    first = CLOCK_START + SOURCE_EDGE / 2 + clock["rise_delay"]
    high = CK_PERIOD / 2 + clock["fall_delay"] - clock["rise_delay"]
    ramp = f"pwl(0 0 {SUPPLY_RAMP} {{vdd}})"
    deck = (f"Vtx vdd_tx 0 {ramp}\n"
            f"Vclk vdd_clk 0 {ramp}\n"
            f"Vbench vbench 0 {ramp}\n")
    for phase, rise in (("ph0", first), ("ph4", first + CK_PERIOD / 2)):
        deck += (sources.clock(phase, f"{phase}_src", rise, high, CK_PERIOD, clock["edge"]) + "\n"
                 + sources.through(phase, f"{phase}_src", f"{phase}b", clock["ohms"]) + "\n")
    return deck + (
        "Xin0 ph0b ck vdd_clk 0 tx_clkin\n"
        "Xin4 ph4b ckb vdd_clk 0 tx_clkin\n"
        # ck1 goes to the word logic, which a kit buffer input stands for
        "Xck1 0 vbench ck1 ck1_load BUFx4_ASAP7_75t_R\n"
    )


def _sources(nets, levels, times, bench):
    """Data sources that take LEVELS[k] of each net from TIMES[k - 1] on, as the kit buffers did after a step there."""
    if np.any(np.diff(times) <= SOURCE_EDGE):
        raise handoff.HandoffError("source steps overlap")
    data = bench["data"]
    deck = ""
    for net, net_levels in zip(nets, levels):
        if len(net_levels) != len(times) + 1:
            raise handoff.HandoffError(f"{len(net_levels)} levels of {net} for {len(times)} steps")
        changes = [(time + SOURCE_EDGE / 2 + data["rise_delay" if level else "fall_delay"], level)
                   for time, level in zip(times, net_levels[1:])]
        deck += (sources.data(f"s_{net}", f"src_{net}", changes, data["edge"], initial=net_levels[0]) + "\n"
                 + sources.through(f"s_{net}", f"src_{net}", net, data["ohms"]) + "\n")
    return deck


def _launch(words, bench):
    """hw_launch on ck2q, as in the lane, with hw_next changing half a ck2q period before each launch edge.

    Word k of WORDS reaches hw_next half a period after the k-th ck2q rise from the launch edge,
    which the pattern run finds while it runs (_launch_control) and holds in the source vlaunch.
    Until then vlaunch holds one second and hw_next the first word.
    """
    times = [(k - 0.5) * HALF_WORD - SOURCE_EDGE / 2 - BUFFER_DELAY for k in range(1, len(words))]
    levels = [[(word >> bit) & 1 for word in words] for bit in range(8)]
    deck = _sources(HW_NEXT, levels, times, bench).replace("pwl(time,", "pwl(time-v(launch),")
    return ("Vlaunch launch 0 dc 1\n" + deck
            + f"Xlaunch {' '.join(reversed(HW_NEXT))} ck2q {' '.join(reversed(HW))} vdd_tx 0 hw_launch\n")


def _launch_control(vdd, after, vectors, name):
    """Control lines of the pattern run: the launch edge, then the run to AFTER past it.

    The dividers power up in a state that depends on the whole deck, so ck2q's phase is known
    only once it runs. The run stops every LAUNCH_LOOK from LAUNCH_SEARCH[0] on until the last
    rise of ck2q lies close enough that hw_next can still change half a period after it, sets
    vlaunch to that rise and runs on.
    """
    first, last = LAUNCH_SEARCH
    late = HALF_WORD / 2 - SOURCE_EDGE / 2 - BUFFER_DELAY - LAUNCH_GUARD
    stop = last + after + HALF_WORD
    return (".control\n"
            "stop when time > 1p\n"
            f"tran {TIME_STEP} {stop:.4e} 0 {MAX_STEP} uic\n"
            "let launch = 0\n"
            f"let now = {first - LAUNCH_LOOK:.4e}\n"
            f"while launch lt now - {late:.4e} and now lt {last:.4e}\n"
            f"  let now = now + {LAUNCH_LOOK:.4e}\n"
            "  delete all\n"
            "  stop when time > $&now\n"
            "  resume\n"
            "  let n = length(time) - 1\n"
            f"  let rise = (v(ck2q)[0,n-1] le {vdd / 2:.4f}) * (v(ck2q)[1,n] gt {vdd / 2:.4f})\n"
            "  let launch = vecmax(time[1,n] * rise)\n"
            "end\n"
            "alter vlaunch dc = $&launch\n"
            f"let finish = launch + {after:.4e}\n"
            "delete all\n"
            "stop when time > $&finish\n"
            "resume\n"
            f"write {name}.raw {' '.join(f'v({vector})' for vector in vectors)}\n"
            ".endc\n")


def _output_load():
    if not full_chain():
        return ""
    codes = " ".join("vbench" if bit else "0" for bit in ZQ_CODE + ZQ_CODE)
    gates = "gpb gp5 gp4 gp3 gp2 gp1 gp0 gnb gn5 gn4 gn3 gn2 gn1 gn0"
    return (f"Xpd q {codes} {gates} vdd_tx 0 tx_predrv\n"
            f"Xdrv {gates} pad vdd_tx 0 tx_driver\n"
            "Cpad pad 0 {150f*cscale}\n"
            "Rterm_hi pad vbench {100*rscale}\n"
            "Rterm_lo pad 0 {100*rscale}\n")


# The short 2:1 sweep loads q with a copy of the pre-driver's input pair in place of the pre-driver,
# driver and pad, which move q but not the capture in tx_pe.
PREDRIVER_INPUT = """Nload_n q_load q 0 0 nmos_lvt l=20n nfin=3 delvtrand={agauss(0, sigvt/sqrt(3), 1)}
Nload_p q_load q vdd_tx vdd_tx pmos_lvt l=20n nfin=5 delvtrand={agauss(0, sigvt/sqrt(5), 1)}
Cq_load q_load 0 {0.15f*cscale*wscale}
"""


def _tx_ser(level="tx_ser", extra_ports=()):
    codes = " ".join("0" for _ in PE_CODES)
    hw = " ".join(reversed(HW))
    return f"Xser {hw} ck ckb {codes} q ck2q ck1 vdd_tx vdd_clk 0 {' '.join(extra_ports)} {level}\n"


def _simulate(name, title, body, stop, vectors, level_text=None, stand_in=False, control=None):
    directory = spice.workdir()
    stand_in = stand_in or not full_chain()
    includes = [LEVEL] + ([] if stand_in else [TX_PE])
    if level_text is not None:
        cut = directory / f"{name}_level.sp"
        cut.write_text(level_text)
        includes.append(cut)
    deck = spice.deck_head(title, includes)
    if stand_in:
        deck += STAND_IN
    deck += body
    # Every run powers up from zero instead of an operating point, because the operating
    # point of tx_pe fails at ss at the MOS capacitors of its delay lines and banks.
    deck += (control or (".control\n"
                         f"tran {TIME_STEP} {stop:.4e} 0 {MAX_STEP} uic\n"
                         f"write {name}.raw {' '.join(f'v({vector})' for vector in vectors)}\n"
                         ".endc\n")) + ".end\n"
    run = spice.run(name, deck)
    vectors = spice.read_raw(run.raw)
    if "time" not in vectors:
        raise spice.SimulationError(f"{name}: raw file holds no time vector")
    return {key.removeprefix("v(").removesuffix(")"): value for key, value in vectors.items()}


# PATTERN RUN
def pattern_run(vdd, bench, pattern=PATTERN):
    # The run ends so that the pattern's words after the first and one word more, launched from
    # the launch edge on, have all their bits inside the run at the latency bound.
    after = (len(pattern) + 1) * HALF_WORD + LATENCY + UI
    body = _clocks(bench) + _launch(pattern, bench) + _tx_ser() + _output_load()
    vectors = (["ck", "ck2q", "ck1", "xser.de", "xser.do", "xser.ck2", "xser.ck4"]
               + [f"xser.x{i}" for i in range(4)] + HW + HW_NEXT
               + (["q", "pad"] if full_chain() else []))
    return _simulate("handoff_pattern", "tx_ser hand-off, pattern", body, None, vectors,
                     control=_launch_control(vdd, after, vectors, "handoff_pattern"))


# CAPTURE SWEEPS
def _alternate(count, first, second):
    return [first if k % 2 == 0 else second for k in range(count + 1)]


def _capture_deck(bench, captures_84, offsets_84, captures_42, offsets_42):
    """Level with the 4:2 inputs cut out, its new ports, and the bench around it with the sweep sources."""
    level, ports = handoff.cut_level(LEVEL.read_text(), "tx_ser",
                                     {"Xs42e": {"x0": "sx0", "x2": "sx2"}, "Xs42o": {"x1": "sx1", "x3": "sx3"}})
    words = _alternate(len(offsets_84), 0xAA, 0x55)
    values = _alternate(len(offsets_42), 0b0101, 0b1010)
    aim_84 = [capture + offset - BUFFER_DELAY for capture, offset in zip(captures_84, offsets_84)]
    aim_42 = [capture + offset - BUFFER_DELAY for capture, offset in zip(captures_42, offsets_42)]
    if min(aim_84 + aim_42, default=PROBE_STOP) < PROBE_STOP:
        raise handoff.HandoffError("a sweep source moves before the probe run ends")
    body = (_clocks(bench)
            + _sources(HW, [[(word >> bit) & 1 for word in words] for bit in range(8)], aim_84, bench)
            + _sources(SX, [[(value >> i) & 1 for value in values] for i in range(4)], aim_42, bench)
            + _tx_ser("tx_ser_cut", ports))
    return level, body, words, values, aim_84, aim_42


def sweeps_requested():
    """True when make sweeps asks for the long run; CI leaves ROCPET_SWEEPS unset."""
    value = os.environ.get("ROCPET_SWEEPS", "0")
    if value not in ("0", "1"):
        raise handoff.HandoffError(f"ROCPET_SWEEPS is {value!r}, not 0 or 1")
    return value == "1"


def probe_captures(vdd, bench, stand_in=True):
    """First 8:4 and 4:2 capture edges after the probe window, from the sweep deck with still sources.

    The dividers start in whatever state the power-up leaves them, which can differ from the
    pattern run, because the sweep deck loads the CK spine differently. The sweeps are the same
    deck until their first source step, so they start in the state that this run finds.
    """
    level, body, *_ = _capture_deck(bench, [], [], [], [])
    waves = _simulate("handoff_sweep_probe", "tx_ser hand-off, divider phases", body, PROBE_STOP,
                      ["xser.ck2", "xser.ck4"], level, stand_in)
    t = waves["time"]
    start = PROBE_STOP + 2 * CK_PERIOD
    last_84 = handoff.edge_before(handoff.crossings(t, waves["xser.ck2"], vdd / 2, -1), PROBE_STOP)
    last_42 = handoff.edge_before(handoff.crossings(t, waves["xser.ck4"], vdd / 2, -1), PROBE_STOP)
    first_84 = last_84 + HALF_WORD * np.ceil((start - last_84) / HALF_WORD)
    first_42 = last_42 + 2 * CK_PERIOD * np.ceil((start - last_42) / (2 * CK_PERIOD))
    return first_84, first_42


def capture_sweep(vdd, bench, first_84, offsets_84, first_42, offsets_42, name, stand_in=True):
    """Bench sources on hw and on the 4:2 inputs change at OFFSETS from successive capture edges.

    The clocks are periodic, so the capture edges are aimed from the first one of each stage
    that the probe run found. Returns, per stage, the measured offsets of the latest and
    earliest net, and whether every bit caught the new value or kept the old one.
    """
    captures_84 = first_84 + HALF_WORD * np.arange(len(offsets_84))
    captures_42 = first_42 + 2 * CK_PERIOD * np.arange(len(offsets_42))
    level, body, words, values, aim_84, aim_42 = _capture_deck(bench, captures_84, offsets_84,
                                                               captures_42, offsets_42)
    # the second bit of a capture is read in the output slot that starts one period after it
    stop = max(captures_84[-1] + HALF_WORD + 2 * CK_PERIOD, captures_42[-1] + 3 * CK_PERIOD)
    vectors = ["xser.ck2", "xser.ck4", "xser.de", "xser.do"] + [f"xser.x{i}" for i in range(4)] + HW + SX
    waves = _simulate(name, "tx_ser hand-off, capture sweep", body, stop, vectors, level, stand_in)
    t = waves["time"]
    ck2_fall = handoff.crossings(t, waves["xser.ck2"], vdd / 2, -1)
    ck2_rise = handoff.crossings(t, waves["xser.ck2"], vdd / 2, 1)
    ck4_fall = handoff.crossings(t, waves["xser.ck4"], vdd / 2, -1)
    ck4_rise = handoff.crossings(t, waves["xser.ck4"], vdd / 2, 1)

    stage_84 = _judge(t, waves, vdd, captures_84, aim_84, ck2_fall, ck2_rise, ck2_fall, HW,
                      {f"xser.{net}": bits for net, bits in STAGE84.items()}, words, CK_PERIOD)
    stage_42 = _judge(t, waves, vdd, captures_42, aim_42, ck4_fall, ck4_rise, ck4_fall, SX,
                      {f"xser.{net}": bits for net, bits in STAGE42.items()}, values, CK_PERIOD / 2)
    return stage_84, stage_42


def _judge(t, waves, vdd, aimed, aims, captures, rise, fall, nets, stage, values, slot):
    """Offsets of the latest and earliest net against the capture edge, and what each point captured.

    AIMED holds the capture edges that the sources were aimed at and AIMS the source steps.
    STAGE maps an output to the two input bits that it sends, first and second. Each
    output is read SLOT after the clock edge that starts each of its two bits.
    """
    late, early, caught, kept = [], [], [], []
    for k, aim in enumerate(aims):
        capture = captures[np.argmin(np.abs(captures - aimed[k]))]
        if abs(capture - aimed[k]) > CK_PERIOD / 4:
            raise handoff.HandoffError(f"no capture edge near {aimed[k] * 1e12:.0f} ps, so the dividers "
                                       "started in another state than in the probe run")
        moves = []
        for net in nets:
            crossings = handoff.crossings(t, waves[net], vdd / 2, 0)
            moves.append(crossings[np.argmin(np.abs(crossings - aim - BUFFER_DELAY))])
        first_slot = handoff.edge_after(rise, capture) + slot
        second_slot = handoff.edge_after(fall, first_slot) + slot
        got, new, old = [], [], []
        for out, (first, second) in stage.items():
            got += [handoff.sample(t, waves[out], first_slot, vdd / 2)[0],
                    handoff.sample(t, waves[out], second_slot, vdd / 2)[0]]
            new += [(values[k + 1] >> first) & 1, (values[k + 1] >> second) & 1]
            old += [(values[k] >> first) & 1, (values[k] >> second) & 1]
        late.append(max(moves) - capture)
        early.append(min(moves) - capture)
        caught.append(got == new)
        kept.append(got == old)
    return np.array(late), np.array(early), np.array(caught), np.array(kept)


def sweep_21(vdd, bench, first_rise, offsets, slot_delay, name, load=None):
    """de and do from bench sources into tx_pe, changing OFFSETS after successive CK spine rises.

    SLOT_DELAY is the time from a CK rise to the start of the q bit that carries the de bit
    changed after that rise, taken from the pattern run. Returns the measured offsets of the
    latest and earliest net, and whether q carried the new pair or the old one.
    """
    pairs = _alternate(len(offsets), 0b01, 0b10)
    rises = first_rise + CK_PERIOD * np.arange(len(offsets))
    aims = [rise + offset - BUFFER_DELAY for rise, offset in zip(rises, offsets)]
    body = (_clocks(bench)
            + _sources(["de", "do"], [[(pair >> i) & 1 for pair in pairs] for i in range(2)], aims, bench)
            + "Cde de 0 {0.15f*cscale*wscale}\nCdo do 0 {0.15f*cscale*wscale}\n"
            + "Xpe de do ck ckb " + " ".join("0" for _ in PE_CODES) + " q vdd_tx 0 tx_pe\n"
            + (_output_load() if load is None else load))
    stop = rises[-1] + slot_delay + 3 * UI
    waves = _simulate(name, "tx_ser hand-off, 2:1 capture sweep", body, stop, ["ck", "de", "do", "q"])
    t = waves["time"]
    ck_rise = handoff.crossings(t, waves["ck"], vdd / 2, 1)
    late, early, caught, kept = [], [], [], []
    for k, aim in enumerate(aims):
        rise = ck_rise[np.argmin(np.abs(ck_rise - rises[k]))]
        moves = []
        for net in ("de", "do"):
            crossings = handoff.crossings(t, waves[net], vdd / 2, 0)
            moves.append(crossings[np.argmin(np.abs(crossings - aim - BUFFER_DELAY))])
        got = list(handoff.sample(t, waves["q"], rise + slot_delay + np.array([0.5, 1.5]) * UI, vdd / 2))
        late.append(max(moves) - rise)
        early.append(min(moves) - rise)
        caught.append(got == [pairs[k + 1] & 1, pairs[k + 1] >> 1])
        kept.append(got == [pairs[k] & 1, pairs[k] >> 1])
    return np.array(late), np.array(early), np.array(caught), np.array(kept)


def limits_21(vdd, bench, ck_rise, arrival, slot_delay, fine=True):
    """Coarse and fine 2:1 sweeps around the real arrival; setup and hold limits after a CK rise.

    Without the fine sweep the limits are the coarse points next to the edge of capture, so each
    slack is short of the true one by less than a coarse step.
    """
    first_rise = handoff.edge_after(ck_rise, FIRST_PAIR)
    result = sweep_21(vdd, bench, first_rise, arrival + COARSE_21, slot_delay, "handoff_sweep21_coarse",
                      None if fine else PREDRIVER_INPUT)
    if fine:
        result = _merge(result, sweep_21(vdd, bench, first_rise, _fine(result, arrival + COARSE_21, FINE_STEP_21),
                                         slot_delay, "handoff_sweep21_fine"))
    late, early, caught, kept = result
    return handoff.setup_limit(late, caught)[0], handoff.hold_limit(early, kept)[0]


def _merge(first, second):
    return tuple(np.concatenate([a, b]) for a, b in zip(first, second))


def _fine(result, aimed, step):
    """Aims for a fine sweep from the last point of a coarse one that caught the new value
    to the first from which every point kept the old one.

    The coarse run shows how far the measured offsets fall from the aimed ones, because
    the source buffers are slower or faster than BUFFER_DELAY at the corner.
    """
    late, _, caught, kept = result
    catch, _ = handoff.setup_limit(late, caught)
    keep, _ = handoff.hold_limit(late, kept)
    points = np.arange(catch + step, keep - step / 2, step)
    if not points.size:
        points = np.array([catch + step / 2])
    return points - np.median(late - np.asarray(aimed))


def capture_limits(vdd, bench, fine=True):
    """Probe run, coarse sweep, then a fine one across the edge of capture of each stage.

    The fine sweeps load de and do with tx_pe, the short coarse-only run with the stand-in.
    """
    stand_in = not fine
    first_84, first_42 = probe_captures(vdd, bench, stand_in)
    coarse = capture_sweep(vdd, bench, first_84, COARSE_84, first_42, COARSE_42, "handoff_sweep_coarse", stand_in)
    if fine:
        fine_84 = _fine(coarse[0], COARSE_84, FINE_STEP_84)
        fine_42 = _fine(coarse[1], COARSE_42, FINE_STEP_42)
        sweeps = capture_sweep(vdd, bench, first_84, fine_84, first_42, fine_42, "handoff_sweep_fine", stand_in)
    result = []
    for stage in range(2):
        late, early, caught, kept = _merge(coarse[stage], sweeps[stage]) if fine else coarse[stage]
        setup, _ = handoff.setup_limit(late, caught)
        hold, _ = handoff.hold_limit(early, kept)
        result.append((setup, hold))
    return result


def source_latency(t, waves, vdd, settled):
    """Latency of ck1 and ck2q at the word logic's ports from the bench phase ph0, after SETTLED.

    Each stage adds the mean delay of its edges from the latest edge of its input before them:
    ph0 at mid-ramp, the CK spine, then ck4, ck2 and ck1 rising for ck1, and ck4 falling and
    ck2q rising for ck2q.
    """
    def rising(name):
        return handoff.crossings(t, waves[name], vdd / 2, 1)

    count = int(np.ceil(t[-1] / CK_PERIOD))
    ph0 = CLOCK_START + SOURCE_EDGE / 2 + CK_PERIOD * np.arange(count)
    ck4_fall = handoff.crossings(t, waves["xser.ck4"], vdd / 2, -1)
    chains = {
        "ck1_source_latency_ps": ([ph0, rising("ck"), rising("xser.ck4"), rising("xser.ck2"), rising("ck1")],
                                  [CK_PERIOD, CK_PERIOD, 2 * CK_PERIOD, 4 * CK_PERIOD]),
        "ck2q_source_latency_ps": ([ph0, rising("ck"), ck4_fall, rising("ck2q")],
                                   [CK_PERIOD, CK_PERIOD, 2 * CK_PERIOD]),
    }
    latency = {}
    for name, (chain, windows) in chains.items():
        latency[name] = sum(float(np.mean(handoff.delays_after(later[later > settled], earlier, window)))
                            for earlier, later, window in zip(chain, chain[1:], windows))
    return latency


def main():
    vdd = spice.corner().vdd
    fine = sweeps_requested()
    pattern = PATTERN if fine else SHORT_PATTERN
    bench = bench_sources(vdd)
    evaluate(vdd, bench, pattern_run(vdd, bench, pattern), fine, pattern)
    print(cpu.figure())


def evaluate(vdd, bench, waves, fine=False, pattern=PATTERN):
    """Figures from the pattern run of PATTERN, and the capture sweeps that it aims, fine ones too if FINE."""
    full = full_chain()
    t = waves["time"]
    edges = handoff.crossings(t, waves["ck2q"], vdd / 2, 1)
    edges = edges[edges + LAUNCH_WINDOW < t[-1]]
    # The power-up edge launches fill only, so hw_next around it, which may still be rising, is not checked.
    first = handoff.settled_start(edges, HALF_WORD, SETTLED_PERIOD) - 1
    edges = edges[1:]
    words = handoff.launched_words(t, edges, [waves[net] for net in HW_NEXT], vdd / 2, LAUNCH_WINDOW)
    if len(words) < len(pattern):
        raise handoff.HandoffError(f"only {len(words)} half-words were launched")
    handoff.check_pattern(words, first, pattern)

    # serial outputs
    errors_e, bits_e, delay_e = handoff.serial_check(t, waves["xser.de"], edges, words, CK_PERIOD,
                                                     [0, 2, 4, 6], vdd / 2, LATENCY, first)
    errors_o, bits_o, _ = handoff.serial_check(t, waves["xser.do"], edges, words, CK_PERIOD,
                                               [1, 3, 5, 7], vdd / 2, LATENCY, first)
    delays = {"hw_to_de_ps": delay_e}
    if full:
        errors, bits, delays["hw_to_q_ps"] = handoff.serial_check(t, waves["q"], edges, words, UI,
                                                                  list(range(8)), vdd / 2, LATENCY, first)
        pad = waves["pad"]
        _, _, delays["hw_to_pad_ps"] = handoff.serial_check(t, pad, edges, words, UI, list(range(8)),
                                                            (pad.max() + pad.min()) / 2, LATENCY, first)
    else:
        errors, bits = errors_e + errors_o, bits_e + bits_o
    if bits < 8 * (len(pattern) - 1):
        raise handoff.HandoffError(f"only {bits} bits were compared")
    print(f"bits = {bits}")
    print(f"bit_errors = {errors}")
    for name, delay in delays.items():
        if delay is None:
            raise handoff.HandoffError(f"{name} has no value, because the line carries wrong bits")
        print(f"{name} = {delay * 1e12:.1f}")

    # real arrivals against the capture edges
    ck2_fall = handoff.crossings(t, waves["xser.ck2"], vdd / 2, -1)
    ck4_fall = handoff.crossings(t, waves["xser.ck4"], vdd / 2, -1)
    hw_moves = np.concatenate([handoff.crossings(t, waves[net], vdd / 2, 0) for net in HW])
    x_moves = np.concatenate([handoff.crossings(t, waves[f"xser.x{i}"], vdd / 2, 0) for i in range(4)])
    late_84, next_84 = handoff.around_captures(hw_moves, ck2_fall[ck2_fall > edges[first]], 2 * CK_PERIOD, HALF_WORD)
    late_42, next_42 = handoff.around_captures(x_moves, ck4_fall[ck4_fall > edges[first]], CK_PERIOD, 2 * CK_PERIOD)
    launch = np.array([handoff.edge_after(hw_moves, edges[k]) - edges[k]
                       for k in range(1, len(words)) if words[k] != words[k - 1]])
    if launch.max() > CK_PERIOD:
        raise handoff.HandoffError(f"hw follows ck2q only after {launch.max() * 1e12:.0f} ps")
    print(f"launch_to_hw_ps = {launch.max() * 1e12:.1f}")
    for name, latency in source_latency(t, waves, vdd, edges[first]).items():
        print(f"{name} = {latency * 1e12:.1f}")

    # 8:4 and 4:2 capture sweeps on the real clocks
    (setup_84, hold_84), (setup_42, hold_42) = capture_limits(vdd, bench, fine)
    print(f"setup_slack_ps = {(setup_84 - late_84) * 1e12:.1f}")
    print(f"hold_slack_ps = {(next_84 - hold_84) * 1e12:.1f}")
    print(f"setup_slack_42_ps = {(setup_42 - late_42) * 1e12:.1f}")
    print(f"hold_slack_42_ps = {(next_42 - hold_42) * 1e12:.1f}")

    # 2:1 capture sweep
    if full:
        ck_rise = handoff.crossings(t, waves["ck"], vdd / 2, 1)
        pair_moves = np.concatenate([handoff.crossings(t, waves[net], vdd / 2, 0) for net in ("xser.de", "xser.do")])
        after = handoff.delays_after(pair_moves[pair_moves > edges[first]], ck_rise, CK_PERIOD)
        de_change = edges[first] + delays["hw_to_de_ps"]
        slot_delay = edges[first] + delays["hw_to_q_ps"] - handoff.edge_before(ck_rise, de_change)
        setup_21, hold_21 = limits_21(vdd, bench, ck_rise, after.max(), slot_delay, fine)
        print(f"ck_to_de_ps = {after.max() * 1e12:.1f}")
        print(f"setup_slack_21_ps = {(setup_21 - after.max()) * 1e12:.1f}")
        print(f"hold_slack_21_ps = {(CK_PERIOD + after.min() - hold_21) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, handoff.HandoffError) as exc:
        print(cpu.figure())
        sys.exit(f"handoff: {exc}")
