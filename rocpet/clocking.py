"""Edges, delays and duty cycle of sampled waveforms."""

import numpy as np


class WaveformError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise WaveformError(f"time and value vectors do not match: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("waveform holds a value that is not a number")
    if np.any(np.diff(t) < 0):
        raise WaveformError("time does not increase")
    return t, v


def levels(v):
    """Settled low and high levels: the medians of the samples below and above mid-swing.

    Coupling kicks and overshoot move the extremes of a waveform but hardly its
    medians, so these serve for swing and edge thresholds.
    """
    v = np.asarray(v, dtype=float)
    if v.ndim != 1 or v.size < 4 or not np.all(np.isfinite(v)):
        raise WaveformError("waveform is empty or holds a value that is not a number")
    middle = (v.min() + v.max()) / 2
    low, high = v[v < middle], v[v >= middle]
    if low.size < 2 or high.size < 2:
        raise WaveformError("waveform does not spend time at two levels")
    return float(np.median(low)), float(np.median(high))


def crossings(t, v, level, direction):
    """Times where V crosses LEVEL, rising (direction +1) or falling (-1), interpolated."""
    if direction not in (1, -1):
        raise WaveformError(f"direction must be +1 or -1, not {direction}")
    t, v = _check(t, v)
    above = v >= level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[index], v[index + 1]
    t0, t1 = t[index], t[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


def transition_times(t, v, low, high, direction, fractions=(0.2, 0.8)):
    """Every full 20-80 % rise (direction +1) or fall (-1) between levels LOW and HIGH.

    An edge counts only when the waveform goes from one threshold to the other
    without turning back, so a runt never counts as a fast edge.
    """
    if not high > low:
        raise WaveformError(f"high level {high} is not above low level {low}")
    t, v = _check(t, v)
    first, second = (low + fractions[0] * (high - low), low + fractions[1] * (high - low))
    if direction == 1:
        start, stop = crossings(t, v, first, 1), crossings(t, v, second, 1)
        back = crossings(t, v, first, -1)
    else:
        start, stop = crossings(t, v, second, -1), crossings(t, v, first, -1)
        back = crossings(t, v, second, 1)
    edges = []
    for end in stop:
        before = start[start < end]
        if before.size == 0:
            continue
        begin = before[-1]
        if np.any((back > begin) & (back < end)):
            continue
        edges.append(end - begin)
    return np.asarray(edges)


def delays(t, v_from, v_to, level_from, level_to, direction_from, direction_to):
    """Delay from each edge of V_FROM to the next edge of V_TO."""
    start = crossings(t, v_from, level_from, direction_from)
    stop = crossings(t, v_to, level_to, direction_to)
    result = []
    for begin in start:
        later = stop[stop > begin]
        if later.size:
            result.append(later[0] - begin)
    return np.asarray(result)


def duty_error(t, v, level, period):
    """Mean high time minus half the PERIOD, over whole cycles."""
    if period <= 0:
        raise WaveformError(f"period {period} is not positive")
    rise = crossings(t, v, level, 1)
    fall = crossings(t, v, level, -1)
    highs = []
    for begin in rise:
        later = fall[fall > begin]
        if later.size:
            highs.append(later[0] - begin)
    if not highs:
        raise WaveformError("no whole high pulse in the waveform")
    return float(np.mean(highs)) - period / 2
