import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from rocpet import clocking, cpu, sources, spice, stepresp
from rocpet.benches import train

PERIOD = train.PERIOD                     # RCK, 8 GHz
SOURCE_OHM = train.SLICER_SOURCE_OHM      # the calibrated driver seen from the RX pad
TERMINATION_OHM = 50.0                    # rx_term's 100/100 ohm split, before rscale
SEEDS = range(1001, 1101)
WORKERS = 2

# SEARCH
SEARCH_RANGE = 64e-3           # volts either side of vref
RESOLUTION = 2 * SEARCH_RANGE / 2 ** 10
FIRST_TRIAL = 1                # after one cycle at the first probe, which sets the first history
SEARCH_CYCLES = FIRST_TRIAL + 24   # the run's length; a search stops when both brackets close
# The slicer's decision near its trip point depends on the decision before it, so the search keeps
# one bracket for trials after a 0 and one for trials after a 1. A decision also moves the other
# bracket, widened by GUARD, which must exceed the gap between the two trip points.
GUARD = 0.75e-3
FORCE = 2 * RESOLUTION         # step past a closed bracket that forces the other history
# First rise of the clock at the buffer's input. The run starts from an operating point, so nothing
# before the first edge needs time to settle.
FIRST_EDGE = 40e-12
# The latch settles up to 20 ps after the clock falls at ss, and the pad then has 24 ps at ff to
# settle before the next edge, so the read sits this late in the cycle.
READ = 0.97 * PERIOD           # decision read and next level set, after each rising edge of the clock source
INPUT_READ = 3e-12             # input read this long before each rising edge at the slicer
RESOLVED = 0.1                 # a decision must lie this close to a rail, fraction of vdd
BALANCED = -1                  # a cycle whose slicer outputs had not split when the clock fell
TIME_STEP = "0.5p"
# The deck takes a 2 ps maximum step, which needs about 60% of the run time of 1 ps. Against 1 ps,
# which agrees with 0.5 ps, trip points moved by 0.07 mV at most, inside the search's 0.125 mV
# bracket, but at ff the gap between a draw's two trip points moved by up to 0.12 mV.
MAX_STEP = "2p"

# CLOCK SOURCE
# The clock is a source behind a resistor with the edges and delays of the kit buffer that drove it,
# taken at the corner from a deck of the same run with the buffer on the same load. Its edges are
# linear ramps, because a tanh clock with 20 ps edges stays about 2 % of vdd short of each rail at 8 GHz.
CLOCK_BUFFER = train.INPUT_BUFFER
CLOCK_SOURCE_OHM = 600.0       # BUFx4's output resistance at its rails, 731 ohm high and 536 ohm low at tt
CLOCK_TRIAL_EDGES = (6e-12, 10e-12, 14e-12, 18e-12, 22e-12, 26e-12, 30e-12)   # ramps mapped onto slicer edges
CLOCK_CYCLES = 4
CLOCK_TOLERANCE = 0.5e-12      # a draw's clock edges against the buffer's, a sixth of INPUT_READ

# MEMORY RAMP
MEMORY_SEED = SEEDS[0]
MEMORY_SPAN = 2e-3             # about the draw's trip point
MEMORY_CYCLES = 41


class OffsetError(ValueError):
    pass


# MEASUREMENT
def trip_point(inputs, decisions):
    """Input at which one draw's decisions change from 0 to 1, and the gap that holds it."""
    try:
        return stepresp.flip_point(inputs, decisions)
    except stepresp.StepError as error:
        raise OffsetError(f"no trip point: {error}") from error


def draw_trip(inputs, decisions):
    """Trip point of one draw's search, the gap of its last bracket and whether a cycle balanced.

    A cycle that left the slicer balanced until the clock fell had its input on the trip point,
    closer than any bracket, so that input is the trip point. It must lie inside the bracket of
    the decisions that resolved, and a search can land on the trip point once at most.
    """
    inputs, decisions = _pairs(inputs, decisions, (0, 1, BALANCED))
    balanced = decisions == BALANCED
    if balanced.sum() > 1:
        raise OffsetError(f"{balanced.sum()} cycles left the slicer balanced, one at most expected")
    trip, gap = trip_point(inputs[~balanced], decisions[~balanced])
    if not balanced.any():
        return trip, gap, False
    level = float(inputs[balanced][0])
    if abs(level - trip) > gap / 2:
        raise OffsetError(f"the slicer balanced at {level * 1e3:.3f} mV, outside the bracket "
                          f"{(trip - gap / 2) * 1e3:.3f} to {(trip + gap / 2) * 1e3:.3f} mV")
    return level, gap, True


def search_trip(inputs, decisions, held):
    """Trip points of one draw's search after a 0 and after a 1, and their mean.

    HELD is the bit that the latch holds at each read, which is the decision except after a
    balanced cycle. Every cycle from FIRST_TRIAL on is a trial of the bit held before it, and a
    trial after a latch that had not resolved takes no part. Each history must show both
    decisions, so a trip point outside the search range fails. Returns the mean and, for the
    histories 0 and 1, the trip point, the gap of the last bracket and whether a cycle balanced.
    """
    inputs, decisions = _pairs(inputs, decisions, (0, 1, BALANCED))
    _, held = _pairs(inputs, held, (0, 1, BALANCED))
    if inputs.size < FIRST_TRIAL + 4:
        raise OffsetError(f"{inputs.size} cycles, too few for a search")
    resolved = decisions != BALANCED
    if np.any(held[resolved] != decisions[resolved]):
        raise OffsetError("the latch holds another bit than the slicer decided")
    history = held[FIRST_TRIAL - 1:-1]
    trials, decided = inputs[FIRST_TRIAL:], decisions[FIRST_TRIAL:]
    after = {}
    for before in (0, 1):
        try:
            after[before] = draw_trip(trials[history == before], decided[history == before])
        except OffsetError as error:
            raise OffsetError(f"after a {before}: {error}") from error
    return (after[0][0] + after[1][0]) / 2, after[0], after[1]


def memory_band(inputs, decisions):
    """Width and middle of the input band where a ramp's decisions depend on the one before.

    Outside the band every decision below is 0 and every one above is 1. Inside it the
    slicer can answer either way, so the band is the highest input that gave 0 less the
    lowest that gave 1, and zero when the two do not overlap. Balanced cycles take no part.
    """
    inputs, decisions = _pairs(inputs, decisions, (0, 1, BALANCED))
    inputs, decisions = inputs[decisions != BALANCED], decisions[decisions != BALANCED]
    if inputs.size < 2:
        raise OffsetError("fewer than two cycles of the ramp resolved")
    order = np.argsort(inputs, kind="stable")
    if decisions[order[0]] != 0 or decisions[order[-1]] != 1:
        raise OffsetError("the ramp does not span the trip point: it must begin with 0 and end with 1")
    highest_zero = inputs[decisions == 0].max()
    lowest_one = inputs[decisions == 1].min()
    return max(0.0, float(highest_zero - lowest_one)), float((highest_zero + lowest_one) / 2)


def _pairs(inputs, decisions, allowed=(0, 1)):
    return stepresp.decision_pairs(inputs, decisions, allowed, OffsetError)


def statistics(trips):
    """Mean, sample sigma (n - 1 in the denominator) and the trip point of largest magnitude."""
    try:
        trips = np.asarray(trips, dtype=float)
    except (TypeError, ValueError) as exc:
        raise OffsetError("trip points must be numbers") from exc
    if trips.ndim != 1 or trips.size < 2:
        raise OffsetError(f"{trips.size} trip points, at least 2 needed for a sigma")
    if not np.all(np.isfinite(trips)):
        raise OffsetError("a trip point is not a number")
    return {"mean": float(np.mean(trips)), "sigma": float(np.std(trips, ddof=1)),
            "worst": float(trips[np.argmax(np.abs(trips))]), "samples": int(trips.size)}


def held_bits(t, latch, vdd, reads):
    """Bit that the latch holds at each of READS, or BALANCED where it lies between the rails."""
    try:
        levels = np.interp(np.asarray(reads, dtype=float), t, latch)
    except (TypeError, ValueError) as exc:
        raise OffsetError("the latch waveform or the reads are not numbers") from exc
    if not len(reads) or np.min(reads) < t[0] or np.max(reads) > t[-1]:
        raise OffsetError("a read lies outside the run")
    if not np.all(np.isfinite(levels)):
        raise OffsetError("the latch waveform holds a value that is not a number")
    bits = (levels > vdd / 2).astype(int)
    bits[(levels > RESOLVED * vdd) & (levels < (1 - RESOLVED) * vdd)] = BALANCED
    return bits


def decisions(t, clock, pad, vref, latch, outp, outn, vdd, reads):
    """Input and latched decision of each cycle of one run, the decision read at each of READS.

    The input is pad minus vref just before the rising clock edge that precedes the read.
    A cycle whose slicer outputs had not split to the rails when the clock fell is BALANCED.
    Otherwise the latch must be resolved at the read and agree with the slicer.
    """
    rises = clocking.crossings(t, clock, vdd / 2, 1)
    falls = clocking.crossings(t, clock, vdd / 2, -1)
    inputs, decided = [], []
    for read in reads:
        if read > t[-1]:
            raise OffsetError(f"the run ends before the read at {read * 1e12:.1f} ps")
        edge = rises[(rises < read) & (rises > read - PERIOD)]
        fall = falls[(falls > read - PERIOD) & (falls < read)]
        if edge.size != 1 or fall.size != 1 or fall[0] < edge[0]:
            raise OffsetError(f"no whole clock pulse in the period before the read at {read * 1e12:.1f} ps")
        edge, fall = edge[0], fall[0]
        inputs.append(float(np.interp(edge - INPUT_READ, t, pad - vref)))
        split = float(np.interp(fall, t, outp - outn))
        if abs(split) < (1 - 2 * RESOLVED) * vdd:
            decided.append(BALANCED)
            continue
        level = float(np.interp(read, t, latch))
        if RESOLVED * vdd < level < (1 - RESOLVED) * vdd:
            raise OffsetError(f"the latch holds {level:.3f} V at {read * 1e12:.1f} ps")
        bit = int(level > vdd / 2)
        if bit != int(split > 0):
            raise OffsetError(f"the latch disagrees with the slicer at {read * 1e12:.1f} ps")
        decided.append(bit)
    return np.asarray(inputs), np.asarray(decided)


# DECK
def bias(probe, corner):
    """Bias source level that puts the pad PROBE above vdd/2 through the source and termination."""
    return corner.vdd / 2 + probe * (1 + SOURCE_OHM / (TERMINATION_OHM * corner.rscale))


def read_times(cycles):
    return [FIRST_EDGE + k * PERIOD + READ for k in range(cycles)]


def _narrow(history):
    """Control lines that move the bracket of HISTORY to the last probe and the other within GUARD."""
    other = 1 - history
    return ["if decision > 0.5",
            f"  if probe < high{history}",
            f"    let high{history} = probe",
            "  end",
            f"  if probe + {GUARD:.6e} < high{other}",
            f"    let high{other} = probe + {GUARD:.6e}",
            "  end",
            "else",
            f"  if probe > low{history}",
            f"    let low{history} = probe",
            "  end",
            f"  if probe - {GUARD:.6e} > low{other}",
            f"    let low{other} = probe - {GUARD:.6e}",
            "  end",
            "end"]


def _search(corner):
    """Control lines of the trials after the first cycle, one clock cycle each.

    Each trial probes the middle of the bracket of the decision before it. Once that bracket is
    closed, the probe goes FORCE past it, which gives the other decision. The run stops when
    both brackets are closed.
    """
    centre, gain = bias(0.0, corner), bias(1.0, corner) - bias(0.0, corner)
    closed = 1.01 * RESOLUTION
    times = read_times(SEARCH_CYCLES)
    lines = ["let running = 1",
             "let probe = 0",
             "let prior = 0",
             f"if v(dec)[length(v(dec)) - 1] > {corner.vdd / 2:.6g}",
             "  let prior = 1",
             "end"]
    for history in (0, 1):
        lines += [f"let low{history} = {-SEARCH_RANGE:.6e}", f"let high{history} = {SEARCH_RANGE:.6e}"]

    # TRIALS
    step = ["stop when time > {read:.6e}",
            "resume",
            "delete all",
            "let decision = 0",
            f"if v(dec)[length(v(dec)) - 1] > {corner.vdd / 2:.6g}",
            "  let decision = 1",
            "end",
            "if prior > 0.5"] + [f"  {line}" for line in _narrow(1)] + ["else"] + \
           [f"  {line}" for line in _narrow(0)] + \
           ["end",
            "let prior = decision",
            f"if high0 - low0 < {closed:.6e}",
            f"  if high1 - low1 < {closed:.6e}",
            "    let running = 0",
            "  end",
            "end",
            "if prior > 0.5",
            "  let probe = (low1 + high1) / 2",
            f"  if high1 - low1 < {closed:.6e}",
            f"    let probe = low1 - {FORCE:.6e}",
            "  end",
            "else",
            "  let probe = (low0 + high0) / 2",
            f"  if high0 - low0 < {closed:.6e}",
            f"    let probe = high0 + {FORCE:.6e}",
            "  end",
            "end",
            f"let source = {centre:.6g} + probe * {gain:.6g}",
            "alter vbias dc = $&source"]
    for read in times[FIRST_TRIAL:]:
        lines += ["if running > 0.5"] + [f"  {line}".format(read=read) for line in step] + ["end"]
    return lines


def _ramp(corner, levels):
    lines = []
    for level, read in zip(levels[1:], read_times(len(levels))[1:]):
        lines += [f"alter vbias dc = {bias(level, corner):.6g}",
                  f"stop when time > {read:.6e}",
                  "resume",
                  "delete all"]
    return lines


def _load(suffix, clock):
    """The clock's load, pad and reference: slicer, latch and the des_1to2 input inverter."""
    return (f"Cspine{suffix} {clock} 0 {{2f*cscale*wscale}}\n"
            f"Rsource{suffix} bias pad{suffix} {SOURCE_OHM:g}\n"
            f"Cpad{suffix} pad{suffix} 0 {{150f*cscale}}\n"
            f"Xterm{suffix} pad{suffix} vref{suffix} vdd_rx 0 rx_term\n"
            f"Xslice{suffix} pad{suffix} vref{suffix} {clock} outp{suffix} outn{suffix} vdd_rx 0 slicer\n"
            f"Xlatch{suffix} outn{suffix} outp{suffix} dec{suffix} decb{suffix} vdd_rx 0 srlatch\n"
            "* copy of the des_1to2 input inverter on the latch output\n"
            f"Nloadn{suffix} decload{suffix} dec{suffix} 0 0 nmos_lvt l=20n nfin=2 "
            "delvtrand={agauss(0, sigvt/sqrt(2), 1)}\n"
            f"Nloadp{suffix} decload{suffix} dec{suffix} vdd_rx vdd_rx pmos_lvt l=20n nfin=2 "
            "delvtrand={agauss(0, sigvt/sqrt(2), 1)}\n"
            f"Cdecload{suffix} decload{suffix} 0 {{0.15f*cscale*wscale}}\n"
            f".ic v(vref{suffix})={{vdd/2}} v(dec{suffix})=0 v(decb{suffix})={{vdd}}\n")


def clock_ramps(name, node, delay, high, edge, cycles):
    """A clock of linear EDGE-long ramps, rising DELAY after each rise of the bench clock and high for HIGH."""
    changes = []
    for cycle in range(cycles):
        rise = FIRST_EDGE + cycle * PERIOD + delay
        changes += [(rise, 1), (rise + high, 0)]
    return sources.data(name, node, changes, edge)


def clock_deck(corner):
    """The kit buffer, and a source behind CLOCK_SOURCE_OHM for each of CLOCK_TRIAL_EDGES, each on its own load."""
    stop = FIRST_EDGE + (CLOCK_CYCLES + 0.5) * PERIOD
    text = spice.deck_head("slicer clock, kit buffer and sources") + train.SOLVER_OPTIONS
    text += ("Vrx vdd_rx 0 {vdd}\n"
             "Vbench vbench 0 {vdd}\n"
             f"Vbias bias 0 dc {bias(0.0, corner):.6g}\n")
    text += (sources.clock("buffer", "buffer_in", FIRST_EDGE, PERIOD / 2, PERIOD, train.SOURCE_EDGE) + "\n"
             f"Xbuffer 0 vbench buffer_in ck_buffer {CLOCK_BUFFER}\n"
             "Cck_buffer ck_buffer 0 {0.15f*cscale*wscale}\n" + _load("_buffer", "ck_buffer"))
    saved = ["v(ck_buffer)"]
    for index, edge in enumerate(CLOCK_TRIAL_EDGES):
        node = f"ck_trial{index}"
        text += (clock_ramps(f"trial{index}", f"trial{index}_src", 0.0, PERIOD / 2, edge, CLOCK_CYCLES + 1) + "\n"
                 + sources.through(f"trial{index}", f"trial{index}_src", node, CLOCK_SOURCE_OHM) + "\n"
                 + f"Cck_trial{index} ck_trial{index} 0 {{0.15f*cscale*wscale}}\n"
                 + _load(f"_trial{index}", f"ck_trial{index}"))
        saved.append(f"v(ck_trial{index})")
    text += (".control\n"
             f"tran {TIME_STEP} {stop:.6e} 0 {MAX_STEP}\n"
             f"write {{name}}.raw {' '.join(saved)}\n"
             ".endc\n.end\n")
    return text


def clock_edges(t, clock, vdd, cycles=CLOCK_CYCLES):
    """Delays of a clock's rises and falls at vdd/2 from those of the source, and its 20-80 % edges.

    The source rises at FIRST_EDGE and each PERIOD after it, and falls half a period after
    each rise. Medians over CYCLES cycles; every cycle must show its rise and fall.
    """
    rises = clocking.crossings(t, clock, vdd / 2, 1)
    falls = clocking.crossings(t, clock, vdd / 2, -1)
    ups = clocking.transition_times(t, clock, 0.0, vdd, 1)
    downs = clocking.transition_times(t, clock, 0.0, vdd, -1)
    if min(rises.size, falls.size, len(ups), len(downs)) < cycles:
        raise OffsetError(f"the clock shows fewer than {cycles} whole cycles")
    sent = FIRST_EDGE + PERIOD * np.arange(cycles)
    return {"rise_delay": float(np.median(rises[:cycles] - sent)),
            "fall_delay": float(np.median(falls[:cycles] - sent - PERIOD / 2)),
            "rise_edge": float(np.median(ups[:cycles])), "fall_edge": float(np.median(downs[:cycles]))}


def clock_source(buffer, trials, edges=CLOCK_TRIAL_EDGES):
    """Source edge, first rise and high time of the clock source that copies the BUFFER's clock.

    TRIALS are the clock_edges of the sources of EDGES behind the resistor. The source edge is
    the one that gives the mean of the buffer's rise and fall edge, and the source moves by the
    delays of the buffer less those of the resistor and load at that edge.
    """
    if len(trials) != len(edges) or len(edges) < 2:
        raise OffsetError(f"{len(trials)} trial clocks for {len(edges)} source edges")
    mean = np.array([(trial["rise_edge"] + trial["fall_edge"]) / 2 for trial in trials])
    if np.any(np.diff(mean) <= 0):
        raise OffsetError("the clock edge at the slicer does not grow with the source's edge")
    wanted = (buffer["rise_edge"] + buffer["fall_edge"]) / 2
    if not mean[0] <= wanted <= mean[-1]:
        raise OffsetError(f"the buffer's {wanted * 1e12:.2f} ps edge lies outside the sources' "
                          f"{mean[0] * 1e12:.2f} to {mean[-1] * 1e12:.2f} ps")
    edge = float(np.interp(wanted, mean, edges))
    rise = buffer["rise_delay"] - float(np.interp(edge, edges, [trial["rise_delay"] for trial in trials]))
    fall = buffer["fall_delay"] - float(np.interp(edge, edges, [trial["fall_delay"] for trial in trials]))
    return {"edge": edge, "delay": rise, "high": PERIOD / 2 + fall - rise,
            "rise_delay": buffer["rise_delay"], "fall_delay": buffer["fall_delay"]}


def calibrate_clock(folder):
    """The clock source of every draw at this corner, from the kit buffer's deck."""
    corner = spice.corner()
    name = "clock_source"
    run = spice.run(name, clock_deck(corner).replace("{name}", name), folder / name)
    waves = spice.read_raw(run.raw)
    t = waves["time"]
    buffer = clock_edges(t, waves["v(ck_buffer)"], corner.vdd)
    trials = [clock_edges(t, waves[f"v(ck_trial{index})"], corner.vdd) for index in range(len(CLOCK_TRIAL_EDGES))]
    result = clock_source(buffer, trials, CLOCK_TRIAL_EDGES)
    result.update({"rise_edge": buffer["rise_edge"], "fall_edge": buffer["fall_edge"]})
    return result


def clock_error(t, clock, vdd, source, cycles):
    """Largest difference of a draw's clock crossings from the buffer's, over its first CYCLES cycles."""
    edges = clocking.crossings(t, clock, vdd / 2, 1)[:cycles], clocking.crossings(t, clock, vdd / 2, -1)[:cycles]
    if min(edges[0].size, edges[1].size) < cycles:
        raise OffsetError(f"the clock shows fewer than {cycles} whole cycles")
    sent = FIRST_EDGE + PERIOD * np.arange(cycles)
    return float(max(np.max(np.abs(edges[0] - sent - source["rise_delay"])),
                     np.max(np.abs(edges[1] - sent - PERIOD / 2 - source["fall_delay"]))))


def deck(seed, corner, source, levels=None):
    """One draw of the slicer with its latch on the RX pad and vref, one level a clock cycle.

    Without LEVELS the run starts at the middle of the search range and the control loop
    searches. With LEVELS the cycles take those levels in turn. SOURCE is the clock source
    of calibrate_clock.
    """
    cycles = SEARCH_CYCLES if levels is None else len(levels)
    first = 0.0 if levels is None else levels[0]
    stop = FIRST_EDGE + cycles * PERIOD

    # ngspice keeps the first seed option that it reads, and the corner header carries one, so the
    # draw's own seed goes above the header.
    title, head = spice.deck_head(f"slicer offset, seed {seed}").split("\n", 1)
    text = f"{title}\n.option seed={seed}\n{head}" + train.SOLVER_OPTIONS
    text += "Vrx vdd_rx 0 {vdd}\n"

    # CLOCK
    text += (clock_ramps("ck", "ck_src", source["delay"], source["high"], source["edge"], cycles)
             + "\n" + sources.through("ck", "ck_src", "ck", CLOCK_SOURCE_OHM) + "\n"
             "Cck ck 0 {0.15f*cscale*wscale}\n")

    # PAD, REFERENCE, SLICER AND LATCH
    text += f"Vbias bias 0 dc {bias(first, corner):.6g}\n" + _load("", "ck")

    # CONTROL
    # Each stop is set just before the stretch that it ends and deleted after it, because a fixed
    # set of "time =" stops missed one and then fired two at once at a 0.5 ps maximum step.
    lines = [".control",
             f"stop when time > {read_times(cycles)[0]:.6e}",
             f"tran {TIME_STEP} {stop:.6e} 0 {MAX_STEP}",
             "delete all"]
    # The search pauses after its last read, which is where its waveforms end.
    lines += _search(corner) if levels is None else _ramp(corner, levels) + ["resume"]
    lines += [f"write {{name}}.raw v(ck) v(pad) v(vref) v(dec) v(outp) v(outn)",
              ".endc", ".end"]
    return text + "\n".join(lines) + "\n"


# RUNS
def _run(name, seed, corner, folder, source, levels=None):
    run = spice.run(name, deck(seed, corner, source, levels).replace("{name}", name), folder)
    waves = spice.read_raw(run.raw)
    reads = read_times(SEARCH_CYCLES if levels is None else len(levels))
    if levels is None:
        reads = [read for read in reads if read < waves["time"][-1]]
    t = waves["time"]
    inputs, decided = decisions(t, waves["v(ck)"], waves["v(pad)"], waves["v(vref)"], waves["v(dec)"],
                                waves["v(outp)"], waves["v(outn)"], corner.vdd, reads)
    error = clock_error(t, waves["v(ck)"], corner.vdd, source, len(reads))
    if error > CLOCK_TOLERANCE:
        raise OffsetError(f"the clock at the slicer lies {error * 1e12:.2f} ps from the buffer's")
    return inputs, decided, held_bits(t, waves["v(dec)"], corner.vdd, reads), error


def draw(seed, folder, source, name="seed"):
    """Trip point of one seed's draw, its hysteresis and the wider gap of its two brackets, in volts,
    or the reason for none."""
    corner = spice.corner()
    try:
        inputs, decided, held, clock = _run(f"offset_{seed}", seed, corner, folder / f"{name}_{seed}", source)
        trip, after_zero, after_one = search_trip(inputs, decided, held)
        for before, (_, gap, balanced) in enumerate((after_zero, after_one)):
            if gap > 1.5 * RESOLUTION and not balanced:
                raise OffsetError(f"the search after a {before} ended with a gap of {gap * 1e3:.3f} mV")
        hysteresis = after_zero[0] - after_one[0]
        if abs(hysteresis) > GUARD:
            raise OffsetError(f"the trip points after a 0 and after a 1 lie {hysteresis * 1e3:.3f} mV apart, "
                              f"more than the search's guard of {GUARD * 1e3:.3f} mV")
    except (spice.SimulationError, clocking.WaveformError, OffsetError) as error:
        return {"seed": seed, "error": str(error)}
    gaps = [gap for _, gap, balanced in (after_zero, after_one) if not balanced]
    return {"seed": seed, "trip": trip, "hysteresis": hysteresis, "gap": max(gaps, default=0.0),
            "balanced": after_zero[2] or after_one[2], "cycles": len(inputs), "clock": clock}


def memory(seed, trip, folder, source):
    """Band and middle of the decisions that depend on the one before, from a ramp about TRIP."""
    corner = spice.corner()
    levels = list(trip + np.linspace(-MEMORY_SPAN / 2, MEMORY_SPAN / 2, MEMORY_CYCLES))
    inputs, decided, _, _ = _run(f"memory_{seed}", seed, corner, folder / "memory", source, levels)
    return memory_band(inputs, decided)


def _failed(message):
    print(message, file=sys.stderr)
    print(cpu.figure())
    return 1


def main():
    start = time.monotonic()
    folder = spice.workdir()
    try:
        source = calibrate_clock(folder)
    except (spice.SimulationError, clocking.WaveformError, OffsetError) as error:
        return _failed(f"offset: clock source: {error}")
    with ProcessPoolExecutor(WORKERS) as pool:
        results = list(pool.map(draw, SEEDS, [folder] * len(SEEDS), [source] * len(SEEDS)))
    failed = [result for result in results if "error" in result]
    trips = {result["seed"]: result["trip"] for result in results if "error" not in result}
    print(f"samples = {len(trips)}")
    for result in failed:
        print(f"offset: seed {result['seed']}: {result['error']}", file=sys.stderr)
    if failed:
        return _failed(f"offset: {len(failed)} of {len(results)} draws gave no trip point")

    # SEED CHECK
    # Should the seed stop reaching the draws, every run would give one trip point and a sigma of
    # zero, so the bench repeats one seed and counts the distinct trip points.
    figures = statistics(list(trips.values()))
    distinct = len(set(trips.values()))
    repeat = draw(MEMORY_SEED, folder, source, "repeat")
    if "error" in repeat:
        return _failed(f"offset: repeat of seed {MEMORY_SEED}: {repeat['error']}")
    repeat_shift = repeat["trip"] - trips[MEMORY_SEED]
    if repeat_shift != 0 or distinct < len(trips) // 2:
        return _failed(f"offset: the draws do not follow their seeds: seed {MEMORY_SEED} moved by "
                       f"{repeat_shift * 1e3:.4f} mV when repeated, {distinct} distinct trip points "
                       f"of {len(trips)}")

    # MEMORY
    worst_seed = max(trips, key=lambda seed: abs(trips[seed]))
    try:
        band, middle = memory(MEMORY_SEED, trips[MEMORY_SEED], folder, source)
    except (spice.SimulationError, clocking.WaveformError, OffsetError) as error:
        return _failed(f"offset: memory ramp of seed {MEMORY_SEED}: {error}")
    print(f"sigma_mv = {figures['sigma'] * 1e3:.4g}")
    print(f"mean_mv = {figures['mean'] * 1e3:.4g}")
    print(f"worst_mv = {figures['worst'] * 1e3:.4g}")
    print(f"worst_seed = {worst_seed}")
    print(f"distinct = {distinct}")
    print(f"repeat_shift_mv = {repeat_shift * 1e3:.4g}")
    print(f"resolution_mv = {max(result['gap'] for result in results) * 1e3:.4g}")
    print(f"balanced_draws = {sum(result['balanced'] for result in results)}")
    hysteresis = {result["seed"]: result["hysteresis"] for result in results}
    widest = statistics(list(hysteresis.values()))["worst"]
    print(f"hysteresis_mv = {hysteresis[MEMORY_SEED] * 1e3:.4g}")
    print(f"hysteresis_widest_mv = {widest * 1e3:.4g}")
    print(f"hysteresis_widest_seed = {min(seed for seed in hysteresis if hysteresis[seed] == widest)}")
    print(f"cycles_mean = {np.mean([result['cycles'] for result in results]):.1f}")
    print(f"cycles_max = {max(result['cycles'] for result in results)}")
    print(f"memory_band_mv = {band * 1e3:.4g}")
    print(f"memory_shift_mv = {(middle - trips[MEMORY_SEED]) * 1e3:.4g}")
    print(f"clock_delay_ps = {source['rise_delay'] * 1e12:.4g}")
    print(f"clock_edge_ps = {(source['rise_edge'] + source['fall_edge']) / 2 * 1e12:.4g}")
    print(f"clock_source_edge_ps = {source['edge'] * 1e12:.4g}")
    print(f"clock_error_ps = {max(result['clock'] for result in results) * 1e12:.3g}")
    print(f"wall_s = {time.monotonic() - start:.1f}")
    print(f"note: sigma_mv is the sample standard deviation (n - 1) of {len(trips)} trip points, "
          f"seeds {SEEDS[0]} to {SEEDS[-1]}; each trip point is the mean of the draw's trip points after a 0 "
          f"and after a 1 decision, each bracketed to {RESOLUTION * 1e3:.3f} mV; hysteresis_mv is the first "
          f"less the second for seed {MEMORY_SEED}; memory_band_mv is the band where seed {MEMORY_SEED} "
          f"decides by its previous decision, from a ramp of {MEMORY_CYCLES} cycles; the clock is a source "
          f"behind {CLOCK_SOURCE_OHM:g} ohm with the rise and fall delays and the mean 20-80 % edge of "
          f"{CLOCK_BUFFER} on the same load at this corner", file=sys.stderr)
    print(cpu.figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
