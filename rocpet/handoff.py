import re

import numpy as np

from rocpet import clocking


class HandoffError(ValueError):
    pass


# WAVEFORMS
def _trace(time, wave):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise HandoffError(f"time and wave do not match: {time.shape} and {wave.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise HandoffError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise HandoffError("time does not increase")
    return time, wave


def crossings(time, wave, level, direction):
    """Interpolated times where WAVE crosses LEVEL, rising (+1), falling (-1) or either (0)."""
    if direction not in (-1, 0, 1):
        raise HandoffError(f"direction must be -1, 0 or +1, not {direction}")
    time, wave = _trace(time, wave)
    above = wave >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    pick = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = np.nonzero(pick)[0]
    v0, v1 = wave[index], wave[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def edge_after(edges, instant):
    """Earliest edge strictly later than INSTANT, in edges of any order."""
    edges = np.asarray(edges, dtype=float)
    later = edges[edges > instant]
    if later.size == 0:
        raise HandoffError(f"no edge after {instant * 1e12:.1f} ps")
    return float(later.min())


def edge_before(edges, instant):
    """Latest edge strictly earlier than INSTANT, in edges of any order."""
    edges = np.asarray(edges, dtype=float)
    earlier = edges[edges < instant]
    if earlier.size == 0:
        raise HandoffError(f"no edge before {instant * 1e12:.1f} ps")
    return float(earlier.max())


def sample(time, wave, instants, threshold):
    """Logic levels of WAVE at INSTANTS against THRESHOLD."""
    time, wave = _trace(time, wave)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise HandoffError("a sampling instant lies outside the simulated time")
    return (np.interp(instants, time, wave) > threshold).astype(int)


def stable(time, wave, instant, window, threshold):
    """True when WAVE keeps one logic level from INSTANT - WINDOW to INSTANT + WINDOW."""
    time, wave = _trace(time, wave)
    if instant - window < time[0] or instant + window > time[-1]:
        raise HandoffError("the stability window lies outside the simulated time")
    inside = (time > instant - window) & (time < instant + window)
    levels = np.concatenate([np.interp([instant - window, instant + window], time, wave), wave[inside]])
    return bool(np.all(levels > threshold) or np.all(levels <= threshold))


# BIT STREAMS
def half_word_bits(word):
    """Bits of a half-word in the order they leave the transmitter, hw0 first."""
    if not 0 <= word <= 0xFF:
        raise HandoffError(f"half-word {word} is not eight bits")
    return [(word >> bit) & 1 for bit in range(8)]


def grid_phase(edge_times, unit):
    """Phase within UNIT of a set of edges that sit on one grid, by circular mean."""
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise HandoffError("too few edges to find the bit grid")
    angle = 2 * np.pi * np.mod(edge_times, unit) / unit
    vector = np.mean(np.exp(1j * angle))
    if abs(vector) < 0.8:
        raise HandoffError(f"edges do not sit on one {unit * 1e12:.1f} ps grid (spread {abs(vector):.2f})")
    return float(np.mod(np.angle(vector), 2 * np.pi) / (2 * np.pi) * unit)


def align(sent, received, shifts):
    """Shift of RECEIVED against SENT with the fewest mismatches, and that count.

    received[i + shift] is compared with sent[i]; only bits that both hold count,
    and every shift tried must overlap the whole of SENT.
    """
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if sent.size == 0:
        raise HandoffError("no bits were sent")
    best = None
    for shift in shifts:
        if shift < 0 or shift + sent.size > received.size:
            raise HandoffError(f"shift {shift} leaves sent bits without a received bit")
        errors = int(np.count_nonzero(received[shift:shift + sent.size] != sent))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise HandoffError("no shift to try")
    return best


def around_captures(changes, captures, before, after):
    """Latest data change ahead of each capture and earliest one after it, as offsets from the capture.

    Only changes within BEFORE ahead of a capture and AFTER behind it count; a capture
    without a change on one side is skipped on that side.
    """
    changes = np.asarray(changes, dtype=float)
    latest, earliest = [], []
    for capture in np.asarray(captures, dtype=float):
        ahead = changes[(changes <= capture) & (changes > capture - before)]
        behind = changes[(changes > capture) & (changes < capture + after)]
        if ahead.size:
            latest.append(ahead.max() - capture)
        if behind.size:
            earliest.append(behind.min() - capture)
    if not latest or not earliest:
        raise HandoffError("no data change around any capture edge")
    return max(latest), min(earliest)


def launched_words(time, edges, d_waves, threshold, window):
    """Half-word that each launch edge takes from hw_launch's inputs.

    D_WAVES holds hw_next0 first. Every input must keep its level for WINDOW on either side
    of the edge.
    """
    if len(d_waves) != 8:
        raise HandoffError(f"{len(d_waves)} launch inputs, 8 expected")
    words = []
    for edge in edges:
        word = 0
        for bit, wave in enumerate(d_waves):
            if not stable(time, wave, edge, window, threshold):
                raise HandoffError(f"hw_next{bit} moves within {window * 1e12:.0f} ps of the launch edge at "
                                   f"{edge * 1e12:.1f} ps")
            word |= int(sample(time, wave, edge, threshold)[0]) << bit
        words.append(word)
    return words


def check_pattern(words, first, pattern):
    """The words launched from index FIRST on must start with PATTERN after its first word, which only fills."""
    if list(words[first:first + len(pattern) - 1]) != list(pattern[1:]):
        raise HandoffError("the settled launch edges took " + ", ".join(f"{word:#04x}" for word in words[first:])
                           + " in place of " + ", ".join(f"{word:#04x}" for word in pattern[1:]))


def settled_start(edges, period, tolerance):
    """Index of the first launch edge at least a whole PERIOD after the power-up edge EDGES[0].

    Words launched before it only fill the pipeline, because the dividers may still be
    settling. From that edge on every period must be whole within TOLERANCE.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise HandoffError("too few launch edges to find where the clock settles")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise HandoffError("launch edges must be numbers in rising order")
    later = np.nonzero(edges - edges[0] >= period - tolerance)[0]
    if later.size == 0:
        raise HandoffError(f"no launch edge comes a whole period after the power-up edge at {edges[0] * 1e12:.1f} ps")
    first = int(later[0])
    periods = np.diff(edges[first:])
    if np.any(np.abs(periods - period) > tolerance):
        worst = periods[np.argmax(np.abs(periods - period))]
        raise HandoffError(f"a launch period of {worst * 1e12:.1f} ps after the edge at {edges[first] * 1e12:.1f} ps "
                           f"is not whole")
    return first


def serial_check(time, wave, edges, words, unit, order, level, latency, first=1):
    """Bit errors of a serial line against launched words, the bits compared, and the launch-to-first-bit delay.

    WORDS[k] is launched at EDGES[k]. ORDER lists the bits of a half-word that the line
    carries, in time order, one every UNIT. Words before FIRST only fill the pipeline and
    are not compared. Every whole bit after EDGES[FIRST] is sampled, and a word is compared
    only when its last bit would still lie inside the run at a delay of LATENCY. The delay is
    the worst over the compared words after the first, counting only words whose first bit
    differs from the bit before it, and None when a bit is wrong, because the alignment then
    places no bit for certain.
    """
    time, wave = _trace(time, wave)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size != len(words):
        raise HandoffError(f"{len(words)} launched words for {edges.size} launch edges")
    if not 0 <= first < edges.size:
        raise HandoffError(f"no launch edge {first} to compare from")
    changes = crossings(time, wave, level, 0)
    changes = changes[changes > edges[first]]
    phase = grid_phase(changes, unit)
    start = edges[first] + np.mod(phase - edges[first], unit)
    count = int((time[-1] - start) / unit)
    longest = int(latency / unit)
    compared = min((count - longest) // len(order), edges.size - first)
    if compared < 2:
        raise HandoffError(f"only {max(compared, 0)} launched words reach the line within the run")
    edges, words = edges[first:first + compared], list(words[first:first + compared])
    sent = [half_word_bits(word)[bit] for word in words for bit in order]
    received = sample(time, wave, start + (np.arange(count) + 0.5) * unit, level)
    shift, errors = align(sent, received, range(0, longest + 1))
    if errors:
        return errors, len(sent), None
    delays = []
    for k in range(1, len(words)):
        if half_word_bits(words[k])[order[0]] == half_word_bits(words[k - 1])[order[-1]]:
            continue
        boundary = start + (shift + k * len(order)) * unit
        near = changes[np.abs(changes - boundary) < unit / 2]
        if near.size != 1:
            raise HandoffError(f"no single edge at the first bit of word {first + k}")
        delays.append(near[0] - edges[k])
    if not delays:
        raise HandoffError("no compared word after the first starts with a change")
    return errors, len(sent), max(delays)


def delays_after(changes, edges, window):
    """Delay of each data change from the last reference edge before it, for changes within WINDOW."""
    changes = np.sort(np.asarray(changes, dtype=float))
    edges = np.sort(np.asarray(edges, dtype=float))
    delays = []
    for change in changes:
        before = edges[edges < change]
        if before.size and change - before[-1] < window:
            delays.append(change - before[-1])
    if not delays:
        raise HandoffError("no data change follows a reference edge within the window")
    return np.array(delays)


# SWEEPS
def setup_limit(offsets, caught):
    """Latest offset at which the new value is still caught, below the first miss."""
    offsets, caught = _sweep(offsets, caught)
    if not caught[0]:
        raise HandoffError("the earliest sweep point already misses the new value")
    if caught.all():
        raise HandoffError("no sweep point misses the new value, so the limit lies beyond the sweep")
    first_miss = int(np.argmin(caught))
    return float(offsets[first_miss - 1]), float(offsets[first_miss])


def hold_limit(offsets, kept):
    """Earliest offset at which the old value is kept, above the last corrupted point."""
    offsets, kept = _sweep(offsets, kept)
    if not kept[-1]:
        raise HandoffError("the latest sweep point still corrupts the old value")
    if kept.all():
        raise HandoffError("no sweep point corrupts the old value, so the limit lies beyond the sweep")
    last_corrupt = int(np.nonzero(~kept)[0][-1])
    return float(offsets[last_corrupt + 1]), float(offsets[last_corrupt])


def _sweep(offsets, flags):
    offsets = np.asarray(offsets, dtype=float)
    flags = np.asarray(flags)
    if offsets.ndim != 1 or offsets.shape != flags.shape or offsets.size < 2:
        raise HandoffError("sweep offsets and results do not match")
    if flags.dtype != bool:
        raise HandoffError("sweep results must be true or false")
    order = np.argsort(offsets)
    return offsets[order], flags[order]


# BENCH SOURCES
def clock_timing(time, wave, level, low, high, first, period, skip, cycles):
    """Delays of a clock's rises and falls at LEVEL from those of its source, and its 20-80 % edge.

    The source rises through its mid level at FIRST and every PERIOD after it and falls half
    a PERIOD after each rise. The first SKIP cycles are left to settle, and the next CYCLES
    count; each edge must follow its source edge within a period. The edge is the mean
    of the median rise and fall between LOW and HIGH. Returns medians.
    """
    time, wave = _trace(time, wave)
    if cycles < 1 or skip < 0:
        raise HandoffError(f"{cycles} cycles after {skip} skipped")
    sent = first + period * np.arange(skip, skip + cycles)
    if sent[-1] + period > time[-1]:
        raise HandoffError(f"the run ends before {skip + cycles} whole cycles of the source")
    delays = {}
    for name, direction, shift in (("rise_delay", 1, 0.0), ("fall_delay", -1, period / 2)):
        edges = crossings(time, wave, level, direction)
        found = []
        for edge in sent + shift:
            after = edges[(edges > edge) & (edges < edge + period)]
            if after.size == 0:
                raise HandoffError(f"no {'rise' if direction > 0 else 'fall'} within a period of the source "
                                   f"edge at {edge * 1e12:.1f} ps")
            found.append(after[0] - edge)
        delays[name] = float(np.median(found))
    keep = (time > sent[0]) & (time < sent[-1] + period)
    edges = [clocking.transition_times(time[keep], wave[keep], low, high, direction) for direction in (1, -1)]
    if min(edge.size for edge in edges) < cycles - 1:
        raise HandoffError("the clock shows no whole rise or fall between its levels in every cycle")
    delays["edge"] = float(np.mean([np.median(edge) for edge in edges]))
    return delays


def fit_source(kit, trials, knobs, key):
    """Setting of a bench source that gives the kit cell's KEY at the load, and the delays it adds.

    TRIALS are clock_timing results of sources at KNOBS, in rising order, each on its own copy
    of the load, and KIT that of the kit cell that the source replaces. KEY must move steadily
    with the knob. The delays are those of the kit cell less those of the trials at the knob,
    so the source moved by them reaches the load as the kit cell did.
    """
    knobs = np.asarray(knobs, dtype=float)
    if len(trials) != knobs.size or knobs.size < 2 or np.any(np.diff(knobs) <= 0):
        raise HandoffError(f"{len(trials)} trial sources for knobs {list(knobs)}")
    values = np.array([trial[key] for trial in trials])
    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise HandoffError(f"the {key} at the load does not move steadily with the source")
    if not values.min() <= kit[key] <= values.max():
        raise HandoffError(f"the kit cell's {key} of {kit[key]:.4g} lies outside the trials' "
                           f"{values.min():.4g} to {values.max():.4g}")
    order = np.argsort(values)
    knob = float(np.interp(kit[key], values[order], knobs[order]))
    fit = {"knob": knob}
    for name in ("rise_delay", "fall_delay"):
        fit[name] = kit[name] - float(np.interp(knob, knobs, [trial[name] for trial in trials]))
    return fit


# NETLIST
def cut_level(text, name, cuts):
    """Copy of subcircuit NAME with instance nets replaced and brought out as new ports.

    CUTS maps an instance name to {old net: new net}. Every instance and net named
    must be found. Returns the text of the new subcircuit NAME_cut and its added
    ports, in the order that they follow the old ones.
    """
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    header = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(header) != 1:
        raise HandoffError(f"subcircuit {name} is defined {len(header)} times")
    ports = lines[header[0]].split()[2:]
    pending = {instance.lower(): dict(nets) for instance, nets in cuts.items()}
    new_ports = []
    out = []
    for i, line in enumerate(lines):
        fields = line.split()
        if i == header[0]:
            continue
        if fields and fields[0].lower() in pending:
            nets = pending.pop(fields[0].lower())
            for old, new in nets.items():
                where = [k for k, field in enumerate(fields[1:-1], start=1) if field == old]
                if len(where) != 1:
                    raise HandoffError(f"{fields[0]} has net {old} {len(where)} times")
                fields[where[0]] = new
                new_ports.append(new)
            line = " ".join(fields)
        out.append(line)
    if pending:
        raise HandoffError(f"no instance {', '.join(sorted(pending))} in {name}")
    clash = set(new_ports) & set(ports)
    if clash:
        raise HandoffError(f"new ports {sorted(clash)} are already ports of {name}")
    head = f".subckt {name}_cut " + " ".join(ports + new_ports)
    return "\n".join(out[:header[0]] + [head] + out[header[0]:]) + "\n", new_ports
