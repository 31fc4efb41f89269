import sys
from pathlib import Path

import numpy as np

from rocpet import cpu, handoff, sources, spice

ROOT = Path(__file__).resolve().parents[2]
LATCH = ROOT / "spice" / "ser2_5latch.sp"

PERIOD = 500e-12          # ck2q
SOURCE_EDGE = 10e-12
SUPPLY_RAMP = 100e-12
CLOCK_START = 250e-12     # first rising step of the clock source
SKEW_GUESS = 33e-12       # clock buffers minus data buffer, 40 ps at ss and 26 ps at ff, only to aim
READ = 200e-12            # q is read this long after each edge
PUSHOUT = 1.1             # a capture counts when its clock-to-output stays within 10% of the settled one
CLOCK_OHMS = 600          # BUFx4's output resistance at its rails, 731 ohm high and 536 ohm low at tt
DATA_OHMS = 1200          # BUFx2, half the output fins of BUFx4
TRIAL_EDGES = (4e-12, 10e-12, 18e-12, 28e-12)   # bracket the kit cells' edges at every corner
TRIAL_SKIP = 1
TRIAL_CYCLES = 2
# The sources at each corner, as bench_sources() finds them: (edge, rise delay, fall delay) of the
# clock and of the data. Stated here because the deck costs about a quarter of the bench; a corner
# without an entry runs the deck.
SOURCES = {
    "tt": {"clock": (14.84e-12, 40.64e-12, 44.26e-12), "data": (6.33e-12, 14.39e-12, 15.67e-12)},
    "ss": {"clock": (22.98e-12, 55.41e-12, 63.47e-12), "data": (9.17e-12, 18.47e-12, 21.49e-12)},
    "ff": {"clock": (10.31e-12, 31.14e-12, 32.85e-12), "data": (4.84e-12, 11.56e-12, 12.12e-12)},
}
TIME_STEP = "0.5p"
MAX_STEP = "1p"
BITS = 8
# What an input of ser2_5latch loads hw with: the d0 master, whose clocked inverter d drives and
# whose output m1 follows d while the latch is open, and the wires of m1 and e0.
INPUT_STAGE = ("Np11", "Np12", "Nn12", "Nn11", "Np13", "Nn13", "Np14", "Np15", "Nn15", "Nn14", "Cm1", "Ce0")
INPUT_PORTS = ("d0", "ck", "ckb", "vdd", "vss")

# Every bit rises, falls and holds in both levels; the last word sets the sweep's directions.
PATTERN = [0x00, 0xFF, 0xFF, 0x00, 0x00, 0x55]

# Bit i at sweep cycle c changes at COARSE_FIRST + (8c + i) * COARSE_STEP from the edge, and
# each cycle reverses its direction, so the points of one direction lie 0.5 to 1.5 ps apart over
# all flops, and one flop's points of one direction 8 ps apart.
COARSE_FIRST = -19e-12
COARSE_STEP = 0.5e-12
COARSE_CYCLES = 12       # to 29 ps after the edge, past the hold window at doubled wire loads (ck2q about 4 ps later)
CHECK_ORDER = [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)]   # one a cycle, d rising first
CHECK_GUARD = 1e-12       # the check run tests every flop this far inside the sweep's limits


class LaunchError(ValueError):
    pass


# MEASUREMENT
def pattern_check(time, q, level, edges, expected, read=READ):
    """Bit errors of one flop's output against the bits it should launch, and its clock-to-output.

    EXPECTED[k] is the bit at d before EDGES[k]. q must show it READ after the edge and cross
    LEVEL exactly once between the edge and the read when it differs from the bit before,
    and never otherwise. The first edge only sets the state. Returns errors, bits compared
    and the delays of rising and falling q.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size != len(expected) or edges.size < 2:
        raise LaunchError(f"{edges.size} edges for {len(expected)} expected bits")
    moves = handoff.crossings(time, q, level, 0)
    got = handoff.sample(time, q, edges + read, level)
    errors, rise, fall = 0, [], []
    for k in range(1, edges.size):
        inside = moves[(moves > edges[k]) & (moves <= edges[k] + read)]
        toggles = expected[k] != expected[k - 1]
        if got[k] != expected[k] or inside.size != int(toggles):
            errors += 1
        elif toggles:
            (rise if expected[k] else fall).append(inside[0] - edges[k])
    return errors, edges.size - 1, rise, fall


def sweep_points(time, q, level, edges, changes, news, read=READ):
    """Offset of each data change from its edge, the level that q took, and q's delay if it moved.

    CHANGES[k] is the crossing of d nearest EDGES[k] and NEWS[k] the level that d takes there.
    q is read READ after the edge and compared with its level at the edge. A q that crosses
    LEVEL more than once after the edge, or moves without ending on a new level, gives a
    delay of infinity, so the point can count neither as caught nor as kept.
    """
    edges = np.asarray(edges, dtype=float)
    changes = np.asarray(changes, dtype=float)
    if not edges.size or edges.shape != changes.shape or len(news) != edges.size:
        raise LaunchError("sweep edges, changes and levels do not match")
    moves = handoff.crossings(time, q, level, 0)
    before = handoff.sample(time, q, edges, level)
    after = handoff.sample(time, q, edges + read, level)
    delays = []
    for k, edge in enumerate(edges):
        inside = moves[(moves > edge) & (moves <= edge + read)]
        if inside.size == 0 and after[k] == before[k]:
            delays.append(0.0)
        elif inside.size == 1 and after[k] != before[k]:
            delays.append(inside[0] - edge)
        else:
            delays.append(np.inf)
    return changes - edges, after, np.array(delays), before


def judge(captured, news, before, delays, nominal, pushout=PUSHOUT):
    """Caught and kept flags of sweep points against the settled clock-to-output NOMINAL.

    NOMINAL is (rise, fall). A point is caught when q took the new level and kept when
    it took the old one, in either case with a delay within PUSHOUT of the settled one.
    """
    captured = np.asarray(captured)
    news = np.asarray(news)
    before = np.asarray(before)
    delays = np.asarray(delays, dtype=float)
    if not (captured.shape == news.shape == before.shape == delays.shape):
        raise LaunchError("sweep results do not match")
    rise, fall = nominal
    if not (rise > 0 and fall > 0):
        raise LaunchError(f"settled clock-to-output {rise}, {fall} is not positive")
    limit = np.where(captured == 1, rise, fall) * pushout
    timely = np.where(captured == before, delays == 0.0, delays <= limit)
    return (captured == news) & timely, (captured != news) & timely


def limit(offsets, news, caught, kept, check):
    """Latest caught or earliest kept offset of the data change for CHECK, (kind, new level of d).

    OFFSETS, NEWS and the flags may hold the sweep points of several flops together. Only
    points ahead of the first miss count as caught, and only points after the last
    corrupted one as kept.
    """
    kind, new = check
    pick = np.asarray(news) == new
    offsets = np.asarray(offsets, dtype=float)[pick]
    if kind == "setup":
        return handoff.setup_limit(offsets, np.asarray(caught, dtype=bool)[pick])[0]
    return handoff.hold_limit(offsets, np.asarray(kept, dtype=bool)[pick])[0]


def figure(kind, offsets):
    """Setup or hold in the usual signs from the offsets at which every flop passed.

    Each flop passed at its own offset, so the figure takes the one nearest the window.
    """
    offsets = np.asarray(offsets, dtype=float)
    if not offsets.size:
        raise LaunchError(f"no {kind} offset to judge")
    return float(-offsets.min()) if kind == "setup" else float(offsets.max())


# SCHEDULES
def _levels(bit):
    return [(word >> bit) & 1 for word in PATTERN]


def source_edges(pulses):
    return CLOCK_START + PERIOD * np.arange(pulses)


def coarse_tests(bit):
    """(edge index, aimed offset, new level) of each sweep point of BIT after the pattern."""
    level = _levels(bit)[-1]
    tests = []
    for cycle in range(COARSE_CYCLES):
        level = 1 - level
        tests.append((len(PATTERN) + cycle, COARSE_FIRST + (BITS * cycle + bit) * COARSE_STEP, level))
    return tests


def check_order(bit):
    """Odd bits take every check with d moving the other way, as in the sweep.

    Each clocked device loads the ck2q spine by the state of its flop, so eight flops that
    move together shift the edge by about 2 ps against the sweep, where half of them rise.
    """
    return CHECK_ORDER if bit % 2 == 0 else [(kind, 1 - new) for kind, new in CHECK_ORDER]


def check_tests(aims, order):
    """Tests at AIMS[(kind, new)] in ORDER, one a cycle after an edge that settles d."""
    return [(k + 1, aims[check], check[1]) for k, check in enumerate(order)]


def source_steps(pulses, first, changes, tests):
    """Steps of one d source: CHANGES as (time, level), then each test aimed at its edge."""
    edges = source_edges(pulses)
    steps = list(changes)
    steps += [(edges[k] + SKEW_GUESS + aim - SOURCE_EDGE / 2, new) for k, aim, new in tests]
    steps.sort()
    level = first
    for _, new in steps:
        if new == level:
            raise LaunchError("a source step does not change the level")
        level = new
    if np.any(np.diff([time for time, _ in steps]) <= SOURCE_EDGE):
        raise LaunchError("source steps overlap")
    return steps


def pattern_sources():
    edges = source_edges(len(PATTERN))
    drives = []
    for bit in range(BITS):
        levels = _levels(bit)
        changes = [(edges[k] - PERIOD / 2, levels[k]) for k in range(1, len(PATTERN)) if levels[k] != levels[k - 1]]
        drives.append((levels[0], changes))
    return drives


# BENCH SOURCES
# The clock spine and each hw_next are driven by a source behind the kit cell's output resistance,
# with the edge and delays that the kit cells had at the same load, from a deck of kit cells and
# trial sources side by side on copies of hw_launch. The deck runs at the bench's period, because
# the kit cells' delay depends on how long they sat still: at a 125 ps period ck2q came 4.7 ps
# earlier at ss.
def source_deck():
    first = CLOCK_START + SOURCE_EDGE / 2
    stop = first + (TRIAL_SKIP + TRIAL_CYCLES + 1) * PERIOD
    width = PERIOD / 2 - SOURCE_EDGE
    held = " ".join(["0"] * (BITS - 1))
    outs = " ".join(f"q{bit}" for bit in reversed(range(BITS)))
    ramp = f"pwl(0 0 {SUPPLY_RAMP} {{vdd}})"
    text = spice.deck_head("hw_launch, bench cells and sources")
    text += (f"Vtx vdd_tx 0 {ramp}\n"
             f"Vbench vbench 0 {ramp}\n"
             f"Vpulse pulse 0 pulse(0 {{vdd}} {CLOCK_START} {SOURCE_EDGE} {SOURCE_EDGE} {width} {PERIOD})\n"
             "Xck1 0 vbench pulse ck_mid BUFx2_ASAP7_75t_R\n"
             "Xck2 0 vbench ck_mid clock_kit BUFx4_ASAP7_75t_R\n"
             "Xd 0 vbench pulse data_kit BUFx2_ASAP7_75t_R\n"
             f"Xlaunch_kit {held} data_kit clock_kit {outs.replace('q', 'q_kit')} vdd_tx 0 hw_launch\n")
    saved = ["v(clock_kit)", "v(data_kit)"]
    for index, edge in enumerate(TRIAL_EDGES):
        changes = [(first + k * PERIOD / 2, 1 - k % 2) for k in range(2 * (TRIAL_SKIP + TRIAL_CYCLES + 1))]
        text += (sources.clock(f"clock{index}", f"clock{index}_src", first, PERIOD / 2, PERIOD, edge) + "\n"
                 + sources.through(f"clock{index}", f"clock{index}_src", f"clock{index}", CLOCK_OHMS) + "\n"
                 + sources.data(f"data{index}", f"data{index}_src", changes, edge) + "\n"
                 + sources.through(f"data{index}", f"data{index}_src", f"data{index}", DATA_OHMS) + "\n"
                 + f"Xlaunch{index} {held} data{index} clock{index} {outs.replace('q', f'q{index}_')} "
                 "vdd_tx 0 hw_launch\n")
        saved += [f"v(clock{index})", f"v(data{index})"]
    text += (".control\n"
             f"tran {TIME_STEP} {stop:.4e} 0 {MAX_STEP} uic\n"
             f"write hwlaunch_sources.raw {' '.join(saved)}\n"
             ".endc\n.end\n")
    return text


def bench_sources(vdd):
    """Edge, rise delay and fall delay of the clock and of the data sources, from the kit cells' deck.

    The delays count from the pulse that drove the kit cells, so the sources reach ck2q and
    hw_next when the kit cells did and SKEW_GUESS still aims the data.
    """
    run = spice.run("hwlaunch_sources", source_deck())
    waves = spice.read_raw(run.raw)
    time = waves["time"]

    def timing(name):
        return handoff.clock_timing(time, waves[f"v({name})"], vdd / 2, 0.0, vdd, CLOCK_START + SOURCE_EDGE / 2,
                                    PERIOD, TRIAL_SKIP, TRIAL_CYCLES)

    fits = {}
    for kind in ("clock", "data"):
        trials = [timing(f"{kind}{index}") for index in range(len(TRIAL_EDGES))]
        fit = handoff.fit_source(timing(f"{kind}_kit"), trials, TRIAL_EDGES, "edge")
        fits[kind] = (fit["knob"], fit["rise_delay"], fit["fall_delay"])
    return fits


def corner_sources(corner, vdd):
    """Edge, delays and resistance of the clock and data sources at CORNER."""
    fits = SOURCES[corner] if corner in SOURCES else bench_sources(vdd)
    return {kind: {"edge": fits[kind][0], "rise_delay": fits[kind][1], "fall_delay": fits[kind][2], "ohms": ohms}
            for kind, ohms in (("clock", CLOCK_OHMS), ("data", DATA_OHMS))}


# DECK
def input_stage(text):
    """Subcircuit ser2_5latch_input from the ser2_5latch netlist TEXT, with the devices of INPUT_STAGE."""
    ports, inside, found = None, False, {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ser2_5latch"]:
            ports, inside = words[2:], True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside and words and words[0] in INPUT_STAGE:
            if words[0] in found:
                raise LaunchError(f"ser2_5latch holds {words[0]} twice")
            found[words[0]] = line
    if ports is None or not set(INPUT_PORTS) <= set(ports):
        raise LaunchError("no ser2_5latch subcircuit with ports " + ", ".join(INPUT_PORTS))
    missing = [name for name in INPUT_STAGE if name not in found]
    if missing:
        raise LaunchError(f"ser2_5latch has no {', '.join(missing)}")
    return "\n".join([f".subckt ser2_5latch_input {' '.join(INPUT_PORTS)}"]
                     + [found[name] for name in INPUT_STAGE] + [".ends"]) + "\n"


def stop_time(pulses):
    return CLOCK_START + (pulses - 0.5) * PERIOD


def deck_body(bench, drives, pulses):
    ramp = f"pwl(0 0 {SUPPLY_RAMP} {{vdd}})"
    body = (f"Vtx vdd_tx 0 {ramp}\n"
            f"Vbench vbench 0 {ramp}\n")

    # clock spine
    clock = bench["clock"]
    rise = CLOCK_START + SOURCE_EDGE / 2 + clock["rise_delay"]
    body += (sources.clock("ck", "ck_src", rise, PERIOD / 2 + clock["fall_delay"] - clock["rise_delay"], PERIOD,
                           clock["edge"]) + "\n"
             + sources.through("ck", "ck_src", "ck2q", clock["ohms"]) + "\n")

    # half-word sources
    data = bench["data"]
    for bit, (first, steps) in enumerate(drives):
        changes = [(time + SOURCE_EDGE / 2 + data["rise_delay" if new else "fall_delay"], new) for time, new in steps]
        body += (sources.data(f"d{bit}", f"d_src{bit}", changes, data["edge"], initial=first) + "\n"
                 + sources.through(f"d{bit}", f"d_src{bit}", f"hw_next{bit}", data["ohms"]) + "\n")

    ports = " ".join(f"hw_next{bit}" for bit in reversed(range(BITS)))
    outs = " ".join(f"hw{bit}" for bit in reversed(range(BITS)))
    body += f"Xlaunch {ports} ck2q {outs} vdd_tx 0 hw_launch\n"

    # 8:4 stage inputs, held open as at the launch edge (ck2 high)
    body += input_stage(LATCH.read_text())
    for bit in range(BITS):
        body += f"Xs84_{bit} hw{bit} 0 vbench vdd_tx 0 ser2_5latch_input\n"
    return body


def simulate(name, bench, drives, pulses):
    body = deck_body(bench, drives, pulses)
    stop = stop_time(pulses)
    vectors = ["ck2q"] + [f"hw_next{bit}" for bit in range(BITS)] + [f"hw{bit}" for bit in range(BITS)]
    deck = spice.deck_head(f"hw_launch, {name}") + body
    # Power-up from zero, like the other transmit benches.
    deck += (".control\n"
             f"tran {TIME_STEP} {stop + READ:.4e} 0 {MAX_STEP} uic\n"
             f"write {name}.raw {' '.join(f'v({vector})' for vector in vectors)}\n"
             ".endc\n.end\n")
    run = spice.run(name, deck)
    return {key.removeprefix("v(").removesuffix(")"): value for key, value in spice.read_raw(run.raw).items()}


# FIGURES
def _edges(waves, vdd, pulses):
    missing = [name for name in ["time", "ck2q"] + [f"hw_next{bit}" for bit in range(BITS)]
               + [f"hw{bit}" for bit in range(BITS)] if name not in waves]
    if missing:
        raise LaunchError(f"no waveform for {', '.join(missing)}")
    edges = handoff.crossings(waves["time"], waves["ck2q"], vdd / 2, 1)
    if edges.size != pulses:
        raise LaunchError(f"{edges.size} rising ck2q edges for {pulses} clock pulses")
    return edges


def _tested(waves, vdd, edges, bit, tests, nominal):
    """Measured offsets, new levels, caught and kept flags of TESTS on BIT."""
    time = waves["time"]
    at = edges[[k for k, _, _ in tests]]
    moves = handoff.crossings(time, waves[f"hw_next{bit}"], vdd / 2, 0)
    changes = []
    for edge in at:
        near = moves[np.abs(moves - edge) < PERIOD / 4]
        if near.size != 1:
            raise LaunchError(f"hw_next{bit} changes {near.size} times near the edge at {edge * 1e12:.1f} ps")
        changes.append(near[0])
    news = [new for _, _, new in tests]
    offsets, captured, delays, before = sweep_points(time, waves[f"hw{bit}"], vdd / 2, at, changes, news)
    caught, kept = judge(captured, news, before, delays, nominal)
    return offsets, np.array(news), caught, kept


def check_limits(vdd, run, points, skews, nominal):
    """Setup and hold of each check, from one run that tests every flop just inside the sweep's limits.

    POINTS holds the sweep points of each flop. Where some flop fails its check, the figure
    falls back to each flop's own last passing sweep point, which is safe but up to 8 ps wide.
    """
    merged = [np.concatenate([flop[k] for flop in points]) for k in range(4)]
    aims = {check: limit(*merged, check) + (CHECK_GUARD if check[0] == "hold" else -CHECK_GUARD)
            for check in CHECK_ORDER}
    pulses = len(CHECK_ORDER) + 1

    plans = [check_tests({check: aims[check] - skews[bit][check] for check in CHECK_ORDER}, check_order(bit))
             for bit in range(BITS)]
    drives = [(1 - plan[0][2], source_steps(pulses, 1 - plan[0][2], [], plan)) for plan in plans]
    waves = run("hwlaunch_check", vdd, drives, pulses)
    edges = _edges(waves, vdd, pulses)

    results = {check: [] for check in CHECK_ORDER}
    for bit, plan in enumerate(plans):
        offsets, _, caught, kept = _tested(waves, vdd, edges, bit, plan, nominal[bit])
        for check, offset, good_setup, good_hold in zip(check_order(bit), offsets, caught, kept):
            results[check].append((offset, good_setup if check[0] == "setup" else good_hold))

    figures, fallbacks = {}, 0
    for check, outcome in results.items():
        if all(good for _, good in outcome):
            figures[check] = figure(check[0], [offset for offset, _ in outcome])
        else:
            figures[check] = figure(check[0], [limit(*flop, check) for flop in points])
            fallbacks += 1
    return figures, fallbacks


def measure(vdd, run):
    """Figures of the bench; RUN(name, vdd, drives, pulses) returns the waveforms of one deck.

    DRIVES holds, for each hw_next, its first level and its steps as (time, level).
    """
    pulses = len(PATTERN) + COARSE_CYCLES
    tests = [coarse_tests(bit) for bit in range(BITS)]
    drives = [(first, source_steps(pulses, first, changes, tests[bit]))
              for bit, (first, changes) in enumerate(pattern_sources())]
    waves = run("hwlaunch_sweep", vdd, drives, pulses)
    edges = _edges(waves, vdd, pulses)

    # pattern
    errors = bits = 0
    rise, fall, nominal = [], [], []
    for bit in range(BITS):
        flop = pattern_check(waves["time"], waves[f"hw{bit}"], vdd / 2, edges[:len(PATTERN)], _levels(bit))
        errors += flop[0]
        bits += flop[1]
        if not (flop[2] and flop[3]):
            raise LaunchError(f"hw{bit} shows no clean rising and falling launch in the pattern")
        rise += flop[2]
        fall += flop[3]
        nominal.append((max(flop[2]), max(flop[3])))

    # coarse sweep
    points, skews = [], []
    for bit in range(BITS):
        flop = _tested(waves, vdd, edges, bit, tests[bit], nominal[bit])
        points.append(flop)
        aimed = np.array([aim for _, aim, _ in tests[bit]])
        skews.append({check: float(np.median((flop[0] - aimed)[flop[1] == check[1]])) for check in CHECK_ORDER})

    passed, fallbacks = check_limits(vdd, run, points, skews, nominal)
    setup = max(passed[("setup", new)] for new in (1, 0))
    hold = max(passed[("hold", new)] for new in (1, 0))
    return {
        "bits": bits,
        "bit_errors": errors,
        "setup_ps": setup * 1e12,
        "hold_ps": hold * 1e12,
        "window_ps": (setup + hold) * 1e12,
        "clock_to_q_rise_ps": max(rise) * 1e12,
        "clock_to_q_fall_ps": max(fall) * 1e12,
        "clock_to_q_ps": max(rise + fall) * 1e12,
        "check_fallbacks": fallbacks,
    }


def main():
    corner = spice.corner()
    vdd = corner.vdd
    bench = corner_sources(corner.name, vdd)

    def run(name, vdd, drives, pulses):
        return simulate(name, bench, drives, pulses)

    figures = measure(vdd, run)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.1f}")
    print(cpu.figure())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, handoff.HandoffError, LaunchError) as exc:
        print(cpu.figure())
        sys.exit(f"hwlaunch: {exc}")
