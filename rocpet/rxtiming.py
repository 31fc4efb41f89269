import numpy as np

from rocpet import lanecalc, measure


class TimingError(ValueError):
    pass


def _edges(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise TimingError(f"{name} must be a non-empty list of finite times")
    return array


def _period(value):
    if not value > 0:
        raise TimingError(f"period {value} is not positive")
    return float(value)


# CAPTURE POINT

def capture_offsets(transitions, captures, period):
    """Offset of each capture edge from the middle of the data eye, in [-period/2, period/2).

    The eye is the widest gap between the data transitions folded into one bit period, so a
    data line whose rising and falling edges come at different delays is judged by its open eye.
    """
    transitions = _edges(transitions, "transitions")
    captures = _edges(captures, "captures")
    period = _period(period)
    origin = transitions[0]
    centre, half_width = lanecalc.quiet_phase(transitions, origin, period)
    if half_width <= 0:
        raise TimingError("the data transitions leave no eye")
    return lanecalc.wrap(lanecalc.phases(captures, origin, period) - centre, period)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise TimingError("no finite values to choose from")
    return float(values[np.argmax(np.abs(values))])


# SLICER DECISION

def decision_delays(clock_edges, t, outp, outn, level, window):
    """Clock edge to the last fall through LEVEL of the losing slicer output, within WINDOW.

    The loser is the output that is lower at the end of the window. Both outputs can dip
    together before the latch regenerates, so only the loser's last crossing counts.
    """
    clock_edges = _edges(clock_edges, "clock edges")
    t = np.asarray(t, dtype=float)
    delays = []
    for edge in clock_edges:
        end = edge + window
        if end > t[-1]:
            raise TimingError(f"the run ends before the decision window of the clock edge at {edge:.6g} s")
        loser = outp if np.interp(end, t, outp) < np.interp(end, t, outn) else outn
        falls = measure.crossings(t, loser, level, -1)
        falls = falls[(falls > edge) & (falls <= end)]
        if falls.size == 0:
            raise TimingError(f"no slicer decision within {window:.3g} s of the clock edge at {edge:.6g} s")
        delays.append(falls[-1] - edge)
    return np.array(delays)


# CLOCK

def duty_errors(rises, falls, period):
    """High time minus half the period, for every rise followed by a fall within one period."""
    rises = _edges(rises, "rising edges")
    falls = _edges(falls, "falling edges")
    return _half_period_offsets(rises, falls, _period(period), "no whole high pulse")


def complement_skews(true_rises, complement_rises, period):
    """Complement rise minus true rise minus half the period, for each true rise."""
    true_rises = _edges(true_rises, "true rises")
    complement_rises = _edges(complement_rises, "complement rises")
    return _half_period_offsets(true_rises, complement_rises, _period(period),
                                "no complement rise within a period of a true rise")


def _half_period_offsets(starts, ends, period, missing):
    """For each start, the first end within one period after it, minus the start and half the period."""
    offsets = []
    for start in starts:
        later = ends[(ends > start) & (ends < start + period)]
        if later.size:
            offsets.append(later[0] - start - period / 2)
    if not offsets:
        raise TimingError(missing)
    return np.array(offsets)


# REFERENCE

def reference_errors(line, reference, bits):
    """Reference minus the line's mid level, sample by sample.

    The mid level is halfway between the mean line voltage of the ones and that of the zeros,
    all taken at the sampling instants.
    """
    line = np.asarray(line, dtype=float)
    reference = np.asarray(reference, dtype=float)
    bits = np.asarray(bits)
    if not (line.ndim == reference.ndim == bits.ndim == 1) or not (line.size == reference.size == bits.size):
        raise TimingError("line, reference and bits must be lists of one length")
    if not np.all((bits == 0) | (bits == 1)):
        raise TimingError("bits must be 0 or 1")
    if not (bits == 1).any() or not (bits == 0).any():
        raise TimingError("the mid level needs both ones and zeros")
    middle = (line[bits == 1].mean() + line[bits == 0].mean()) / 2
    return reference - middle


# WORDS

def words(columns):
    """Rows of rd bits, rd0 first in each row, flattened in arrival order."""
    columns = np.asarray(columns)
    if columns.ndim != 2 or columns.shape[1] == 0:
        raise TimingError("words need a two-dimensional table, one column per rd line")
    return columns.reshape(-1).astype(int).tolist()


def errors_by_segment(sent, received, shift, boundaries):
    """Errors and compared bits in each stretch of SENT that BOUNDARIES cut, for received[i] == sent[i + shift].

    A boundary is the index in SENT of the first bit of the next stretch.
    """
    sent = np.asarray(sent)
    received = np.asarray(received)
    if sent.ndim != 1 or received.ndim != 1 or received.size == 0:
        raise TimingError("sent and received must be non-empty lists of bits")
    if not (np.all((sent == 0) | (sent == 1)) and np.all((received == 0) | (received == 1))):
        raise TimingError("bits must be 0 or 1")
    if shift < 0 or shift + received.size > sent.size:
        raise TimingError(f"shift {shift} puts the received bits outside the sent ones")
    edges = [shift] + list(boundaries) + [shift + received.size]
    if any(later < earlier for earlier, later in zip(edges, edges[1:])):
        raise TimingError("boundaries must rise and lie within the received stretch")
    index = np.arange(received.size) + shift
    wrong = received != sent[index]
    counts = []
    for low, high in zip(edges, edges[1:]):
        inside = (index >= low) & (index < high)
        counts.append((int(np.count_nonzero(wrong & inside)), int(np.count_nonzero(inside))))
    return counts
