"""Pad step responses, slicer offset and slicer sampling instant from sampled waveforms."""

import numpy as np


class StepError(ValueError):
    pass


# INPUT CHECKS

def _trace(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise StepError("a waveform must hold numbers") from exc
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise StepError(f"time and value vectors do not match: {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise StepError("a waveform holds a value that is not a number")
    if np.any(np.diff(t) <= 0):
        raise StepError("time does not rise")
    return t, v


def _positive(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError) as exc:
        raise StepError(f"{name} is not a number: {value!r}") from exc
    if not np.isfinite(value) or value <= 0:
        raise StepError(f"{name} must be a positive number, got {value}")
    return value


# EDGES AND LEVELS

def crossing(t, v, level, direction, start, stop):
    """The one crossing of LEVEL, rising (+1) or falling (-1), between START and STOP."""
    if direction not in (1, -1):
        raise StepError(f"direction must be +1 or -1, not {direction!r}")
    t, v = _trace(t, v)
    above = v >= level
    if direction == 1:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    times = t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])
    times = times[(times >= start) & (times <= stop)]
    if times.size != 1:
        kind = "rising" if direction == 1 else "falling"
        raise StepError(f"{times.size} {kind} crossings of {level:.4g} between "
                        f"{start * 1e12:.1f} and {stop * 1e12:.1f} ps, one expected")
    return float(times[0])


def mean_level(t, v, start, stop):
    """Mean of V over START to STOP, which must hold three samples at least."""
    t, v = _trace(t, v)
    keep = (t >= start) & (t <= stop)
    if np.count_nonzero(keep) < 3:
        raise StepError(f"fewer than three samples between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    return float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))


# STEP RESPONSES

def step_table(t, v, origin, base, sign, dt, length):
    """SIGN * (V - BASE) at ORIGIN + k * DT for k = 0 .. LENGTH / DT, interpolated."""
    t, v = _trace(t, v)
    dt = _positive(dt, "dt")
    length = _positive(length, "length")
    if sign not in (1, -1):
        raise StepError(f"sign must be +1 or -1, not {sign!r}")
    count = int(round(length / dt)) + 1
    times = origin + dt * np.arange(count)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise StepError(f"the table from {times[0] * 1e12:.1f} to {times[-1] * 1e12:.1f} ps "
                        f"leaves the run ({t[0] * 1e12:.1f} to {t[-1] * 1e12:.1f} ps)")
    return sign * (np.interp(times, t, v) - base)


def settle_error(table, dt, tail):
    """Largest move over the last TAIL seconds of a table, against its final value."""
    table = np.asarray(table, dtype=float)
    dt = _positive(dt, "dt")
    count = int(round(_positive(tail, "tail") / dt))
    if table.ndim != 1 or table.size <= count:
        raise StepError(f"a table of {table.size} values is shorter than its {count}-value tail")
    return float(np.max(np.abs(table[-count:] - table[-1])))


# SLICER DECISIONS

def decision_pairs(inputs, decisions, allowed=(0, 1), error=StepError):
    """INPUTS as finite floats and DECISIONS as integers from ALLOWED, one each; ERROR otherwise."""
    try:
        inputs = np.asarray(inputs, dtype=float)
        decisions = np.asarray(decisions)
    except (TypeError, ValueError) as exc:
        raise error("inputs must be numbers") from exc
    if inputs.ndim != 1 or inputs.shape != decisions.shape or inputs.size < 2:
        raise error(f"{inputs.size} inputs against {decisions.size} decisions")
    if not np.all(np.isfinite(inputs)):
        raise error("an input is not a number")
    if not np.all(np.isin(decisions, allowed)):
        raise error(f"a decision is none of {', '.join(str(value) for value in allowed)}")
    return inputs, decisions.astype(int)


def flip_point(inputs, decisions):
    """Input at which decisions change from 0 to 1, given decisions ordered by input.

    INPUTS are the swept quantity (an input level or a step time) and DECISIONS
    the 0 or 1 that each gave. Below the flip every decision must be 0 and above
    it 1, and the flip is the midpoint between the last 0 and the first 1.
    """
    inputs, decisions = decision_pairs(inputs, decisions)
    order = np.argsort(inputs, kind="stable")
    inputs, decisions = inputs[order], decisions[order]
    if np.any(np.diff(inputs) == 0):
        raise StepError("two decisions share one input")
    if decisions[0] != 0 or decisions[-1] != 1:
        raise StepError("the sweep does not span the flip: it must begin with 0 and end with 1")
    changes = np.nonzero(np.diff(decisions))[0]
    if changes.size != 1:
        raise StepError(f"decisions change {changes.size} times along the sweep, once expected")
    k = changes[0]
    return float((inputs[k] + inputs[k + 1]) / 2), float(inputs[k + 1] - inputs[k])
