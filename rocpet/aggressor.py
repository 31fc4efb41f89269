import re

import numpy as np

from rocpet import clocking, sources

UI = 62.5e-12
FULL_STEP = 0.25         # smallest step of a counted edge, as a fraction of vdd
MIN_EDGES = 4            # fewest counted edges of each direction
TERMINATION = 50.0       # rx_term's split 100/100 ohm seen from the line, before rscale


# DECK

def deck_lines(name, bits, first_edge, ohms, edge, ui=UI):
    """An aggressor: a data source behind the victim driver's impedance OHMS, its changes EDGE long
    on the UI grid from FIRST_EDGE, into the near pad, and rx_term at the channel's far end."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)):
        raise ValueError(f"aggressor name {name!r} is not a plain lower-case net prefix")
    bits = list(bits)
    if not bits or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise ValueError("an aggressor needs a non-empty list of bits 0 and 1")
    if not (ui > 0 and np.isfinite(first_edge)):
        raise ValueError(f"unusable timing: ui {ui}, first edge {first_edge}")
    if not (np.isfinite(edge) and 0 < edge < ui):
        raise ValueError(f"aggressor edge {edge} s does not fit in a UI of {ui} s")

    changes = [(first_edge + n * ui, bit) for n, bit in enumerate(bits)]
    return [
        sources.data(name, f"{name}_s", changes, edge, initial=bits[0]),
        sources.through(name, f"{name}_s", f"{name}_near", ohms),
        f"C{name}n {name}_near 0 {{150f*cscale}}",
        f"X{name}t {name}_far {name}_vref vdd_agg 0 rx_term",
        f"C{name}f {name}_far 0 {{150f*cscale}}",
    ]


def driver_ohms(near, far, vdd, rscale=1.0):
    """Pull-up and pull-down resistance of a driver from its settled pad levels on a terminated line.

    NEAR and FAR are (low, high) levels at the near pad and at the far pad, where rx_term's
    split termination holds the line at vdd/2 through TERMINATION * RSCALE. The line carries
    no other DC path, so the far level gives the driver's current.
    """
    try:
        (near_low, near_high), (far_low, far_high) = near, far
        values = np.array([near_low, near_high, far_low, far_high, vdd, rscale], dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError("near and far must each be a (low, high) pair of levels") from exc
    if not np.all(np.isfinite(values)) or not (vdd > 0 and rscale > 0):
        raise ValueError(f"levels {values} are not usable")
    termination = TERMINATION * rscale
    if not 0 < near_low < far_low < vdd / 2 < far_high < near_high <= vdd:
        raise ValueError(f"near {near} and far {far} levels are not those of a driver on a terminated line")
    up = (vdd - near_high) / ((far_high - vdd / 2) / termination)
    down = near_low / ((vdd / 2 - far_low) / termination)
    return float(up), float(down)


# EDGES

def _trace(t, v):
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise clocking.WaveformError("time or values are not numbers") from exc
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise clocking.WaveformError(f"time and values do not match: {t.shape} and {v.shape}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise clocking.WaveformError("time or values hold NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise clocking.WaveformError("time is not strictly increasing")
    return t, v


def edge_times(t, v, vdd, ui=UI, after=0.0, fractions=(0.2, 0.8), least=MIN_EDGES):
    """Median 20-80 % rise and fall times of the full-swing edges of a pad waveform.

    Every crossing of the mid level (halfway between the settled low and high, the medians
    of the samples below and above mid-range) after AFTER is an edge candidate. Its step
    runs from the waveform half a UI before the crossing to half a UI after it, and the
    edge is timed between the 20 % and 80 % points of that step. An edge counts when the
    step is at least a quarter of vdd and the waveform crosses the mid level only once
    between those points, so crosstalk bumps, reflections and runts never count.

    Thresholds taken from the settled levels put the 80 % point at the knee where a near
    pad's fast step meets the slow charge of the line, and there ISI and crosstalk move the
    crossing by several ps, so each edge is timed against its own step. Fewer than LEAST
    counted edges of either direction fail.
    """
    t, v = _trace(t, v)
    try:
        vdd, ui, after = float(vdd), float(ui), float(after)
        low_fraction, high_fraction = (float(f) for f in fractions)
    except (TypeError, ValueError) as exc:
        raise clocking.WaveformError("vdd, ui, after and two fractions must be numbers") from exc
    if not (vdd > 0 and ui > 0 and np.isfinite(after)):
        raise clocking.WaveformError(f"vdd {vdd} and ui {ui} must be positive")
    if not 0 < low_fraction < 0.5 < high_fraction < 1:
        raise clocking.WaveformError(f"fractions {fractions} do not bracket the mid level")
    keep = t >= after
    if np.count_nonzero(keep) < 4:
        raise clocking.WaveformError(f"the waveform ends before {after:.6g} s")
    t, v = t[keep], v[keep]
    low, high = clocking.levels(v)
    middle = (low + high) / 2

    times = {1: [], -1: []}
    for direction in (1, -1):
        back = clocking.crossings(t, v, middle, -direction)
        for crossing in clocking.crossings(t, v, middle, direction):
            start, stop = crossing - ui / 2, crossing + ui / 2
            if start < t[0] or stop > t[-1]:
                continue
            before, settled = np.interp([start, stop], t, v)
            step = settled - before
            if direction * step < FULL_STEP * vdd:
                continue
            window = (t >= start) & (t <= stop)
            first = clocking.crossings(t[window], v[window], before + low_fraction * step, direction)
            second = clocking.crossings(t[window], v[window], before + high_fraction * step, direction)
            first, second = first[first <= crossing], second[second >= crossing]
            if first.size == 0 or second.size == 0:
                continue
            if np.any((back > first[-1]) & (back < second[0])):
                continue
            times[direction].append(second[0] - first[-1])

    rises, falls = np.array(times[1]), np.array(times[-1])
    if rises.size < max(1, least) or falls.size < max(1, least):
        raise clocking.WaveformError(f"{rises.size} rising and {falls.size} falling full-swing edges, "
                                     f"at least {max(1, least)} of each needed")
    return {"rise_s": float(np.median(rises)), "fall_s": float(np.median(falls)),
            "rises": int(rises.size), "falls": int(falls.size), "low_v": low, "high_v": high}
