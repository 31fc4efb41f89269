import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def fold(t, v, first, ui, spans=2):
    """Cut the waveform into traces of SPANS unit intervals that start on the UI grid at FIRST."""
    period = spans * ui
    traces = []
    start = first
    while start + period <= t[-1]:
        keep = (t >= start) & (t <= start + period)
        traces.append((t[keep] - start, v[keep]))
        start += period
    if not traces:
        raise ValueError("the waveform is shorter than one trace")
    return traces


def write_eye(path, t, v, first, ui, title, eye=None):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for x, y in fold(t, v, first, ui):
        axes.plot(x / ui, y * 1e3, color="tab:blue", linewidth=0.4, alpha=0.35)
    if eye is not None:
        for edge in (eye["left_s"], eye["right_s"]):
            axes.axvline(edge / ui, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("pad minus vref (mV)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(0, 2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
