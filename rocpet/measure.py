from numbers import Integral

import numpy as np

MIN_BITS = 16        # fewest bits for an eye or an alignment
PHASE_STEPS = 200    # phase grid of the eye height across one UI


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _number(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _positive(value, name):
    value = _number(value, name)
    if value <= 0:
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise MeasureError(f"{name} must be a whole number, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _direction(value):
    if isinstance(value, bool) or value not in (-1, 0, 1):
        raise MeasureError(f"direction must be +1, -1 or 0, got {value!r}")
    return int(value)


def _array(value, name):
    try:
        return np.asarray(value, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name} is not an array of numbers") from exc


def _trace(t, v):
    t = _array(t, "time")
    v = _array(v, "values")
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and values must be one-dimensional")
    if t.size != v.size:
        raise MeasureError(f"{t.size} time points against {v.size} values")
    if t.size < 2:
        raise MeasureError(f"{t.size} time points, at least 2 needed")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise MeasureError("time or values hold NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def _levels(value, size, name):
    levels = _array(value, name)
    if levels.ndim == 0:
        levels = np.full(size, _number(levels, name))
    if levels.shape != (size,):
        raise MeasureError(f"{name} has {levels.size} values for {size} time points")
    if not np.isfinite(levels).all():
        raise MeasureError(f"{name} holds NaN or infinity")
    return levels


def _bits(values, name):
    bits = _array(values, name)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int8)


# PATTERN

def prbs7(count, seed=0x7F):
    """Bits of x^7 + x^6 + 1. The seed holds the last seven bits sent, the oldest in bit 6."""
    count = _count(count, "count", 0)
    seed = _count(seed, "seed", 1)
    if seed > 0x7F:
        raise MeasureError(f"seed {seed:#x} does not fit in seven bits")
    state = seed
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


# CROSSINGS AND SAMPLES

def _crossings(t, v, level):
    above = v > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    times = t[index] + fraction * (t[index + 1] - t[index])
    return times, np.where(above[index + 1], 1, -1)


def crossings(t, v, level, direction=0):
    t, v = _trace(t, v)
    level = _number(level, "level")
    direction = _direction(direction)
    times, signs = _crossings(t, v, level)
    if direction:
        times = times[signs == direction]
    return times


def first_edge_after(t, v, level, t_after, direction):
    times = crossings(t, v, level, direction)
    t_after = _number(t_after, "t_after")
    later = times[times > t_after]
    if later.size == 0:
        kind = {1: "rising ", -1: "falling ", 0: ""}[direction]
        raise MeasureError(f"no {kind}crossing of {level} V after {t_after:.6g} s")
    return float(later[0])


def sample(t, v, times, threshold):
    t, v = _trace(t, v)
    threshold = _number(threshold, "threshold")
    times = np.atleast_1d(_array(times, "sample times"))
    if times.ndim != 1 or times.size == 0 or not np.isfinite(times).all():
        raise MeasureError("sample times must be a non-empty list of finite numbers")
    outside = (times < t[0]) | (times > t[-1])
    if outside.any():
        raise MeasureError(f"sample time {times[outside][0]:.6g} s lies outside "
                           f"{t[0]:.6g} to {t[-1]:.6g} s")
    return (np.interp(times, t, v) > threshold).astype(int)


# ALIGNMENT

def align(sent, received, max_shift):
    """Shift k with received[i] == sent[i + k], as (k, errors, compared)."""
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_shift = _count(max_shift, "max_shift", 0)
    candidates = []
    for shift in range(max_shift + 1):
        compared = min(received.size, sent.size - shift)
        if compared < MIN_BITS:
            raise MeasureError(f"shift {shift} overlaps {max(compared, 0)} bits, "
                               f"at least {MIN_BITS} needed")
        errors = int(np.count_nonzero(received[:compared] != sent[shift:shift + compared]))
        candidates.append((errors / compared, shift, errors, compared))
    candidates.sort()
    rate, shift, errors, compared = candidates[0]

    # A PRBS at a wrong shift disagrees on about half of its bits, and so does a random or
    # constant stream at every shift. The best shift must therefore beat the runner-up clearly.
    if len(candidates) > 1:
        runner_rate, runner_shift = candidates[1][:2]
        if runner_rate < 2 * rate or (runner_rate - rate) * compared < 4:
            raise MeasureError(f"ambiguous alignment: shift {shift} errs on {rate:.1%} of the bits, "
                               f"shift {runner_shift} on {runner_rate:.1%}")
    return shift, errors, compared


# EYE

def _plateau_middle(flags, index):
    size = flags.size
    if flags.all():
        return float(index)
    before = 0
    while flags[(index - before - 1) % size]:
        before += 1
    after = 0
    while flags[(index + after + 1) % size]:
        after += 1
    return index + (after - before) / 2


def eye(t, v, vref, ui, t_first, bits):
    """Eye at vref. Phases count from the UI start, and right_s can pass one UI when the
    opening spans the bit boundary. A transition without a crossing of vref closes the eye,
    and missing_crossings counts such transitions."""
    t, v = _trace(t, v)
    signal = v - _levels(vref, v.size, "vref")
    ui = _positive(ui, "ui")
    t_first = _number(t_first, "t_first")
    bits = _bits(bits, "bits")
    if bits.size < MIN_BITS:
        raise MeasureError(f"{bits.size} bits, at least {MIN_BITS} needed for an eye")
    # Windows joined end to end can end a rounding error short of the last bit's end.
    slack = 1e-6 * ui
    if t_first < t[0] - slack or t_first + bits.size * ui > t[-1] + slack:
        raise MeasureError("the waveform does not cover every bit")

    # width at vref
    # Each crossing belongs to its nearest bit boundary and counts only where the bits differ.
    times, _ = _crossings(t, signal, 0.0)
    boundary = np.rint((times - t_first) / ui).astype(int)
    interior = (boundary >= 1) & (boundary < bits.size)
    times, boundary = times[interior], boundary[interior]
    transition = bits[boundary - 1] != bits[boundary]
    times, boundary = times[transition], boundary[transition]
    if times.size == 0:
        raise MeasureError("no crossing of vref between two different bits")
    transitions = np.flatnonzero(bits[:-1] != bits[1:]) + 1
    missing = int(np.setdiff1d(transitions, boundary).size)
    phases = np.sort(np.mod(times - t_first, ui))
    gaps = np.diff(np.append(phases, phases[0] + ui))
    widest = int(np.argmax(gaps))
    left = phases[widest]
    right = left + gaps[widest]

    # A transition that does not cross vref near its own boundary leaves no opening at any
    # phase, so the bounds close onto the middle of the widest gap and no phase keeps margin.
    if missing:
        left = right = (left + right) / 2

    # height on a phase grid
    grid = (np.arange(PHASE_STEPS) + 0.5) * ui / PHASE_STEPS
    starts = t_first + np.arange(bits.size) * ui
    values = np.interp(starts[:, None] + grid[None, :], t, signal)
    ones = bits == 1
    above = values[ones].min(axis=0)
    below = -values[~ones].max(axis=0)
    height = 2 * np.maximum(np.minimum(above, below), 0.0)
    best = int(np.argmax(height))

    # Ideal edges leave a flat top, so the centre is the middle of the best plateau.
    tolerance = 1e-6 * max(np.ptp(signal), 1e-3)
    middle = _plateau_middle(height >= height[best] - tolerance, best)
    center = ((middle + 0.5) * ui / PHASE_STEPS) % ui

    return {
        "width_ui": 0.0 if missing else float(gaps[widest] / ui),
        "height_v": float(height[best]),
        "center_s": float(center),
        "left_s": float(left),
        "right_s": float(right),
        "missing_crossings": missing,
        "opening_above_v": float(above[best]),
        "opening_below_v": float(below[best]),
    }


def margins(eye_result, sample_phase_s, ui):
    """Left and right timing margins of a sampling phase, negative on the side it has left."""
    try:
        left = _number(eye_result["left_s"], "left_s")
        right = _number(eye_result["right_s"], "right_s")
    except (KeyError, TypeError) as exc:
        raise MeasureError("the eye result lacks left_s or right_s") from exc
    ui = _positive(ui, "ui")
    phase = _number(sample_phase_s, "sample_phase_s")
    if not 0 <= right - left <= ui:
        raise MeasureError(f"eye bounds {left:.6g} to {right:.6g} s do not fit in one UI")

    # unwrap around the opening
    middle = (left + right) / 2
    phase = middle + (phase - middle + ui / 2) % ui - ui / 2
    return phase - left, right - phase


# ENERGY

def supply_energy(t, current, volts, t_start, t_stop):
    """Energy in joules delivered by a supply. ngspice gives a source's current as positive
    into its + terminal, so a supply that delivers power shows a negative current."""
    t, current = _trace(t, current)
    volts = _levels(volts, t.size, "volts")
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasureError(f"window {t_start:.6g} to {t_stop:.6g} s is empty or lies outside "
                           f"{t[0]:.6g} to {t[-1]:.6g} s")
    inside = t[(t > t_start) & (t < t_stop)]
    grid = np.concatenate(([t_start], inside, [t_stop]))
    power = -np.interp(grid, t, current) * np.interp(grid, t, volts)
    return float(np.trapezoid(power, grid))


def energy_per_bit(joules, bits):
    return _number(joules, "joules") / _count(bits, "bits", 1)
