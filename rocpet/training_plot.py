import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CODES = ("phsel", "fine", "pe1", "pe2", "pe3", "errors")
COLUMNS = CODES + ("delay_ps",)
TAPS = ("pe1", "pe2", "pe3")
CODE_LIMITS = {"phsel": 7, "fine": 7, "pe1": 15, "pe2": 7, "pe3": 7}


class TraceError(ValueError):
    pass


# TRACE FILE
def read_trace(path):
    """Scan points of a training trace, one array a column."""
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"no trace file {path}")
    header = None
    rows = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if header is None:
            header = words
            missing = [name for name in COLUMNS if name not in header]
            if missing or len(set(header)) != len(header):
                raise TraceError(f"{path.name}: header lacks {', '.join(missing) or 'unique names'}")
            continue
        if len(words) != len(header):
            raise TraceError(f"{path.name} line {number}: {len(words)} fields, {len(header)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TraceError(f"{path.name} line {number}: {line!r} is not a row of numbers") from None
    if not rows:
        raise TraceError(f"{path.name}: no scan point")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TraceError(f"{path.name}: a value is not finite")
    trace = {name: table[:, header.index(name)] for name in COLUMNS}
    for name in CODES:
        if np.any(trace[name] != np.round(trace[name])):
            raise TraceError(f"{path.name}: {name} holds a value that is not a whole number")
        trace[name] = trace[name].astype(int)
    for name, top in CODE_LIMITS.items():
        if np.any(trace[name] < 0) or np.any(trace[name] > top):
            raise TraceError(f"{path.name}: {name} outside 0 to {top}")
    if np.any(trace["errors"] < 0):
        raise TraceError(f"{path.name}: a negative error count")
    return trace


def delay_sweeps(trace):
    """Index arrays of the points that scan the delay at one set of tap codes, in delay order.

    The emphasis search holds each code at the two ends of the band, so a scan needs three delays or more.
    """
    keys = np.stack([trace[name] for name in TAPS], axis=1)
    sweeps = []
    for key in np.unique(keys, axis=0):
        members = np.flatnonzero(np.all(keys == key, axis=1))
        if np.unique(trace["delay_ps"][members]).size > 2:
            sweeps.append(members[np.argsort(trace["delay_ps"][members], kind="stable")])
    return sweeps


def tap_sweeps(trace, tap):
    """Index arrays of the points that sweep TAP with the delay and the other taps held.

    A delay scan repeated at new tap codes pairs up with the first one, so a sweep needs three codes or more.
    """
    others = [name for name in ("phsel", "fine") + TAPS if name != tap]
    keys = np.stack([trace[name] for name in others], axis=1)
    sweeps = []
    for key in np.unique(keys, axis=0):
        members = np.flatnonzero(np.all(keys == key, axis=1))
        if np.unique(trace[tap][members]).size > 2:
            sweeps.append(members[np.argsort(trace[tap][members], kind="stable")])
    return sweeps


# PLOT
def write_plot(path, trace, title):
    delay = trace["delay_ps"]
    figure, axes = plt.subplots(1, 4, figsize=(10.0, 2.8), dpi=100,
                                gridspec_kw={"width_ratios": [2.2, 1, 1, 1]})

    for members in delay_sweeps(trace):
        codes = "/".join(str(trace[tap][members[0]]) for tap in TAPS)
        axes[0].plot(delay[members], trace["errors"][members], "o-", markersize=3, linewidth=0.8,
                     label=f"taps {codes}")
    if axes[0].lines:
        axes[0].legend(fontsize=6)
    axes[0].set_xlabel("sampling delay (ps)")
    axes[0].set_ylabel("errors per point")
    axes[0].set_title(title, fontsize=9)

    for axis, tap in zip(axes[1:], TAPS):
        for members in tap_sweeps(trace, tap):
            label = f"{delay[members[0]]:.1f} ps"
            axis.plot(trace[tap][members], trace["errors"][members], "o-", markersize=3, linewidth=0.8,
                      label=label)
        axis.set_xlabel(f"{tap} code")
        if axis.lines:
            axis.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="rocpet.training_plot")
    parser.add_argument("trace", type=Path, help="training trace written by the model program (--trace)")
    parser.add_argument("png", type=Path)
    parser.add_argument("--title", default="training scan, model")
    args = parser.parse_args(argv)
    try:
        trace = read_trace(args.trace)
    except TraceError as error:
        print(f"training_plot: {error}", file=sys.stderr)
        return 1
    write_plot(args.png, trace, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
