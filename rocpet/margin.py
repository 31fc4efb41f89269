import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RJ_DATA_PS = 0.3
RJ_CLOCK_PS = 0.3
Q_1E12 = 7.03        # one-sided Gaussian tail at a BER of 1e-12
EYE_COLUMNS = ["bit", "value", "crossing_ps", "sample_mv"]
EYE_SETTINGS = ("ui_ps", "sample_offset_ps", "slicer_offset_mv", "codes", "ideal_channel")


class EyeFileError(ValueError):
    pass


@dataclass
class Eye:
    ui_ps: float
    crossings_ps: np.ndarray      # offset of each transition's crossing from its UI boundary
    closed_transitions: int       # transitions between different bits that never cross vref
    bits: np.ndarray
    samples_mv: np.ndarray        # pad minus vref at each bit's sampling instant
    sample_offset_ps: float | None = None     # sampling instant after the UI boundary


# EYE FILE
def read_eye(path):
    """Eye file of the model program: settings, then one row a bit of one PRBS7 period."""
    path = Path(path)
    if not path.is_file():
        raise EyeFileError(f"no eye file {path}")
    settings = {}
    rows = []
    in_table = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        where = f"{path.name} line {number}"
        if words == EYE_COLUMNS:
            in_table = True
        elif in_table:
            rows.append(_eye_row(words, where))
        elif words[0] in EYE_SETTINGS and words[0] not in settings:
            settings[words[0]] = words[1:]
        else:
            raise EyeFileError(f"{where}: cannot read {line!r}")

    if "ui_ps" not in settings or len(settings["ui_ps"]) != 1:
        raise EyeFileError(f"{path.name}: no ui_ps line")
    ui = _number(settings["ui_ps"][0], f"{path.name} ui_ps")
    if [row[0] for row in rows] != list(range(len(rows))):
        raise EyeFileError(f"{path.name}: bit rows are not numbered 0, 1, 2 and so on")

    # The rows hold one whole pattern period, so the first bit follows the last.
    crossings, closed = [], 0
    for index, (_, bit, crossing, _) in enumerate(rows):
        changed = bit != rows[index - 1][1]
        if crossing is None:
            closed += changed
        elif changed:
            crossings.append(crossing)
        else:
            raise EyeFileError(f"{path.name}: bit {index} repeats its neighbour yet has a crossing")
    sample = None
    if "sample_offset_ps" in settings:
        if len(settings["sample_offset_ps"]) != 1:
            raise EyeFileError(f"{path.name}: sample_offset_ps takes one number")
        sample = _number(settings["sample_offset_ps"][0], f"{path.name} sample_offset_ps")
    return make_eye(ui, crossings, [row[1] for row in rows], [row[3] for row in rows], closed, sample)


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise EyeFileError(f"{where}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise EyeFileError(f"{where}: {word!r} is not finite")
    return value


def _eye_row(words, where):
    if len(words) != 4 or words[1] not in ("0", "1") or not words[0].isdigit():
        raise EyeFileError(f"{where}: a bit row is index, bit, crossing_ps or none, sample_mv")
    crossing = None if words[2] == "none" else _number(words[2], where)
    return int(words[0]), int(words[1]), crossing, _number(words[3], where)


def make_eye(ui_ps, crossings_ps, bits, samples_mv, closed_transitions=0, sample_offset_ps=None):
    crossings = np.asarray(crossings_ps, dtype=float)
    bits = np.asarray(bits, dtype=int)
    samples = np.asarray(samples_mv, dtype=float)
    if not (math.isfinite(ui_ps) and ui_ps > 0):
        raise EyeFileError("the unit interval must be a positive number")
    if crossings.size + closed_transitions == 0:
        raise EyeFileError("the eye holds no transition")
    if not np.all(np.isfinite(crossings)) or np.any(np.abs(crossings) > ui_ps / 2):
        raise EyeFileError("a crossing lies more than half a UI from its boundary")
    if bits.size != samples.size or not np.all(np.isin(bits, (0, 1))) or not np.all(np.isfinite(samples)):
        raise EyeFileError("every sample needs a bit of 0 or 1 and a finite voltage")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise EyeFileError("the eye needs samples of both ones and zeros")
    if sample_offset_ps is not None and not (math.isfinite(sample_offset_ps) and 0 <= sample_offset_ps < ui_ps):
        raise EyeFileError("the sampling offset must lie within one UI")
    sample = None if sample_offset_ps is None else float(sample_offset_ps)
    return Eye(float(ui_ps), crossings, int(closed_transitions), bits, samples, sample)


# FIGURES
def spread_ps(eye):
    """Latest minus earliest crossing; a transition that never crosses closes the eye."""
    if eye.closed_transitions:
        return eye.ui_ps
    return float(eye.crossings_ps.max() - eye.crossings_ps.min())


def width_ui(eye):
    return max(0.0, eye.ui_ps - spread_ps(eye)) / eye.ui_ps


def height_mv(eye):
    """Twice the smaller opening about vref, zero when vref leaves the gap."""
    above = eye.samples_mv[eye.bits == 1].min()
    below = -eye.samples_mv[eye.bits == 0].max()
    return max(0.0, 2.0 * min(above, below))


def _sample(eye):
    if eye.sample_offset_ps is None:
        raise EyeFileError("the eye gives no sampling offset")
    if eye.closed_transitions or eye.crossings_ps.size == 0:
        raise EyeFileError("a closed eye has no sampling margins")
    return eye.sample_offset_ps


def sampling_margins_ps(eye):
    """Left and right margins of the sampling instant to the latest and earliest crossings.

    The instant is placed within one UI after the latest crossing, so a margin comes out
    negative only when the instant sits among the crossings themselves.
    """
    sample = _sample(eye)
    latest = float(eye.crossings_ps.max())
    earliest = float(eye.crossings_ps.min())
    placed = latest + (sample - latest) % eye.ui_ps
    return placed - latest, earliest + eye.ui_ps - placed


def sample_phase_ps(eye):
    """Sampling instant after the centre of the crossings, less half a UI, in [0, UI).

    The lane bench measures its own sampling phase against the same reference, the
    centre of the widest crossing-free gap taken back by half a UI.
    """
    sample = _sample(eye)
    spots = np.sort(np.mod(eye.crossings_ps, eye.ui_ps))
    gaps = np.diff(np.concatenate([spots, [spots[0] + eye.ui_ps]]))
    widest = int(np.argmax(gaps))
    centre = spots[widest] + gaps[widest] / 2
    return float(np.mod(sample - (centre - eye.ui_ps / 2), eye.ui_ps))


def total_rj_ps(data_ps=RJ_DATA_PS, clock_ps=RJ_CLOCK_PS):
    return math.hypot(data_ps, clock_ps)


def hmargin_ui(eye, data_ps=RJ_DATA_PS, clock_ps=RJ_CLOCK_PS, q=Q_1E12):
    """Opening left after the deterministic spread and Q sigma of random jitter on each side."""
    opening = eye.ui_ps - spread_ps(eye) - 2.0 * q * total_rj_ps(data_ps, clock_ps)
    return max(0.0, opening) / eye.ui_ps


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="rocpet.margin")
    parser.add_argument("eye", type=Path, help="eye file written by the model program (--eye)")
    args = parser.parse_args(argv)
    try:
        eye = read_eye(args.eye)
    except EyeFileError as error:
        print(f"margin: {error}", file=sys.stderr)
        return 1
    print(f"eye_width_ui = {width_ui(eye):.4f}")
    print(f"eye_height_mv = {height_mv(eye):.2f}")
    print(f"hmargin_ui = {hmargin_ui(eye):.4f}")
    print(f"hmargin_rj_ps = {total_rj_ps():.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
