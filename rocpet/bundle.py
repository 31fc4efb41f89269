import argparse
import math
import re
import sys
from pathlib import Path

from rocpet import margin, params

LANE_COLUMNS = ["lane", "skew_ps", "fine", "slip", "rotation", "scan_errors", "widened_errors", "errors", "bits",
                "lock", "linked"]
DOMAIN_KEYS = {"tx": "energy_tx_pj_per_bit", "clk": "energy_clk_pj_per_bit", "rx": "energy_rx_pj_per_bit"}
TOTAL_KEY = "energy_pj_per_bit"
TOTAL_TOLERANCE_PJ = 0.0005     # the log rounds each figure to 0.0001 pJ/bit
VALUE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class BundleError(ValueError):
    pass


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BundleError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise BundleError(f"{name} is not finite: {value!r}")
    return number


def _non_negative(value, name):
    number = _finite(value, name)
    if number < 0:
        raise BundleError(f"{name} must not be negative: {number}")
    return number


# LANE ENERGY FROM THE LANE BENCH
def lane_energy(path):
    """Energy per domain in pJ/bit from the lane bench's log, checked against its printed total."""
    path = Path(path)
    if not path.is_file():
        raise BundleError(f"no lane log {path}")
    found = {}
    for raw in path.read_text().splitlines():
        match = VALUE_LINE.match(raw.strip())
        if not match or match.group(1) not in (*DOMAIN_KEYS.values(), TOTAL_KEY):
            continue
        name, text = match.groups()
        if name in found:
            raise BundleError(f"{path} prints {name} twice")
        found[name] = _non_negative(text, name)
    missing = [name for name in (*DOMAIN_KEYS.values(), TOTAL_KEY) if name not in found]
    if missing:
        raise BundleError(f"{path} prints no {', '.join(missing)}")
    domains = {domain: found[key] for domain, key in DOMAIN_KEYS.items()}
    if abs(sum(domains.values()) - found[TOTAL_KEY]) > TOTAL_TOLERANCE_PJ:
        raise BundleError(f"{path}: the domains add up to {sum(domains.values()):.4f} pJ/bit, "
                          f"not the printed {found[TOTAL_KEY]:.4f}")
    return domains


# ENERGY PER LANE OF A BUNDLE
def termination_power_mw(vdd, term_ohm, drive_ohm):
    """Mean power drawn from the receive rail by a split termination under a 50 % duty driver."""
    vdd = _non_negative(vdd, "vdd")
    term = _finite(term_ohm, "term_ohm")
    drive = _finite(drive_ohm, "drive_ohm")
    if term <= 0 or drive <= 0:
        raise BundleError("the termination and the driver need positive resistances")
    conductance = 1.0 / drive + 2.0 / term
    high = (vdd / drive + vdd / term) / conductance
    low = (vdd / term) / conductance
    return 1e3 * vdd * ((vdd - high) + (vdd - low)) / (2.0 * term)


def switched_energy_pj(capacitance_ff, vdd, clock_ghz, bitrate_gbps, copies=1):
    """C·V² of a net that charges once per clock cycle, in pJ per bit."""
    capacitance = _non_negative(capacitance_ff, "capacitance_ff")
    vdd = _non_negative(vdd, "vdd")
    clock = _non_negative(clock_ghz, "clock_ghz")
    rate = _finite(bitrate_gbps, "bitrate_gbps")
    if rate <= 0:
        raise BundleError("the bit rate must be positive")
    if not isinstance(copies, int) or copies < 0:
        raise BundleError(f"copies must be a whole number, not {copies!r}")
    return copies * capacitance * 1e-3 * vdd ** 2 * clock / rate


def bundle_energy(tx, clk, rx, lanes=16, clock_rx=0.0, deskew=0.0):
    """Energy per lane when lanes share one forwarded clock, all in pJ/bit.

    The clock share is vdd_clk plus clock_rx, the part of vdd_rx that serves the clock line;
    the data share is the rest. deskew is the per-lane stage that sharing adds.
    """
    tx = _non_negative(tx, "tx")
    clk = _non_negative(clk, "clk")
    rx = _non_negative(rx, "rx")
    clock_rx = _non_negative(clock_rx, "clock_rx")
    deskew = _non_negative(deskew, "deskew")
    if not isinstance(lanes, int) or lanes < 1:
        raise BundleError(f"lanes must be a whole number of at least 1, not {lanes!r}")
    if clock_rx > rx:
        raise BundleError(f"the clock's receive share {clock_rx} exceeds vdd_rx {rx}")
    data = tx + rx - clock_rx
    clock = clk + clock_rx
    per_lane = data + clock / lanes + deskew
    return {"data": data, "clock": clock, "per_lane": per_lane, "single_lane": tx + clk + rx,
            "saving": tx + clk + rx - per_lane}


# BUNDLE PROGRAM OUTPUT
def _scan(text):
    if text == "-":
        return None
    counts = [int(count) for count in text.split(",")]
    if len(counts) != 8 or min(counts) < 0:
        raise BundleError(f"a fine scan has 8 counts of 0 or more, not {text!r}")
    return counts


def _lane_row(words, number):
    if len(words) != len(LANE_COLUMNS):
        raise BundleError(f"line {number}: {len(words)} fields, the lane table has {len(LANE_COLUMNS)}")
    row = dict(zip(LANE_COLUMNS, words))
    try:
        parsed = {
            "lane": int(row["lane"]),
            "skew_ps": _finite(row["skew_ps"], "skew_ps"),
            "fine": int(row["fine"]),
            "slip": None if row["slip"] == "-" else int(row["slip"]),
            "rotation": int(row["rotation"]),
            "scan_errors": _scan(row["scan_errors"]),
            "widened_errors": _scan(row["widened_errors"]),
            "errors": int(row["errors"]),
            "bits": int(row["bits"]),
            "lock": int(row["lock"]),
            "linked": int(row["linked"]),
        }
    except (ValueError, BundleError) as error:
        raise BundleError(f"line {number}: {error}") from None
    if parsed["lock"] not in (0, 1) or parsed["linked"] not in (0, 1) or not 0 <= parsed["fine"] <= 7:
        raise BundleError(f"line {number}: lock and linked are 0 or 1, fine 0 to 7")
    return parsed


def parse_bundle_log(text):
    """Lane rows and name = value lines of the bundle program's standard output."""
    rows = []
    values = {}
    header_seen = False
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = _finite(match.group(2), match.group(1))
            continue
        words = line.split()
        if words == LANE_COLUMNS:
            if header_seen:
                raise BundleError(f"line {number}: a second lane table")
            header_seen = True
            continue
        if not header_seen:
            raise BundleError(f"line {number}: not a line of the bundle program: {line!r}")
        rows.append(_lane_row(words, number))
    if not header_seen or not rows:
        raise BundleError("the bundle program printed no lane table")
    if [row["lane"] for row in rows] != list(range(len(rows))):
        raise BundleError("the lane table does not list lanes 0, 1, 2 and so on in order")
    for key in ("lanes_linked", "bundle_errors", "bundle_bits", "bundle_phsel"):
        if key not in values:
            raise BundleError(f"the bundle program printed no {key}")
    return rows, values


# TABLE
def lane_eyes(eye_dir, count):
    """Width, height and sampling margins of each lane's model eye at its own codes."""
    figures = []
    for lane in range(count):
        eye = margin.read_eye(Path(eye_dir) / f"eye_lane{lane}.txt")
        left, right = margin.sampling_margins_ps(eye)
        figures.append({"width_ui": margin.width_ui(eye), "height_mv": margin.height_mv(eye),
                        "left_ps": left, "right_ps": right})
    return figures


def worst_figures(eyes):
    """Smallest sampling margin on either side and smallest height over the lanes."""
    if not eyes:
        raise BundleError("no lane eye to judge")
    return (min(min(eye["left_ps"], eye["right_ps"]) for eye in eyes), min(eye["height_mv"] for eye in eyes))


def markdown_table(rows, eyes):
    lines = ["| Lane | Skew, ps | Fine | Slip | Eye width, UI | Height at the sampling instant, mV "
             "| Margins left / right, ps | Errors / bits |",
             "|---|---|---|---|---|---|---|---|"]
    for row, eye in zip(rows, eyes):
        slip = "not trained" if row["slip"] is None else str(row["slip"])
        lines.append(f"| {row['lane']} | {row['skew_ps']:+.1f} | {row['fine']} | {slip} | {eye['width_ui']:.3f} "
                     f"| {eye['height_mv']:.1f} | {eye['left_ps']:.1f} / {eye['right_ps']:.1f} "
                     f"| {row['errors']} / {row['bits']} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rocpet.bundle")
    parser.add_argument("log", help="standard output of build/rocpet_bundle")
    parser.add_argument("--eye-dir", required=True)
    parser.add_argument("--lane-log", required=True, help="command.log of a lane bench run")
    parser.add_argument("--params", required=True, help="the model's parameter file of the run, for vdd")
    parser.add_argument("--lanes", type=int, default=16)
    parser.add_argument("--deskew-ff", type=float, required=True,
                        help="switched capacitance of one receive-side fine stage")
    args = parser.parse_args(argv)

    try:
        rows, values = parse_bundle_log(Path(args.log).read_text())
        eyes = lane_eyes(args.eye_dir, len(rows))
        domains = lane_energy(args.lane_log)
        vdd = params.read(args.params)["lane"].values["vdd_v"][0]
        bitrate = 1000.0 / 62.5
        clock_rx = termination_power_mw(vdd, 100.0, 50.0) / bitrate
        deskew = switched_energy_pj(args.deskew_ff, vdd, bitrate / 2, bitrate, copies=2)
        plain = bundle_energy(domains["tx"], domains["clk"], domains["rx"], args.lanes, 0.0, deskew)
        moved = bundle_energy(domains["tx"], domains["clk"], domains["rx"], args.lanes, clock_rx, deskew)
    except (OSError, BundleError, margin.EyeFileError, params.ParamsError) as error:
        print(f"rocpet.bundle: {error}", file=sys.stderr)
        return 2

    worst_margin, worst_height = worst_figures(eyes)
    print(markdown_table(rows, eyes))
    print(f"worst_margin_ps = {worst_margin:.2f}")
    print(f"worst_height_mv = {worst_height:.1f}")
    print(f"lane_energy_tx_clk_rx_pj_per_bit = {domains['tx']:.4f} {domains['clk']:.4f} {domains['rx']:.4f}")
    print(f"deskew_stage_pj_per_bit = {deskew:.4f}")
    print(f"clock_termination_rx_pj_per_bit = {clock_rx:.4f}")
    print(f"energy_per_lane_pj_per_bit = {plain['per_lane']:.4f}")
    print(f"energy_per_lane_with_clock_termination_shared_pj_per_bit = {moved['per_lane']:.4f}")
    linked = int(values["lanes_linked"]) == len(rows) and int(values["bundle_errors"]) == 0
    return 0 if linked else 1


if __name__ == "__main__":
    sys.exit(main())
