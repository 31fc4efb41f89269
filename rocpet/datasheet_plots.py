import math
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rocpet import eyeplot, lanecalc, margin, measure, spice, training_plot

BER_TARGET = 1e-12
BER_FLOOR = 1e-18                     # lowest rate drawn on the bathtub
SEGMENT_LINE = re.compile(r"^lane: full run, segment (\d+) of (\d+) at PRBS7 offset (\d+):", re.MULTILINE)
VDD_PARAM = re.compile(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class PlotError(RuntimeError):
    pass


# LANE RUN FOLDER
def run_vdd(folder):
    """Supply of a lane run, from the header that signoff wrote for it."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise PlotError(f"{header}: no such file, so the run's supply is unknown")
    values = VDD_PARAM.findall(header.read_text())
    try:
        vdd = float(values[0]) if len(values) == 1 else math.nan
    except ValueError:
        vdd = math.nan
    if not (math.isfinite(vdd) and vdd > 0):
        raise PlotError(f"{header}: no single positive vdd parameter")
    return vdd


def segment_offsets(log_text, where="command.log"):
    """PRBS7 offsets of the full run's segments, in segment order, and the half-words of each."""
    found = SEGMENT_LINE.findall(log_text)
    if not found:
        raise PlotError(f"{where}: no line gives the PRBS7 offset of a full-run segment")
    totals = {int(total) for _, total, _ in found}
    numbers = sorted(int(number) for number, _, _ in found)
    if len(totals) != 1 or numbers != list(range(1, totals.pop() + 1)):
        raise PlotError(f"{where}: segments {numbers} are not numbered 1 to their count once each")
    offsets = [int(offset) for _, _, offset in sorted(found, key=lambda entry: int(entry[0]))]
    if len(offsets) < 2 or offsets[1] <= 0 or offsets[1] % 8:
        raise PlotError(f"{where}: segment offsets {offsets} give no whole number of half-words a segment")
    if offsets != [number * offsets[1] for number in range(len(offsets))]:
        raise PlotError(f"{where}: segment offsets {offsets} are not whole segments apart")
    return offsets, offsets[1] // 8


def lane_eye(folder):
    """The RX pad eye of a lane run over its compared bits, as the lane bench took it.

    Returns the joined trace (t, pad minus vref, first boundary), the bits and measure.eye's result.
    """
    from rocpet import lane

    folder = Path(folder)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"{log}: no such file")
    vdd = run_vdd(folder)
    offsets, words = segment_offsets(log.read_text(), str(log))

    # Every segment launches on the ck2q grid of the 32-bit run, as the lane bench sets it.
    short = spice.read_raw(folder / "lane_short" / "lane_short.raw")
    launches = lane.rising(short["time"], lane.vector(short, "v(ck2q)"), vdd, after=lane.START)
    if launches.size == 0:
        raise PlotError(f"{folder}: ck2q never rose in the 32-bit run")
    segments = []
    for number, offset in enumerate(offsets, start=1):
        raw = folder / f"lane_{number}" / f"lane_{number}.raw"
        _, sent = lane.prbs_words(words, offset)
        segments.append({"offset": offset, "sent": sent, "waves": spice.read_raw(raw),
                         "launches": launches[0] + lane.WORD_PERIOD * np.arange(words),
                         "step": f"segment {number} of {len(offsets)}"})
    counts = [lane.segment_counts(segment, vdd) for segment in segments]

    # The grid and the windows follow the lane bench's report step by step.
    ui = lane.UI
    differences = [lane.vector(s["waves"], "v(rx_pad_d)") - lane.vector(s["waves"], "v(vref)") for s in segments]
    crossings = []
    for segment, difference, count in zip(segments, differences, counts):
        found = measure.crossings(segment["waves"]["time"], difference, 0.0, 0)
        crossings.append(found[found > count["start"]])
    crossings = np.concatenate(crossings)
    if crossings.size < 8:
        raise PlotError(f"{folder}: too few crossings at the RX pad")
    centre, _ = lanecalc.quiet_phase(crossings, 0.0, ui)
    grid = centre - ui / 2
    windows, bits = [], []
    for segment, difference, count_entry in zip(segments, differences, counts):
        t = segment["waves"]["time"]
        first = grid + ui * np.ceil((count_entry["start"] - grid) / ui)
        count = int((t[-1] - first) / ui) - 1
        centres = first + (np.arange(count) + 0.5) * ui
        pad_bits = measure.sample(t, difference, centres, 0.0)
        shift, _, _ = measure.align(segment["sent"], pad_bits.astype(int).tolist(), 100)
        count = min(count, len(segment["sent"]) - shift)
        windows.append((t, difference, first, count))
        bits += list(segment["sent"][shift:shift + count])
    t, difference, first = lanecalc.join_windows(windows, ui)
    return t, difference, first, bits, measure.eye(t, difference, 0.0, ui, first, bits)


def check_printed_eye(eye, width_ui, height_mv, where):
    """The redrawn eye must be the one whose figures the lane printed, to the places printed."""
    if abs(eye["width_ui"] - width_ui) > 0.6e-4 or abs(eye["height_v"] * 1e3 - height_mv) > 0.006:
        raise PlotError(f"{where}: the redrawn eye is {eye['width_ui']:.4f} UI and {eye['height_v'] * 1e3:.2f} mV, "
                        f"the lane printed {width_ui} UI and {height_mv} mV, so it is not the compared window")


def write_lane_eye(folder, path, title, width_ui, height_mv):
    t, difference, first, bits, eye = lane_eye(folder)
    check_printed_eye(eye, width_ui, height_mv, str(folder))
    eyeplot.write_eye(path, t, difference, first, 62.5e-12, title, eye)
    return len(bits)


# BATHTUB
def gaussian_tail(z):
    """Probability that a unit Gaussian exceeds Z."""
    return 0.5 * np.vectorize(math.erfc)(np.asarray(z, dtype=float) / math.sqrt(2.0))


def eye_edges_ps(eye):
    """Latest crossing and earliest crossing one UI on, which bound the opening after a boundary."""
    if eye.closed_transitions or eye.crossings_ps.size == 0:
        raise PlotError("a closed eye has no bathtub")
    return float(eye.crossings_ps.max()), float(eye.crossings_ps.min()) + eye.ui_ps


def bathtub(eye, offsets_ps, data_ps=margin.RJ_DATA_PS, clock_ps=margin.RJ_CLOCK_PS):
    """Error rate against the sampling offset after the bit boundary.

    Each side takes its worst crossing with the data and clock jitter added in quadrature, as
    margin.hmargin_ui does, so the opening at 1e-12 is the horizontal margin estimate.
    """
    sigma = margin.total_rj_ps(data_ps, clock_ps)
    if not sigma > 0:
        raise PlotError("the random jitter must be positive")
    left, right = eye_edges_ps(eye)
    offsets = np.asarray(offsets_ps, dtype=float)
    return gaussian_tail((offsets - left) / sigma) + gaussian_tail((right - offsets) / sigma)


def bathtub_width_ui(eye, ber=BER_TARGET, data_ps=margin.RJ_DATA_PS, clock_ps=margin.RJ_CLOCK_PS):
    """Opening of the bathtub at BER, in UI, found on the curve itself."""
    if not 0 < ber < 0.5:
        raise PlotError("the error rate must lie between 0 and 0.5")
    left, right = eye_edges_ps(eye)
    middle = (left + right) / 2

    def rate(offset):
        return float(bathtub(eye, [offset], data_ps, clock_ps)[0])

    if right <= left or rate(middle) >= ber:
        return 0.0
    sigma = margin.total_rj_ps(data_ps, clock_ps)
    low, high = left - 10 * sigma, middle
    for _ in range(200):
        step = (low + high) / 2
        if rate(step) > ber:
            low = step
        else:
            high = step
    return 2.0 * (middle - high) / eye.ui_ps


def write_bathtub(path, eyes, title, caption):
    """EYES maps a label to a model eye; one curve a label, with its opening at 1e-12."""
    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    for label, eye in eyes.items():
        left, right = eye_edges_ps(eye)
        sigma = margin.total_rj_ps()
        offsets = np.linspace(left - 6 * sigma, right + 6 * sigma, 1201)
        rates = np.clip(bathtub(eye, offsets), BER_FLOOR, 0.5)
        width = bathtub_width_ui(eye)
        axes.semilogy(offsets / eye.ui_ps, rates, linewidth=1.0, label=f"{label}: {width:.3f} UI at 1e-12")
    axes.axhline(BER_TARGET, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(BER_FLOOR, 1.0)
    axes.set_xlabel("sampling offset after the bit boundary (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="major", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper center")
    figure.text(0.01, 0.005, caption, fontsize=6, ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


# TRAINING
def write_training(trace_path, path, title):
    try:
        trace = training_plot.read_trace(trace_path)
    except training_plot.TraceError as error:
        raise PlotError(str(error)) from None
    training_plot.write_plot(path, trace, title)
