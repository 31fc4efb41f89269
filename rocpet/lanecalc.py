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
