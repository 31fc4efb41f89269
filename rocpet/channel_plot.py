"""Generates doc/plots/channel_loss.png from the channel bench at tt, ss and ff."""

import re
import subprocess
from pathlib import Path

import numpy as np
from matplotlib.figure import Figure

from rocpet import channel
from rocpet.benches.channel import CURVE_FILE, NYQUIST_HZ

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/rocpet.toml"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"
CORNERS = ("tt", "ss", "ff")
RUN_FOLDER = re.compile(r"runs in (\S+)")


def corner_curve(corner):
    """Run the bench at one corner through signoff and read its S21 curve."""
    # Each signoff sim empties the run folder, so every corner is read before the next starts.
    result = subprocess.run(["signoff", "sim", CONFIG, "channel", "--corner", corner], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SystemExit(f"channel bench failed at {corner}:\n{result.stdout}")
    match = RUN_FOLDER.search(result.stdout)
    if not match:
        raise SystemExit(f"no run folder in the signoff output at {corner}:\n{result.stdout}")
    return channel.read_curve(ROOT / match.group(1) / "channel" / corner / CURVE_FILE)


def main():
    figure = Figure(figsize=(6, 3.6), dpi=100)
    axes = figure.add_subplot()
    for corner in CORNERS:
        freq, gain = corner_curve(corner)
        loss = -np.interp(NYQUIST_HZ, freq, gain)
        axes.plot(freq / 1e9, gain, label=f"{corner}, {loss:.2f} dB at 8 GHz")

    axes.axvline(NYQUIST_HZ / 1e9, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 32)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title("Victim S21, 2 mm interposer channel, 50 ohm ports")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="lower left")
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    print(f"wrote {PLOT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
