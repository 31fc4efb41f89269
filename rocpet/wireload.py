import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

CORNER = "ss"
WSCALES = (1.0, 2.0)
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
MESSAGE = re.compile(r"^[A-Za-z][\w ,.\-]*: ")
WSCALE_PARAM = re.compile(r"^\.param\s+wscale\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class WireloadError(RuntimeError):
    pass


@dataclass(frozen=True)
class Margin:
    bench: str
    names: tuple    # the figure's name, then names it may be printed under instead
    unit: str
    better: str     # higher, lower or nearer 0


def _margins(bench, unit, better, *names):
    return [Margin(bench, (name,), unit, better) for name in names]


# MARGINS OF EACH BENCH
MARGINS = [
    *_margins("handoff", "ps", "higher", "setup_slack_ps", "setup_slack_42_ps", "setup_slack_21_ps",
              "hold_slack_ps", "hold_slack_42_ps", "hold_slack_21_ps"),
    *_margins("handoff", "ps", "lower", "hw_to_pad_ps"),
    *_margins("hwlaunch", "ps", "lower", "setup_ps", "hold_ps", "window_ps", "clock_to_q_ps"),
    *_margins("serpe", "ps", "higher", "tap1_move_ps", "tap2_move_ps", "tap3_move_ps", "min_gap_ps"),
    *_margins("serpe", "ps", "nearer 0", "run_shift_ps", "tap1_code0_ps"),
    *_margins("train", "ps", "higher", "tap1_shift_ps"),
    *_margins("train", "ps", "lower", "tap1_step_ps"),
    *_margins("train", "0 or 1", "higher", "tap1_monotonic"),
    *_margins("train", "ps", "higher", "tap2_shift_ps", "tap3_shift_ps", "fine_range_ps"),
    *_margins("clkpath", "ps", "higher", "fine_range_ps", "phase_step_min_ps"),
    *_margins("clkpath", "ps", "lower", "phase_step_max_ps", "fine_step_max_ps", "mux_delay_spread_ps"),
    *_margins("des", "ps", "nearer 0", "capture_e12_20mv_ps", "capture_o12_20mv_ps", "capture_24e_20mv_ps",
              "capture_24o_20mv_ps", "capture_e12_250mv_ps", "capture_o12_250mv_ps", "capture_24e_250mv_ps",
              "capture_24o_250mv_ps"),
    *_margins("des", "ps", "lower", "slicer_c2q_20mv_ps"),
]

# The lane at bench-chosen codes prints its eye under other names, which are read when the trained eye is absent.
LANE_MARGINS = [
    Margin("lane", ("eye_width_ui", "eye_width_bench_codes_ui"), "UI", "higher"),
    Margin("lane", ("eye_height_mv", "eye_height_bench_codes_mv"), "mV", "higher"),
    *_margins("lane", "ps", "higher", "margin_left_even_ps", "margin_right_even_ps",
              "margin_left_odd_ps", "margin_right_odd_ps"),
    *_margins("lane", "ns", "lower", "latency_ns"),
    *_margins("lane", "pJ/bit", "lower", "energy_pj_per_bit"),
]

SHORT_BENCHES = tuple(dict.fromkeys(margin.bench for margin in MARGINS))


@dataclass(frozen=True)
class Row:
    name: str
    unit: str
    first: str      # as printed at wscale 1
    second: str     # as printed at wscale 2
    better: str

    @property
    def move(self):
        return float(self.second) - float(self.first)

    def move_text(self):
        places = max(_decimals(self.first), _decimals(self.second))
        text = f"{self.move:+.{places}f}"
        return text[1:] if float(text) == 0 else text


def _decimals(text):
    if "e" in text.lower():
        return 6
    return len(text.split(".")[1]) if "." in text else 0


# READING A RUN
def read_figures(log):
    """Figures printed as `name = number` in a bench's own output; every other line must be a message."""
    log = Path(log)
    if not log.is_file():
        raise WireloadError(f"{log}: no such file")
    figures = {}
    for number, line in enumerate(log.read_text().splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        match = FIGURE.match(text)
        if match:
            name, value = match.group(1), match.group(2).strip()
            if not NUMBER.match(value) or not math.isfinite(float(value)):
                raise WireloadError(f"{log}:{number}: {name} is not a number: {line!r}")
            if name in figures and float(figures[name]) != float(value):
                raise WireloadError(f"{log}:{number}: {name} printed twice, {figures[name]} and {value}")
            figures[name] = value
        elif not MESSAGE.match(text):
            raise WireloadError(f"{log}:{number}: unparsable line: {line!r}")
    return figures


def check_header(folder, wscale):
    """The run must be the ss corner at WSCALE, as signoff's header for the run says."""
    header = Path(folder) / "header.spice"
    if not header.is_file():
        raise WireloadError(f"{header}: no such file, so the run's corner and wscale are unknown")
    text = header.read_text()
    first = text.split("\n", 1)[0].split()
    if first[:2] != ["*", CORNER]:
        raise WireloadError(f"{header}: the run is not at corner {CORNER} ({' '.join(first[1:])})")
    values = WSCALE_PARAM.findall(text)
    if len(values) != 1 or not NUMBER.match(values[0]):
        raise WireloadError(f"{header}: no single numeric wscale parameter")
    if float(values[0]) != wscale:
        raise WireloadError(f"{header}: wscale is {values[0]}, not {wscale:g}")


def read_run(folder, wscale):
    folder = Path(folder)
    if not folder.is_dir():
        raise WireloadError(f"{folder}: no such run folder")
    check_header(folder, wscale)
    return read_figures(folder / "command.log")


def bench_folder(runs, bench, wscale):
    """Where `signoff sim ... BENCH --corner ss --at wscale=1,2 --out RUNS/BENCH` leaves one run."""
    return Path(runs) / bench / "spec" / bench / f"{CORNER}_wscale_{wscale:.1f}"


# TABLE
def _pick(margin, figures, folder):
    for name in margin.names:
        if name in figures:
            return name
    raise WireloadError(f"{folder}: {margin.bench} printed no {' or '.join(margin.names)}")


def compare(margins, first, second, folders):
    """Rows of MARGINS from the figures of one bench at wscale 1 (FIRST) and 2 (SECOND)."""
    rows, errors = [], []
    for margin in margins:
        try:
            name = _pick(margin, first, folders[0])
            other = _pick(margin, second, folders[1])
        except WireloadError as error:
            errors.append(str(error))
            continue
        if name != other:
            errors.append(f"{margin.bench}: {name} at wscale 1 but {other} at wscale 2")
            continue
        rows.append(Row(f"{margin.bench}.{name}", margin.unit, first[name], second[name], margin.better))
    return rows, errors


def collect(runs=None, lane=None, benches=SHORT_BENCHES):
    """Rows of the short benches in RUNS and of the lane in its two folders, and what could not be read."""
    rows, errors = [], []
    plans = []
    if runs is not None:
        for bench in benches:
            margins = [margin for margin in MARGINS if margin.bench == bench]
            if not margins:
                raise WireloadError(f"{bench}: no margins are listed for this bench")
            plans.append((margins, [bench_folder(runs, bench, wscale) for wscale in WSCALES]))
    if lane is not None:
        plans.append((LANE_MARGINS, [Path(folder) for folder in lane]))

    for margins, folders in plans:
        try:
            first, second = (read_run(folder, wscale) for folder, wscale in zip(folders, WSCALES))
        except WireloadError as error:
            errors.append(str(error))
            continue
        found, missing = compare(margins, first, second, folders)
        rows += found
        errors += missing
    return rows, errors


def build_rows(runs=None, lane=None, benches=SHORT_BENCHES):
    rows, errors = collect(runs, lane, benches)
    if errors:
        raise WireloadError("\n".join(errors))
    return rows


def text_table(rows):
    width = max([len("figure")] + [len(row.name) for row in rows])
    lines = [f"{'figure':{width}s}  {'unit':6s}  {'wscale 1':>9s}  {'wscale 2':>9s}  {'move':>8s}  better"]
    for row in rows:
        lines.append(f"{row.name:{width}s}  {row.unit:6s}  {row.first:>9s}  {row.second:>9s}  "
                     f"{row.move_text():>8s}  {row.better}")
    return lines


def markdown_table(rows, source):
    lines = [f"Generated by rocpet.wireload from {source}, at corner {CORNER} with wscale 1 and 2; "
             "transistor schematics, no layout.", "",
             "| Figure | Unit | wscale 1 | wscale 2 | Move | Better |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.name} | {row.unit} | {row.first} | {row.second} | {row.move_text()} | {row.better} |")
    return lines


# PLOT
def worsened(row):
    """True when the move at wscale 2 goes the way the row calls worse."""
    if row.better == "higher":
        return row.move < 0
    if row.better == "lower":
        return row.move > 0
    if row.better == "nearer 0":
        return abs(float(row.second)) > abs(float(row.first))
    raise WireloadError(f"{row.name}: unknown direction {row.better!r}")


def relative_move_pct(row):
    first = float(row.first)
    if first == 0:
        raise WireloadError(f"{row.name}: no relative move from a wscale 1 figure of 0")
    return 100.0 * row.move / abs(first)


def write_plot(path, rows, source):
    """Moves from wscale 1 to 2: ps figures in ps, the others in percent of their wscale 1 figure."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if not rows:
        raise WireloadError("no rows to plot")
    timing = [row for row in rows if row.unit == "ps"]
    other = [row for row in rows if row.unit != "ps"]
    panels = [(timing, "move at wscale 2 (ps)", lambda row: row.move),
              (other, "move at wscale 2 (% of wscale 1)", relative_move_pct)]
    panels = [panel for panel in panels if panel[0]]
    heights = [len(panel[0]) for panel in panels]
    figure, axes = plt.subplots(len(panels), 1, figsize=(7.0, 1.2 + 0.17 * sum(heights) + 0.6 * len(panels)),
                                dpi=90, gridspec_kw={"height_ratios": heights}, squeeze=False)
    for axis, (members, label, move) in zip(axes[:, 0], panels):
        positions = list(range(len(members)))[::-1]
        colours = ["tab:red" if worsened(row) else "tab:green" for row in members]
        axis.barh(positions, [move(row) for row in members], color=colours, height=0.7)
        axis.set_yticks(positions)
        axis.set_yticklabels([f"{row.name} ({row.first} to {row.second} {row.unit})" for row in members],
                             fontsize=6)
        axis.axvline(0.0, color="black", linewidth=0.6)
        axis.set_xlabel(label, fontsize=8)
        axis.tick_params(axis="x", labelsize=7)
        axis.grid(True, axis="x", linewidth=0.3)
    axes[0, 0].set_title(f"Doubled wire loads at {CORNER}, transistors (schematic)", fontsize=9)
    figure.text(0.01, 0.005, f"Red moved the worse way, green the better. {source}.", fontsize=6,
                ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(path)
    plt.close(figure)


LANE_SKIPPED = "lane: skipped, so the eye, sampling-point margins, latency and energy are not in this table"
LANE_SKIPPED_NOTE = "The lane was skipped, so the eye, sampling-point margins, latency and energy are not in this table."


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m rocpet.wireload",
                                     description="margins at ss with wscale 1 and 2, side by side")
    parser.add_argument("runs", help="folder holding one signoff sim --out folder a bench (build/wireload)")
    lane = parser.add_mutually_exclusive_group(required=True)
    lane.add_argument("--lane", nargs=2, metavar=("WSCALE1", "WSCALE2"), help="the lane's two run folders")
    lane.add_argument("--no-lane", action="store_true", help="leave the lane out and say so")
    parser.add_argument("--markdown", help="also write the table to this file")
    parser.add_argument("--plot", help="also draw the moves into this PNG, only when every figure was read")
    options = parser.parse_args(argv)

    rows, errors = collect(options.runs, options.lane)
    lines = text_table(rows)
    markdown = markdown_table(rows, f"the runs in {options.runs}"
                              + (f" and the lane in {options.lane[0]} and {options.lane[1]}" if options.lane else ""))
    if options.no_lane:
        lines.append(LANE_SKIPPED)
        markdown += ["", LANE_SKIPPED_NOTE]
    if errors:
        markdown += ["", "These figures could not be read, so their rows are missing:", ""]
        markdown += [f"- {error}" for error in errors]
    print("\n".join(lines))
    if options.markdown:
        Path(options.markdown).write_text("\n".join(markdown) + "\n")
    for error in errors:
        print(f"wireload: {error}", file=sys.stderr)
    if options.plot:
        if errors:
            print(f"wireload: {options.plot} not drawn, because figures are missing", file=sys.stderr)
        else:
            source = f"runs in {options.runs}" + (f", lane in {options.lane[0]} and {options.lane[1]}"
                                                  if options.lane else ", lane skipped")
            write_plot(options.plot, rows, source)
    return 1 if errors else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except WireloadError as error:
        print(f"wireload: {error}", file=sys.stderr)
        sys.exit(1)
