import re

import numpy as np

from rocpet import clocking

UI = 62.5e-12
EDGE = 10e-12            # bench source edges into the kit inverters
CODE_BITS = 6
SUPPLY = "vdd_agg"
FULL_STEP = 0.25         # smallest step of a counted edge, as a fraction of vdd
MIN_EDGES = 4            # fewest counted edges of each direction

# LEG DRIVERS
# Kit inverters for each leg of tx_driver, base leg first, then trim legs 5 to 0. A kit
# inverter has equal p and n fins, where the tx_predrv output stage has 1.5 times as many
# p fins. The pull-up groups therefore carry the pre-driver's p fins, so that the falling
# pad edge keeps pace with the victim's, and the pull-down groups carry its n fins. The
# cells come from the kit's low-threshold library, whose devices tx_predrv uses, so that the
# edges follow the pre-driver's over the corners.
PULL_UP_CELLS = [
    ["INVx13_ASAP7_75t_L", "INVx5_ASAP7_75t_L"],    # 54 fins, base leg
    ["INVx8_ASAP7_75t_L", "INVx4_ASAP7_75t_L"],     # 36 fins
    ["INVx6_ASAP7_75t_L"],
    ["INVx3_ASAP7_75t_L"],
    ["INVx2_ASAP7_75t_L"],
    ["INVx1_ASAP7_75t_L"],
    ["INVx1_ASAP7_75t_L"],
]
PULL_DOWN_CELLS = [
    ["INVx8_ASAP7_75t_L"],                          # 24 fins, base leg
    ["INVx5_ASAP7_75t_L"],
    ["INVx3_ASAP7_75t_L"],
    ["INVx1_ASAP7_75t_L"],
    ["INVx1_ASAP7_75t_L"],
    ["INVx1_ASAP7_75t_L"],
    ["INVx1_ASAP7_75t_L"],
]
KIT_CELLS = sorted({cell for group in PULL_UP_CELLS + PULL_DOWN_CELLS for cell in group})


# DECK

def pwl(changes, vdd, initial):
    """A PWL source text from (time, bit) changes with bench edges."""
    points = [(0.0, initial * vdd)]
    level = initial
    for at, bit in changes:
        if bit == level:
            continue
        points.append((at, level * vdd))
        points.append((at + EDGE, bit * vdd))
        level = bit
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points) + ")"


def _enables(code, name):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < (1 << CODE_BITS):
        raise ValueError(f"{name} code {code!r} is not a whole number from 0 to {(1 << CODE_BITS) - 1}")
    return [1] + [(int(code) >> bit) & 1 for bit in reversed(range(CODE_BITS))]


def deck_lines(name, bits, first_edge, vdd, zpu, zpd, ui=UI):
    """An aggressor on vdd_agg: tx_driver at codes zpu and zpd, each enabled leg driven by
    its own kit inverters, into the near pad, and rx_term at the channel's far end."""
    if not re.fullmatch(r"[a-z][a-z0-9_]*", str(name)):
        raise ValueError(f"aggressor name {name!r} is not a plain lower-case net prefix")
    bits = list(bits)
    if not bits or any(bit not in (0, 1) or isinstance(bit, bool) for bit in bits):
        raise ValueError("an aggressor needs a non-empty list of bits 0 and 1")
    if not (ui > 0 and vdd > 0 and np.isfinite(first_edge)):
        raise ValueError(f"unusable timing or supply: ui {ui}, vdd {vdd}, first edge {first_edge}")

    changes = [(first_edge + n * ui, bit) for n, bit in enumerate(bits)]
    lines = [f"V{name} {name}_s 0 {pwl(changes, vdd, bits[0])}"]

    # LEG GATES
    # A disabled leg's gate is tied off, as tx_predrv holds it.
    gates = []
    for side, groups, enables, off in (("up", PULL_UP_CELLS, _enables(zpu, "zpu"), SUPPLY),
                                       ("down", PULL_DOWN_CELLS, _enables(zpd, "zpd"), "0")):
        for leg, (group, on) in enumerate(zip(groups, enables)):
            if not on:
                gates.append(off)
                continue
            net = f"{name}_{side}{leg}"
            for number, cell in enumerate(group):
                lines.append(f"X{name}_{side}{leg}_{number} 0 {SUPPLY} {name}_s {net} {cell}")
            lines.append(f"C{name}_{side}{leg} {net} 0 {{0.15f*cscale*wscale}}")
            gates.append(net)

    # DRIVER, PADS AND FAR END
    lines += [
        f"X{name}x {' '.join(gates)} {name}_near {SUPPLY} 0 tx_driver",
        f"C{name}n {name}_near 0 {{150f*cscale}}",
        f"X{name}t {name}_far {name}_vref {SUPPLY} 0 rx_term",
        f"C{name}f {name}_far 0 {{150f*cscale}}",
    ]
    return lines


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


def edge_times(t, v, vdd, ui=UI, after=0.0, fractions=(0.2, 0.8)):
    """Median 20-80 % rise and fall times of the full-swing edges of a pad waveform.

    Every crossing of the mid level (halfway between the settled low and high, the medians
    of the samples below and above mid-range) after AFTER is an edge candidate. Its step
    runs from the waveform half a UI before the crossing to half a UI after it, and the
    edge is timed between the 20 % and 80 % points of that step. An edge counts when the
    step is at least a quarter of vdd and the waveform crosses the mid level only once
    between those points, so crosstalk bumps, reflections and runts never count.

    Thresholds taken from the settled levels put the 80 % point at the knee where a near
    pad's fast step meets the slow charge of the line, and there ISI and crosstalk move the
    crossing by several ps, so each edge is timed against its own step.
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
    if rises.size < MIN_EDGES or falls.size < MIN_EDGES:
        raise clocking.WaveformError(f"{rises.size} rising and {falls.size} falling full-swing edges, "
                                     f"at least {MIN_EDGES} of each needed")
    return {"rise_s": float(np.median(rises)), "fall_s": float(np.median(falls)),
            "rises": int(rises.size), "falls": int(falls.size), "low_v": low, "high_v": high}
