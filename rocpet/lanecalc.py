import re

import numpy as np


class LaneError(ValueError):
    pass


def _times(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)):
        raise LaneError(f"{name} must be a finite list of times")
    return array


def phases(times, origin, period):
    """Positions of TIMES within a period that starts at ORIGIN, in [0, period)."""
    if not period > 0:
        raise LaneError("period must be positive")
    return np.mod(_times(times, "times") - origin, period)


def quiet_phase(event_times, origin, period):
    """The phase farthest from every event, and its distance to the nearest one.

    Used to sample a register's outputs away from their switching, and to find
    the centre of an eye from its crossings.
    """
    spots = np.sort(phases(event_times, origin, period))
    if spots.size == 0:
        raise LaneError("no events, so no switching phase to stay away from")
    gaps = np.diff(np.concatenate([spots, [spots[0] + period]]))
    widest = int(np.argmax(gaps))
    centre = np.mod(spots[widest] + gaps[widest] / 2, period)
    return centre, gaps[widest] / 2


def wrap(value, period):
    """VALUE folded into [-period/2, period/2)."""
    return np.mod(value + period / 2, period) - period / 2


def choose_phase(wanted_shift, select_delays, fine_delays, period):
    """The (select, fine) pair whose added delay lands closest to WANTED_SHIFT modulo PERIOD.

    select_delays[p] and fine_delays[f] are the delays added by select p and
    fine code f over select 0 and code 0.
    """
    selects = _times(select_delays, "select delays")
    fines = _times(fine_delays, "fine delays")
    if selects.size == 0 or fines.size == 0:
        raise LaneError("no delays to choose from")
    best = None
    for select, select_delay in enumerate(selects):
        for fine, fine_delay in enumerate(fines):
            error = abs(wrap(select_delay + fine_delay - wanted_shift, period))
            if best is None or error < best[0] - 1e-15:
                best = (error, select, fine)
    return best[1], best[2], best[0]


def edge_features(bits, index):
    """Tap inputs of the edge into bit INDEX: D[-1] XOR D[-k] for k = 2, 3, 4."""
    if index < 4:
        raise LaneError("an edge needs four earlier bits")
    previous = bits[index - 1]
    return [previous ^ bits[index - k] for k in (2, 3, 4)]


def ddj_fit(edge_offsets, features):
    """Least-squares data-dependent jitter: offset = c + sum a_k x_k.

    Returns (c, [a1, a2, a3]); a tap whose input never changed raises, because
    its coefficient can't be told from the constant.
    """
    offsets = _times(edge_offsets, "edge offsets")
    matrix = np.asarray(features, dtype=float)
    if matrix.ndim != 2 or matrix.shape != (offsets.size, 3):
        raise LaneError("features must be one row of three tap inputs for each edge")
    for column in range(3):
        if np.all(matrix[:, column] == matrix[0, column]):
            raise LaneError(f"tap {column + 1} input never changes over these edges")
    design = np.column_stack([np.ones(offsets.size), matrix])
    solution, *_ = np.linalg.lstsq(design, offsets, rcond=None)
    return solution[0], list(solution[1:])


def choose_tap_code(wanted_shift, shifts_by_code):
    """The code whose measured edge shift is closest to WANTED_SHIFT; ties go to the lower code."""
    shifts = _times(shifts_by_code, "shifts")
    if shifts.size == 0:
        raise LaneError("no codes to choose from")
    return int(np.argmin(np.abs(shifts - wanted_shift)))


# PROGRESS

PROGRESS = re.compile(r"Reference value\s*:\s*(\S+)")


def simulated_time(log_text):
    """The last simulated time that ngspice's progress output reports, or None before the first.

    ngspice writes these reports with carriage returns, and a read can end inside one,
    so only a report followed by more output counts.
    """
    matches = list(PROGRESS.finditer(log_text))
    complete = [m for m in matches if m.end() < len(log_text)]
    if not complete:
        return None
    text = complete[-1].group(1)
    try:
        value = float(text)
    except ValueError as exc:
        raise LaneError(f"ngspice reported progress as {text!r}") from exc
    if not np.isfinite(value) or value < 0:
        raise LaneError(f"ngspice reported progress as {text!r}")
    return value


def progress_line(step, reached, stop, elapsed):
    """A progress line for stderr, worded so that no sign-off tool reads it as a figure."""
    if not stop > 0 or elapsed < 0:
        raise LaneError("progress needs a positive stop time and a non-negative elapsed time")
    minutes, seconds = divmod(int(round(elapsed)), 60)
    if reached is None:
        return f"lane: {step} started, {minutes} min {seconds:02d} s elapsed"
    return (f"lane: {step} at {reached * 1e9:.2f} ns of {stop * 1e9:.2f} ns simulated "
            f"({100 * reached / stop:.0f}%), {minutes} min {seconds:02d} s elapsed")


# POOLING OF SEGMENTS

JOIN_GAP = 1e-15                      # step between two joined windows, seconds


def pool_counts(segments):
    """Errors and bits summed over segments given as (PRBS offset, errors, bits).

    Two entries with one offset are the same segment counted twice, which is refused.
    """
    seen = set()
    errors_total = bits_total = 0
    for entry in segments:
        try:
            offset, errors, bits = entry
        except (TypeError, ValueError) as exc:
            raise LaneError(f"a segment count must be (offset, errors, bits), not {entry!r}") from exc
        for value in (offset, errors, bits):
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
                raise LaneError(f"segment counts must be whole numbers, not {value!r}")
        if offset in seen:
            raise LaneError(f"the segment at offset {offset} is counted twice")
        if bits <= 0 or not 0 <= errors <= bits:
            raise LaneError(f"segment at offset {offset}: {errors} errors in {bits} bits")
        seen.add(offset)
        errors_total += int(errors)
        bits_total += int(bits)
    if not seen:
        raise LaneError("no segments to pool")
    return errors_total, bits_total


def join_windows(windows, period):
    """One trace of several eye windows, each (t, v, first, count), laid end to end.

    Window k keeps COUNT UIs from its boundary FIRST and is moved so that they follow the
    UIs of window k-1. The result is (t, v, first), with first the boundary of window 0.
    """
    if not period > 0:
        raise LaneError("period must be positive")
    if not windows:
        raise LaneError("no windows to join")
    pieces_t, pieces_v = [], []
    position = None
    for number, (t, v, first, count) in enumerate(windows):
        t = _times(t, "window time")
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v)):
            raise LaneError("window values do not match their times")
        if np.any(np.diff(t) <= 0):
            raise LaneError("window time is not strictly increasing")
        if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
            raise LaneError(f"a window needs a whole number of UIs, not {count!r}")
        end = first + count * period
        if not t[0] <= first < end <= t[-1]:
            raise LaneError("a window's UIs lie outside its trace")
        if position is None:
            origin = position = float(first)

        # A window that another follows ends a femtosecond early, so time still increases
        # and the step between the two windows lies at their shared boundary.
        last = end if number == len(windows) - 1 else end - JOIN_GAP
        inside = (t > first) & (t < last)
        piece = np.concatenate(([first], t[inside], [last]))
        pieces_v.append(np.interp(piece, t, v))
        pieces_t.append(piece - first + position)
        position += count * period
    return np.concatenate(pieces_t), np.concatenate(pieces_v), origin


def pool_energy(joules, bits):
    """Energy per bit over segments: total energy over total bits."""
    joules = np.asarray(joules, dtype=float)
    bits = np.asarray(bits)
    if joules.ndim != 1 or joules.size == 0 or joules.shape != bits.shape:
        raise LaneError("energy and bits must be one value each for every segment")
    if not np.all(np.isfinite(joules)) or not np.issubdtype(bits.dtype, np.integer) or np.any(bits <= 0):
        raise LaneError("energy must be finite and bits whole and positive for every segment")
    return float(joules.sum() / bits.sum())


def clock_to_output(clock_edges, output_changes, period):
    """Largest delay from a clock edge to an output change that follows it within one period."""
    edges = np.sort(_times(clock_edges, "clock edges"))
    changes = _times(output_changes, "output changes")
    if edges.size == 0 or changes.size == 0:
        raise LaneError("no clock edges or no output changes")
    index = np.searchsorted(edges, changes, side="right") - 1
    if np.any(index < 0):
        raise LaneError("an output changed before the first clock edge")
    delays = changes - edges[index]
    if np.any(delays >= period):
        raise LaneError("an output changed more than one period after its clock edge")
    return float(delays.max())


def crossing_spread(offsets, period):
    """Peak-to-peak spread of crossing offsets on a circle of one PERIOD: the period less its widest gap."""
    spots = np.sort(phases(offsets, 0.0, period))
    if spots.size < 2:
        raise LaneError("a spread needs two crossings or more")
    gaps = np.diff(np.concatenate([spots, [spots[0] + period]]))
    return float(period - gaps.max())


def mid_level(values, bits, run=3):
    """Middle of the settled levels: mean of the median one and the median zero after RUN equal bits.

    VALUES are the pad voltages at the bit centres and BITS the bits they carry.
    """
    values = np.asarray(values, dtype=float)
    bits = np.asarray(bits)
    if values.ndim != 1 or values.shape != bits.shape or not np.all(np.isfinite(values)):
        raise LaneError("one finite value is needed for every bit")
    if not np.all(np.isin(bits, (0, 1))):
        raise LaneError("bits must be 0 or 1")
    settled = np.array([index >= run - 1 and np.all(bits[index - run + 1:index + 1] == bits[index])
                        for index in range(bits.size)], dtype=bool)
    ones = values[settled & (bits == 1)]
    zeros = values[settled & (bits == 0)]
    if ones.size == 0 or zeros.size == 0:
        raise LaneError(f"no run of {run} equal ones and {run} equal zeros to settle on")
    return float((np.median(ones) + np.median(zeros)) / 2)


def clock_shift(lane_phase, aperture, model_phase, period):
    """Shift that moves the model's sampling instant onto the lane's, folded into half a period either way.

    LANE_PHASE is the lane's clock edge after its crossing reference and APERTURE the slicer's
    decision after that edge; MODEL_PHASE is the model's decision instant after the same reference.
    A positive shift makes the model sample later.
    """
    values = _times([lane_phase, aperture, model_phase], "phases")
    if not period > 0:
        raise LaneError("period must be positive")
    return float(wrap(values[0] + values[1] - values[2], period))


# BENCH SOURCES

def matching_edge(edges, measured, target):
    """The source edge whose measured edge is TARGET, interpolated in a table of candidate EDGES.

    MEASURED must grow with the source edge, and a target outside the table fails.
    """
    edges = _times(edges, "candidate edges")
    measured = _times(measured, "measured edges")
    if edges.size < 2 or edges.shape != measured.shape:
        raise LaneError("a table of two candidate edges or more, each with its measured edge, is needed")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(measured) <= 0):
        raise LaneError("the measured edges do not grow with the candidate edges")
    target = float(target)
    if not measured[0] <= target <= measured[-1]:
        raise LaneError(f"an edge of {target * 1e12:.2f} ps lies outside the candidates' "
                        f"{measured[0] * 1e12:.2f} to {measured[-1] * 1e12:.2f} ps")
    return float(np.interp(target, measured, edges))
