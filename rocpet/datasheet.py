import argparse
import csv
import datetime
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from rocpet import datasheet_plots, lanecalc, margin, measure, spice, wireload

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/rocpet.toml")
PENDING = Path("signoff/pending")
OUTPUT = Path("doc/datasheet.md")
PLOTS = Path("doc/plots")
LANE_NETLIST = Path("spice/rocpet_lane.sp")
LOGIC_RTL = Path("rtl/rocpet_logic.sv")
REGISTERS = Path("doc/registers.md")
BLOCKS = Path("doc/blocks.md")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
HMARGIN_TOLERANCE_UI = 2e-4          # Q = 7.03 in margin.py against 7.034 of the Gaussian tail at 1e-12
NOT_RUN = "not run"
NOT_PRINTED = "not printed"
CALIBRATION_BLOCKS = ("zq_replica", "zq_comp")

# PINS OF THE TRANSISTOR LANE
# Directions and functions of rocpet_lane's pins, by bus. The netlist's own list must match it.
LANE_PINS = {
    "ph7..ph0": ("in", "eight 8 GHz bench phases, a quarter UI apart; ph0 and ph4 clock the serialiser, all eight "
                       "feed the phase mux"),
    "hw_next7..hw_next0": ("in", "half-word from the logic, launched by hw_launch on ck2q; hw_next0 leaves first"),
    "pe1_3..pe1_0": ("in", "tap-1 emphasis code"),
    "pe2_2..pe2_0": ("in", "tap-2 emphasis code"),
    "pe3_2..pe3_0": ("in", "tap-3 emphasis code"),
    "zpu5..zpu0": ("in", "pull-up trim code of the data and clock drivers"),
    "zpd5..zpd0": ("in", "pull-down trim code of the data and clock drivers"),
    "phsel2..phsel0": ("in", "phase select of the forwarded clock"),
    "fine2..fine0": ("in", "fine delay code of the forwarded clock"),
    "tx_pad_d": ("out", "transmit data pad"),
    "tx_pad_ck": ("out", "transmit pad of the forwarded clock"),
    "rx_pad_d": ("in", "receive data pad"),
    "rx_pad_ck": ("in", "receive pad of the forwarded clock"),
    "ck2q": ("out", "2 GHz half-word clock of the transmit logic"),
    "ck1": ("out", "1 GHz word clock of the transmit logic"),
    "vref": ("out", "decoupled termination midpoint that the slicers compare against, brought out for the bench"),
    "rck": ("out", "buffered forwarded clock of the even slicer, brought out for the bench"),
    "rckb": ("out", "buffered forwarded clock of the odd slicer, brought out for the bench"),
    "dec_e": ("out", "latched decision of the even slicer, brought out for the bench"),
    "dec_o": ("out", "latched decision of the odd slicer, brought out for the bench"),
    "rck2": ("out", "2 GHz receive half-word clock of the receive logic"),
    "rd7..rd0": ("out", "received half-word; rd0 arrived first"),
    "vdd_tx": ("supply", "transmit data path"),
    "vdd_clk": ("supply", "transmit clock path and the forwarded-clock driver"),
    "vdd_rx": ("supply", "receiver, terminations included"),
    "vss": ("supply", "ground of every domain"),
}

# FIGURES OF THE LANE RUNS
LANE_FIGURES = [
    ("bit_errors", "bit errors at rd"),
    ("bits", "bits compared at rd"),
    ("latch_bit_errors", "wrong latch decisions"),
    ("latch_bits", "latch decisions compared"),
    ("pad_bit_errors", "RX pad bits on the wrong side of vref at mid-bit"),
    ("eye_width_ui", "eye width at the RX pad (UI)"),
    ("eye_height_mv", "eye height at the RX pad (mV)"),
    ("model_eye_width_ui", "model's eye width at the same codes (UI)"),
    ("model_eye_height_mv", "model's eye height at the same codes (mV)"),
    ("margin_left_even_ps", "even slicer, margin to the left (ps)"),
    ("margin_right_even_ps", "even slicer, margin to the right (ps)"),
    ("margin_left_odd_ps", "odd slicer, margin to the left (ps)"),
    ("margin_right_odd_ps", "odd slicer, margin to the right (ps)"),
    ("model_margin_left_ps", "model's margin to the left (ps)"),
    ("model_margin_right_ps", "model's margin to the right (ps)"),
    ("vref_error_mv", "vref against the line's mid level (mV)"),
    ("clock_shift_ps", "clock shift given to the model from the 32-bit run (ps)"),
    ("ddj_code0_ps", "crossing spread over the compared edges, emphasis code 0 (ps)"),
    ("ddj_trained_ps", "crossing spread over the same edges, trained codes (ps)"),
    ("aggressor_edge_mismatch_ps", "largest aggressor edge difference from the victim's (ps)"),
]
LANE_CODES = ["zpu", "zpd", "pe1", "pe2", "pe3", "phsel", "fine"]
ENERGY_FIGURES = [
    ("energy_tx_pj_per_bit", "vdd_tx"),
    ("energy_clk_pj_per_bit", "vdd_clk"),
    ("energy_rx_pj_per_bit", "vdd_rx"),
    ("energy_pj_per_bit", "vdd_tx + vdd_clk + vdd_rx, the energy row"),
    ("energy_agg_pj_per_bit", "aggressor supply, not counted"),
]
EYE_CORNERS = ("tt", "ss", "ff")
PLOT_ERRORS = (datasheet_plots.PlotError, lanecalc.LaneError, measure.MeasureError, spice.SimulationError)


class DatasheetError(RuntimeError):
    pass


# READING THE RUN
def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def read_status_table(path):
    """Rows of signoff's spec/table.md, each a dict by column name, in the order printed."""
    lines = need(path).read_text().splitlines()
    rows = []
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        if not (line.startswith("|") and line.rstrip().endswith("|")):
            raise DatasheetError(f"{path}:{number}: not a table row: {line!r}")
        cells = [cell.strip() for cell in line.strip()[1:-1].split("|")]
        if number == 1:
            if cells != TABLE_COLUMNS:
                raise DatasheetError(f"{path}:1: columns {cells}, expected {TABLE_COLUMNS}")
            continue
        if number == 2:
            if any(set(cell) - set("-:") or not cell for cell in cells) or len(cells) != len(TABLE_COLUMNS):
                raise DatasheetError(f"{path}:2: not the rule under the header")
            continue
        if len(cells) != len(TABLE_COLUMNS) or not cells[0] or not cells[-1]:
            raise DatasheetError(f"{path}:{number}: {len(cells)} cells or an empty row or status: {line!r}")
        rows.append(dict(zip(TABLE_COLUMNS, cells)))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path):
    """signoff's spec/values.csv as {row: {where: (value, unit, netlist)}}, values as printed."""
    with need(path).open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_COLUMNS:
            raise DatasheetError(f"{path}: columns {header}, expected {VALUES_COLUMNS}")
        values = {}
        for number, cells in enumerate(reader, start=2):
            if len(cells) != len(VALUES_COLUMNS):
                raise DatasheetError(f"{path}:{number}: {len(cells)} cells, {len(VALUES_COLUMNS)} expected")
            row, where, value, unit, netlist = (cell.strip() for cell in cells)
            if not row or not where or not NUMBER.match(value) or not math.isfinite(float(value)):
                raise DatasheetError(f"{path}:{number}: cannot read {','.join(cells)!r}")
            if where in values.setdefault(row, {}):
                raise DatasheetError(f"{path}:{number}: {row} at {where} given twice")
            values[row][where] = (value, unit, netlist)
    return values


def read_report(path):
    try:
        report = json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    for key in ("name", "verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key}")
    items = report["checks"].get("spec", {}).get("items")
    if not isinstance(items, list):
        raise DatasheetError(f"{path}: no items of the spec check")
    return report


def read_figures(path):
    """Figures a bench printed in its command.log."""
    try:
        return wireload.read_figures(need(path))
    except wireload.WireloadError as error:
        raise DatasheetError(str(error)) from None


def read_pending(path):
    """signoff/pending as {key: reason}, in file order."""
    pending = {}
    for number, line in enumerate(need(path).read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a key without a reason: {line!r}")
        pending[parts[0]] = parts[1].strip()
    return pending


def pending_reason(pending, configuration, check, item):
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatchcase(configuration, parts[0]) and parts[1] == check \
                and fnmatch.fnmatchcase(item, parts[2]):
            return reason
    return None


# CONFIGURATION
@dataclass
class Spec:
    name: str
    about: str
    bench: str
    key: str
    corners: list | None
    at: dict | None
    stretch: bool
    own: bool


@dataclass
class Configuration:
    corners: list = field(default_factory=list)
    specs: list = field(default_factory=list)
    benches: dict = field(default_factory=dict)


def read_configuration(path, root):
    """Corners, [[spec]] rows and [[bench]] entries of a configuration and the files it includes."""
    configuration = Configuration()
    limits_files = set()

    def load(file, locked):
        try:
            data = tomllib.loads(need(root / file).read_text())
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{file}: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            limits_files.add(include)
            load(Path(include), True)
        configuration.corners += data.get("corner", [])
        for entry in data.get("spec", []):
            try:
                bench, key = entry["figure"].split(".", 1)
                spec = Spec(entry["name"], entry["about"], bench, key, entry.get("corners"), entry.get("at"),
                            bool(entry.get("stretch", False)), not locked)
            except (KeyError, ValueError, AttributeError):
                raise DatasheetError(f"{file}: a [[spec]] without name, about or a figure BENCH.KEY") from None
            configuration.specs.append(spec)
        for entry in data.get("bench", []):
            configuration.benches[entry.get("name")] = entry

    load(Path(path), False)
    if not configuration.corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    abouts = [spec.about for spec in configuration.specs]
    twice = sorted({about for about in abouts if abouts.count(about) > 1})
    if twice:
        raise DatasheetError(f"{path}: two rows share the text {twice[0]!r}, so the status table is ambiguous")
    return configuration


# ROWS
@dataclass
class Row:
    spec: Spec
    limit: str
    unit: str
    status: str
    cells: dict
    source: str
    pending: str | None
    not_run_reason: str | None = None


def run_label(folder):
    """Corner and settings of a run folder, from the header that signoff wrote for it."""
    header = need(Path(folder) / "header.spice")
    first = header.read_text().split("\n", 1)[0]
    if not first.startswith("* ") or not first[2:].strip():
        raise DatasheetError(f"{header}: the first line names no corner")
    return first[2:].strip()


def bench_runs(run, bench):
    """{label: folder} of a bench's run folders under spec/BENCH."""
    base = Path(run) / "spec" / bench
    if not base.is_dir():
        return {}
    runs = {}
    for folder in sorted(path for path in base.iterdir() if path.is_dir()):
        runs[run_label(folder)] = folder
    return runs


def trim(value):
    return value[:-2] if value.endswith(".0") and NUMBER.match(value) else value


def source_of(spec, values, configuration):
    about = spec.about.lower()
    if spec.bench == "logic":
        return "logic"
    if spec.bench == "flow":
        return "logic, routed"
    if "model against transistors" in about:
        return "model against transistors"
    if "channel model" in about:
        return "channel model"
    if re.search(r"\bmodel\b", about):
        return "model"
    netlists = {netlist for _, _, netlist in values.get(spec.name, {}).values()}
    if "extracted" in netlists:
        return "transistors, extracted"
    if "schematic" in netlists or configuration.benches.get(spec.bench, {}).get("cell"):
        return "transistors, schematic"
    raise DatasheetError(f"{spec.name}: no source known for bench {spec.bench}")


def build_rows(run, configuration, values, report, pending, corners):
    """One Row a line of the status table, with a cell a corner."""
    by_about = {spec.about: spec for spec in configuration.specs}
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    logs = {}
    rows = []
    for line in read_status_table(Path(run) / "spec" / "table.md"):
        spec = by_about.get(line["Row"])
        if spec is None:
            raise DatasheetError(f"status table row {line['Row']!r} matches no [[spec]] of the configuration")
        judged = values.get(spec.name, {})
        runs = bench_runs(run, spec.bench)
        cells = {}
        for corner in corners:
            here = [(where, value) for where, (value, _, _) in judged.items() if where.split()[0] == corner]
            if here:
                cells[corner] = ", ".join(trim(value) if where == corner else f"{trim(value)} at {where.split(None, 1)[1]}"
                                          for where, value in sorted(here))
            elif spec.at or corner not in runs:
                cells[corner] = NOT_RUN
            else:
                if (spec.bench, corner) not in logs:
                    logs[spec.bench, corner] = read_figures(runs[corner] / "command.log")
                figures = logs[spec.bench, corner]
                cells[corner] = f"({trim(figures[spec.key])})" if spec.key in figures else NOT_PRINTED
        unknown = sorted(set(where.split()[0] for where in judged) - set(corners))
        if unknown:
            raise DatasheetError(f"{spec.name}: values at {', '.join(unknown)}, which is no corner of the configuration")
        item = items.get(spec.name, {})
        reason = None
        if line["Status"] == "not measured":
            reason = item.get("text") or "the sign-off gave no figure"
        rows.append(Row(spec, line["Limit"], line["Unit"], line["Status"], cells,
                        source_of(spec, values, configuration),
                        pending_reason(pending, report["name"], "spec", spec.name), reason))
    return rows


# TABLES
def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "/") for cell in row) + " |" for row in body]
    return lines


def results_table(rows, corners):
    header = ["Row", "Limit", "Unit"] + list(corners) + ["Source", "Status"]
    body = []
    for row in rows:
        status = row.status + (", pending" if row.pending else "")
        body.append([f"{row.spec.name}: {row.spec.about}", row.limit, row.unit or "",
                     *(row.cells[corner] for corner in corners), row.source, status])
    return table(header, body)


def bus_groups(pins):
    """Pins with bus members collapsed into NAME7..NAME0, in netlist order."""
    groups, index = [], 0
    while index < len(pins):
        match = re.fullmatch(r"(.*?[A-Za-z_])(\d+)", pins[index])
        end = index + 1
        if match:
            stem, top = match.group(1), int(match.group(2))
            while end < len(pins) and pins[end] == f"{stem}{top - (end - index)}":
                end += 1
        if end - index > 1:
            groups.append(f"{pins[index]}..{pins[end - 1]}")
        else:
            groups.append(pins[index])
        index = end
    return groups


def subcircuit_pins(path, name):
    text = need(path).read_text()
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            pins = words[2:]
            for following in lines[number + 1:]:
                if not following.startswith("+"):
                    break
                pins += following[1:].split()
            return [pin for pin in pins if "=" not in pin]
    raise DatasheetError(f"{path}: no .subckt {name}")


def lane_pin_table(root):
    groups = bus_groups(subcircuit_pins(root / LANE_NETLIST, "rocpet_lane"))
    missing = [group for group in groups if group not in LANE_PINS]
    extra = [group for group in LANE_PINS if group not in groups]
    if missing or extra:
        raise DatasheetError(f"{LANE_NETLIST}: rocpet_lane's pins differ from the datasheet's list "
                             f"(not described: {missing}, described but absent: {extra})")
    return table(["Pin", "Dir", "Function"], [[group, *LANE_PINS[group]] for group in groups])


def markdown_section(path, heading):
    """Lines of a markdown section, up to the next heading of the same or a higher level."""
    lines = need(path).read_text().splitlines()
    level = heading.split()[0]
    try:
        start = lines.index(heading)
    except ValueError:
        raise DatasheetError(f"{path}: no section {heading!r}") from None
    section = []
    for line in lines[start + 1:]:
        if re.match(r"#{1,%d} " % len(level), line):
            break
        section.append(line)
    return section


def first_table(lines, where):
    """The first markdown table in LINES as (header, rows of cells)."""
    start = next((i for i, line in enumerate(lines) if line.startswith("|")), None)
    if start is None:
        raise DatasheetError(f"{where}: no table")
    block = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        block.append([cell.strip() for cell in line.strip()[1:-1].split("|")])
    if len(block) < 3 or any(len(row) != len(block[0]) for row in block):
        raise DatasheetError(f"{where}: a table with rows of unequal length or no rows")
    return block[0], block[2:]


def logic_ports(path):
    """(name, direction, width) of each port in the module header of the top RTL file."""
    text = need(path).read_text()
    header = re.search(r"module\s+rocpet_logic\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError(f"{path}: no module rocpet_logic header")
    ports = []
    for line in header.group(1).splitlines():
        line = line.split("//", 1)[0].strip().rstrip(",")
        if not line:
            continue
        match = re.fullmatch(r"(input|output)\s+logic\s*(\[(\d+):0\])?\s*(\w+)", line)
        if not match:
            raise DatasheetError(f"{path}: cannot read the port line {line!r}")
        width = int(match.group(3)) + 1 if match.group(3) else 1
        ports.append((match.group(4), "in" if match.group(1) == "input" else "out", width))
    return ports


def logic_port_table(root):
    header, rows = first_table(markdown_section(root / REGISTERS, "## Ports of rocpet_logic"),
                               f"{REGISTERS} Ports of rocpet_logic")
    if header != ["Port", "Dir", "Width", "Clock", "Function"]:
        raise DatasheetError(f"{REGISTERS}: port table columns {header}")
    documented = {}
    for names, direction, width, clock, function in rows:
        for name in (part.strip() for part in names.split(",")):
            documented[name] = (direction, width, clock, function)
    body = []
    ports = logic_ports(root / LOGIC_RTL)
    for name, direction, width in ports:
        entry = documented.get(name)
        if entry is None or entry[0] != direction or entry[1] != str(width):
            raise DatasheetError(f"{name}: {direction}, {width} bits in the RTL, "
                                 f"{entry[:2] if entry else 'absent'} in the port table of the register document")
        body.append([name, direction, str(width), entry[2], entry[3]])
    absent = sorted(set(documented) - {name for name, _, _ in ports})
    if absent:
        raise DatasheetError(f"{REGISTERS}: ports {absent} are not in the RTL")
    return table(["Port", "Dir", "Width", "Clock", "Function"], body)


def block_port_table(root, blocks):
    header, rows = first_table(markdown_section(root / BLOCKS, "## Port table"), f"{BLOCKS} Port table")
    chosen = [row for row in rows if row[0] in blocks]
    if sorted(row[0] for row in chosen) != sorted(blocks):
        raise DatasheetError(f"{BLOCKS}: the port table lacks one of {', '.join(blocks)}")
    return table(header, chosen)


def register_table(root):
    header, rows = first_table(markdown_section(root / REGISTERS, "## Register map"), f"{REGISTERS} Register map")
    return table(header, rows)


def corner_table(configuration):
    body = []
    for corner in configuration.corners:
        params = corner.get("params", {})
        try:
            body.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         *(f"{params[key]:g}" for key in ("rscale", "cscale", "wscale", "rref_err"))])
        except KeyError as error:
            raise DatasheetError(f"corner {corner.get('name')}: no {error}") from None
    return table(["Corner", "Process", "vdd (V)", "Temperature (°C)", "rscale", "cscale", "wscale", "rref_err"],
                 body)


# LANE FIGURES
def lane_runs(run, corners):
    """Lane run folders by label, the configured corners first and runs with settings after."""
    runs = bench_runs(run, "lane")
    order = [label for label in corners if label in runs]
    order += sorted(label for label in runs if label not in corners)
    return {label: runs[label] for label in order}


def lane_figure_table(runs, figures, keys):
    header = ["Figure"] + list(runs)
    body = []
    for key, label in keys:
        cells = []
        for name in runs:
            if key not in figures[name]:
                raise DatasheetError(f"{runs[name] / 'command.log'}: the lane printed no {key}")
            cells.append(trim(figures[name][key]))
        body.append([label, *cells])
    return table(header, body)


def latency_table(runs, figures):
    body = {"total": [], "launch": [], "rest": []}
    for name in runs:
        try:
            total = float(figures[name]["latency_ns"]) * 1e3
            launch = float(figures[name]["launch_clock_to_q_ps"])
        except KeyError as error:
            raise DatasheetError(f"{runs[name] / 'command.log'}: the lane printed no {error}") from None
        body["total"].append(f"{total:.1f}")
        body["launch"].append(f"{launch:.1f}")
        body["rest"].append(f"{total - launch:.1f}")
    return table(["Part (ps)"] + list(runs), [
        ["loaded ck2q edge at hw_launch to first bit at the RX latch (latency_ns)", *body["total"]],
        ["of which hw_launch clock-to-output (launch_clock_to_q_ps)", *body["launch"]],
        ["of which serialiser, driver, pads, channel, slicer and latch (the difference)", *body["rest"]],
    ])


# DOCUMENT
def relative(path, base):
    try:
        return str(Path(path).resolve().relative_to(Path(base).resolve()))
    except ValueError:
        return str(path)


def describe_run(run, commit):
    stamp = datetime.datetime.fromtimestamp((Path(run) / "report.json").stat().st_mtime, datetime.timezone.utc)
    text = f"report.json written {stamp:%Y-%m-%d %H:%M} UTC"
    if commit:
        text += f", commit {commit} as given to the generator"
    else:
        text += ", no commit recorded"
    return text


def generate(run, root=ROOT, commit=None, output=None, plots=None):
    run = Path(run)
    root = Path(root)
    output = Path(output) if output else root / OUTPUT
    plots = Path(plots) if plots else root / PLOTS
    if not run.is_dir():
        raise DatasheetError(f"{run}: no sign-off run folder; make it with signoff run {CONFIG}")

    configuration = read_configuration(CONFIG, root)
    corners = [corner["name"] for corner in configuration.corners]
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    pending = read_pending(root / PENDING)
    rows = build_rows(run, configuration, values, report, pending, corners)
    printed = {row.spec.name for row in rows}
    unprinted = [spec.name for spec in configuration.specs if spec.name not in printed]
    if not isinstance(report.get("not_run", []), list):
        raise DatasheetError(f"{run / 'report.json'}: not_run is not a list")

    # LANE RUNS
    lanes = lane_runs(run, corners)
    missing = [corner for corner in EYE_CORNERS if corner not in lanes]
    if missing:
        raise DatasheetError(f"{run}: no lane run at {', '.join(missing)}")
    lane_figures = {label: read_figures(folder / "command.log") for label, folder in lanes.items()}
    train = bench_runs(run, "train")
    missing = [corner for corner in EYE_CORNERS if corner not in train]
    if missing:
        raise DatasheetError(f"{run}: no train run at {', '.join(missing)}")

    # PLOTS
    plots.mkdir(parents=True, exist_ok=True)
    run_name = relative(run, root)
    eye_bits = {}
    for corner in EYE_CORNERS:
        figures = lane_figures[corner]
        try:
            width, height = float(figures["eye_width_ui"]), float(figures["eye_height_mv"])
        except KeyError as error:
            raise DatasheetError(f"{lanes[corner] / 'command.log'}: the lane printed no {error}") from None
        codes = ", ".join(f"{code} {figures.get('code_' + code, '?')}" for code in LANE_CODES)
        try:
            eye_bits[corner] = datasheet_plots.write_lane_eye(
                lanes[corner], plots / f"eye_{corner}.png",
                f"RX pad at {corner}, trained codes, transistors (schematic)\n{codes}\n{run_name}",
                width, height)
            datasheet_plots.write_training(lanes[corner] / "training_trace.txt", plots / f"training_{corner}.png",
                                           f"training on the model, lane run at {corner}\n{run_name}")
        except PLOT_ERRORS as error:
            raise DatasheetError(f"plots at {corner}: {error}") from None

    model_eyes, hmargins = {}, {}
    for corner in EYE_CORNERS:
        try:
            model_eyes[corner] = margin.read_eye(train[corner] / "model_eye.txt")
        except margin.EyeFileError as error:
            raise DatasheetError(str(error)) from None
        figures = read_figures(train[corner] / "command.log")
        if "hmargin_ui" not in figures:
            raise DatasheetError(f"{train[corner] / 'command.log'}: the train bench printed no hmargin_ui")
        hmargins[corner] = float(figures["hmargin_ui"])
        width = datasheet_plots.bathtub_width_ui(model_eyes[corner])
        if abs(width - hmargins[corner]) > HMARGIN_TOLERANCE_UI:
            raise DatasheetError(f"bathtub at {corner}: {width:.5f} UI at 1e-12 against hmargin_ui "
                                 f"{hmargins[corner]} from the same eye")
    datasheet_plots.write_bathtub(
        plots / "bathtub_model.png", model_eyes,
        f"Model bathtub, {margin.RJ_DATA_PS:g} ps rms on data and {margin.RJ_CLOCK_PS:g} ps rms on the clock",
        f"Model eye of the train bench at its trained codes, one PRBS7 period with aggressors; {run_name}")
    for name in ("channel_loss.png", "wireload_scan.png"):
        need(plots / name)

    # TEXT
    lines = write_document(run_name, report, commit, run, configuration, corners, rows, unprinted, pending, lanes,
                           lane_figures, eye_bits, hmargins, root)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    return output


def write_document(run_name, report, commit, run, configuration, corners, rows, unprinted, pending, lanes,
                   lane_figures, eye_bits, hmargins, root):
    spec_rows = [row for row in rows if not row.spec.own]
    own_rows = [row for row in rows if row.spec.own]
    vdds = [corner["vdd"] for corner in configuration.corners]
    temps = [corner["temp"] for corner in configuration.corners]
    settings = sorted({f"{spec.corners[0] if spec.corners else 'every corner'} with "
                       + ", ".join(f"{key} {value:g}" for key, value in spec.at.items())
                       for spec in configuration.specs if spec.at})
    out = [
        f"Generated by `make datasheet` (rocpet/datasheet.py) from the sign-off run folder `{run_name}` "
        f"({describe_run(run, commit)}, verdict {report['verdict']}). Change the generator, not this file.",
        "",
        "# ROCPET datasheet",
        "",
        "ROCPET is one 16 Gb/s single-ended lane for a die-to-die link on a silicon interposer. An 8 GHz clock is "
        "forwarded beside the data on its own line, so the receiver needs no clock recovery. The lane is a "
        "pre-layout design on the ASAP7 predictive FinFET kit. No block is drawn, so every figure below comes from "
        "transistor schematics in ngspice, from the real-number model or from the logic, and each row says which.",
        "",
        "The transmitter takes a 16-bit word at 1 GHz. An RTL stage splits it into half-words, which eight "
        "transistor flops launch on ck2q into a tree of five-latch 2:1 cells (8:4, then 4:2). The last 2:1 stage "
        "runs on both edges of the 8 GHz clock and applies phase emphasis: an edge that follows a recent "
        "transition is delayed by a coded amount (taps 1 to 3), because the lossy line delivers such an edge "
        "early. A segmented source-series-terminated driver, trimmed against an external reference resistor, "
        "drives the pad. The forwarded clock takes one of eight bench phases through a mux and a fine delay, and "
        "leaves through a copy of the same driver.",
        "",
        "The receiver terminates each line with 100 ohm to each rail. Two StrongARM slicers, clocked on opposite "
        "edges of the buffered forwarded clock, compare the data pad with the termination's decoupled midpoint. "
        "SR latches and a 1:2 and 2:4 deserialiser hand 8 bits at 2 GHz to an RTL 8:16 stage with a bit slip. "
        "There is no CDR and no FIFO. Training moves the forwarded clock at the transmitter instead.",
        "",
        "The logic holds the APB-style registers, a PRBS7 generator and checker, the impedance calibration and the "
        "training sequencer. C code drives calibration and training through the registers. Here it runs over a "
        "real-number model of the blocks and the channel, whose parameters come from block simulations at the "
        "same corner, and the transistor lane then runs at the codes that the logic found.",
        "",
        "```",
        " TRANSMIT (vdd_tx, vdd_clk)                                          RECEIVE (vdd_rx)",
        "",
        " tx_word[15:0], ck1",
        "   -> ser16to8 (RTL) --hw_next[7:0]--> hw_launch (ck2q)",
        "   -> ser2_5latch 8:4 (ck2) -> ser2_5latch 4:2 (ck4)",
        "   -> ser2_pe 2:1 (ck8)  <- pe_detect, pe_delay, pe_capbank (pe1, pe2, pe3)",
        "   -> tx_predrv -> tx_driver (zpu, zpd) -pad- data line, 2 mm, aggressor each side -pad- rx_term, vref",
        "                                                                     -> slicer (RCK), slicer (RCKB)",
        "                                                                     -> srlatch -> des_1to2 -> des_2to4",
        "                                                                     -> rd[7:0], rck2 -> des8to16 (RTL)",
        "                                                                     -> rx_word[15:0]",
        " ph0..ph7, 8 GHz -> tx_clkin -> clk_phmux (phsel) -> clk_finedly (fine)",
        "   -> tx_predrv -> tx_driver -pad- clock line, 2 mm -pad- rx_term -> rx_clkbuf -> RCK, RCKB",
        " ph0, ph4 -> div2, ck_retime -> ck4, ck2, ck2q, ck1                    div2, ck_retime -> rck4, rck2",
        " rzq -> zq_replica -> zq_comp -> zq_cal (RTL) -> zpu, zpd",
        "```",
        "",
        "## Operating conditions",
        "",
        f"The lane runs from {min(vdds):g} to {max(vdds):g} V and from {min(temps):g} to {max(temps):g} °C. The "
        "sign-off holds it at the corners below. rscale and cscale spread every ideal resistor and capacitor (the "
        "kit has none), pads and channel included, wscale multiplies the estimated wire loads, and rref_err is the "
        "error of the external reference resistor. The impedance rows are measured at codes calibrated at the "
        "same corner. The codes hold from one calibration to the next and do not follow temperature or supply, so "
        "these rows hold only at the supply and temperature of the last calibration, which is repeated after "
        "either has moved (Registers and logic ports, section Calibration).",
        "",
        *corner_table(configuration),
        "",
    ]
    if settings:
        out += [f"Rows with a setting of their own also run at {'; '.join(settings)}.", ""]

    out += [
        "## Pins",
        "",
        "### Transistor lane",
        "",
        "The pins of rocpet_lane, the transmit and receive halves of one slice without the channel. Codes are "
        "static logic levels from the register block, and a bus is listed most significant bit first.",
        "",
        *lane_pin_table(root),
        "",
        "The calibration blocks sit beside the lane:",
        "",
        *block_port_table(root, CALIBRATION_BLOCKS),
        "",
        "### Logic",
        "",
        "The ports of rocpet_logic, from its RTL, with the clock and function of each from the register document.",
        "",
        *logic_port_table(root),
        "",
        "## Registers",
        "",
        "The register map as the register document gives it (Registers and logic ports, section Register map). "
        "That document also gives the access rules, the calibration and the training sequence.",
        "",
        *register_table(root),
        "",
        "## Results",
        "",
        f"Every row of the sign-off, with its figure at each corner. A figure without parentheses is the one that "
        f"the sign-off judged. A figure in parentheses was printed by the same bench at a corner where the row is "
        f"not judged. \"{NOT_RUN}\" means that the sign-off ran no bench for the row there, and \"{NOT_PRINTED}\" "
        f"that the bench ran but printed no such figure. The status is the sign-off's own.",
        "",
        "### Rows of the specification",
        "",
        *results_table(spec_rows, corners),
        "",
        "### Own rows",
        "",
        "Rows that the design adds to the specification, mostly cases from the design reviews.",
        "",
        *results_table(own_rows, corners),
        "",
    ]
    not_run = [row for row in rows if row.not_run_reason]
    if not_run:
        out += ["These rows were not run by the sign-off:", ""]
        out += [f"- {row.spec.name}: {row.not_run_reason}" for row in not_run]
        out += [""]
    silent = [f"{row.spec.name} at {corner}" for row in rows for corner in corners if row.cells[corner] == NOT_PRINTED]
    if silent:
        out += [f"A bench ran but printed no figure for {', '.join(silent)}.", ""]
    if unprinted:
        out += [f"Rows of the configuration that this run did not print: {', '.join(unprinted)}.", ""]
    if report.get("not_run"):
        out += ["The sign-off did not run these checks:", ""]
        out += [f"- {entry}" for entry in report["not_run"]]
        out += [""]
    pending_rows = [row for row in rows if row.pending]
    if pending_rows:
        out += ["### Pending rows", "", "The pending list of the sign-off gives these reasons:", ""]
        out += [f"- {row.spec.name}: {row.pending}" for row in pending_rows]
        out += [""]
    own_items = [(key, reason) for key, reason in pending.items() if ":" not in key]
    if own_items:
        out += ["### Open items", "", "Parts and figures of the project that are not done yet, from the same list:",
                ""]
        out += [f"- {key}: {reason}" for key, reason in own_items]
        out += [""]

    lane_names = list(lanes)
    codes_header = ["Code"] + lane_names
    codes_body = []
    for code in LANE_CODES:
        codes_body.append([code, *(trim(lane_figures[name].get(f"code_{code}", NOT_PRINTED)) for name in lane_names)])
    out += [
        "## Lane at trained codes",
        "",
        "The lane bench first calibrates and trains on the model, with the clock-to-data offset of a 32-bit run of "
        "the lane deck, then runs PRBS7 with two aggressors through the transistor lane at the codes found. "
        "Transistors, schematic, with the model's figures marked. ngspice's devices are silent in transient, so "
        "a bit count proves no low error rate.",
        "",
        *lane_figure_table(lanes, lane_figures, LANE_FIGURES),
        "",
        "The codes that the logic found on the model, which the lane ran at:",
        "",
        *table(codes_header, codes_body),
        "",
        "### Energy",
        "",
        "Energy per bit of each supply over the compared bits (pJ/bit). The aggressors run from a supply of their "
        "own, which the energy row leaves out.",
        "",
        *lane_figure_table(lanes, lane_figures, ENERGY_FIGURES + [("energy_bits", "bits the energy is taken over")]),
        "",
        "### Latency",
        "",
        "The lane times the whole path and the launch flop. It does not time the stages between them, so the rest "
        "is given as one difference.",
        "",
        *latency_table(lanes, lane_figures),
        "",
        "## Plots",
        "",
        "Eye at the RX pad (pad minus vref) over the compared bits of each lane run, transistors, schematic, with "
        "the eye's edges dashed. Each is drawn again from the run's waveforms and agrees with the eye that the lane "
        "printed.",
        "",
    ]
    for corner in EYE_CORNERS:
        out += [f"![Eye at the RX pad at {corner}, {eye_bits[corner]} UI](plots/eye_{corner}.png)", ""]
    hmargin_text = ", ".join(f"{hmargins[corner]:.3f} UI at {corner}" for corner in EYE_CORNERS)
    out += [
        f"Model bathtub at the train bench's codes. Each side takes its worst crossing over one PRBS7 period with "
        f"{margin.RJ_DATA_PS:g} ps rms of random jitter on the data and {margin.RJ_CLOCK_PS:g} ps rms on the clock, "
        f"added in quadrature, and no voltage noise. It is an estimate from the model. Its opening at 1e-12 is the "
        f"horizontal margin row ({hmargin_text}), and the generator stops when the two differ by more than "
        f"{HMARGIN_TOLERANCE_UI:g} UI.",
        "",
        "![Model bathtub](plots/bathtub_model.png)",
        "",
        "Training on the model in each lane run: errors against sampling delay for each set of tap codes, and "
        "errors against each tap's code at the points of the emphasis search.",
        "",
    ]
    for corner in EYE_CORNERS:
        out += [f"![Training at {corner}, model](plots/training_{corner}.png)", ""]
    out += [
        "Channel loss at tt, ss and ff from the channel bench, channel model (`make plots`).",
        "",
        "![Channel loss](plots/channel_loss.png)",
        "",
        "Margins at ss with wscale 1 and 2 from `make wireload`, transistors, schematic (`make wireload-plot`).",
        "",
        "![Wire-load scan](plots/wireload_scan.png)",
    ]
    return out


# MAIN
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rocpet.datasheet")
    parser.add_argument("run", help="sign-off run folder (build/signoff/rocpet)")
    parser.add_argument("--commit", default="", help="commit of the run, when it records none")
    parser.add_argument("--output", help=f"datasheet to write (default {OUTPUT})")
    parser.add_argument("--plots", help=f"folder of the plots (default {PLOTS})")
    args = parser.parse_args(argv)
    try:
        path = generate(args.run, ROOT, args.commit or None, args.output, args.plots)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {relative(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
