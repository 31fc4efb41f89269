"""Edge shifts, clock gaps, runts and code tables of the phase-emphasis serializer."""

import numpy as np

# Five-bit histories, oldest bit first, whose last edge each tap moves alone.
TAP_WINDOWS = {
    "tap1": ("11010", "00101"),
    "tap2": ("10110", "01001"),
    "tap3": ("01110", "10001"),
    "run": ("11110", "00001"),
}


class MeasureError(ValueError):
    pass


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if t.size < 2:
        raise MeasureError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time runs backwards")
    return t, v


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be a list of finite times")
    return values


def edges(t, v, level):
    """Crossing times of LEVEL, linearly interpolated, and their directions (+1 rising, -1 falling)."""
    t, v = _trace(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index], v[index + 1]
    times = t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])
    directions = np.where(v1 > v0, 1, -1)
    return times, directions


def crossings(t, v, level, direction):
    """Crossing times of LEVEL in one DIRECTION (+1 rising, -1 falling)."""
    if direction not in (1, -1):
        raise MeasureError("direction must be +1 or -1")
    times, directions = edges(t, v, level)
    return times[directions == direction]


def runts(t, v, low, high, min_width):
    """Partial excursions plus full pulses narrower than MIN_WIDTH.

    An excursion that leaves the low band (below LOW) or the high band (above HIGH) and returns to it
    without reaching the other band is a runt. A full pulse is timed between its edges at the middle level.
    """
    t, v = _trace(t, v)
    if not low < high:
        raise MeasureError("the low threshold must lie below the high one")
    if min_width < 0:
        raise MeasureError("the minimum width cannot be negative")
    middle = 0.5 * (low + high)
    banded = np.nonzero((v <= low) | (v >= high))[0]
    if banded.size == 0:
        raise MeasureError("the trace never reaches either band")
    state = "low" if v[banded[0]] <= low else "high"
    left_band = False
    last_middle = None
    full_edges = []
    count = 0
    for i in range(banded[0] + 1, t.size):
        if (v[i] > middle) != (v[i - 1] > middle):
            fraction = (middle - v[i - 1]) / (v[i] - v[i - 1])
            last_middle = t[i - 1] + fraction * (t[i] - t[i - 1])
        if state == "low":
            if v[i] >= high:
                full_edges.append(last_middle)
                state, left_band = "high", False
            elif v[i] > low:
                left_band = True
            elif left_band:
                count += 1
                left_band = False
        else:
            if v[i] <= low:
                full_edges.append(last_middle)
                state, left_band = "low", False
            elif v[i] < high:
                left_band = True
            elif left_band:
                count += 1
                left_band = False
    widths = np.diff(np.array(full_edges, dtype=float))
    return count + int(np.sum(widths < min_width))


def gaps(rises, falls, other_rises):
    """Gap from each high pulse's fall to the other clock's first rise after the pulse began.

    Negative means that the two clocks overlapped. A pulse whose fall or follower lies past the
    given edges is left out.
    """
    rises = _times(rises, "rises")
    falls = _times(falls, "falls")
    other_rises = _times(other_rises, "other rises")
    result = []
    for rise in rises:
        fall = falls[falls > rise]
        follower = other_rises[other_rises > rise]
        if fall.size and follower.size:
            result.append(follower[0] - fall[0])
    if not result:
        raise MeasureError("no high pulse with a following rise of the other clock")
    return np.array(result)


def high_times(rises, falls):
    """Width of each high pulse that starts at a rise and ends at the next fall."""
    rises = _times(rises, "rises")
    falls = _times(falls, "falls")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasureError("no complete high pulse")
    return np.array(widths)


def centre_phase(edge_times, origin, ui):
    """Phase after ORIGIN, in [0, UI), halfway between the mean edge phase and the next one."""
    edge_times = _times(edge_times, "edge times")
    if edge_times.size == 0:
        raise MeasureError("no edges to place the sampling phase")
    angle = 2 * np.pi * (edge_times - origin) / ui
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return float(np.mod(mean / (2 * np.pi) * ui + ui / 2, ui))


def sample(t, v, times, level):
    """Bits of V at TIMES against LEVEL."""
    t, v = _trace(t, v)
    times = _times(times, "sample times")
    if times.size and (times[0] < t[0] or times[-1] > t[-1]):
        raise MeasureError("a sample time lies outside the trace")
    return (np.interp(times, t, v) > level).astype(int)


def align(sent, received, max_shift):
    """Shift s (received[k] against sent[k - s]) with the fewest errors, and that count."""
    sent = np.asarray(sent, dtype=int)
    received = np.asarray(received, dtype=int)
    if sent.size == 0 or received.size == 0:
        raise MeasureError("nothing to compare")
    best = None
    for shift in range(0, max_shift + 1):
        count = min(sent.size, received.size - shift)
        if count <= 0:
            break
        errors = int(np.sum(received[shift:shift + count] != sent[:count]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    if best is None:
        raise MeasureError("no shift leaves bits to compare")
    return best


def window_tap(bits, index):
    """Tap name whose example history ends at INDEX, or None."""
    if index < 4:
        return None
    window = "".join(str(int(b)) for b in bits[index - 4:index + 1])
    for tap, windows in TAP_WINDOWS.items():
        if window in windows:
            return tap
    return None


def edge_offsets(t, v, level, boundaries, directions, reach):
    """Offset of the crossing in each given direction nearest to each boundary, within REACH."""
    times, dirs = edges(t, v, level)
    boundaries = _times(boundaries, "boundaries")
    offsets = np.empty(boundaries.size)
    for i, (boundary, direction) in enumerate(zip(boundaries, directions)):
        candidates = times[(dirs == direction) & (np.abs(times - boundary) <= reach)]
        if candidates.size == 0:
            raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} edge near {boundary:.4e} s")
        offsets[i] = candidates[np.abs(candidates - boundary).argmin()] - boundary
    return offsets


def steps(shifts_by_code):
    """Differences between successive codes; rows are edges, columns codes."""
    shifts = np.asarray(shifts_by_code, dtype=float)
    if shifts.ndim != 2 or shifts.shape[1] < 2:
        raise MeasureError("code steps need at least two codes for each edge")
    return np.diff(shifts, axis=1)


def launch_delays(edge_times, launches, period):
    """Delay of each edge after the latest launch edge before it.

    Launch edges come once a PERIOD, so a gap of a whole period or more means a missing launch edge.
    """
    edge_times = _times(edge_times, "edge times")
    launches = np.sort(_times(launches, "launch edges"))
    if period <= 0:
        raise MeasureError("the launch period must be positive")
    delays = np.empty(edge_times.size)
    for i, edge in enumerate(edge_times):
        earlier = launches[launches < edge]
        if earlier.size == 0:
            raise MeasureError(f"no launch edge before the edge at {edge:.4e} s")
        delays[i] = edge - earlier[-1]
        if delays[i] >= period:
            raise MeasureError(f"the edge at {edge:.4e} s has no launch edge within one period before it")
    return delays
